rf16x16 capture latches: hold and setup at the macro pins

.include ../build/rf_ctrl.spice
.include ../cells/rf_timing.spice
.include ../cells/rf_dec.spice

.param edge=0.5n
.csparam edge={edge}
.csparam vfull={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK
VCLK clk_src 0 PWL(0 0 {edge} 0 {edge + 100p} {vdd})
XBCLK clk clk_src vbench 0 sg13g2_buf_8

* INPUTS
* Three groups, each pin from a kit buffer of its own: CE and WE, A and TSEL, and D. The control
* script sets each group's level before and after its change.
VCTL ctl_src 0 PWL(0 0 1n 0)
VADR adr_src 0 PWL(0 0 1n 0)
VDAT dat_src 0 PWL(0 0 1n 0)
XBRST rst_n vbench vbench 0 sg13g2_buf_2
XBCE ce ctl_src vbench 0 sg13g2_buf_2
XBWE we ctl_src vbench 0 sg13g2_buf_2
XBTSEL tsel adr_src vbench 0 sg13g2_buf_2
XBA0 a0 adr_src vbench 0 sg13g2_buf_2
XBA1 a1 adr_src vbench 0 sg13g2_buf_2
XBA2 a2 adr_src vbench 0 sg13g2_buf_2
XBA3 a3 adr_src vbench 0 sg13g2_buf_2
XBD0 d0 dat_src vbench 0 sg13g2_buf_2
XBD1 d1 dat_src vbench 0 sg13g2_buf_2
XBD2 d2 dat_src vbench 0 sg13g2_buf_2
XBD3 d3 dat_src vbench 0 sg13g2_buf_2
XBD4 d4 dat_src vbench 0 sg13g2_buf_2
XBD5 d5 dat_src vbench 0 sg13g2_buf_2
XBD6 d6 dat_src vbench 0 sg13g2_buf_2
XBD7 d7 dat_src vbench 0 sg13g2_buf_2
XBD8 d8 dat_src vbench 0 sg13g2_buf_2
XBD9 d9 dat_src vbench 0 sg13g2_buf_2
XBD10 d10 dat_src vbench 0 sg13g2_buf_2
XBD11 d11 dat_src vbench 0 sg13g2_buf_2
XBD12 d12 dat_src vbench 0 sg13g2_buf_2
XBD13 d13 dat_src vbench 0 sg13g2_buf_2
XBD14 d14 dat_src vbench 0 sg13g2_buf_2
XBD15 d15 dat_src vbench 0 sg13g2_buf_2

* CONTROL AND TIMING
* Connected as in rf16x16. The chain's output is held low, since no SAE is needed here.
XCTRL cap capd rst_n ce we tsel d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wr ce_l we_l tsel_l d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10
+ d_l11 d_l12 d_l13 d_l14 d_l15 vdd 0 rf_ctrl
XTIMING clk ce_l we_l 0 0 wr pch_b cap capd wlstart wlen sae wden vdd 0 rf_timing
XDEC a0 a1 a2 a3 cap wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rf_dec

* LOADS
* Line loads of the sixteen columns and the word lines as in the yield bench, the wires of rf16x16,
* and the gates that the latched data reach in each column (write driver inputs, 1.4 fF each).
XCPCH pch_b 0 cparasitic c=43.8f
XCSAE sae 0 cparasitic c=59.7f
XCWDEN wden 0 cparasitic c=49.9f
XCCAP cap 0 cparasitic c=8f
XCCAPD capd 0 cparasitic c=8f
XCTSEL tsel_l 0 cparasitic c=3f
XCD0 d_l0 0 cparasitic c=6.4f
XCD1 d_l1 0 cparasitic c=6.4f
XCD2 d_l2 0 cparasitic c=91f
XCD3 d_l3 0 cparasitic c=6.4f
XCD4 d_l4 0 cparasitic c=6.4f
XCD5 d_l5 0 cparasitic c=6.4f
XCD6 d_l6 0 cparasitic c=6.4f
XCD7 d_l7 0 cparasitic c=6.4f
XCD8 d_l8 0 cparasitic c=6.4f
XCD9 d_l9 0 cparasitic c=6.4f
XCD10 d_l10 0 cparasitic c=6.4f
XCD11 d_l11 0 cparasitic c=6.4f
XCD12 d_l12 0 cparasitic c=6.4f
XCD13 d_l13 0 cparasitic c=6.4f
XCD14 d_l14 0 cparasitic c=6.4f
XCD15 d_l15 0 cparasitic c=6.4f
XCWL0 wl0 0 cparasitic c=23.2f
XCWL1 wl1 0 cparasitic c=23.2f
XCWL2 wl2 0 cparasitic c=23.2f
XCWL3 wl3 0 cparasitic c=23.2f
XCWL4 wl4 0 cparasitic c=23.2f
XCWL5 wl5 0 cparasitic c=23.2f
XCWL6 wl6 0 cparasitic c=23.2f
XCWL7 wl7 0 cparasitic c=23.2f
XCWL8 wl8 0 cparasitic c=23.2f
XCWL9 wl9 0 cparasitic c=23.2f
XCWL10 wl10 0 cparasitic c=23.2f
XCWL11 wl11 0 cparasitic c=23.2f
XCWL12 wl12 0 cparasitic c=23.2f
XCWL13 wl13 0 cparasitic c=23.2f
XCWL14 wl14 0 cparasitic c=23.2f
XCWL15 wl15 0 cparasitic c=23.2f

.control
save v(wl15) v(clk) v(clk_src) v(ctl_src) v(ce) v(we) v(tsel) v(a0) v(d0) v(d2) v(cap) v(capd) v(wlen) v(wden)
+ v(ce_l) v(we_l) v(tsel_l) v(xdec.a_l0) v(xdec.a_l1) v(xdec.a_l2) v(xdec.a_l3) v(d_l0) v(d_l1) v(d_l2) v(d_l3) v(d_l4)
+ v(d_l5) v(d_l6) v(d_l7) v(d_l8) v(d_l9) v(d_l10) v(d_l11) v(d_l12) v(d_l13) v(d_l14) v(d_l15)
let half = vfull/2
set half = "$&half"
set vfull = "$&vfull"

* SETUP
* A write. CE and WE rise 5 ns before the edge, and A, TSEL and D 2.5 ns later, once the data
* latches are open, so every latch output follows its pin. The setup of each input is the time from its pin to the latched
* signal less the time from the clock pin to the enable that uses it: WLEN for A and CE, WDEN for D
* (taken at the buffered flip bit) and for WE, whose path adds the opening of the data latches.
let tin = edge + 5n
let tin2 = tin + 100p
let tfall = tin + 2n
let tfall2 = tfall + 100p
alter @vctl[pwl] = [ 0 0 0.2n 0 0.3n $vfull ]
alter @vadr[pwl] = [ 0 0 2.7n 0 2.8n $vfull ]
alter @vdat[pwl] = [ 0 0 2.7n 0 2.8n $vfull ]
alter @vclk[pwl] = [ 0 0 $&tin 0 $&tin2 $vfull $&tfall $vfull $&tfall2 0 ]
let tend = tin + 6n
tran 2p $&tend 0 10p
foreach name tclk tpin tdpin tce tcapd tal tdl2 tcel twlen twden
  let $name = -1
end
meas tran tclk when v(clk)=$half rise=1
meas tran tpin when v(a0)=$half rise=1
meas tran tdpin when v(d2)=$half rise=1
meas tran tce when v(we)=$half rise=1
meas tran tcapd when v(capd)=$half rise=1
meas tran tal when v(xdec.a_l0)=$half rise=1
meas tran tdl2 when v(d_l2)=$half rise=1
meas tran tcel when v(ce_l)=$half rise=1
meas tran twlen when v(wlen)=$half rise=1
meas tran twden when v(wden)=$half rise=1
if tclk lt 0 or tpin lt 0 or tdpin lt 0 or tce lt 0 or tcapd lt 0 or tal lt 0 or tdl2 lt 0 or tcel lt 0 or twlen lt 0 or twden lt 0
  echo a setup measure failed
  quit 1
end
* The write's falling edge: the latches must open only after the word line and WDEN are off.
let tfclk = -1
let twlf = -1
let twdf = -1
let tcapr = -1
let tcapdr = -1
meas tran tfclk when v(clk)=$half fall=1
meas tran twlf when v(wl15)=$half fall=1
meas tran twdf when v(wden)=$half fall=1
meas tran tcapr when v(cap)=$half rise=1 td=$&tfclk
meas tran tcapdr when v(capd)=$half rise=1 td=$&tfclk
if tfclk lt 0 or twlf lt 0 or twdf lt 0 or tcapr lt 0 or tcapdr lt 0
  echo a falling-edge measure failed
  quit 1
end
let toff = twlf
if twdf gt toff
  let toff = twdf
end
let topen = tcapr
if tcapdr lt topen
  let topen = tcapdr
end
let open_after_off_ns = 1e9*(topen - toff)
set open_after_off_ns = "$&open_after_off_ns"
let setup_a = (tal - tpin) - (twlen - tclk)
let setup_ce = (tcel - tce) - (twlen - tclk)
let setup_d = (tdl2 - tdpin) - (twden - tclk)
let setup_we = (tcapd - tce) + (tdl2 - tdpin) - (twden - tclk)
let setup = setup_a
foreach name setup_ce setup_d setup_we
  if $name gt setup
    let setup = $name
  end
end
let setup_ns = 1e9*setup
let setup_a_ns = 1e9*setup_a
let setup_ce_ns = 1e9*setup_ce
let setup_d_ns = 1e9*setup_d
let setup_we_ns = 1e9*setup_we
set setup_a_ns = "$&setup_a_ns"
set setup_ce_ns = "$&setup_ce_ns"
set setup_d_ns = "$&setup_d_ns"
set setup_we_ns = "$&setup_we_ns"
let clk_wlen_ns = 1e9*(twlen - tclk)
let clk_wden_ns = 1e9*(twden - tclk)
set setup_ns = "$&setup_ns"
set clk_wlen_ns = "$&clk_wlen_ns"
set clk_wden_ns = "$&clk_wden_ns"
destroy all

* HOLD
* Each trial starts with the latches open and holding their levels, and then changes one set of
* inputs h after the clock pin's rising edge (both taken at 50% of VDD at the pins). The latched
* outputs 1.5 ns after the edge must still show the old levels. The first set takes ones and then
* sees zeros, the second takes zeros at A, TSEL and D while a write holds the data latches open,
* and the third takes zeros at CE and WE. Bisection of h over -0.3 to 0.5 ns in seven steps.
set hold = -1
foreach set 1 2 3
  if $set eq 1
    set ctl0 = 1
    set ctl1 = 0
    set adr0 = 1
    set adr1 = 0
    set dat0 = 1
    set dat1 = 0
  end
  if $set eq 2
    set ctl0 = 1
    set ctl1 = 1
    set adr0 = 0
    set adr1 = 1
    set dat0 = 0
    set dat1 = 1
  end
  if $set eq 3
    set ctl0 = 0
    set ctl1 = 1
    set adr0 = 0
    set adr1 = 0
    set dat0 = 0
    set dat1 = 0
  end
  let lo = -0.3n
  let hi = 0.5n
  let delay = 0
  foreach trial 0 1 2 3 4 5 6 7 8
    let h = (lo + hi)/2
    if $trial eq 0
      let h = hi
    end
    if $trial eq 1
      let h = lo
    end
    let tchange = edge + h - delay
    let tchange2 = tchange + 100p
    let c0 = $ctl0*vfull
    let c1 = $ctl1*vfull
    let a0 = $adr0*vfull
    let a1 = $adr1*vfull
    let d0 = $dat0*vfull
    let d1 = $dat1*vfull
    let edge2 = edge + 100p
    alter @vctl[pwl] = [ 0 $&c0 $&tchange $&c0 $&tchange2 $&c1 ]
    alter @vadr[pwl] = [ 0 $&a0 $&tchange $&a0 $&tchange2 $&a1 ]
    alter @vdat[pwl] = [ 0 $&d0 $&tchange $&d0 $&tchange2 $&d1 ]
    alter @vclk[pwl] = [ 0 0 $&edge 0 $&edge2 $vfull ]
    let tend = edge + 1.5n
    tran 2p $&tend 0 10p
    let tclk = -1
    let tpin = -1
    meas tran tclk when v(clk)=$half rise=1
    if $set eq 3
      meas tran tpin when v(ce)=$half cross=1
    else
      meas tran tpin when v(a0)=$half cross=1
    end
    if tclk lt 0 or tpin lt 0
      echo a hold measure failed
      quit 1
    end
    let last = length(time) - 1
    let wrong = 0
    let ctlwant = $ctl0*vfull
    let adrwant = $adr0*vfull
    let datwant = $dat0*vfull
    let wrong = wrong + (abs(v(ce_l)[last] - ctlwant) gt half) + (abs(v(we_l)[last] - ctlwant) gt half)
    let wrong = wrong + (abs(v(tsel_l)[last] - adrwant) gt half)
    let wrong = wrong + (abs(v(xdec.a_l0)[last] - adrwant) gt half) + (abs(v(xdec.a_l1)[last] - adrwant) gt half)
    let wrong = wrong + (abs(v(xdec.a_l2)[last] - adrwant) gt half) + (abs(v(xdec.a_l3)[last] - adrwant) gt half)
    if $set ne 3
      let wrong = wrong + (abs(v(d_l0)[last] - datwant) gt half) + (abs(v(d_l1)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l2)[last] - datwant) gt half) + (abs(v(d_l3)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l4)[last] - datwant) gt half) + (abs(v(d_l5)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l6)[last] - datwant) gt half) + (abs(v(d_l7)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l8)[last] - datwant) gt half) + (abs(v(d_l9)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l10)[last] - datwant) gt half) + (abs(v(d_l11)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l12)[last] - datwant) gt half) + (abs(v(d_l13)[last] - datwant) gt half)
      let wrong = wrong + (abs(v(d_l14)[last] - datwant) gt half) + (abs(v(d_l15)[last] - datwant) gt half)
    end
    let measured = tpin - tclk
    let delay = delay + measured - h
    if $trial eq 0 and wrong gt 0
      echo set $set: the latches lose their levels even with a hold of 0.5 ns
      quit 1
    end
    if $trial eq 1 and wrong eq 0
      let hi = lo
    end
    if $trial gt 1
      if wrong gt 0
        let lo = h
      else
        let hi = h
      end
    end
    set lo = "$&lo"
    set hi = "$&hi"
    set delay = "$&delay"
    destroy all
    let lo = $lo
    let hi = $hi
    let delay = $delay
  end
  let hold_set = 1e9*hi
  echo hold_set$set = $&hold_set
  if hold_set gt $hold
    set hold = "$&hold_set"
  end
end

echo clk_wlen_ns = $clk_wlen_ns
echo clk_wden_ns = $clk_wden_ns
echo setup_a_ns = $setup_a_ns
echo setup_ce_ns = $setup_ce_ns
echo setup_d_ns = $setup_d_ns
echo setup_we_ns = $setup_we_ns
echo setup_ns = $setup_ns
echo open_after_off_ns = $open_after_off_ns
echo hold_ns = $hold
.endc

.end
