.subckt rf_sa BL BLB SAE D1 D0 VDD VSS
* STRONGARM LATCH
* A 1.0 um tail resolves about 0.08 ns sooner at ss, but costs 1.5 fJ a read and more SAE load.
XTAIL tail SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Each input is two equal devices, drawn as a common-centroid quad.
XINT1 pt BL tail VSS sg13_lv_nmos w=0.6u l=0.2u
XINT2 pt BL tail VSS sg13_lv_nmos w=0.6u l=0.2u
XINC1 pc BLB tail VSS sg13_lv_nmos w=0.6u l=0.2u
XINC2 pc BLB tail VSS sg13_lv_nmos w=0.6u l=0.2u
* At 0.25 um the latch nmos have a lower threshold than at 0.13 um and turn on sooner after pt and
* pc start to fall, while the pair still holds its split.
XNT lt lc pt VSS sg13_lv_nmos w=0.8u l=0.25u
XNC lc lt pc VSS sg13_lv_nmos w=0.8u l=0.25u
XPT lt lc VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPC lc lt VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* INTEGRATION CAPACITORS
* Gate to VSS, so each holds about 3 fF while pt or pc is above the pmos threshold. They bring the
* weight of a latch nmos threshold step in the offset from 1.18 to 0.70 at ss and from 1.50 to 0.93
* at tt for 6 fJ a read (sa_offset, doc/failures.rst). Larger ones cost read energy in every column.
XCT pt VSS pt VDD sg13_lv_pmos w=0.7u l=0.3u
XCC pc VSS pc VDD sg13_lv_pmos w=0.7u l=0.3u

* RESET
XRLT lt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRLC lc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPT pt SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRPC pc SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* LOW-TRIP OUTPUTS
* Near the offset lt and lc rest where the latch nmos and pmos balance. The pull-down takes the latch
* nmos length, so its threshold follows theirs and the trip stays below that level at ss and sf.
XOP1 D1 lt VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XON1 D1 lt VSS VSS sg13_lv_nmos w=0.4u l=0.25u
XOP0 D0 lc VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XON0 D0 lc VSS VSS sg13_lv_nmos w=0.4u l=0.25u
.ends rf_sa
