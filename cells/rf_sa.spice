.subckt rf_sa BL BLB SAE D1 D0 VDD VSS
* STRONGARM LATCH
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Each input is two equal devices, drawn as a common-centroid quad. Longer latch devices met the
* 12 mV offset budget but took read energy over 2 pJ, so the latch keeps short gates.
XINT1 pt BL tail VSS sg13_lv_nmos w=0.5u l=0.25u
XINT2 pt BL tail VSS sg13_lv_nmos w=0.5u l=0.25u
XINC1 pc BLB tail VSS sg13_lv_nmos w=0.5u l=0.25u
XINC2 pc BLB tail VSS sg13_lv_nmos w=0.5u l=0.25u
XNT lt lc pt VSS sg13_lv_nmos w=0.6u l=0.13u
XNC lc lt pc VSS sg13_lv_nmos w=0.6u l=0.13u
XPT lt lc VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XPC lc lt VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* RESET
XRLT lt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRLC lc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPT pt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPC pc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* LOW-TRIP OUTPUTS
* The pull-up stays weak against the pull-down, so the trip lies below the level where both nodes
* rest near the offset. At 0.5 um it charges the drawn D line (6 to 8 fF) and the XOR gates sooner,
* while the lower rail near the offset reaches 6.5% of VDD at sf (saglitch, limit 10%).
XOP1 D1 lt VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XON1 D1 lt VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XOP0 D0 lc VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XON0 D0 lc VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends rf_sa
