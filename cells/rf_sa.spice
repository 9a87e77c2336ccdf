.subckt rf_sa BL BLB SAE D1 D0 VDD VSS
* STRONGARM LATCH
* With both inputs near VDD the pair leaves saturation as soon as pt and pc fall, so a threshold
* step on a latch nmos moves the offset by about 1.5 times as much (sa_offset). The latch nmos
* therefore carry the most gate area.
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u
* Each input is two equal devices, drawn as a common-centroid quad. More area pulls the floating
* bit lines further down when the tail fires.
XINT1 pt BL tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINT2 pt BL tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINC1 pc BLB tail VSS sg13_lv_nmos w=0.7u l=0.5u
XINC2 pc BLB tail VSS sg13_lv_nmos w=0.7u l=0.5u
XNT lt lc pt VSS sg13_lv_nmos w=2.0u l=0.5u
XNC lc lt pc VSS sg13_lv_nmos w=2.0u l=0.5u
XPT lt lc VDD VDD sg13_lv_pmos w=0.8u l=0.25u
XPC lc lt VDD VDD sg13_lv_pmos w=0.8u l=0.25u

* RESET
* The wider lt and lc devices hold the latch nodes up while the tail turns on, which gives the
* pair's current a load to work into before the latch takes over.
XRLT lt SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRLC lc SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRPT pt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPC pc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* LOW-TRIP OUTPUTS
* The pull-up stays weak against the pull-down, so the trip lies below the level where both nodes
* rest near the offset. At 0.5 um it charges the drawn D line (6 to 8 fF) and the XOR gates sooner.
XOP1 D1 lt VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XON1 D1 lt VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XOP0 D0 lc VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XON0 D0 lc VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends rf_sa
