rf16x16 model block run: clock to WLEN, WLEN to word line, word line to SAE at each tap, and their energy

* A write of word 3, a slow read of word 1 and a fast read of word 14, 12 ns apart. The write comes
* first, so that no read cycle holds the opening of the data latches ahead of a write. Words 1 and 14
* differ in every address bit, so the slow read's cycle holds the whole address path's charge.
.param period=12n
.param t1=2n
.param t2={t1 + period}
.param t3={t1 + 2*period}
.param tstop={t3 + period}
.csparam tstop={tstop}
.csparam period={period}
.option reltol=1e-4

* SUPPLIES
* The timing blocks, the decoder and the capture logic each have a supply of their own, so the
* energy of each is read apart. The line loads hang on the drivers, so they charge from the same.
VTIM vtim 0 {vdd}
VDEC vdec 0 {vdd}
VCTRL vctrl 0 {vdd}
VBENCH vbench 0 {vdd}
VREF vref 0 {vdd}
RREF vref 0 1meg

* CLOCK
VCLK clk_src 0 PULSE(0 {vdd} {t1 - 50p} 100p 100p {period/2 - 100p} {period})
XBCLK clk clk_src vbench 0 sg13g2_buf_8

* INPUTS
* Each changes 0.5 ns after a rising edge, so it is stable for setup and hold alike.
VCE ce_src 0 {vdd}
VWE we_src 0 PWL(0 {vdd} {t1 + 0.5n} {vdd} {t1 + 0.6n} 0)
VTSEL tsel_src 0 PWL(0 0 {t2 + 0.5n} 0 {t2 + 0.6n} {vdd})
VA0 a0_src 0 PWL(0 {vdd} {t2 + 0.5n} {vdd} {t2 + 0.6n} 0)
VA1 a1_src 0 PWL(0 {vdd} {t1 + 0.5n} {vdd} {t1 + 0.6n} 0 {t2 + 0.5n} 0 {t2 + 0.6n} {vdd})
VA2 a2_src 0 PWL(0 0 {t2 + 0.5n} 0 {t2 + 0.6n} {vdd})
VA3 a3_src 0 PWL(0 0 {t2 + 0.5n} 0 {t2 + 0.6n} {vdd})
VD d_src 0 {vdd}
XBCE ce ce_src vbench 0 sg13g2_buf_2
XBWE we we_src vbench 0 sg13g2_buf_2
XBTSEL tsel tsel_src vbench 0 sg13g2_buf_2
XBA0 a0 a0_src vbench 0 sg13g2_buf_2
XBA1 a1 a1_src vbench 0 sg13g2_buf_2
XBA2 a2 a2_src vbench 0 sg13g2_buf_2
XBA3 a3 a3_src vbench 0 sg13g2_buf_2
XBD d d_src vbench 0 sg13g2_buf_2

* CONTROL AND TIMING
XCTRL cap capd vctrl ce we tsel d d d d d d d d d d d d d d d d wr ce_l we_l tsel_l
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 vctrl 0 rf_ctrl
XTIMING clk ce_l we_l se_out se_early wr pch_b cap capd wlstart wlen sae wden vtim 0 rf_timing
XSEDLY wlstart tsel_l se_out se_early vtim 0 rf_sedly
XDEC a0 a1 a2 a3 cap wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 rf_dec

* LINE LOADS
* Sixteen columns' gate charge from the loads bench at ss (1.89 fF a precharge, 2.88 fF a latch tail,
* 2.27 fF a write driver, 0.85 fF a cell) and each line's wire as rf16x16 estimates it.
XCPCH pch_b 0 cparasitic c=43.8f
XCSAE sae 0 cparasitic c=59.7f
XCWDEN wden 0 cparasitic c=49.9f
XCCAP cap 0 cparasitic c=8.0f
XCCAPD capd 0 cparasitic c=8.0f
XCWL0 wl0 0 cparasitic c=23.2f
XCWL1 wl1 0 cparasitic c=23.2f
XCWL14 wl14 0 cparasitic c=23.2f
XCWL3 wl3 0 cparasitic c=23.2f
XCD0 d_l0 0 cparasitic c=5.0f
XCD2 d_l2 0 cparasitic c=70.0f
XCD15 d_l15 0 cparasitic c=5.0f

