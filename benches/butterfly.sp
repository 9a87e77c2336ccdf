rf16x16 read butterfly of the bitcell, both transfer curves written out

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf_half.spice

* SUPPLY AND READ BIAS
vvdd vdd 0 {vdd}
vu u 0 0

* LEFT AND RIGHT CURVES
* As in the SNM bench, each input follows its output shifted by sqrt(2)*u, so one sweep of u traces
* both curves.
xleft xl yl vdd vdd vdd 0 rf_half
eleft xl yl u 0 1.41421356
xright yr xr vdd vdd vdd 0 rf_half
eright yr xr u 0 -1.41421356

.control
dc vu -0.95 0.95 2m
wrdata butterfly.txt v(xl) v(yl) v(xr) v(yr)

* SMALLER LOBE
let dist = ((v(xl) + v(yl)) - (v(xr) + v(yr))) / sqrt(2)
let inside = (v(xl) ge 0) * (v(xl) le v(vdd)) * (v(yr) ge 0) * (v(yr) le v(vdd))
let dist = dist * inside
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
