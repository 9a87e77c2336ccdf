.subckt rf_sa BL BLB SAE D1 D0 VDD VSS
* STRONGARM LATCH
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u
* Each input is two equal devices, drawn as a common-centroid quad.
XINT1 pt BL tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINT2 pt BL tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINC1 pc BLB tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINC2 pc BLB tail VSS sg13_lv_nmos w=0.7u l=0.5u
XNT lt lc pt VSS sg13_lv_nmos w=1.4u l=0.3u
XNC lc lt pc VSS sg13_lv_nmos w=1.4u l=0.3u
XPT lt lc VDD VDD sg13_lv_pmos w=0.5u l=0.2u
XPC lc lt VDD VDD sg13_lv_pmos w=0.5u l=0.2u

* INTEGRATION CAPACITORS
* Gate to VSS, so each holds about 10 fF while pt or pc is above the pmos threshold. Without them pt
* and pc fall to ground within 50 ps of the tail, before lt and lc move, and a latch nmos threshold
* step counted 1.5 to 2 times in the offset (sa_offset, doc/failures.rst).
XCT pt VSS pt VDD sg13_lv_pmos w=1.5u l=0.5u
XCC pc VSS pc VDD sg13_lv_pmos w=1.5u l=0.5u

* RESET
XRLT lt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRLC lc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPT pt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPC pc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* LOW-TRIP OUTPUTS
* Near the offset lt and lc rest where the latch nmos and pmos balance. The pull-down takes the latch
* nmos length, so its threshold follows theirs and the trip stays below that level at ss and sf.
XOP1 D1 lt VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XON1 D1 lt VSS VSS sg13_lv_nmos w=0.9u l=0.3u
XOP0 D0 lc VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XON0 D0 lc VSS VSS sg13_lv_nmos w=0.9u l=0.3u
.ends rf_sa
