.subckt rf_sedly IN TSEL OUT VDD VSS
* FAST SECTION
* Long gates give about 140 ps a stage at ss, 1.08 V for little charge.
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP6 fast n5 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN6 fast n5 VSS VSS sg13_lv_nmos w=0.25u l=0.50u

* SELECT INVERTER
XPS tselb TSEL VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNS tselb TSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* TAIL GATE
* With fast timing the NAND holds the tail still, so it draws no charge.
XPG1 t7 fast VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XPG2 t7 tselb VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XNG1 t7 fast g7 VSS sg13_lv_nmos w=0.50u l=0.50u
XNG2 g7 tselb VSS VSS sg13_lv_nmos w=0.50u l=0.50u

* SLOW SECTION
XP8 t8 t7 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN8 t8 t7 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP9 t9 t8 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN9 t9 t8 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP10 t10 t9 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN10 t10 t9 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP11 t11 t10 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN11 t11 t10 VSS VSS sg13_lv_nmos w=0.25u l=0.50u
XP12 slow t11 VDD VDD sg13_lv_pmos w=0.50u l=0.50u
XN12 slow t11 VSS VSS sg13_lv_nmos w=0.25u l=0.50u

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
.ends rf_sedly
