rf16x16 read yield: bit-line split at sense enable less the sense amplifier's offset

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_xor.spice
.include ../cells/rf_dec_slice.spice
.include ../cells/rf_sedly.spice
.include ../cells/rf_timing.spice

* TOLERANCES
* The reads run at the reference settings (reltol = 1e-4, chgtol = 1e-17, 20 ps step). At
* reltol = 2e-4 and chgtol = 1e-16 the split came out up to 8 mV high in ten samples. In sample 17
* at -40 C, 2e-4 and 1e-17 still read 3.6 mV high, while 5e-5, 3e-18 and 10 ps moved the split by
* 0.4 mV (probe run yield_acc). The offset trials set their own (OFFSET SEARCH). The shunt keeps
* the solver off floating stack nodes. Newton from zero never finds the slice's operating point, so
* gmin stepping starts at once and in steps of 3, which takes about 140 in place of 240 iterations.
.option reltol=1e-4 chgtol=1e-17 rshunt=1e9 noopiter gminfactor=3

.param period={tsel > 0.5 ? 8n : 12n}
.param edge=0.1n
.csparam period={period}
.csparam edge={edge}
.csparam vfull={vdd}
.param reference=0
.csparam reference={reference}
.param trial=0

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* SENSE AMPLIFIER
* The offset trials run on a netlist of their own (trial = 1), which holds the amplifier and its bit
* lines alone. The amplifier and its load come first in both, so both draw the same mismatch for them.
XSA sa_bl sa_blb sae d1 d0 vdd 0 rf_sa
XXOR d1 d0 0 0 s_b r_b vdd 0 rf_xor

* MEASUREMENT SOURCES
* Both are 0 V through the reads. The offset trials lower one input of the same latch.
VOS0 sa_bl bl 0
VOS1 sa_blb blb 0

.if (trial < 0.5)

* CLOCK
* Each read is a transient of its own from the operating point with the clock low, and ends once SAE
* is high.
VCLK clk_src 0 PULSE(0 {vdd} {edge} 100p 100p {period/2 - 100p} {period})
XBCLK clk clk_src vbench 0 sg13g2_buf_8

* CAPTURED INPUTS
* The outputs of the address latches and of rf_ctrl's TSEL latch, driven through kit buffers. The
* control script sets the address before each transient.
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
XDEC a_l0 a_l1 wlen wl0 wl1 vdd 0 rf_dec_slice

.endif

* LOADS OF THE OTHER FIFTEEN COLUMNS
* The gate charge of one rf_pre, rf_sa, rf_wdrv, cell and kit capture latch and of rf_dec's CAP pin
* from the loads bench at ss (1.89, 2.88, 2.27, 0.85, 2.98 and 2.27 fF), times the blocks not
* simulated, plus each line's wire as rf16x16 estimates it. Run loads again when the gates of those
* blocks change.
XCPCH pch_b 0 cparasitic c=41.9f
XCSAE sae 0 cparasitic c=56.8f
XCWDEN wden 0 cparasitic c=49.9f
XCCAP cap 0 cparasitic c=19.2f
XCCAPD capd 0 cparasitic c=55.7f
XCWL0 wl0 0 cparasitic c=22.4f
XCWL1 wl1 0 cparasitic c=22.4f

.if (trial < 0.5)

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

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(bl)={vdd} v(blb)={vdd}

.else

* TRIAL COLUMN
* The same cells, precharge and bit-line load, with both word lines off. Kit buffers into the PCH_B
* and SAE lines' loads let go of the bit lines and then fire the latch, 0.3 ns apart. PCH_B lifts the
* bit lines above VDD as in a read. The SAE buffer rises in 300 ps (10 to 90%) at ss, 0.9 V, -40 C,
* where the macro's SAE takes 360 ps.
XCELL0 bl blb 0 vdd 0 rf_cell
XCELL1 bl blb 0 vdd 0 rf_cell
XCBL bl 0 cparasitic c=12.1f
XCBLB blb 0 cparasitic c=12.1f
XPRE bl blb pch_b vdd rf_pre
VPCH pch_src 0 PULSE(0 {vdd} 0.1n 100p 100p 5n 10n)
XBPCH pch_b pch_src vbench 0 sg13g2_buf_4
VSAE sae_src 0 PULSE(0 {vdd} 0.4n 100p 100p 5n 10n)
XBSAE sae sae_src vbench 0 sg13g2_buf_4

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(bl)={vdd} v(blb)={vdd}

.endif

.control
save v(clk) v(sae) v(bl) v(blb) v(xsa.lt) v(xsa.lc)
let half = vfull/2
let sae_high = 0.6*vfull
set vfull = "$&vfull"
set half = "$&half"
let tmax = 20p
let resolution = 2e-3
* reference=1 runs each trial as a read cycle of the whole slice, searches to 0.0625 mV and takes the
* middle of the bracket.
if reference > 0.5
  let resolution = 0.0625e-3
end

