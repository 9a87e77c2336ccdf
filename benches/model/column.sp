rf16x16 model block run: SAE to the latch outputs and the flip rails, on to Q, the write, and the columns' energy

.include ../../cells/rf_cold.spice
.include ../../cells/rf_colf.spice

* Two reads and a write, 12 ns apart. The lines take the edges that the timing run gave, each
* through a kit buffer. The bench sets t_clk_pch and the other stage times in ns, and t_wl_sae to
* the selected tap's.
.param period=12n
.param c1=1n
.param c2={c1 + period}
.param c3={c1 + 2*period}
.param half={period/2}
.param wl_on={t_clk_wlen + t_wlen_wl}
.param wl_off={t_clk_wlen_off + t_wlen_wl}
.param sae_on={wl_on + t_wl_sae}
.param tstop={c3 + half}
.csparam tstop={tstop}
.csparam period={period}
.csparam c1={c1}
.csparam c2={c2}
.csparam c3={c3}
.option reltol=1e-4

* SUPPLIES
* The critical column, a schematic data column, the flip column, the other columns' XORs on the
* rails and the output latches each have a supply of their own.
VCOL vcol 0 {vdd}
VDATA vdata 0 {vdd}
VFLIP vflip 0 {vdd}
VLOAD vload 0 {vdd}
VOUT vout 0 {vdd}
VBENCH vbench 0 {vdd}
VREF vref 0 {vdd}
RREF vref 0 1meg

* LINES
VPCH pch_src 0 PWL(0 0 {c1 + t_clk_pch} 0 {c1 + t_clk_pch + 100p} {vdd} {c1 + half + t_fall_pch} {vdd} {c1 + half + t_fall_pch + 100p} 0
+ {c2 + t_clk_pch} 0 {c2 + t_clk_pch + 100p} {vdd} {c2 + half + t_fall_pch} {vdd} {c2 + half + t_fall_pch + 100p} 0
+ {c3 + t_clk_pch} 0 {c3 + t_clk_pch + 100p} {vdd})
VWL0 wl0_src 0 PWL(0 0 {c1 + wl_on} 0 {c1 + wl_on + 100p} {vdd} {c1 + wl_off} {vdd} {c1 + wl_off + 100p} 0
+ {c3 + wl_on} 0 {c3 + wl_on + 100p} {vdd})
VWL1 wl1_src 0 PWL(0 0 {c2 + wl_on} 0 {c2 + wl_on + 100p} {vdd} {c2 + wl_off} {vdd} {c2 + wl_off + 100p} 0)
VSAE sae_src 0 PWL(0 0 {c1 + sae_on} 0 {c1 + sae_on + 100p} {vdd} {c1 + half + t_fall_sae} {vdd} {c1 + half + t_fall_sae + 100p} 0
+ {c2 + sae_on} 0 {c2 + sae_on + 100p} {vdd} {c2 + half + t_fall_sae} {vdd} {c2 + half + t_fall_sae + 100p} 0)
VWDEN wden_src 0 PWL(0 0 {c3 + t_clk_wden} 0 {c3 + t_clk_wden + 100p} {vdd})
XBPCH pch_b pch_src vbench 0 sg13g2_buf_8
XBSAE sae sae_src vbench 0 sg13g2_buf_8
XBWDEN wden wden_src vbench 0 sg13g2_buf_8
XBWL0 wl0 wl0_src vbench 0 sg13g2_buf_4
XBWL1 wl1 wl1_src vbench 0 sg13g2_buf_4

* WRITE DATA
* The write of word 0 puts 1 in the flip column and 0 in the critical one.
VD2 d2_src 0 {vdd}
VD15 d15_src 0 0
XBD2 d_l2 d2_src vbench 0 sg13g2_buf_2
XBD15 d_l15 d15_src vbench 0 sg13g2_buf_2
XBD0 d_l0 d15_src vbench 0 sg13g2_buf_2

* COLUMNS
XCOL wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b sae wden d_l15 d_l2 f1 f0 s_b15 r_b15 vcol 0 rf_col
XDATA wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b sae wden d_l0 d_l2 f1 f0 s_b0 r_b0 vdata 0 rf_cold
XFLIP wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b sae wden d_l2 f1 f0 s_b2 r_b2 vflip 0 rf_colf

