rf16x16 line loads: charge that one block's gates draw from PCH_B, SAE, WDEN, a word line, a latch gate, the decoder's CAP pin and a flip-flop's D pin

.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_wdrv.spice
.include ../cells/rf_xor.spice
.include ../cells/rf_dec.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* DRIVE
* One kit buffer for each pin, with a 0 V source that reads its charge.
VRAMP ramp_src 0 PWL(0 0 1n 0 1.1n {vdd})
VDROP drop_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
XBPCH pch_drv ramp_src vbench 0 sg13g2_buf_2
XBSAE sae_drv ramp_src vbench 0 sg13g2_buf_2
XBWDEN wden_drv ramp_src vbench 0 sg13g2_buf_2
XBWL wl_drv ramp_src vbench 0 sg13g2_buf_2
XBGATE gate_drv ramp_src vbench 0 sg13g2_buf_2
XBCAP cap_drv ramp_src vbench 0 sg13g2_buf_2
XBRISE rise_drv ramp_src vbench 0 sg13g2_buf_2
XBFALL fall_drv drop_src vbench 0 sg13g2_buf_2
VMPCH pch_drv pch 0
VMSAE sae_drv sae 0
VMWDEN wden_drv wden 0
VMWL wl_drv wl 0
VMGATE gate_drv gate 0
VMCAP cap_drv cap 0
VMRISE rise_drv d_rise 0
VMFALL fall_drv d_fall 0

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
* The decoder's address latches open with the address low and WLEN off.
XDEC 0 0 0 0 cap 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_dec
* The flip-flops rest with the clock low, as the Q loads of the macro benches do.
XFLOPR rise_q rise_qn 0 d_rise vdd vdd 0 sg13g2_dfrbp_1
XFLOPF fall_q fall_qn 0 d_fall vdd vdd 0 sg13g2_dfrbp_1

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
save i(vmpch) i(vmsae) i(vmwden) i(vmwl) i(vmgate) i(vmcap) i(vmrise) i(vmfall) v(vdd)
tran 5p 3n
let vfull = v(vdd)[0]
meas tran q_pch integ i(vmpch) from=0.9n to=3n
meas tran q_sae integ i(vmsae) from=0.9n to=3n
meas tran q_wden integ i(vmwden) from=0.9n to=3n
meas tran q_wl integ i(vmwl) from=0.9n to=3n
meas tran q_gate integ i(vmgate) from=0.9n to=3n
meas tran q_cap integ i(vmcap) from=0.9n to=3n
meas tran q_rise integ i(vmrise) from=0.9n to=3n
meas tran q_fall integ i(vmfall) from=0.9n to=3n
let pre_ff = 1e15*q_pch/vfull
let sa_ff = 1e15*q_sae/vfull
let wdrv_ff = 1e15*q_wden/vfull
let cell_ff = 1e15*q_wl/vfull
let latch_ff = 1e15*q_gate/vfull
let dec_cap_ff = 1e15*q_cap/vfull
let flop_rise_ff = 1e15*q_rise/vfull
let flop_fall_ff = -1e15*q_fall/vfull
echo pre_ff = $&pre_ff
echo sa_ff = $&sa_ff
echo wdrv_ff = $&wdrv_ff
echo cell_ff = $&cell_ff
echo latch_ff = $&latch_ff
echo dec_cap_ff = $&dec_cap_ff
echo flop_rise_ff = $&flop_rise_ff
echo flop_fall_ff = $&flop_fall_ff
.endc

.end
