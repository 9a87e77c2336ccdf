rf16x16 line loads: charge that one block's gates draw from PCH_B, SAE, WDEN, a word line and a latch gate

.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_wdrv.spice
.include ../cells/rf_xor.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* DRIVE
* One kit buffer for each pin, with a 0 V source that reads its charge.
VRAMP ramp_src 0 PWL(0 0 1n 0 1.1n {vdd})
XBPCH pch_drv ramp_src vbench 0 sg13g2_buf_2
XBSAE sae_drv ramp_src vbench 0 sg13g2_buf_2
XBWDEN wden_drv ramp_src vbench 0 sg13g2_buf_2
XBWL wl_drv ramp_src vbench 0 sg13g2_buf_2
XBGATE gate_drv ramp_src vbench 0 sg13g2_buf_2
VMPCH pch_drv pch 0
VMSAE sae_drv sae 0
VMWDEN wden_drv wden 0
VMWL wl_drv wl 0
VMGATE gate_drv gate 0

* BLOCKS
* The precharge and the cell see precharged bit lines, and the latch a split of 50 mV as in a read.
XPRE vdd vdd pch vdd rf_pre
XSA vdd sa_blb sae d1 d0 vdd 0 rf_sa
VSPLIT vdd sa_blb 50m
XXOR d1 d0 0 vdd s_b r_b vdd 0 rf_xor
XWDRV 0 vdd wden wd_bl wd_blb vdd 0 rf_wdrv
VWBL wd_bl 0 {vdd}
VWBLB wd_blb 0 {vdd}
XCELL vdd vdd wl vdd 0 rf_cell
XLATCH latch_q 0 gate vdd 0 sg13g2_dlhq_1

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
save i(vmpch) i(vmsae) i(vmwden) i(vmwl) i(vmgate) v(vdd)
tran 5p 3n
let vfull = v(vdd)[0]
meas tran q_pch integ i(vmpch) from=0.9n to=3n
meas tran q_sae integ i(vmsae) from=0.9n to=3n
meas tran q_wden integ i(vmwden) from=0.9n to=3n
meas tran q_wl integ i(vmwl) from=0.9n to=3n
meas tran q_gate integ i(vmgate) from=0.9n to=3n
let pre_ff = 1e15*q_pch/vfull
let sa_ff = 1e15*q_sae/vfull
let wdrv_ff = 1e15*q_wden/vfull
let cell_ff = 1e15*q_wl/vfull
let latch_ff = 1e15*q_gate/vfull
echo pre_ff = $&pre_ff
echo sa_ff = $&sa_ff
echo wdrv_ff = $&wdrv_ff
echo cell_ff = $&cell_ff
echo latch_ff = $&latch_ff
.endc

.end
