rf16x16 model comparison: the read path on transistors, from the clock pin to Q of the critical column

.include ../../cells/rf_colf.spice

* Two reads from the operating point, a cycle apart, with the datasheet's cycle for the timing.
.param period={tsel > 0.5 ? 8n : 12n}
.param c1=1n
.param c2={c1 + period}
.param tstop={c2 + period/2 + 0.5n}
.csparam tstop={tstop}
.csparam period={period}
.option reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VREF vref 0 {vdd}
RREF vref 0 1meg

* CLOCK
VCLK clk_src 0 PULSE(0 {vdd} {c1 - 50p} 100p 100p {period/2 - 100p} {period})
XBCLK clk clk_src vbench 0 sg13g2_buf_8

* CAPTURED INPUTS
* Through kit buffers: a read of word 0, then of word 1. CE_L and TSEL_L stand for rf_ctrl's latch
* outputs. The address pin moves 2 ns after the falling edge, and the decoder's latches pass it once
* CAP rises.
VCE ce_src 0 {vdd}
VTSEL tsel_src 0 {tsel*vdd}
VA0 a0_src 0 PWL(0 0 {c1 + period/2 + 2n} 0 {c1 + period/2 + 2.1n} {vdd})
XBCE ce_l ce_src vbench 0 sg13g2_buf_2
XBTSEL tsel_l tsel_src vbench 0 sg13g2_buf_2
XBA0 a0 a0_src vbench 0 sg13g2_buf_2
XBD2 d_l2 0 vbench 0 sg13g2_buf_2
XBD15 d_l15 0 vbench 0 sg13g2_buf_2

* TIMING AND DECODER
XTIMING clk ce_l 0 se_out se_early 0 pch_b cap capd wlstart wlen sae wden vdd 0 rf_timing
XSEDLY wlstart tsel_l se_out se_early vdd 0 rf_sedly
XDEC a0 0 0 0 cap wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_dec

* COLUMNS
* The critical column and the flip column with their cells.
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wden d_l15 d_l2 f1 f0 s_b15 r_b15 vdd 0 rf_col
XFLIP wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wden d_l2 f1 f0 s_b2 r_b2 vdd 0 rf_colf

* OTHER COLUMNS
* Their XORs load the rails, with the latch inputs resting low. Their gates on the lines are the
* loads bench's charge at ss (1.89, 2.88, 2.27 and 0.85 fF a column for PCH_B, SAE, WDEN and a word
* line) with each line's wire, and the gates of rf_ctrl's capture latches (2.98 fF each) on CAP and CAPD.
XX0 0 0 f1 f0 s_bx0 r_bx0 vdd 0 rf_xor
XX1 0 0 f1 f0 s_bx1 r_bx1 vdd 0 rf_xor
XX3 0 0 f1 f0 s_bx3 r_bx3 vdd 0 rf_xor
XX4 0 0 f1 f0 s_bx4 r_bx4 vdd 0 rf_xor
XX5 0 0 f1 f0 s_bx5 r_bx5 vdd 0 rf_xor
XX6 0 0 f1 f0 s_bx6 r_bx6 vdd 0 rf_xor
XX7 0 0 f1 f0 s_bx7 r_bx7 vdd 0 rf_xor
XX8 0 0 f1 f0 s_bx8 r_bx8 vdd 0 rf_xor
XX9 0 0 f1 f0 s_bx9 r_bx9 vdd 0 rf_xor
XX10 0 0 f1 f0 s_bx10 r_bx10 vdd 0 rf_xor
XX11 0 0 f1 f0 s_bx11 r_bx11 vdd 0 rf_xor
XX12 0 0 f1 f0 s_bx12 r_bx12 vdd 0 rf_xor
XX13 0 0 f1 f0 s_bx13 r_bx13 vdd 0 rf_xor
XX14 0 0 f1 f0 s_bx14 r_bx14 vdd 0 rf_xor
XCF1 f1 0 cparasitic c=9.6f
XCF0 f0 0 cparasitic c=9.6f
XCPCH pch_b 0 cparasitic c=40.1f
XCSAE sae 0 cparasitic c=54.0f
XCWDEN wden 0 cparasitic c=45.4f
XCCAP cap 0 cparasitic c=16.9f
XCCAPD capd 0 cparasitic c=55.7f
XCWL0 wl0 0 cparasitic c=21.5f
XCWL1 wl1 0 cparasitic c=21.5f
XCWL2 wl2 0 cparasitic c=21.5f
XCWL3 wl3 0 cparasitic c=21.5f
XCWL4 wl4 0 cparasitic c=21.5f
XCWL5 wl5 0 cparasitic c=21.5f
XCWL6 wl6 0 cparasitic c=21.5f
XCWL7 wl7 0 cparasitic c=21.5f
XCWL8 wl8 0 cparasitic c=21.5f
XCWL9 wl9 0 cparasitic c=21.5f
XCWL10 wl10 0 cparasitic c=21.5f
XCWL11 wl11 0 cparasitic c=21.5f
XCWL12 wl12 0 cparasitic c=21.5f
XCWL13 wl13 0 cparasitic c=21.5f
XCWL14 wl14 0 cparasitic c=21.5f
XCWL15 wl15 0 cparasitic c=21.5f
XCD2 d_l2 0 cparasitic c=70.0f
XCD15 d_l15 0 cparasitic c=5.0f

