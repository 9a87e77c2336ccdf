rf16x16 sense amplifier near its offset: the losing output must stay low

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf_sa.spice
.include ../cells/rf_xor.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* BIT LINES
* BLB sits at the supply and BL above it by the split, each through the precharge device's resistance.
VBL bl_src 0 {vdd}
RBL bl_src bl 2k
XCBL bl 0 cparasitic c=20f
VBLB blb_src 0 {vdd}
RBLB blb_src blb 2k
XCBLB blb 0 cparasitic c=20f

* SENSE ENABLE
* The line carries sixteen latch tails and its wire, as in the macro.
VSAE sae_src 0 PWL(0 0 1n 0 1.1n {vdd})
XBSAE sae sae_src vbench 0 sg13g2_buf_8
XCSAE sae 0 cparasitic c=78.4f

XSA bl blb sae d1 d0 vdd 0 rf_sa
XXOR d1 d0 0 vdd s_b r_b vdd 0 rf_xor

.control
save v(vdd) v(sae) v(d1) v(d0) v(xsa.lt) v(xsa.lc)
op
let vfull = v(vdd)
set vfull = "$&vfull"

* OFFSET
* Bisection over -60 to 60 mV of BL above BLB, eleven trials, asking for D1.
set lo = -0.06
set hi = 0.06
repeat 11
  let x = ($lo + $hi) / 2
  set x = "$&x"
  let vbl = $vfull + x
  alter vbl dc = $&vbl
  tran 5p 8n
  let last = length(v(xsa.lt)) - 1
  if v(xsa.lc)[last] gt v(xsa.lt)[last]
    set hi = $x
  else
    set lo = $x
  end
end
let edge = ($hi ge 0.06) + ($lo le -0.06)
if edge gt 0
  echo offset outside the search interval
  quit 1
end
let offset = ($lo + $hi) / 2

* ONE MILLIVOLT ABOVE THE OFFSET
let vbl = $vfull + offset + 1m
set offset = "$&offset"
alter vbl dc = $&vbl
tran 5p 8n
let last = length(v(d1)) - 1
if v(d0)[last] gt 0.5 * $vfull
  echo latch resolved to D0
  quit 1
end

* Near the offset the latch can take longer than the window at the cold corners. Only the lower rail
* is judged, and the resolution time is printed when D1 gets there.
let pick = v(d1) lt v(d0)
let lower = pick * v(d1) + (1 - pick) * v(d0)
let offset_mv = 1000 * $offset
let glitch_pct = 100 * vecmax(lower) / $vfull
echo offset_mv = $&offset_mv
echo glitch_pct = $&glitch_pct
if v(d1)[last] gt 0.5 * $vfull
  let half = $vfull / 2
  meas tran tsae when v(sae)=$&half rise=1
  meas tran td1 when v(d1)=$&half rise=1
  let resolve_ns = (td1 - tsae) * 1e9
  echo resolve_ns = $&resolve_ns
end
.endc

.end
