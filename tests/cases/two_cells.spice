* two made-up cells for the stub writer
.subckt nokit_nand2 Y B A VDD VSS
.ends
.subckt nokit_latch Q GATE D VDD VSS
.ends
