* q0 rises once at 3.05 ns; q1 stays low with a bump to 0.3 V, under half the supply
VCLK clk 0 PWL(0 0 1n 0 1.1n 1.2)
VQ0 q0 0 PWL(0 0 3n 0 3.1n 1.2)
VQ1 q1 0 PWL(0 0 2.4n 0 2.5n 0.3 2.6n 0)
RQ0 q0 0 1k
RQ1 q1 0 1k
