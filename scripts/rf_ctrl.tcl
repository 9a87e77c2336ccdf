yosys -import

set liberty $::env(LIBERTY)
set stubs $::env(CELL_STUBS)
set netlist $::env(NETLIST)

# READ
# Every latch in rf_ctrl is intended.
logger -nowarn {Latch inferred}
read_verilog -lib $stubs
# The built-in reader keeps the declared port order, which sets the .subckt line.
# read_slang does not.
read_verilog -sv rtl/rf_ctrl.sv
hierarchy -check -top rf_ctrl

# GENERIC SYNTHESIS
synth -top rf_ctrl -flatten

# KIT CELLS
# dlhq_1 is the plain latch with an active-high gate, so CAP and CAPD come straight from their
# NOR gates in rf_timing with no inverter to add to the hold time.
dfflibmap -liberty $liberty -dont_use sg13g2_dll* -dont_use sg13g2_dlhr*
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# PORT BITS
splitnets -ports -format _

# FLIP BIT DRIVER
# D_L[2] reaches 15 write XORs and about 70 fF of wire, so a buf_4 follows its latch.
yosys rename -wire -suffix _latch w:D_L_2 %ci1
add -wire flip_q 1
connect -port D_L_2_latch Q flip_q
connect -set D_L_2 flip_q
insbuf -buf sg13g2_buf_4 A X w:D_L_2
opt_clean

# SUPPLIES
# add -global_input skips boxes, so the kit stubs are unboxed while VDD and VSS are joined.
setattr -mod -unset blackbox =sg13g2_*
add -global_input VDD 1 rf_ctrl =sg13g2_*
add -global_input VSS 1 rf_ctrl =sg13g2_*
blackbox =sg13g2_*
hierarchy -check -top rf_ctrl
check -assert -noinit
stat

# NETLIST
# write_spice prints a module marked top without its .subckt lines.
setattr -mod -unset top rf_ctrl
write_spice -pos VDD -neg VSS $netlist

# An assign left in the design comes out as a 0 V source that shorts two nets.
set spice [open $netlist]
set text [read $spice]
close $spice
if {[regexp -line -nocase {^V} $text]} {
    error "$netlist holds a voltage source"
}
