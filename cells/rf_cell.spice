.subckt rf_cell BL BLB WL VDD VSS
XTRUE qb q BL WL VDD VSS rf_half
XCOMP q qb BLB WL VDD VSS rf_half
.ends rf_cell