.control
save v(vref) v(clk) v(cap) v(pch_b) v(wlen) v(sae) v(wden) v(wl1) v(wl3) v(wl14) i(vtim) i(vdec) i(vctrl)
tran 10p $&tstop 0 200p
let h = v(vref)[0]/2
let vfull = v(vref)[0]

* WRITE
meas tran clk1 when v(clk)=$&h rise=1
meas tran fall1 when v(clk)=$&h fall=1
meas tran wden1 when v(wden)=$&h rise=1 td=$&clk1
meas tran wlenoff1 when v(wlen)=$&h fall=1 td=$&fall1
meas tran wdenoff1 when v(wden)=$&h fall=1 td=$&fall1

* SLOW READ
meas tran clk2 when v(clk)=$&h rise=2
meas tran cap2 when v(cap)=$&h fall=1 td=$&clk2
meas tran pch2 when v(pch_b)=$&h rise=1 td=$&clk2
meas tran wlen2 when v(wlen)=$&h rise=1 td=$&clk2
meas tran at_wl2 when v(wl1)=$&h rise=1 td=$&clk2
meas tran sae2 when v(sae)=$&h rise=1 td=$&clk2
meas tran wlenoff2 when v(wlen)=$&h fall=1 td=$&wlen2

* FAST READ
* The falling edge clears SAE and returns precharge by the same gates with either tap.
meas tran clk3 when v(clk)=$&h rise=3
meas tran fall3 when v(clk)=$&h fall=3
meas tran saeoff3 when v(sae)=$&h fall=1 td=$&fall3
meas tran pchoff3 when v(pch_b)=$&h fall=1 td=$&fall3
meas tran capon3 when v(cap)=$&h rise=1 td=$&fall3
meas tran at_wl3 when v(wl14)=$&h rise=1 td=$&clk3
meas tran sae3 when v(sae)=$&h rise=1 td=$&clk3
let end3 = clk3 + period

* ENERGY
meas tran q_tim_slow integ i(vtim) from=$&clk2 to=$&clk3
meas tran q_tim_fast integ i(vtim) from=$&clk3 to=$&end3
meas tran q_dec integ i(vdec) from=$&clk2 to=$&clk3
meas tran q_ctrl integ i(vctrl) from=$&clk2 to=$&clk3

let t_clk_cap = 1e9*(cap2 - clk2)
let t_clk_pch = 1e9*(pch2 - clk2)
let t_clk_wlen = 1e9*(wlen2 - clk2)
let t_clk_wlen_off = 1e9*(wlenoff2 - clk2)
let t_wlen_wl = 1e9*(at_wl2 - wlen2)
let t_wl_sae_slow = 1e9*(sae2 - at_wl2)
let t_wl_sae_fast = 1e9*(sae3 - at_wl3)
let t_clk_wden = 1e9*(wden1 - clk1)
let t_fall_wlen = 1e9*(wlenoff1 - fall1)
let t_fall_wden = 1e9*(wdenoff1 - fall1)
let t_fall_sae = 1e9*(saeoff3 - fall3)
let t_fall_pch = 1e9*(pchoff3 - fall3)
let t_fall_cap = 1e9*(capon3 - fall3)
let e_timing_slow = -1e12*q_tim_slow*vfull
let e_timing_fast = -1e12*q_tim_fast*vfull
let e_dec = -1e12*q_dec*vfull
let e_ctrl = -1e12*q_ctrl*vfull
echo "t_clk_cap = $&t_clk_cap"
echo "t_clk_pch = $&t_clk_pch"
echo "t_clk_wlen = $&t_clk_wlen"
echo "t_clk_wlen_off = $&t_clk_wlen_off"
echo "t_wlen_wl = $&t_wlen_wl"
echo "t_wl_sae_slow = $&t_wl_sae_slow"
echo "t_wl_sae_fast = $&t_wl_sae_fast"
echo "t_clk_wden = $&t_clk_wden"
echo "t_fall_wlen = $&t_fall_wlen"
echo "t_fall_wden = $&t_fall_wden"
echo "t_fall_sae = $&t_fall_sae"
echo "t_fall_pch = $&t_fall_pch"
echo "t_fall_cap = $&t_fall_cap"
echo "e_timing_slow = $&e_timing_slow"
echo "e_timing_fast = $&e_timing_fast"
echo "e_dec = $&e_dec"
echo "e_ctrl = $&e_ctrl"
.endc

.end
