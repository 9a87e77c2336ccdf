* q0 rises at 2.05 ns, falls back at 2.55 ns and rises again at 3.55 ns; q1 falls once at 2.55 ns
VCLK clk 0 PWL(0 0 1n 0 1.1n 1.2)
VQ0 q0 0 PWL(0 0 2n 0 2.1n 1.2 2.5n 1.2 2.6n 0 3.5n 0 3.6n 1.2)
VQ1 q1 0 PWL(0 1.2 2.5n 1.2 2.6n 0)
RQ0 q0 0 1k
RQ1 q1 0 1k
