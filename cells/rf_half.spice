.subckt rf_half IN OUT BIT WL VDD VSS
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.25u ; weak, long pull-up keeps the write trip high
XPD OUT IN VSS VSS sg13_lv_nmos w=0.60u l=0.18u ; cell ratio near 2 against the access device
XPG BIT WL OUT VSS sg13_lv_nmos w=0.30u l=0.18u ; long gate cuts mismatch and bit-line leakage
.ends rf_half
