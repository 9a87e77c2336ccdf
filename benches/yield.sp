rf16x16 read yield: bit-line split at sense enable less the sense amplifier's offset

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_xor.spice
.include ../cells/rf_dec.spice
.include ../cells/rf_sedly.spice
.include ../cells/rf_timing.spice

* The bit lines and the chain's small nodes need a charge tolerance far below the default 10 fC:
* with it the split came out 30 to 45 mV high and the offset up to 5 mV high against a run at
* chgtol = 1e-17, reltol = 1e-4 and a 20 ps step, and the solver stopped on a too-small time step while
* the latch regenerated from near balance in 3 of 191 samples at ss, 0.9 V, 105 C. At 1e-16 the
* margin is within 2.4 mV of that run in five such samples, and reltol = 1e-3 would leave it up to
* 12 mV high (doc/failures.rst). The shunt keeps the solver off floating stack nodes.
.option reltol=2e-4 chgtol=1e-16 rshunt=1e9

.param period={tsel > 0.5 ? 8n : 12n}
.param edge=1n
.csparam period={period}
.csparam edge={edge}
.csparam vfull={vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK
* Two reads and then the offset trials, one a cycle, at the datasheet's cycle time with 50% duty.
VCLK clk_src 0 PULSE(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
XBCLK clk clk_src vbench 0 sg13g2_buf_8

* CAPTURED INPUTS
* The capture latches' outputs. The control script steps the address while the transient is
* stopped in a low phase, and kit buffers give the edges.
VA0 a0_src 0 0
VA1 a1_src 0 0
VTSEL tsel_src 0 {tsel*vdd}
XBA0 a_l0 a0_src vbench 0 sg13g2_buf_2
XBA1 a_l1 a1_src vbench 0 sg13g2_buf_2
XBTSEL tsel_l tsel_src vbench 0 sg13g2_buf_2

* TIMING AND WORD-LINE PATH
* A read: CE_L is tied high, WE_L and WR low.
XTIMING clk vdd 0 se_out se_early 0 pch_b cap capd wlstart wlen sae wden vdd 0 rf_timing
XSEDLY wlstart tsel_l se_out se_early vdd 0 rf_sedly
XDEC a_l0 a_l1 0 0 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rf_dec

* LOADS OF THE OTHER FIFTEEN COLUMNS
* The gate charge of one rf_pre, rf_sa, rf_wdrv, cell and capture latch from the loads bench at ss
* (1.89, 3.02, 2.27, 0.85 and 2.98 fF), times the blocks not simulated, plus each line's wire as
* rf16x16 estimates it. Run loads again when the gates of those blocks change.
XCPCH pch_b 0 cparasitic c=41.9f
XCSAE sae 0 cparasitic c=58.9f
XCWDEN wden 0 cparasitic c=49.9f
XCCAP cap 0 cparasitic c=28.9f
XCCAPD capd 0 cparasitic c=55.7f
XCWL0 wl0 0 cparasitic c=22.4f
XCWL1 wl1 0 cparasitic c=22.4f
XCWL2 wl2 0 cparasitic c=23.2f
XCWL3 wl3 0 cparasitic c=23.2f

* COLUMN SLICE
* Word 0 holds 0 and word 1 holds 1. The flip rails rest low while the latch decides, as in the
* macro, so the latch outputs see equal loads. The fourteen idle cells and the write driver load each bit line
* by 5.1 fF, measured at ss, 0.9 V, beside 7.0 fF of wire. Their leakage (0.65 nA at 105 C) moves the
* split by under 1 mV and is left out.
XCELL0 bl blb wl0 vdd 0 rf_cell
XCELL1 bl blb wl1 vdd 0 rf_cell
XCBL bl 0 cparasitic c=12.1f
XCBLB blb 0 cparasitic c=12.1f
XPRE bl blb pch_b vdd rf_pre
XSA sa_bl sa_blb sae d1 d0 vdd 0 rf_sa
XXOR d1 d0 0 0 s_b r_b vdd 0 rf_xor

* MEASUREMENT SOURCES
* Both are 0 V through the reads. The offset trials lower one input of the same latch.
VOS0 sa_bl bl 0
VOS1 sa_blb blb 0

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(bl)={vdd} v(blb)={vdd}

.control
save v(clk) v(sae) v(bl) v(blb) v(xsa.lt) v(xsa.lc)
let half = vfull/2
set vfull = "$&vfull"
set half = "$&half"

* READS
* Address 0 (word 0) at the first edge and address 1 at the second. The transient stops in each low
* phase for the next address.
let tpause = edge + 0.75*period
stop when time > $&tpause
let tend = edge + 12*period
tran 20p $&tend 0 0.5n
alter va0 dc = $vfull
delete all
let tpause = edge + 1.75*period
stop when time > $&tpause
resume

let tclk = -1
let tsae0 = -1
let tsae1 = -1
meas tran tclk when v(clk)=$half rise=1
meas tran tsae0 when v(sae)=$half rise=1
meas tran tsae1 when v(sae)=$half rise=2
if tclk lt 0 or tsae0 lt 0 or tsae1 lt 0
  echo sense enable missing
  quit 1
end
let bl0 = -1
let blb0 = -1
let bl1 = -1
let blb1 = -1
meas tran bl0 find v(bl) at=$&tsae0
meas tran blb0 find v(blb) at=$&tsae0
meas tran bl1 find v(bl) at=$&tsae1
meas tran blb1 find v(blb) at=$&tsae1
if bl0 lt -0.5 or blb0 lt -0.5 or bl1 lt -0.5 or blb1 lt -0.5
  echo bit lines not found at sense enable
  quit 1
end
let split0 = blb0 - bl0
let split1 = bl1 - blb1
let clk_sae_ns = 1e9*(tsae0 - tclk)

* OFFSET SEARCH
* From the third edge on, each cycle reads address 2, whose word line reaches no cell of the slice,
* so the latch sees the precharged bit lines and the offset source alone. The source is stepped in
* the low phase before each trial, and the sign of lt - lc 1.6 ns after SAE tells on which side of
* the offset x lies. Bisection over -256 to 256 mV in nine trials, since the short-gate latch's offset
* reaches past 64 mV in a few samples.
alter va0 dc = 0
alter va1 dc = $vfull
let xlo = -0.256
let xhi = 0.256
foreach trial 1 2 3 4 5 6 7 8 9
  let x = (xlo + xhi)/2
  if x gt 0
    alter vos0 dc = -$&x
    alter vos1 dc = 0
  else
    alter vos0 dc = 0
    alter vos1 dc = $&x
  end
  let tpause = tsae0 + ($trial + 1)*period + 1.7n
  delete all
  stop when time > $&tpause
  resume
  let tfire = -1
  let rise = $trial + 2
  meas tran tfire when v(sae)=$half rise=$&rise
  if tfire lt 0
    echo sense enable missing in an offset trial
    quit 1
  end
  let tdecide = tfire + 1.6n
  let vt = -1
  let vc = -1
  meas tran vt find v(xsa.lt) at=$&tdecide
  meas tran vc find v(xsa.lc) at=$&tdecide
  if vt lt -0.5 or vc lt -0.5
    echo latch not found in an offset trial
    quit 1
  end
  if vt lt vc
    let xlo = x
  else
    let xhi = x
  end
  let tpause = edge + ($trial + 1.75)*period
  delete all
  stop when time > $&tpause
  resume
end
let offset = (xlo + xhi)/2
if xlo lt -0.255 or xhi gt 0.255
  echo offset outside the search interval
  quit 1
end

* MARGIN
* Read 1 needs BLB below BL by minus the offset of read 0.
let margin0 = split0 - offset
let margin1 = split1 + offset
let split_mv = 1000*split0
let offset_mv = 1000*offset
let margin_mv = 1000*margin0
if margin1 lt margin0
  let split_mv = 1000*split1
  let offset_mv = -1000*offset
  let margin_mv = 1000*margin1
end
echo clk_sae_ns = $&clk_sae_ns
echo split_mv = $&split_mv
echo offset_mv = $&offset_mv
echo margin_mv = $&margin_mv
.endc

.end
