rf16x16 write trip point of the bitcell

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice

.param ramp = 200n

* SUPPLY AND WORD LINE
vvdd vdd 0 {vdd}
vwl wl 0 {vdd}

* BIT LINES
* BL falls and recovers first, then BLB falls, so each side is written once against the other's data.
vbl bl 0 pwl 0 {vdd} 10n {vdd} {10n + ramp} 0 {20n + ramp} 0 {20n + 1.5 * ramp} {vdd}
vblb blb 0 pwl 0 {vdd} {40n + 1.5 * ramp} {vdd} {40n + 2.5 * ramp} 0

xcell bl blb wl vdd 0 rf_cell

* Start with q high so the first ramp on BL writes a zero.
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 0.2n 560n
let half = v(vdd)[0] / 2

* TRIP POINTS
* A measure that fails keeps its old value, so both start negative and are checked before printing.
let trip_true = -1
let trip_comp = -1
meas tran trip_true find v(bl) when v(xcell.q)=$&half fall=1
meas tran trip_comp find v(blb) when v(xcell.qb)=$&half fall=1
if trip_true le 0 or trip_comp le 0
  echo write trip not found
else
  let trip = trip_true
  if trip_comp lt trip_true
    let trip = trip_comp
  end
  let trip_mv = 1000 * trip
  echo trip_mv = $&trip_mv
end
.endc

.end
