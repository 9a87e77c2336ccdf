.subckt rf_sedly IN TSEL OUT EARLY VDD VSS
* FAST SECTION
* Short gates like those of the word-line path, so the tap tracks it over corners and temperature.
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.60u l=0.15u   ; wide for low delay mismatch
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.30u l=0.15u
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.60u l=0.15u
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.15u
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.60u l=0.15u
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.15u
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.60u l=0.15u
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.30u l=0.15u
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.60u l=0.15u
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.30u l=0.15u
XP6 fast n5 VDD VDD sg13_lv_pmos w=0.60u l=0.15u
XN6 fast n5 VSS VSS sg13_lv_nmos w=0.30u l=0.15u

* SELECT INVERTER
XPS tselb TSEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNS tselb TSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SLOW SECTION
* With fast timing the NAND holds the rest still, so it draws no charge.
XPG1 t1 fast VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPG2 t1 tselb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNG1 t1 fast g1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNG2 g1 tselb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP8 slow t1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XN8 slow t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* TAP MUX
XPMF mf fast VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPMF2 mf TSEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNMF mf fast mfn VSS sg13_lv_nmos w=0.30u l=0.13u
XNMF2 mfn TSEL VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPMS ms slow VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPMS2 ms tselb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNMS ms slow msn VSS sg13_lv_nmos w=0.30u l=0.13u
XNMS2 msn tselb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPO OUT mf VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPO2 OUT ms VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNO OUT mf on VSS sg13_lv_nmos w=0.40u l=0.13u
XNO2 on ms VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* EARLY TAP
* One inverter on the chain's third stage, two stages ahead of the fast tap for either timing. The
* word line closes through more gates than SAE takes, so it falls soon after SAE rises. A second,
* smaller inverter in this path cost 0.03 pJ a read with the offset-sized amplifier.
XPE EARLY n3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNE EARLY n3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends rf_sedly