* READ 0
* Word 0 holds 0. The transient stops once SAE is high.
let tread = edge + period/2
stop when v(sae) > $&sae_high
tran 20p $&tread 0 $&tmax
delete all
let tclk = -1
let tsae0 = -1
let bl0 = -1
let blb0 = -1
meas tran tclk when v(clk)=$half rise=1
meas tran tsae0 when v(sae)=$half rise=1
meas tran bl0 find v(bl) at=$&tsae0
meas tran blb0 find v(blb) at=$&tsae0
if tclk lt 0 or tsae0 lt 0 or bl0 lt -0.5 or blb0 lt -0.5
  echo read 0 not found at sense enable
  quit 1
end
let split0 = blb0 - bl0
let clk_sae_ns = 1e9*(tsae0 - tclk)
set split0 = "$&split0"
set clk_sae_ns = "$&clk_sae_ns"
set tsae0 = "$&tsae0"

* READ 1
alter va0 dc = $vfull
stop when v(sae) > $&sae_high
tran 20p $&tread 0 $&tmax
delete all
let tsae1 = -1
let bl1 = -1
let blb1 = -1
meas tran tsae1 when v(sae)=$half rise=1
meas tran bl1 find v(bl) at=$&tsae1
meas tran blb1 find v(blb) at=$&tsae1
if tsae1 lt 0 or bl1 lt -0.5 or blb1 lt -0.5
  echo read 1 not found at sense enable
  quit 1
end
let split1 = bl1 - blb1
set split1 = "$&split1"
destroy all

* OFFSET SEARCH
* A trial fires the latch once with the offset source at x, and the sign of lt - lc 1.6 ns after SAE
* tells on which side of the offset x lies. The bisection starts on -64 to 64 mV, where most samples
* lie. An end of that interval is tried only once the bracket has shrunk onto it, and if the offset
* lies beyond, the bracket reaches out to 256 mV. A bracket still at -256 or 256 mV fails the sample.
* Each trial is a transient of its own from the operating point. On the trial netlist a trial costs
* about a tenth of one on the whole slice, where it read address 2, whose word line reaches no cell,
* so the trials keep the reads' settings. At reltol = 1e-3 and chgtol = 1e-16 one sample in 400
* stopped on a time step too small as its latch regenerated from near balance (run yield_if_400).
let ttrial = 3n
if reference < 0.5
  alterparam trial = 1
  reset
  save v(sae) v(xsa.lt) v(xsa.lc)
else
  alter va0 dc = 0
  alter va1 dc = $vfull
  let ttrial = $tsae0 + 1.8n
end
let inner = 0.064
let outer = 0.256
let xlo = -inner
let xhi = inner
let x = 0
let lo_open = 1
let hi_open = 1
let trials = 0
let searching = 1
while searching > 0.5
  if x gt 0
    alter vos0 dc = -$&x
    alter vos1 dc = 0
  else
    alter vos0 dc = 0
    alter vos1 dc = $&x
  end
  tran 20p $&ttrial 0 $&tmax
  let tfire = -1
  let vt = -1
  let vc = -1
  meas tran tfire when v(sae)=$half rise=1
  let tdecide = tfire + 1.6n
  meas tran vt find v(xsa.lt) at=$&tdecide
  meas tran vc find v(xsa.lc) at=$&tdecide
  if tfire lt 0 or vt lt -0.5 or vc lt -0.5
    echo latch decision not found in an offset trial
    quit 1
  end
  let below = vt lt vc
  set below = "$&below"
  destroy all
  let trials = trials + 1
  if $below > 0.5
    if x ge xhi
      let xhi = outer
      let hi_open = 0
    end
    let xlo = x
    let lo_open = 0
  else
    if x le xlo
      let xlo = -outer
      let lo_open = 0
    end
    let xhi = x
    let hi_open = 0
  end
  let x = (xlo + xhi)/2
  if xhi - xlo lt 1.001*resolution
    let searching = 0
    if hi_open > 0.5
      let x = xhi
      let searching = 1
    end
    if lo_open > 0.5
      let x = xlo
      let searching = 1
    end
  end
  if trials ge 30
    echo offset search did not converge
    quit 1
  end
end
if xlo lt -0.999*outer or xhi gt 0.999*outer
  echo offset outside the search interval
  quit 1
end

* MARGIN
* Read 1 needs BLB below BL by minus the offset of read 0. Each read takes the end of the bracket
* that lowers its margin.
let olo = xlo
let ohi = xhi
if reference > 0.5
  let olo = (xlo + xhi)/2
  let ohi = olo
end
let margin0 = $split0 - ohi
let margin1 = $split1 + olo
let split_mv = 1000*$split0
let offset_mv = 1000*ohi
let margin_mv = 1000*margin0
if margin1 lt margin0
  let split_mv = 1000*$split1
  let offset_mv = -1000*olo
  let margin_mv = 1000*margin1
end
let bracket_mv = 1000*(xhi - xlo)
echo clk_sae_ns = $clk_sae_ns
echo split_mv = $&split_mv
echo offset_mv = $&offset_mv
echo margin_mv = $&margin_mv
echo bracket_mv = $&bracket_mv
echo trials = $&trials
.endc

.end
