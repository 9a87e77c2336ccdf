rf16x16 read static noise margin of the bitcell

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../cells/rf_half.spice

* SUPPLY AND READ BIAS
vvdd vdd 0 {vdd}
vu u 0 0

* LEFT CURVE
* The input follows the output shifted by sqrt(2)*u, so the point on the curve is found on the line of constant u.
xleft xl yl vdd vdd vdd 0 rf_half
eleft xl yl u 0 1.41421356

* RIGHT CURVE
xright yr xr vdd vdd vdd 0 rf_half
eright yr xr u 0 -1.41421356

.control
dc vu -0.95 0.95 2m

* ROTATED DISTANCE
let vleft = (v(xl) + v(yl)) / sqrt(2)
let vright = (v(xr) + v(yr)) / sqrt(2)
let dist = vleft - vright

* Points whose inputs leave the rails lie beyond the stable points, where the curves only extrapolate.
let inside = (v(xl) ge 0) * (v(xl) le v(vdd)) * (v(yr) ge 0) * (v(yr) le v(vdd))
let dist = dist * inside

* SMALLER LOBE
let upper = vecmax(dist) / sqrt(2)
let lower = -vecmin(dist) / sqrt(2)
let snm = upper
if lower lt upper
  let snm = lower
end
let read_snm_mv = 1000 * snm
echo read_snm_mv = $&read_snm_mv
.endc

.end
