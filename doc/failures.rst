Design failures
===============

Each failure met while building the first transistor-level macro, with its cause and fix. Figures are
from ``signoff sim`` runs on the schematic unless a note says otherwise.

Control netlist wired by the wrong port order
---------------------------------------------

rf16x16 instantiated rf_ctrl by a port list written by hand, while Yosys writes the ``.subckt`` line in
its own order and splits buses as ``A_0``. The first whole-macro runs drove the latches from the wrong
nets. The generator now takes the order from ``CTRL_PORTS``, and a unit test compares it with the
mapped netlist after ``make``.

Whole-macro runs far over their time budget
-------------------------------------------

The first access run took 12 minutes of CPU for 12.5 clock periods at tt. It ran with reltol = 1e-4,
the sparse 1.3 solver and a largest step of 50 ps, so about 4,600 time points at roughly 150 ms each.
With the default reltol, KLU and a largest step of 0.5 ns (the 50 ps output grid is kept for the pulse
counts through ``linearize``), a 45 ns window fell from 235 s to 65 s. A whole func run is still about
40 minutes, because each Newton iteration of the macro costs about 30 ms in the PSP model. The budget
of 6 minutes is not met, and DR-8 stays open.

Read-yield slice too slow per sample
------------------------------------

The first yield bench simulated rf_timing, rf_sedly, rf_dec and sixteen cells with mismatch, and
searched the latch offset by bisection with an operating point before each trial. A sample took 72 s.
The slice now holds the two read cells, precharge, latch and its load, driven at the macro's nominal
timing from the access probes. Idle cells and the write driver are a measured 5.1 fF on each bit line.
The offset search starts from initial conditions and uses regula falsi. A sample takes about 1.6 s.

Latch offset taken too early
----------------------------

Deciding each offset trial 0.7 ns after SAE gave offsets up to 5 mV larger than deciding at 2.4 ns,
because at ss, 0.9 V the input pair has not yet handed over to the cross-coupled pair. The trials now
decide 1.6 ns after SAE, where the result moved by under 0.4 mV against the later decision.

Latch offsets beyond the search bracket
---------------------------------------

The first whole sign-off stopped on five of the 400 yield samples, whose latch offset lay beyond the
bracket of 100 mV (sample 66 at -40 C needed 107.5 mV). The offset in the worse direction spread with
a sigma of about 25 mV over 130 samples, twice the 12 mV budget of rf_sa. The bracket is now 300 mV with up to
sixteen trials. The split at SAE is about 940 mV, so the margin stays above 800 mV, but the latch's
offset is a target to meet again when the read is timed tighter.

Figures lost across ``linearize``
---------------------------------

access printed an empty access time. ``max(a, b)`` in the ngspice control language is not an
element-wise maximum, and ``linearize`` opens a new plot in which scalars from ``meas`` are gone. The
worst case is now kept with ``if``, and each figure is stored as a variable before ``linearize``.

Leakage deck used a parameter its row does not set
--------------------------------------------------

The standby bench drove TSEL from ``{tsel}``, which the leakage row does not give, so ngspice stopped
on an undefined parameter. TSEL rests low in standby.

Capture latches closed late against a flip-flop's clock-to-Q
------------------------------------------------------------

The access probes showed PCH_B rising 0.54 ns after the clock at ss, 0.9 V, -40 C, and 0.30 ns at
1.08 V. A kit flip-flop's clock-to-Q is 0.63 ns and 0.33 ns there, so the latches held the inputs of
the access with 30 to 90 ps to spare, before the latch's own hold. The latches now take their phase
from two small gates in rf_timing (CAP_B and CAPD_B), which carry 7 and 16 latch gates instead of
the whole precharge line. The access probes of the sign-off run give CAP_B rising 0.49 ns after the
clock at ss, 0.9 V, -40 C and 0.26 ns at 1.08 V, so the margin grew only to 0.14 ns and 0.07 ns.
Most of the delay is now the clock input inverter, which drives about 25 fF of gates. A stronger
input stage is the next step, and the datasheet must give the hold time.

Read energy over its limit
--------------------------

The first energy run gave 2.20 pJ with slow timing and 2.14 pJ with fast timing at tt, against 2 pJ.
The split by block group (energy_groups, slow timing) was 0.52 pJ in rf_timing, 0.36 pJ in the capture
latches, 0.33 pJ to restore the bit lines, 0.31 pJ in the sense amplifiers, 0.29 pJ in the output
latches and Q loads, 0.17 pJ in the XORs and flip rails, 0.12 pJ in the decoder and 0.11 pJ in the
delay chain. Each of the 23 kit latches spent about 16 fJ a cycle on its internal clock buffer. The
sixteen data latches now open only ahead of a write (CAPD_B), and PCH_B no longer carries latch gates.
The next run gave 1.93 pJ with slow timing and 1.87 pJ with fast timing, with the capture latches at
0.12 pJ and rf_timing at 0.49 pJ (``make energy-split``, slow timing). The row is met by 4%, so the
next largest groups (rf_timing, bit-line restore, sense amplifiers) are where a later cut must come from.

Sense amplifier slow to resolve near its offset at ss
-----------------------------------------------------

With 1 mV of split above the offset at ss, 0.9 V, -40 C, both latch nodes settled near 0.4 to 0.5 V,
where neither pair has much overdrive, and D1 had not risen 7 ns after SAE. The losing rail stayed
below 1% of VDD, so DR-5 holds. A read splits the bit lines by about 0.94 V, so the macro's reads are
not affected. No change was made.