* LOADS
* The other thirteen columns' gate charge on the lines (1.89, 4.32, 2.27 and 0.85 fF a column from
* the loads bench at ss) with the line wire, and their XORs on the rails. Those XORs' latch inputs
* rest low.
XCPCH pch_b 0 cparasitic c=38.2f
XCSAE sae 0 cparasitic c=69.7f
XCWDEN wden 0 cparasitic c=43.1f
XCWL0 wl0 0 cparasitic c=20.7f
XCWL1 wl1 0 cparasitic c=20.7f
XCD2 d_l2 0 cparasitic c=70.0f
XCD15 d_l15 0 cparasitic c=5.0f
XCD0 d_l0 0 cparasitic c=5.0f
XCF1 f1 0 cparasitic c=9.6f
XCF0 f0 0 cparasitic c=9.6f
XX1 0 0 f1 f0 s_bx1 r_bx1 vload 0 rf_xor
XX3 0 0 f1 f0 s_bx3 r_bx3 vload 0 rf_xor
XX4 0 0 f1 f0 s_bx4 r_bx4 vload 0 rf_xor
XX5 0 0 f1 f0 s_bx5 r_bx5 vload 0 rf_xor
XX6 0 0 f1 f0 s_bx6 r_bx6 vload 0 rf_xor
XX7 0 0 f1 f0 s_bx7 r_bx7 vload 0 rf_xor
XX8 0 0 f1 f0 s_bx8 r_bx8 vload 0 rf_xor
XX9 0 0 f1 f0 s_bx9 r_bx9 vload 0 rf_xor
XX10 0 0 f1 f0 s_bx10 r_bx10 vload 0 rf_xor
XX11 0 0 f1 f0 s_bx11 r_bx11 vload 0 rf_xor
XX12 0 0 f1 f0 s_bx12 r_bx12 vload 0 rf_xor
XX13 0 0 f1 f0 s_bx13 r_bx13 vload 0 rf_xor
XX14 0 0 f1 f0 s_bx14 r_bx14 vload 0 rf_xor

* OUTPUT LATCHES
* Q15, Q0 and Q2 toggle on both reads.
XOLAT0 s_b0 r_b0 vout q0 vout 0 rf_olat
XL0 q0_f q0_fn 0 q0 vbench vbench 0 sg13g2_dfrbp_1
CL0 q0 0 5f
XOLAT15 s_b15 r_b15 vout q15 vout 0 rf_olat
XOLAT2 s_b2 r_b2 vout q2 vout 0 rf_olat
XL15 q15_f q15_fn 0 q15 vbench vbench 0 sg13g2_dfrbp_1
CL15 q15 0 5f
XL2 q2_f q2_fn 0 q2 vbench vbench 0 sg13g2_dfrbp_1
CL2 q2 0 5f

* Word 0 holds 1 in the data columns and 0 in the flip column, and word 1 holds 1 in all three, so
* each rail fires once and every Q toggles on both reads. Every other cell starts at 0, because a
* cell left out of .ic starts at its metastable point.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xflip.xcell0.q)=0 v(xflip.xcell0.qb)={vdd} v(xflip.xcell1.q)={vdd} v(xflip.xcell1.qb)=0 v(xflip.xcell2.q)=0 v(xflip.xcell2.qb)={vdd} v(xflip.xcell3.q)=0 v(xflip.xcell3.qb)={vdd}
.ic v(xflip.xcell4.q)=0 v(xflip.xcell4.qb)={vdd} v(xflip.xcell5.q)=0 v(xflip.xcell5.qb)={vdd} v(xflip.xcell6.q)=0 v(xflip.xcell6.qb)={vdd} v(xflip.xcell7.q)=0 v(xflip.xcell7.qb)={vdd}
.ic v(xflip.xcell8.q)=0 v(xflip.xcell8.qb)={vdd} v(xflip.xcell9.q)=0 v(xflip.xcell9.qb)={vdd} v(xflip.xcell10.q)=0 v(xflip.xcell10.qb)={vdd} v(xflip.xcell11.q)=0 v(xflip.xcell11.qb)={vdd}
.ic v(xflip.xcell12.q)=0 v(xflip.xcell12.qb)={vdd} v(xflip.xcell13.q)=0 v(xflip.xcell13.qb)={vdd} v(xflip.xcell14.q)=0 v(xflip.xcell14.qb)={vdd} v(xflip.xcell15.q)=0 v(xflip.xcell15.qb)={vdd}
.ic v(xdata.xcell0.q)={vdd} v(xdata.xcell0.qb)=0 v(xdata.xcell1.q)={vdd} v(xdata.xcell1.qb)=0 v(xdata.xcell2.q)=0 v(xdata.xcell2.qb)={vdd} v(xdata.xcell3.q)=0 v(xdata.xcell3.qb)={vdd}
.ic v(xdata.xcell4.q)=0 v(xdata.xcell4.qb)={vdd} v(xdata.xcell5.q)=0 v(xdata.xcell5.qb)={vdd} v(xdata.xcell6.q)=0 v(xdata.xcell6.qb)={vdd} v(xdata.xcell7.q)=0 v(xdata.xcell7.qb)={vdd}
.ic v(xdata.xcell8.q)=0 v(xdata.xcell8.qb)={vdd} v(xdata.xcell9.q)=0 v(xdata.xcell9.qb)={vdd} v(xdata.xcell10.q)=0 v(xdata.xcell10.qb)={vdd} v(xdata.xcell11.q)=0 v(xdata.xcell11.qb)={vdd}
.ic v(xdata.xcell12.q)=0 v(xdata.xcell12.qb)={vdd} v(xdata.xcell13.q)=0 v(xdata.xcell13.qb)={vdd} v(xdata.xcell14.q)=0 v(xdata.xcell14.qb)={vdd} v(xdata.xcell15.q)=0 v(xdata.xcell15.qb)={vdd}
.ic v(xolat0.qi)=0 v(xolat0.qbi)={vdd}
.ic v(xolat15.qi)=0 v(xolat15.qbi)={vdd} v(xolat2.qi)={vdd} v(xolat2.qbi)=0

