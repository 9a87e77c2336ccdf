* q0 should rise but stays low; q1 falls once at 2.55 ns
VCLK clk 0 PWL(0 0 1n 0 1.1n 1.2)
VQ0 q0 0 0
VQ1 q1 0 PWL(0 1.2 2.5n 1.2 2.6n 0)
RQ0 q0 0 1k
RQ1 q1 0 1k
