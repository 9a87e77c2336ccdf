.subckt rf_timing CLK CE_L WE_L SE_OUT SE_EARLY WR PCH_B CAP CAPD WLSTART WLEN SAE WDEN VDD VSS
* CLOCK BUFFER
XCBP ckb CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u    ; drives the PCH_B NAND and the delay line
XCBN ckb CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XCKP ck ckb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XCKN ck ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PRECHARGE HOLD-OFF
* Precharge returns only after the delayed clock falls, so the word line and WDEN are off first.
XD1P d1 ckb VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD1N d1 ckb VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD2P d2 d1 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD2N d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD3P d3 d2 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD3N d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD4P d4 d3 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD4N d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD5P d5 d4 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD5N d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD6P d6 d5 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD6N d6 d5 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD7P d7 d6 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD7N d7 d6 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD8P d8 d7 VDD VDD sg13_lv_pmos w=0.30u l=0.30u   ; a write's word line falls late at ss, 0.9 V
XD8N d8 d7 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD9P d9 d8 VDD VDD sg13_lv_pmos w=0.30u l=0.30u
XD9N d9 d8 VSS VSS sg13_lv_nmos w=0.15u l=0.30u
XD10P ckdb d9 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XD10N ckdb d9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* PCH_B DRIVER
XPHP1 PCH_B ckb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ; about 50 precharge gates and the line
XPHP2 PCH_B ckdb VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XPHN1 PCH_B ckb ph VSS sg13_lv_nmos w=3.0u l=0.13u
XPHN2 ph ckdb VSS VSS sg13_lv_nmos w=3.0u l=0.13u

* CAPTURE CLOCKS
* The clock pin closes the input latches through one NOR each, so the hold time stays short. The
* delayed clock reopens them only once precharge is back on.
XCKDP ckd ckdb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCKDN ckd ckdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCPP1 cp1 ckd VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XCPP2 CAP CLK cp1 VDD sg13_lv_pmos w=2.0u l=0.13u
XCPN1 CAP CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u     ; three latch gates, the address latches and a short wire
XCPN2 CAP ckd VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWRP1 wrb ckdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWRP2 wrb WR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWRN1 wrb ckdb wr1 VSS sg13_lv_nmos w=0.6u l=0.13u      ; sets the write data setup at ss
XWRN2 wr1 WR VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCDP1 cd1 wrb VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XCDP2 CAPD CLK cd1 VDD sg13_lv_pmos w=3.0u l=0.13u
XCDN1 CAPD CLK VSS VSS sg13_lv_nmos w=2.5u l=0.13u    ; sixteen data latch gates
XCDN2 CAPD wrb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WLSTART
XWSP1 wsb ck VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWSP2 wsb CE_L VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWSN1 wsb ck ws1 VSS sg13_lv_nmos w=0.60u l=0.13u
XWSN2 ws1 CE_L VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XWSIP WLSTART wsb VDD VDD sg13_lv_pmos w=1.60u l=0.13u ; delay line, WLEN, SAE and WDEN gates
XWSIN WLSTART wsb VSS VSS sg13_lv_nmos w=0.80u l=0.13u

* SENSE ENABLE
* SE_OUT stays high until WLSTART falls, so SAE is set once and only the low phase clears it.
XWEP web WE_L VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWEN web WE_L VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSNP1 saen SE_OUT VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSNP2 saen WLSTART VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSNP3 saen web VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XSNN1 saen SE_OUT sn1 VSS sg13_lv_nmos w=1.20u l=0.13u
XSNN2 sn1 WLSTART sn2 VSS sg13_lv_nmos w=1.20u l=0.13u
XSNN3 sn2 web VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XSAP SAE saen VDD VDD sg13_lv_pmos w=4.0u l=0.13u    ; 16 latch tails and the line
XSAN SAE saen VSS VSS sg13_lv_nmos w=2.0u l=0.13u

* WORD-LINE ENABLE
* Taken from the far PCH_B so no word line opens on a precharging bit line. A read closes it from the
* chain's early tap, so it falls about when SAE rises and the bit lines swing no further than the
* latch needs. A write keeps it to the falling edge.
XCLP1 cls SE_EARLY VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCLP2 cls WLSTART VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCLP3 cls web VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCLN1 cls SE_EARLY cl1 VSS sg13_lv_nmos w=0.45u l=0.13u
XCLN2 cl1 WLSTART cl2 VSS sg13_lv_nmos w=0.45u l=0.13u
XCLN3 cl2 web VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XWLP1 wlb WLSTART VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWLP2 wlb PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWLP3 wlb cls VDD VDD sg13_lv_pmos w=1.20u l=0.13u   ; quick close
XWLN1 wlb WLSTART wl1 VSS sg13_lv_nmos w=0.90u l=0.13u
XWLN2 wl1 PCH_B wl2 VSS sg13_lv_nmos w=0.90u l=0.13u
XWLN3 wl2 cls VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XWLIP WLEN wlb VDD VDD sg13_lv_pmos w=1.60u l=0.13u   ; four predecoder gates and 60 um
XWLIN WLEN wlb VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* WRITE ENABLE
XWDP1 wdb WLSTART VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWDP2 wdb WE_L VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWDP3 wdb PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XWDN1 wdb WLSTART wd1 VSS sg13_lv_nmos w=0.90u l=0.13u
XWDN2 wd1 WE_L wd2 VSS sg13_lv_nmos w=0.90u l=0.13u
XWDN3 wd2 PCH_B VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XWDIP WDEN wdb VDD VDD sg13_lv_pmos w=4.0u l=0.13u   ; 32 driver gates and the line
XWDIN WDEN wdb VSS VSS sg13_lv_nmos w=2.0u l=0.13u
.ends rf_timing
