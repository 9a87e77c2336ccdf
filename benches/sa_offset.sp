rf16x16 sense amplifier offset: the split at its inputs where the latch changes its decision

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_xor.spice

* TOLERANCES
* The trials take the offset trials' settings of the read-yield slice.
.option reltol=1e-3 chgtol=1e-16

.param edge=0.1n
.param t_release={edge + 0.1n}
.param t_fire={t_release + 0.15n}
.param window=0.8n
.csparam vfull={vdd}
.csparam t_fire={t_fire}
.csparam window={window}

* SUPPLIES
* The amplifier has a supply of its own, so that its energy a read can be read from it.
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VSA vsa 0 {vdd}

* PRECHARGE
* The bit lines are precharged, then released to float before SAE fires, so the input pair's
* kickback moves them as in a read.
VPCH pch_src 0 PWL(0 0 {t_release} 0 {t_release + edge} {vdd})
XBPCH pch_b pch_src vbench 0 sg13g2_buf_2
XPRE bl blb pch_b vdd rf_pre

* BIT LINES
* Sixteen idle cells and the write driver (5.2 fF, measured at ss, 1.08 V) and 7.0 fF of wire.
XCBL bl 0 cparasitic c=12.2f
XCBLB blb 0 cparasitic c=12.2f

* SENSE ENABLE
* The kit buffer matches the SAE driver of rf_timing. The line carries the other fifteen latch
* tails (4.32 fF each, loads bench at ss) and its wire.
VSAE sae_src 0 PWL(0 0 {t_fire} 0 {t_fire + edge} {vdd} {t_fire + window} {vdd} {t_fire + window + edge} 0)
XBSAE sae sae_src vbench 0 sg13g2_buf_4
XCSAE sae 0 cparasitic c=78.4f

* AMPLIFIER AND ITS LOADS
* The split sources sit between the bit lines and the inputs, so the kickback still acts on the
* bit lines. The flip rails rest low while the latch decides, as in the macro.
VSPL sa_bl bl 0
VSPLB sa_blb blb 0
XSA sa_bl sa_blb sae d1 d0 vsa 0 rf_sa
* D1 and D0 carry the drawn D lines of rf_col (6 to 8 fF).
XCD1 d1 0 cparasitic c=7.0f
XCD0 d0 0 cparasitic c=7.0f
XXOR d1 d0 0 0 s_b r_b vdd 0 rf_xor

.control
save v(sae) v(bl) v(blb) v(d1) v(d0) v(xsa.lt) v(xsa.lc) i(vsa)
let half = vfull/2
set half = "$&half"
let tdecide = t_fire + 0.8n
let tstop = tdecide + 20p
let tmax = 50p

* OFFSET SEARCH
* A positive split holds BL above BLB, and D1 wins when lt ends below lc. Bisection over -64 to
* 64 mV down to a 2 mV bracket, which takes six trials. An end of the interval is tried only once
* the bracket has shrunk onto it, and a sample whose offset lies beyond fails. Against trials that
* decide 1.6 ns after SAE with 5 ps steps, the offset moved by at most 0.5 mV in twelve samples at
* ss, 1.08 V, -40 C.
let outer = 0.064
let resolution = 2e-3
let xlo = -outer
let xhi = outer
let x = 0
let lo_open = 1
let hi_open = 1
let trials = 0
let searching = 1
while searching > 0.5
  if x gt 0
    alter vsplb dc = -$&x
    alter vspl dc = 0
  else
    alter vsplb dc = 0
    alter vspl dc = $&x
  end
  tran 5p $&tstop 0 $&tmax
  let vt = -1
  let vc = -1
  meas tran vt find v(xsa.lt) at=$&tdecide
  meas tran vc find v(xsa.lc) at=$&tdecide
  if vt lt -0.5 or vc lt -0.5
    echo latch decision not found in an offset trial
    quit 1
  end
  let above = vt lt vc
  set above = "$&above"
  destroy all
  let trials = trials + 1
  if $above > 0.5
    if x le -0.999*outer
      echo offset outside the search interval
      quit 1
    end
    if x ge 0.999*outer
      let hi_open = 0
    end
    let xhi = x
  else
    if x ge 0.999*outer
      echo offset outside the search interval
      quit 1
    end
    if x le -0.999*outer
      let lo_open = 0
    end
    let xlo = x
  end
  let x = (xlo + xhi)/2
  if xhi - xlo lt 1.001*resolution
    let searching = 0
    if hi_open > 0.5 and xhi ge 0.999*outer
      let x = outer
      let searching = 1
    end
    if lo_open > 0.5 and xlo le -0.999*outer
      let x = -outer
      let searching = 1
    end
  end
  if trials ge 20
    echo offset search did not converge
    quit 1
  end
end
let offset = (xlo + xhi)/2
let offset_mv = 1000*offset

* READ 30 MV PAST THE OFFSET
* A whole cycle of SAE at a split 30 mV above the sample's offset gives the resolution time, the
* droop of each bit line under the kickback and the amplifier's energy, reset included. The run goes
* on 1.5 ns past SAE's fall, because the reset devices take about 1 ns to recharge pt and pc at ss.
let x = offset + 0.03
if x gt 0
  alter vsplb dc = -$&x
  alter vspl dc = 0
else
  alter vsplb dc = 0
  alter vspl dc = $&x
end
let tend = t_fire + window + 1.5n
tran 5p $&tend 0 $&tmax
let tsae = -1
let td1 = -1
let bl_fire = -1
let blb_fire = -1
meas tran tsae when v(sae)=$half rise=1
meas tran td1 when v(d1)=$half rise=1
meas tran bl_fire find v(bl) at=$&tsae
meas tran blb_fire find v(blb) at=$&tsae
if tsae lt 0 or td1 lt 0 or bl_fire lt 0 or blb_fire lt 0
  echo read past the offset did not resolve to D1
  quit 1
end
let tfall = t_fire + window
let bl_low = -1
let blb_low = -1
let d0_high = -1
let q_sa = 1
meas tran bl_low min v(bl) from=$&tsae to=$&tfall
meas tran blb_low min v(blb) from=$&tsae to=$&tfall
meas tran d0_high max v(d0) from=$&tsae to=$&tfall
meas tran q_sa integ i(vsa) from=$&t_fire to=$&tend
if bl_low lt 0 or blb_low lt 0 or d0_high lt -0.5 or q_sa ge 0
  echo droop, losing rail or supply charge not found
  quit 1
end
let resolve_ns = 1e9*(td1 - tsae)
let kick_bl_mv = 1000*(bl_fire - bl_low)
let kick_blb_mv = 1000*(blb_fire - blb_low)
let glitch_pct = 100*d0_high/vfull
let energy_fj = -1e15*q_sa*vfull
echo offset_mv = $&offset_mv
echo trials = $&trials
echo resolve_ns = $&resolve_ns
echo kick_bl_mv = $&kick_bl_mv
echo kick_blb_mv = $&kick_blb_mv
echo glitch_pct = $&glitch_pct
echo energy_fj = $&energy_fj
.endc

.end
