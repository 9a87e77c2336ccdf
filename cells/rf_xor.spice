.subckt rf_xor D1 D0 F1 F0 S_B R_B VDD VSS
* SET GATE
XSN1 S_B D1 sn1 VSS sg13_lv_nmos w=0.30u l=0.13u  ; minimum inputs keep the flip rail light
XSN2 sn1 F0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSN3 S_B D0 sn3 VSS sg13_lv_nmos w=0.30u l=0.13u
XSN4 sn3 F1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSP1 sp D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSP2 sp F0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSP3 S_B D0 sp VDD sg13_lv_pmos w=0.30u l=0.13u
XSP4 S_B F1 sp VDD sg13_lv_pmos w=0.30u l=0.13u

* RESET GATE
XRN1 R_B D0 rn1 VSS sg13_lv_nmos w=0.30u l=0.13u
XRN2 rn1 F0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XRN3 R_B D1 rn3 VSS sg13_lv_nmos w=0.30u l=0.13u
XRN4 rn3 F1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XRP1 rp D0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRP2 rp F0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRP3 R_B D1 rp VDD sg13_lv_pmos w=0.30u l=0.13u
XRP4 R_B F1 rp VDD sg13_lv_pmos w=0.30u l=0.13u
.ends rf_xor
