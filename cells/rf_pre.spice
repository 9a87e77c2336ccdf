.subckt rf_pre BL BLB PCH_B VDD
XPBL BL PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u  ; full bit line back in 2 ns at ss, 0.9 V
XPBLB BLB PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.30u l=0.13u   ; equalizer only trims the last tens of mV
.ends rf_pre
