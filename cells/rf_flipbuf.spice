.subckt rf_flipbuf D1 D0 F1 F0 VDD VSS
* ONE RAIL
XP1A f1b D1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u   ; taper of about 4 from the latch output
XN1A f1b D1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1B F1 f1b VDD VDD sg13_lv_pmos w=2.40u l=0.13u   ; 30 AOI inputs and the rail wire
XN1B F1 f1b VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* ZERO RAIL
XP0A f0b D0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN0A f0b D0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP0B F0 f0b VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XN0B F0 f0b VSS VSS sg13_lv_nmos w=1.20u l=0.13u
.ends rf_flipbuf