.control
save v(vref) v(wl0) v(wl1) v(sae) v(xcol.d1) v(f1) v(f0) v(q15) v(xflip.xcell0.q) i(vcol) i(vdata) i(vflip) i(vout)
tran 10p $&tstop 0 200p
let h = v(vref)[0]/2
let vfull = v(vref)[0]

* READ 1
* The critical column reads 1 and the flip column 0, so F0 rises and Q15 with it.
meas tran sae1 when v(sae)=$&h rise=1
meas tran d1_1 when v(xcol.d1)=$&h rise=1 td=$&sae1
meas tran f0_1 when v(f0)=$&h rise=1 td=$&sae1
meas tran q_rise when v(q15)=$&h rise=1 td=$&sae1

* READ 2
* Both read 1, so F1 rises and Q15 falls.
meas tran sae2 when v(sae)=$&h rise=2
meas tran d1_2 when v(xcol.d1)=$&h rise=1 td=$&sae2
meas tran f1_2 when v(f1)=$&h rise=1 td=$&sae2
meas tran q_fall when v(q15)=$&h fall=1 td=$&sae2

* WRITE
meas tran wl0_on when v(wl0)=$&h rise=2
meas tran flipped when v(xflip.xcell0.q)=$&h rise=1 td=$&wl0_on

* ENERGY
* Each read over its whole cycle, precharge included.
meas tran q_col1 integ i(vcol) from=$&c1 to=$&c2
meas tran q_col2 integ i(vcol) from=$&c2 to=$&c3
meas tran q_data1 integ i(vdata) from=$&c1 to=$&c2
meas tran q_data2 integ i(vdata) from=$&c2 to=$&c3
meas tran q_flip1 integ i(vflip) from=$&c1 to=$&c2
meas tran q_flip2 integ i(vflip) from=$&c2 to=$&c3
meas tran q_out integ i(vout) from=$&c1 to=$&c3

let t_sae_d_1 = 1e9*(d1_1 - sae1)
let t_sae_d_2 = 1e9*(d1_2 - sae2)
let t_sae_f0 = 1e9*(f0_1 - sae1)
let t_sae_f1 = 1e9*(f1_2 - sae2)
let inputs = vector(2)
let inputs[0] = d1_1
let inputs[1] = f0_1
let t_late_q_rise = 1e9*(q_rise - vecmax(inputs))
let inputs[0] = d1_2
let inputs[1] = f1_2
let t_late_q_fall = 1e9*(q_fall - vecmax(inputs))
let t_write = 1e9*(flipped - wl0_on)
let e_column = -0.5e12*(q_data1 + q_data2)*vfull
let e_critical_column = -0.5e12*(q_col1 + q_col2)*vfull
let e_flip_column = -0.5e12*(q_flip1 + q_flip2)*vfull
let e_olat = -1e12*q_out*vfull/6
echo "t_sae_d_1 = $&t_sae_d_1"
echo "t_sae_d_2 = $&t_sae_d_2"
echo "t_sae_f0 = $&t_sae_f0"
echo "t_sae_f1 = $&t_sae_f1"
echo "t_late_q_rise = $&t_late_q_rise"
echo "t_late_q_fall = $&t_late_q_fall"
echo "t_write = $&t_write"
echo "e_column = $&e_column"
echo "e_critical_column = $&e_critical_column"
echo "e_flip_column = $&e_flip_column"
echo "e_olat = $&e_olat"
.endc

.end
