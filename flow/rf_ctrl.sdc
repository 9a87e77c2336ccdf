current_design rf_ctrl

set clk_period 8.0                 ;# fast-timing datasheet cycle, the shorter of the two
set setup 2.0
set hold 0.1

# CLOCKS
# clk is the macro's CLK pin. CAP and CAPD come from NOR gates in rf_timing: they fall after the
# CLK pin rises and rise 1.36 to 1.57 ns after it falls (capture bench at ss, 1.08 V, run
# build/runs/capture_ss). The latches are open while they are high.
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]]
set open [expr {$clk_period / 2 + 1.4}]
create_clock -name cap -period $clk_period -waveform [list $open $clk_period] [get_ports CAP]
create_clock -name capd -period $clk_period -waveform [list $open $clk_period] [get_ports CAPD]

# The NOR gate puts CAP 0.07 to 0.13 ns behind the CLK pin at ss. The early figure is taken as 0,
# since the fast corner closes the latches sooner than ss does.
set_clock_latency -source -early 0.0 [get_clocks {cap capd}]
set_clock_latency -source -late 0.13 [get_clocks {cap capd}]
set_driving_cell -lib_cell sg13g2_nor2_2 -pin Y [get_ports {CAP CAPD}]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# INPUTS
set inputs [get_ports {RST_N CE WE TSEL D[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {$clk_period - $setup}] $inputs
set_input_delay -clock clk -min $hold $inputs

# OUTPUTS
# Every latched output must be settled at the CLK pin's rising edge, ahead of WLEN and WDEN.
# WR opens CAPD through two gates of rf_timing, and the data latches must pass D before that
# edge as well, so it gets 1.0 ns less.
set latched [get_ports {CE_L WE_L TSEL_L D_L[*]}]
set_output_delay -clock clk -max 0.0 $latched
set_output_delay -clock clk -max 1.0 [get_ports WR]

# LOADS
# Gate load of the driven devices at 1.13 fF/um of NMOS and 1.43 fF/um of PMOS width (loads bench,
# run build/runs/loads), plus the wire of rf16x16. Nets without a wire there take 5 fF.
set_load 0.0062 [get_ports {D_L[0] D_L[1] D_L[3] D_L[4] D_L[5] D_L[6] D_L[7] D_L[8] D_L[9]
                          D_L[10] D_L[11] D_L[12] D_L[13] D_L[14] D_L[15]}]
set_load 0.0892 [get_ports {D_L[2]}]    ;# sixteen XOR inputs and 70 fF of wire
set_load 0.0066 [get_ports {CE_L WR}]
set_load 0.0075 [get_ports WE_L]
set_load 0.0064 [get_ports TSEL_L]
