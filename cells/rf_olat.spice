.subckt rf_olat S_B R_B RST_N Q VDD VSS
* SET
XSIP set S_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSIN set S_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* GATED SET, NAND3
* Reset and R_B both disable the set, so the latch is reset-dominant.
XGP1 sn set VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XGP2 sn R_B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XGP3 sn RST_N VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XGN1 sn set g1 VSS sg13_lv_nmos w=0.45u l=0.13u
XGN2 g1 R_B g2 VSS sg13_lv_nmos w=0.45u l=0.13u
XGN3 g2 RST_N VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* LATCH PAIR
XQP1 qi sn VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XQP2 qi qbi VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XQN1 qi sn q1 VSS sg13_lv_nmos w=0.30u l=0.13u
XQN2 q1 qbi VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XBP1 qbi qi VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XBP2 qbi R_B VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XBP3 qbi RST_N VDD VDD sg13_lv_pmos w=0.20u l=0.13u
XBN1 qbi qi b1 VSS sg13_lv_nmos w=0.45u l=0.13u
XBN2 b1 R_B b2 VSS sg13_lv_nmos w=0.45u l=0.13u
XBN3 b2 RST_N VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* Q DRIVER
XDP1 qd qi VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XDN1 qd qi VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XDP2 Q qd VDD VDD sg13_lv_pmos w=1.20u l=0.13u     ; flip-flop pin and 5 fF in 0.1 ns
XDN2 Q qd VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends rf_olat