* OUTPUT LATCHES AND Q LOADS
XOLAT15 s_b15 r_b15 vdd q15 vdd 0 rf_olat
XL15 q15_f q15_fn 0 q15 vbench vbench 0 sg13g2_dfrbp_1
CL15 q15 0 5f
XOLAT2 s_b2 r_b2 vdd q2 vdd 0 rf_olat
XL2 q2_f q2_fn 0 q2 vbench vbench 0 sg13g2_dfrbp_1
CL2 q2 0 5f

* STORED WORDS
* Word 0 holds 1 in the critical column and 0 in the flip column, and word 1 holds 1 in both, so Q15
* rises on the first read and falls on the second. Every other cell starts at 0, because a cell left
* out of .ic starts at its metastable point.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xflip.xcell0.q)=0 v(xflip.xcell0.qb)={vdd} v(xflip.xcell1.q)={vdd} v(xflip.xcell1.qb)=0 v(xflip.xcell2.q)=0 v(xflip.xcell2.qb)={vdd} v(xflip.xcell3.q)=0 v(xflip.xcell3.qb)={vdd}
.ic v(xflip.xcell4.q)=0 v(xflip.xcell4.qb)={vdd} v(xflip.xcell5.q)=0 v(xflip.xcell5.qb)={vdd} v(xflip.xcell6.q)=0 v(xflip.xcell6.qb)={vdd} v(xflip.xcell7.q)=0 v(xflip.xcell7.qb)={vdd}
.ic v(xflip.xcell8.q)=0 v(xflip.xcell8.qb)={vdd} v(xflip.xcell9.q)=0 v(xflip.xcell9.qb)={vdd} v(xflip.xcell10.q)=0 v(xflip.xcell10.qb)={vdd} v(xflip.xcell11.q)=0 v(xflip.xcell11.qb)={vdd}
.ic v(xflip.xcell12.q)=0 v(xflip.xcell12.qb)={vdd} v(xflip.xcell13.q)=0 v(xflip.xcell13.qb)={vdd} v(xflip.xcell14.q)=0 v(xflip.xcell14.qb)={vdd} v(xflip.xcell15.q)=0 v(xflip.xcell15.qb)={vdd}
.ic v(xolat15.qi)=0 v(xolat15.qbi)={vdd} v(xolat2.qi)={vdd} v(xolat2.qbi)=0

.control
save v(vref) v(clk) v(wlen) v(wl0) v(wl1) v(sae) v(f0) v(f1) v(q15) v(q2)
tran 10p $&tstop 0 200p
let h = v(vref)[0]/2

* READ 0
meas tran clk1 when v(clk)=$&h rise=1
meas tran q_rise when v(q15)=$&h rise=1 td=$&clk1
meas tran wlen1 when v(wlen)=$&h rise=1 td=$&clk1
meas tran wl_at1 when v(wl0)=$&h rise=1 td=$&clk1
meas tran sae1 when v(sae)=$&h rise=1 td=$&clk1
meas tran rail1 when v(f0)=$&h rise=1 td=$&clk1

* READ 1
meas tran clk2 when v(clk)=$&h rise=2
meas tran q_fall when v(q15)=$&h fall=1 td=$&clk2
meas tran sae2 when v(sae)=$&h rise=1 td=$&clk2
meas tran rail2 when v(f1)=$&h rise=1 td=$&clk2

* WORDS READ
* Q15 must hold 1 at the end of read 0 and 0 at the end of read 1, and Q2 the flip bit of each word.
let before = clk2 - 0.2n
meas tran q15_0 find v(q15) at=$&before
meas tran q2_0 find v(q2) at=$&before
let after = tstop - 0.1n
meas tran q15_1 find v(q15) at=$&after
meas tran q2_1 find v(q2) at=$&after
let path_fail_bits = (q15_0 lt h) + (q2_0 gt h) + (q15_1 gt h) + (q2_1 lt h)

let access_rise = 1e9*(q_rise - clk1)
let access_fall = 1e9*(q_fall - clk2)
let path_clk_wlen = 1e9*(wlen1 - clk1)
let path_wlen_wl = 1e9*(wl_at1 - wlen1)
let path_wl_sae = 1e9*(sae1 - wl_at1)
let path_sae_rail = 1e9*(rail1 - sae1)
let path_rail_q = 1e9*(q_rise - rail1)
echo "path_fail_bits = $&path_fail_bits"
echo "access_rise = $&access_rise"
echo "access_fall = $&access_fall"
echo "path_clk_wlen = $&path_clk_wlen"
echo "path_wlen_wl = $&path_wlen_wl"
echo "path_wl_sae = $&path_wl_sae"
echo "path_sae_rail = $&path_sae_rail"
echo "path_rail_q = $&path_rail_q"
.endc

.end
