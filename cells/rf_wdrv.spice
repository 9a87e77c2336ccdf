.subckt rf_wdrv D F WDEN BL BLB VDD VSS
* FLIP XOR
XDI db D VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XDIN db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFI fb F VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XFIN fb F VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPA1 s db pa VDD sg13_lv_pmos w=0.30u l=0.13u
XPA2 pa F VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB1 s D pb VDD sg13_lv_pmos w=0.30u l=0.13u
XPB2 pb fb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA1 s D na VSS sg13_lv_nmos w=0.15u l=0.13u
XNA2 na F VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB1 s db nb VSS sg13_lv_nmos w=0.15u l=0.13u
XNB2 nb fb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XSI sb s VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSIN sb s VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* PULL-DOWNS
XBL BL WDEN bln VSS sg13_lv_nmos w=1.0u l=0.13u   ; two in series beat the weak pull-up at sf, 0.9 V
XBLS bln sb VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XBLB BLB WDEN blbn VSS sg13_lv_nmos w=1.0u l=0.13u
XBLBS blbn s VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends rf_wdrv
