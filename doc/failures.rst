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

Yield slice too slow with the timing blocks in it
-------------------------------------------------

The first slice timed by rf_timing, rf_sedly and rf_dec took 33 s a sample, with an operating point of
360 to 420 iterations and ten separate trial transients. Firing the trials from the write-enable gate
with the clock held high failed, because the latch's kickback moved the floating bit lines by up to
0.3 V from trial to trial. The slice now runs one transient with one read cycle for each offset trial
and steps the offset source in each low phase. A trial reads address 2, whose word line reaches no
cell, so the bit lines stay undisturbed. A sample still costs 12 to 14 s of CPU against a 3 s budget.

Long-gate delay chain drifted against the word-line path
--------------------------------------------------------

Over -40 to 105 C at ss, 0.9 V the chain of 0.5 um gates slowed by 19% while the word-line path sped
up by 17%, so a short tap would lose its window at one end. The chain now uses 0.13 to 0.15 um gates,
which keep the ratio of chain to word-line delay within about 4% over the corners and both
temperatures.

Offset budget against read energy
---------------------------------

An input pair of two 1.5/0.5 um devices a side and latch devices of 0.5 um length brought the
amplifier's own offset sigma from about 33 mV to 9 to 12 mV, but read energy rose to 2.04 pJ at tt,
over the specification's 2 pJ. The same timing with the short-gate latch gave 1.78 pJ on the
schematic. We kept the short-gate latch (the input pair was then two 0.5/0.25 um devices a side, drawn
as a common-centroid quad) and left the 12 mV budget open. The read-yield rows carry the offset.
Capacitors on pt and pc later met the budget at 2.44 pJ, and the amplifier was then sized back for
read energy (Sense amplifier sized for read energy).

Word line left on after SAE
---------------------------

Closing the word line through SAE's own gate left it on for 0.25 to 0.31 ns after SAE at tt, so the
bit line fell to about 20 mV in every read. A read now closes the word line from an early tap of the
chain, which cut bit-line restore from 0.36 to 0.26 pJ.

Capture latches reopened just after a write's word line
-------------------------------------------------------

With the capture latches gated by NOR gates from the clock pin, they reopened only 69 ps after a
write's word line fell at ss, 0.9 V. Two more hold-off stages in rf_timing give 0.30 to 0.51 ns
(capture bench).

Trapezoidal integration moved the access time
---------------------------------------------

With method=trap, access at tt, 1.2 V, fast timing was 2.298 ns against 2.171 ns with gear, 5.9%
apart, most of it in the word line to SAE stage. A reltol of 2e-3 moved access by only 0.2% for a
fifth fewer iterations, but it stopped two func runs at ss on a time step too small. func therefore
keeps gear integration and the sign-off's reltol.

Input edges placed from the start-up transient
----------------------------------------------

The first calibration of the input buffers took each buffer's first 50% crossing, which came from
the start-up transient about 10 ps into the run, and the skews moved the edges by nanoseconds. Each
measure now waits for its own calibration edge. A skew for each pin and direction also put about a
dozen PWL corners at each input event, so one skew is used for the hold edges (slowest pin) and one
for the setup edges (fastest pin). Under the run's own loads the buffers drift a few ps from the
calibration, so both edges are placed 10 ps harder than the datasheet's figures.

compose reads a minus sign as a difference
------------------------------------------

The pulse check first gave a cycle without a word line the row -1. ngspice's compose read "-1 -1" as
one difference, so the vector came out short and the run stopped on index warnings. A cycle without
a word line now gives row 16.

First drawn column could not read a 1
-------------------------------------

The first drawing put each block's devices in one row with a track per net above it and ran shared
nets to Metal4 lines at the column's edge. The latch nodes carried about 20 fF, and D1 36 fF against
24 fF on D0. In the column bench read 1 never resolved. Each block now has an nmos row and a turned-over
pmos row facing a routed channel, the sense rows are mirrored about the quad, and D1 and D0 drop
straight to the XOR. The order of the Metal3 tracks in the sense channel moved the column's figure
between 1.16 and 1.44 ns, because neighbouring latch nodes coupled by about 3 fF, so SAE now runs
between lt and lc.

Cell drawn by the periphery's engine
------------------------------------

The first cell was drawn by the same row-and-channel engine as the periphery and came out 7.60 by
5.66 um (43 um2) against the 12 um2 budget. Each bit line carried 25 to 30 fF, and read energy rose
to 2.04 pJ with the old timing. A dedicated cell of six PCells, with shared supply contacts at the
axis, bit lines on Metal4 over the access devices and rows turned over about shared rails, is 3.92
by 2.54 um (9.96 um2), and each bit line carries 13 to 15 fF. Its first drawing failed six kit rules
(Act.d, pSD.k, pSD.j, pSD.b, M1.b, M1.d), mended by widening the substrate tie, joining the pull-up
implants across the rail and extending two Metal1 shapes.

Macro benches could not probe the extracted column
--------------------------------------------------

With rf_col's layout key, every macro bench stopped at ``.ic`` on ``xdut.xcol15.xcell0.q``, because
the extracted column is flat (``xcell0_q``). The bench generator now writes the flat names for the
critical column.

Column's word line to rail over its budget
------------------------------------------

The column's own row (word line to D1 or D0 at ss, 1.08 V, SAE 0.6 ns after the word line) has a
budget of 0.9 ns. Three attempts have missed it. The first drawing gave 1.16 and 1.18 ns (-40 and
105 C). The dense cell halved the bit-line load and gave 1.18 and 1.20 ns, since the bit line is
100 mV down 0.13 ns after the word line either way. The third attempt, on the sense amplifier,
follows.

The col bench now also prints the stages of the worse read: SAE to the winning latch node at half
of VDD (``sae_to_latch_ns``), that node to the rail (``latch_to_rail_ns``) and the bit-line split at
SAE (``split_mv``). On the dense-cell column at 105 C (run build/runs/probe/base):

.. list-table::
   :header-rows: 1

   * - Stage
     - Read 0
     - Read 1
   * - word line to SAE
     - 0.60 ns
     - 0.60 ns
   * - SAE to latch node at 50%
     - 0.27 ns
     - 0.25 ns
   * - latch node to D at 50%
     - 0.34 ns
     - 0.35 ns
   * - bit-line split at SAE
     - 855 mV
     - 944 mV

The split is not the limit. More than half of the 0.6 ns after SAE is the output inverter, whose
0.3 um pull-up charges 6 to 8 fF of drawn D line and the XOR gates. The rest is the latch pulling 10
to 11 fF of drawn wire on each node through the input stack. Each latch node couples about 2.6 fF
to SAE, 2.8 fF to the other node and 1.4 fF to its own D.

We measured each change of the sense amplifier with the col bench (105 C unless noted), saglitch at
ss and sf (0.9 V, -40 C, where DR-5 asks for under 10% of VDD) and read energy at tt with slow
timing. The unchanged macro reads at 1.887 pJ in the same setup (run build/runs/x_base/run_energy).
Sizes are widths in um, and the runs are under build/runs/.

.. list-table::
   :header-rows: 1

   * - Change
     - Word line to D
     - saglitch ss, sf
     - Read energy
     - Runs
   * - pull-up 1.6, pull-down 0.3, tail 2.0, input fingers 1.0, latch nmos 1.2, no reset on pt and pc
     - 0.870 ns (-40 C), 0.879 ns
     - 21%, 49%
     - not run
     - x_nE5b
   * - as above with pull-up 0.6, pull-down 1.2 and latch pmos 0.8
     - 0.949 ns (-40 C), 0.962 ns
     - 1.8%, 5.1%
     - 2.076 pJ
     - c1_col, g_c1, c1_energy
   * - pull-up 0.6, pull-down 1.2, latch pmos 0.8, tail 2.0
     - 1.095 ns
     - 0.6%, 1.9%
     - 2.046 pJ
     - x_r2, g_r2
   * - pull-up 0.45, pull-down 0.9, latch pmos 0.6, tail 1.5
     - 1.121 ns
     - 0.7%, 2.4%
     - 1.974 pJ
     - x_kb, g_kb
   * - pull-up 0.6, pull-down 0.8, latch pmos 0.6
     - 1.120 ns
     - 1.1%, 4.2%
     - 1.932 pJ
     - x_o2, g_o2
   * - pull-up 0.5 (kept)
     - 1.108 ns (-40 C), 1.119 ns
     - 1.7%, 6.5%
     - 1.898 pJ
     - sa3_col, sa3_saglitch, sa3_energy

A strong pull-up alone brings the row close to 0.9 ns, but near the offset both latch nodes rest
low enough to trip it, so both rails rise. A stronger latch pmos lifts that level, and a wider input
pair, latch nmos and tail make up for the weaker pull-up, but each of these counts sixteen times in
read energy, because the schematic columns carry the same devices. Without the reset of pt and pc
the column alone drew 9 fJ less a read at tt (runs x_nr and x_base), yet the second variant above
still rose by 0.19 pJ in the macro, against 0.07 pJ for sixteen times its column's own change
(x_c1). pt and pc then recharge through the latch devices over the rest of the cycle, and they
start the next read 65 mV apart, the side of the last winner lower (x_c1).

Three layouts of the latch nodes were slower. A three-inverter output chain drawn by the row engine
gave 1.73 ns (x_k1), because each stage's gate and drain columns stand side by side and couple 1 to
3 fF. A 0.8 um track pitch in the sense channel gave 0.913 ns against 0.901 ns at 0.5 um (x_e6,
x_e5), and SAE moved from between lt and lc to below them gave 0.918 ns against 0.879 ns (x_L1,
x_nE5b).

We kept the 0.5 um pull-up. It leaves the input pair and the latch as they were, so the offset does
not change, and it holds the rows that it touches:

.. list-table::
   :header-rows: 1

   * - Check
     - Value
     - Conditions
     - Run
   * - read_to_rails (open)
     - 1.108 ns, 1.119 ns
     - ss, 1.08 V, -40 C and 105 C, extracted column alone
     - sa3_col
   * - stages of that read
     - SAE to latch node 0.27 to 0.28 ns, latch node to D 0.23 to 0.24 ns
     - as above
     - sa3_col
   * - DRC, LVS, extraction and the layout fault of rf_col
     - passed, fault caught
     - signoff/rf_col.toml
     - sa3_signoff_col
   * - access_fast
     - 2.64 ns
     - ss, 1.08 V, 105 C, fast timing
     - sa3_access
   * - read_energy
     - 1.898 pJ, 1.885 pJ
     - tt, slow and fast timing
     - sa3_energy
   * - read_yield
     - 174.3 mV (offset sigma 36.9 mV)
     - ss, 0.9 V, -40 C, slow timing, mean - 3 sigma of 20 samples
     - sa3_yield
   * - saglitch
     - 1.7%, 6.5%
     - ss and sf, 0.9 V, -40 C
     - sa3_saglitch

The wider input pair and latch devices of the second variant did not lower the offset. In the
read-yield slice (ss, 0.9 V, -40 C, slow timing, the same 20 samples) its offset sigma was 32.7 mV
against 36.9 mV for the kept design, and all but one sample moved by 10 mV or less (runs
x_c1/run_yield and sa3_yield). A deck of the amplifier alone, with its bit lines held through 2 kOhm
and the decision 1.6 ns after SAE as in the slice, reads higher than the slice, so only its
comparisons count. Wider input and latch devices left its sigma at 68 mV against 66 mV, and 1.2 um
reset devices on lt and lc brought it to 36 mV (30 samples each, ss, 0.9 V, -40 C, runs off_oi,
off_ob and off_or). The same reset devices on the kept design lowered the slice's offsets by 18 to
38% in nine of 10 samples (sigma 32.0 mV, run x_yr/run_yield), but they add 3.6 fF to each
amplifier's load on SAE, which moved SAE later and widened the split. Most of the offset therefore
comes from outside the input pair and the latch devices, and its source is still open.

With fast timing (ss, 1.08 V, -40 C, 20 samples) the second variant gave a read-yield margin of
88.2 mV against the 60 mV target (run x_c1/run_yield_fast) and the kept design -0.6 mV (run
sa3_yield_fast). Most of that gain is a wider split and not a smaller offset. The second variant
loads SAE with 4.85 fF an amplifier against 3.02 fF (run c1_loads), so SAE fires later, and the
split rose from 151 to 279 mV to 234 to 366 mV while the offset sigma fell only from 31.4 to
28.4 mV.

The row stays open at 1.12 ns. Only the drawn column carries the latch and D wiring, so a
sense-amplifier layout of its own with short latch nodes and D lines would cost no energy in the
other fifteen columns, and it is the next step.

Setup at ss, 0.9 V longer than the capture bench gave
------------------------------------------------------

The capture bench put the setup at 0.80 ns at ss, 0.9 V, -40 C, from the delay of WE through the data
latches' opening. In the access bench, where every input leaves its value exactly hold after the
clock pin and settles exactly setup before the next edge, reads at ss, 0.9 V, -40 C with slow timing
failed on 41 Q bits with a setup of 1.0 ns and of 1.25 ns, and passed at 1.5 ns and 2.0 ns (runs
build/runs/dbg_setup_*). The data latches open only once WR, decoded from the CE and WE pins, is high,
so written data reaches the write XORs late. The datasheet gives a setup of 2.0 ns, and the benches
apply it.

Yield samples beyond the offset bracket
---------------------------------------

The slice's bisection covered -64 to 64 mV, set for the long-gate latch. With the short-gate latch
the offset averaged about 30 mV, and in the sign-off run 66 of the 400 samples lay beyond the bracket
and stopped, so read_yield gave no figure. The bisection now covers -256 to 256 mV in nine trials,
and a run of 10 samples at ss, 0.9 V, -40 C (sample 7 among them) gave a margin of 377 mV.

Leakage fault in a drawn block
------------------------------

The planted leakage fault put the sense amplifier's tail gate on VDD. Once the column was drawn, the
faulted copy simulated rf_col from its schematic, whose flat node names the benches no longer use,
and rebuilding the layout refused a tail device that is not driven by SAE. The fault now puts the
NMOS gate of rf_timing's clock input inverter on VDD, a schematic block, so that inverter fights
its PMOS in standby.

Energy split stopped on the extracted column's names
----------------------------------------------------

``make energy-split`` stopped at ``.ic`` on ``xdut.xcol15.xcell0_q``: the variant of the macro with a
supply for each block group has no layout, so its critical column is the schematic, whose stored nodes
are ``xcell0.q``. The generator now writes the flat names only where the column is extracted, and a
test checks both decks.

Looser time-step control and lighter Q loads in func
----------------------------------------------------

To cut func's CPU time, ``trtol = 14`` was tried on a 17-cycle func run at tt with fast timing. It
stopped 29 ns in on a time step too small at the clock buffer (probe runs r_f2 and r_f3), so func
keeps the sign-off's trtol. Kit inverters in place of the flip-flops that load Q took 11% off
that run's CPU time (7.6 to 6.8 minutes, runs r_f0 and r_f1, both with other runs loading the
machine), but an inverter's 2.9 fF of gate is twice a flip-flop's D pin, and the read energy at tt
rose from 1.88 and 1.87 pJ to 1.91 and 1.90 pJ (run r_en). The benches kept the flip-flops then.

Read-yield samples stopped while the latch regenerated, and the split read high
-------------------------------------------------------------------------------

The sign-off run of ``.ci/run`` on commit e5e9ae0 failed read_yield: 3 of the 400 samples at ss,
0.9 V, 105 C (samples 117, 172 and 191) stopped on a time step too small, 0.8 to 1.1 ns after SAE
in an offset trial, so the row had no figure. The saved nodes of sample 172 show both latch outputs
near 0.45 and 0.52 V and moving when the solver stopped: the trial's step lay close to that sample's
offset, and the latch regenerated from near balance. Run alone with one option changed (probe runs
in build/p2/opt), the three stopped again with ``itl4 = 100``, ``gmin = 1e-15``, ``maxord = 2`` or
sparse in place of KLU. ``abstol = 1e-14`` ran them, but a whole run of 200 samples with it stopped
in two others (66 and 197).

Tighter tolerances on those five samples showed that the slice read high as well. Against a run at
``chgtol = 1e-17``, ``reltol = 1e-4`` and a 20 ps step, the bench's options gave a split 30 to 45 mV
high, an offset up to 5 mV high and SAE 2% late. The default charge tolerance of 10 fC, not reltol,
set that error: ``chgtol = 1e-15`` left the margin 7 to 10 mV high, and ``chgtol = 1e-16`` 1.5 to
2.4 mV high with reltol 2e-4, 4 to 8 mV with 5e-4 and 8 to 12 mV with 1e-3. The bench now sets
``chgtol = 1e-16`` and keeps ``reltol = 2e-4``; all five samples run through, and a sample takes
about twice the CPU time. Read yield was met with room before and after: the mean less 3 sigma of
the margin at ss, 0.9 V, 105 C was 284 mV over the 188 samples that ran with the old options (probe
run r_base), and 240.4 mV over all 200 with the new (probe run r_chg, and the sign-off run of commit
4e146ee, where all 400 samples ran and the slice took 352 CPU minutes).

A pulse counted as 0.9999999999999999
-------------------------------------

An access run at tt, 1.08 V, -40 C with fast timing (probe run r_acc16, with ``chgtol = 1e-16`` in
place of the default) reported two pulse failures and no access figure, yet its word-line and SAE
waveforms hold exactly one pulse each in every cycle; a rerun that printed the misses (probe run
dbg_acc) named word line 2 in cycle 9 as one of the two. The checks counted a window's rising crossings as mean times length. An 8 ns window
holds 160 comparisons, and 1/160*160 is exactly 1, but 1/161*161 is below 1 in double precision. The
window's ends come from floor() of the cycle's edges over the 50 ps step, with the period read back
from a node, so a change in its last digits can lengthen a window by one point. The run did not
print its window lengths, so this cause is inferred from the waveforms and the arithmetic, not
observed. The generator now rounds the count (``PULSES`` in scripts/gen_benches.py) for func, access
and energy, and a test runs the expression in ngspice on windows of 160, 161, 187 and 249
comparisons, and shows the plain product failing on 161.

Whole-macro figures at the default charge tolerance
----------------------------------------------------

The same access run at tt with fast timing, once with the sign-off's options and once with
``chgtol = 1e-16`` (probe runs r_acc and r_acc16), gave 2.158 and 2.083 ns at 1.08 V, 105 C, and
3.880 and 3.706 ns at 0.9 V, -40 C: the default charge tolerance makes the macro's reads 3.5 to 4.5%
slower than a tighter run does, so the access figures of the sign-off lean to the safe side. The
whole-macro benches keep the default, since func already runs past its CPU budget; the read-yield
slice, where the default tolerance leaned the other way, sets 1e-16 (the note on read-yield samples
above).

Looser tolerance ignored on resume
----------------------------------

To run the offset trials of the read-yield slice at a looser tolerance than the reads, we gave
``option reltol=1e-3 chgtol=1e-14`` while the transient was stopped after the reads. The trials then
took exactly the time points they took before, and ``option`` still listed reltol = 2e-4 and chgtol
= 1e-16 (probe run yield_resume/t3). ngspice takes the options into the circuit only when an
analysis starts: a new ``tran`` after ``option`` did use them (yield_resume/t4, 75 time points for 5
ns against 401).

Each read and each offset trial is therefore now a transient of its own, started from the operating
point with the clock low and address and offset already applied. A read stops once SAE is high and a
trial 0.2 ns after its decision, so neither simulates the falling edge, which cost half the time
points of the old bench's cycles. The chain starts from the state that a settled low phase leaves:
in the old bench every trial spent its last 2.5 ns of low phase at the largest step. Sample 1 at ss,
0.9 V, 105 C gave the same split as the old bench (423.578 mV) and an offset bracket of 38 to 40 mV
about its 38.5 mV (runs yield_resume/t1 and yield_trialtol/c_op).

A trial from the operating point is not quite a trial after a previous one. With the trials one a
cycle as before and both at the reference settings, the offset came out 1.2 mV further from zero in
sample 6 at -40 C and 0.7 mV further in sample 18 at 105 C (probe run yield_history). The macro's
latch always fires after a previous cycle, so the slice may read the offset up to about 1 mV small.

The reads show the same kind of difference, and larger. At the reference settings, a read after a
cycle that read the other word gave a split 2.1 to 6.5 mV larger than a read from the operating
point in six samples, and 27.6 mV larger for read 0 of sample 17 at -40 C (181.4 against 209.0 mV,
probe run yield_readhist). The old bench read word 1 after word 0, so its read 1 had the larger
split. We have not found the nodes that carry this. Floating stack nodes, which the 1 GOhm shunt
pulls low in the operating point but which keep their charge through a cycle, are a likely cause.
The bench keeps both reads from the operating point, which gives the smaller split. Whether a read
after a long idle really splits less, or the shunt only sets that state, is open.

Read-yield split read high at the slice's tolerance
---------------------------------------------------

We compared the slice with a run at the reference settings (reltol = 1e-4, chgtol = 1e-17, 20 ps
step, offset to 0.06 mV) on ten samples, five at each temperature, among them the largest offsets of
a 50-sample run (probe run yield_acc). The reads at reltol = 2e-4 and chgtol = 1e-16 gave the split
0.5 to 8.3 mV high (sample 17 at -40 C, 189.7 against 181.4 mV), so the old settings read the margin
2.3 to 7.7 mV high. reltol = 1e-4 with chgtol = 1e-16 still read 0.3 to 6.5 mV high, and reltol =
2e-4 with chgtol = 1e-17 3.6 mV high in sample 17. In sample 17 the 20 ps step made no difference,
and reltol = 5e-5, chgtol = 3e-18 with a 10 ps step moved the split by only 0.4 mV. The reads now
run at the reference settings, which costs about 2.5 s of CPU a read.

The offset trials did not need them. At reltol = 1e-3 and chgtol = 1e-16 the offset stayed within
0.94 mV of the reference in all ten samples. reltol = 2e-4 kept it within 0.87 mV for 1.6 times the
CPU time, and chgtol = 2e-16 let it move by up to 1.1 mV. At chgtol = 1e-15 the offset of sample 1
at 105 C read 6 mV high, and at the default 20 mV high (probe run yield_trialtol, with the trials
one a cycle).

Decoder rows that no cell needs
-------------------------------

The slice carried the whole rf_dec, whose 160 devices were almost half of the slice. A first trimmed
decoder tied the high predecoder's outputs to the rails and dropped the kit buffers on the address
and TSEL lines. Without mismatch at ss, 0.9 V, 105 C, read 1's split moved by 3.4 mV from the
buffers alone and read 0's by 0.4 mV from the predecoder (probe runs yield_nominal/nom_cutbuf and
nom_cutdec). We take the cause to be the dip of the address and ph0 lines when the NANDs switch,
which ideal rails do not have, but we did not look at the waveforms. The slice now keeps the buffers
and uses rf_dec_slice from scripts/gen_netlists.py. It has rows 0 and 1 whole, group 0 of the high
predecoder, the NANDs of rows 2 and 3, and the devices that pl0 to pl3 see in the other twelve rows.
Both splits then stayed within 0.07 mV of the whole decoder (nom_op and nom_cutdec2), and the slice
has 282 devices in place of 340.

Read-yield sample over its 3 s budget
-------------------------------------

A sample of the old slice took 53 s in the mean in the sign-off run of commit 4e146ee, against the 3
s of DR-10. Besides the three changes above, the offset search now bisects -64 to 64 mV first and
tries an end of that interval only once the bracket has shrunk onto it. If the offset lies beyond,
the bracket reaches out to 256 mV, and a bracket still at -256 or 256 mV fails the sample. The
margin takes the end of the bracket that lowers it, so the resolution is 2 mV within 64 mV and 1.5
mV beyond. A sample needs six trials, seven at the ends, and fourteen beyond 64 mV.

In the run of 50 samples at each temperature (run build/runs/yield_final) every sample ran through,
88 with six trials and 12 with fourteen, and the mean less 3 sigma of the margin was 223.4 mV at
-40 C and 236.3 mV at 105 C. Against the reference settings, the margins of the ten samples of
yield_acc came out between 1.6 mV low and 0.2 mV high. Against the reference with the trials one a
cycle (yield_history), samples 6 at -40 C and 18 at 105 C came out 1.3 mV high and 0.6 mV low. With
reference=1 the bench itself gave 232.48 mV for sample 17 at -40 C and 448.02 mV for sample 30 at
105 C, where the probe deck of yield_acc gave 232.47 and 448.01 mV (run build/runs/yield_refmode). A
run of 200 samples at each temperature (run build/runs/yield_200) also ran every sample through, 359
with six trials, 4 with seven and 37 with fourteen, and gave 222.2 mV at -40 C and 239.6 mV at
105 C.

Run beside the old bench at the same seeds, a sample took 13.4 s of CPU with six trials and 22.0 s
with fourteen, where the old bench took 50.9 and 44.1 s (run build/runs/yield_time). The budget is
still missed by a factor of 4.5 to 7. The two reads alone take about 5 s at the reference settings,
and a trial about 1.2 s, of which 0.33 s is its operating point. chgtol = 3e-17 or 5e-17 in the
reads saved under 10% of their time and read sample 17's split 3.0 and 4.4 mV high (run
build/runs/yield_readtol), so a slice that times its reads through rf_timing, rf_sedly and rf_dec
cannot meet 3 s at this accuracy.

Offset trials on a netlist of their own
---------------------------------------

An offset trial needs only the latch to fire, so we gave the measured latch an enable of its own, a
kit buffer (sg13g2_buf_4) into the SAE line's load, whose 10 to 90% rise of 300 ps at ss, 0.9 V,
-40 C is close to the macro's 360 ps. Three ways of keeping its bit lines failed first (two samples
at ss, 0.9 V, -40 C against the old bench's 71.5 and 46 mV):

- With the clock held low, precharge holds the bit lines, and the offsets came out 140.5 and 56 mV
  (probe run y_new2). On floating bit lines the latch's kickback pulls its own inputs down as it
  fires, and the held lines take that away.
- With the clock held high the bit lines float from VDD, and the offsets came out 62 and 42 mV
  (y_newA). In a read PCH_B lifts them about 37 mV above VDD before SAE, and with both inputs raised
  by that level the trials gave 73 and 46 mV (y_newA3).
- A copy of the column in the same netlist, with its own precharge released 0.3 ns before the
  enable, gave 71.5 and 46 mV (y_twinA), but every Newton iteration still carried the whole slice and the
  copy. Ten samples took 150.3 s of CPU against 150.2 s for the old bench run beside it (runs
  ycmp_new_slow and ycmp_old_slow). Running every trial in one transient, with the precharge
  restoring the copy's bit lines between trials, took about 220 time points a trial (y_twin).

The trials now run on a netlist of their own. The deck selects it with ``.if (trial < 0.5)``, and
after the reads ``alterparam trial = 1`` and ``reset`` load it. It holds the latch with its XOR load,
the line loads, the two cells with both word lines off, precharge and the bit-line load, and the two
buffers. The latch and its XOR come first in the deck, so both netlists draw the same mismatch for
them. That order changes every other draw, so the samples are new ones and the sign-off's figure moves
with them. Each trial starts from the operating point, lets go of the bit lines at 0.1 ns and fires
the latch at 0.4 ns, and it runs to 3 ns, past the decision 1.6 ns after SAE. reference=1 keeps
the old trials, each a read cycle of the whole slice at address 2, at the reads' settings.

A first version ended each trial as soon as a latch node fell to 5% of VDD (``stop when``). In a
run of 400 samples 12 of the first 209 failed, because a transient that followed a trial ended that
way sometimes paused at its first time point, before SAE rose (run yield_if_200, with "pause
requested" and no condition met in the log). The trials now run their full 3 ns.

With the trials' old settings (reltol = 1e-3, chgtol = 1e-16) the new trials, searched to 0.0625 mV
on ten samples, agreed with the old trials of the same samples at the reference settings, both taken
at the middle of the bracket, within 0.63 mV at ss, 0.9 V, -40 C with slow timing (runs
yfine2_new_slow and yref_if_slow), within 0.75 mV on five samples at 105 C (yfine2_new_hot and
yref_if_hot), and within 0.94 mV at ss, 1.08 V, -40 C with fast timing (yfine2_new_fast and
yref_new_fast). Five of the ten at 1.08 V differed by 0.81 to 0.94 mV, about what the trials' reltol
of 1e-3 allowed before (0.94 mV, yield_acc). Near its offset the latch at 1.08 V still sat with both
nodes near half of VDD 1.6 ns after SAE, so the decision there rests on a small difference either
way.

In a run of 400 samples at those settings, sample 184 at -40 C stopped on a time step too small in
a trial, 2.3 ns into it, as its latch regenerated from near balance (run yield_if_400). reltol =
2e-4, abstol = 1e-14 or the reads' settings each ran it through. On their small netlist the trials
cost little more at the reads' settings (0.75 s for that sample), so they now keep them, and the
reference differs from them only in the circuit.

At the reads' settings the new trials agreed with the old ones within 0.69 mV at ss, 0.9 V, -40 C
(runs yfine3_new_slow and yref_if_slow), within 0.63 mV at 105 C (yfine3_new_hot) and within 1.13 mV
at ss, 1.08 V, -40 C with fast timing (yfine3_new_fast), in either direction. What remains is the
trial circuit itself, whose enable rises in 300 ps against the macro's 360 ps and whose bit lines
start from the trial's own PCH_B edge.

A run of 400 samples at these settings ran every sample through (run yield_ref400). At -40 C 178
samples needed six trials, 2 seven and 20 fourteen, and at 105 C 176, 4 and 20. The mean less 3
sigma of the margin was 190.5 mV at -40 C and 235.7 mV at 105 C. These are new samples, and at
-40 C their split spread with a sigma of 85.8 mV about a mean of 466.0 mV. The reads are the old
bench's, which gave 222.4 mV on its own samples. A second draw of 200 samples at -40 C (``--seed
2``, run yield_seed2) gave 180.7 mV. Read 0 split by 476 and 468 mV in the mean with a sigma of 82
mV in the two new draws, and by 482 mV with a sigma of 78 mV over 100 samples of the old draw order
(reads alone, run y_old_reads100), so the reads did not move. The old bench was not run on a second
draw, so whether its 222.4 mV came from a favourable set of samples is open.

The reads themselves start 0.9 ns sooner (the clock's first edge at 0.1 ns), skip Newton from zero
for the operating point and take gmin steps of 3, which cut it from about 240 to 140 iterations,
and stop at 60% of SAE in place of 70%. On the old bench these changes left both splits of two
samples unchanged to the last printed digit (449.145 and 572.252 mV, runs y_old_e01 and
y_old_opts2). The run of 400 samples took 3,043 s of CPU, 7.6 s a sample, three samples at a time
beside other work (yield_ref400). In sample 2 the two reads took 5.7 s and the netlist's reload and
six trials 2.5 s, where the trials at reltol = 1e-3 had taken 0.9 s (runs yield_ref400 and
yield_if_400). The old bench took 15.0 s a sample in the sign-off run of commit d2d2572 and on ten
samples here (ycmp_old_slow). The reads at the reference settings are now most of a sample, and the
slice still misses the 3 s budget of DR-10 and its 30 CPU minutes.

func still over its CPU budget
------------------------------

In the sign-off run of commit 4e146ee a func run took 39 to 45 minutes against 20. At tt with slow
timing it made 88,354 Newton iterations over 15,308 accepted and 3,283 rejected time points, with 92% of
the time in device evaluation. We measured each lever on a proxy of 13 cycles (the idle cycle, six
writes and six reads of the checkerboard) at tt with slow timing, in probe runs under build/runs. With
that commit's deck the proxy took 271 s of analysis and 11,942 iterations (p_base), about 21 s a cycle.

- A cycle takes about 125 time points when idle and 145 in a read: about 45 after the rising edge,
  45 after the falling edge and 25 after the inputs' setup edge. The macro switches in all three, and
  the breakpoints of the 100 ps ramps add only a few points at each edge.
- Every rejected time point is a truncation-error rejection. With itl4 = 30 in place of 10 the
  11,578 iterations and 430 rejected points of p_capth stayed exactly the same (p_itl4), and a Newton
  failure would have run to the limit and changed the count.
- Capacitors in place of the Q flip-flops cut the analysis time by 16% for 1% fewer iterations
  (p_cap). The loads bench gives the flip-flop's D pin 1.59 to 1.75 fF over the five corners, rising
  and falling within 1% of each other (run loads1), so each Q now carries 6.75 fF with its wire.
  Access and energy keep the flip-flops.
- Flipping TSEL at the other inputs' hold edge, so that it shares their breakpoints, saved 2.4% of
  the iterations (p_capth). The pin still flips 2 ns after the edge, because there a latch that let
  TSEL through would switch the chain tap mid-access (DR-6), while at hold the whole access would
  only take the other timing.
- vntol = 1e-5 saved 1.5% of the iterations (p_vntol) and a largest step of 2 ns 1.7% (p_ms2).
  Together they moved access at tt, 1.7387 ns with slow timing and 1.6637 ns with fast, by under
  0.01% (p_acc_base and p_acc_opt), so func takes both. abstol = 1e-10 saved 0.1% and maxord = 3 nothing.
- reltol = 1.5e-3 saved 7.6% of the iterations (p_rt15), but it moved access at tt by 0.52% with
  slow timing and 0.98% with fast timing (p_acc_rt), too close to the 1% allowed, and reltol = 2e-3
  had stopped runs at ss. func keeps the sign-off's reltol.
- The sequence keeps its 101 cycles, since the three passes, the disabled cycle after the
  checkerboard's reads and the two ignored accesses after the resets each carry checks of their own.

The committed deck keeps the TSEL toggle at 2 ns and takes the capacitors, vntol and the larger
step. Its proxy made 11,503 iterations (p_final2), and run beside the old deck's proxy it took 245 s
of analysis against 290 s (p_final2_b and p_base_b), 15% less. Whole runs of it took 29.8 minutes of
analysis at tt and 28.5 minutes at ss, both with slow timing and no failed bit (runs full_tt2 and
full_ss2, 84,748 and 82,312 iterations, about 17 s a cycle), on a machine shared at a load of about
6.5. The sign-off's runs at those corners took 43.2 and 40.4 minutes on a fully loaded machine, so
much of that drop is load. ``make dr3-fault`` still fails the committed deck, with 3,192 failed bits
at tt with fast timing. The remaining cost is the macro's own switching at about 4.7 iterations a
time point, and func stays over its budget.

Fewer hold-off stages and looser step control did not cut func
---------------------------------------------------------------

We measured further levers on a proxy of 13 cycles (the idle cycle, six writes and six reads of the
checkerboard, typed out by func_deck) at ss, 0.9 V, -40 C with slow timing, the costliest corner
of the sign-off. The deck of commit a673246 took 11,077 Newton iterations over 2,040 time points,
378 of them rejected, and 204 s of analysis (probe run px_base_ss).

- Three inverters of 0.80 um gates in place of the nine 0.30 um stages of the precharge hold-off
  gave at least the old delay from ckb to ckdb at each of the ten corners, supplies and
  temperatures tried on the chain alone (1.44 against 1.39 ns at ss, 0.9 V, -40 C, and 1.35
  against 1.05 ns at ss, 1.08 V, 105 C). The proxy then took 11,074 iterations over 2,029 time points
  (px_s3_ss), so the chain was not kept. Its stages switch while the bit lines are restored and the
  capture latches reopen, and those set the step.
- The points spread over the whole cycle (px_w_ss). A write took about 106 and a read 132, of which
  about 18 fell in the 0.5 ns after the rising edge, 12 after the falling edge and 10 after the
  setup edge, and 2 to 8 in every other 0.5 ns. The TSEL flip 2 ns into each read adds about 8.
- trtol = 10 cut the points by 16% but the iterations by only 3.3% (px_tr10_ss), since each step
  then takes more iterations. vntol = 1e-4 saved 2.0% (px_vn4_ss) and both together 6.2%
  (px_vn4tr10_ss). Neither was taken, since reltol = 2e-3 had stopped runs at ss and a gain this
  small does not pay for rechecking every corner.
- With each input moving once at hold in place of the window's two moves, the proxy took 10,428
  iterations, 5.9% fewer (px_nowin_ss). The window carries the stimulus checks, so it stays.

The cost follows the macro's own switching, in iterations rather than time points, so neither the
hold-off chain nor the step control of the deck brings func near 20 minutes a run.

Read energy above its 1.7 pJ target
-----------------------------------

The 0.27 pJ of bit-line restore at tt (``make energy-split``) comes from a swing of about 0.5 V a
column, because the word line closes a few gates after the early tap of the chain, about when SAE
rises. We tried two earlier closes on the energy bench at tt, 1.2 V, against 1.90 pJ with slow
timing and 1.89 pJ with fast timing on the unchanged cells (run build/runs/e_base):

- The early tap taken from the chain's input, two stages sooner, closed the word line before the
  split built up. Reads at tt returned 36 and 34 wrong bits and three wrong pulse counts (run
  build/runs/e_early_in).
- A quicker close, with the close NAND's pull-downs at 0.9 um and the early-tap inverter doubled,
  read every bit and gave 1.86 pJ with either timing (run build/runs/e_quick_close). It was not kept,
  because the same close also shortens the fast-timing split at ss, 1.08 V, whose 60 mV yield target
  is already missed.
- A close taken from SAE in place of the early tap gave 1.94 to 2.03 pJ with fast timing (Word line
  closed from SAE).

The target stays open. The swing can only shrink once the latch needs less split, so the next cut
waits on a sense amplifier with less offset.

Word line closed from SAE
-------------------------

We tried to end a read's word line from SAE instead of the chain's early tap, so that the bit lines
would stop swinging once the latch fires and a change of tap could never leave the close behind.
In the access and energy benches every variant below read every bit, with one word-line and one SAE
pulse a read. Each one raised read energy, so rf16x16 keeps the early tap.

The access bench now also reports, over its four reads, the latest time from SAE rising through half
of VDD to the word line falling through it, the deepest fall of either bit line of the extracted
column over the high phase (as a swing from VDD) and the smallest split at SAE. It prints them only
when every read is right and every one of these measures succeeded. With the early tap at tt, 1.2 V,
25 C and fast timing the word line falls 0.150 ns after SAE, the lower bit line swings 0.80 V and
the split at SAE is 217 mV (run build/runs/before_acc_tt). Read energy is 1.885 pJ at the same
condition (run build/runs/before_energy). At ss, 1.08 V, -40 C the same figures are 0.280 ns, 0.73 V
and 174 mV with fast timing, and 0.149 ns, 0.74 V and 409 mV with slow timing (runs
build/runs/before_acc_ss_fast and before_acc_ss108_slow).

.. list-table::
   :header-rows: 1

   * - Run
     - Close
     - Word line after SAE
     - Swing
     - Split at SAE
     - Read energy
   * - wl1
     - SAE ends WLEN in a NOR at its last stage and switches the supply of the decoder's drivers off and to ground
     - 0.358 ns
     - 0.72 V
     - 156 mV
     - not run
   * - wl2
     - SAE ends WLEN, switches the drivers' supply off and pulls each word line down (0.6 um)
     - 0.213 ns
     - 0.74 V
     - 174 mV
     - not run
   * - wl3
     - An inverter of SAE's NAND (WLOFF) does the same with 0.8 um pull-downs
     - 0.171 ns
     - 0.70 V
     - 184 mV
     - 1.942 pJ
   * - wl4
     - WLOFF's inverse as a third input of the high predecoder's NAND
     - 0.388 ns
     - 1.20 V
     - 264 mV
     - 2.029 pJ
   * - wl5
     - WLOFF through three inverters, the drivers' supply also grounded
     - 0.171 ns
     - 0.77 V
     - 166 mV
     - 2.004 pJ
   * - wl6
     - An inverter of SAE's NAND ends WLEN only, with the decoder's falling path widened
     - 0.252 ns
     - 0.99 V
     - 147 mV
     - 1.959 pJ
   * - wl7
     - The same with the decoder unchanged
     - 0.360 ns
     - 1.19 V
     - 266 mV
     - 1.967 pJ (1.982 pJ slow timing)

All figures are at tt, 1.2 V, 25 C with fast timing and the extracted column, from the access runs
build/runs/wlN_acc_tt and the energy runs build/runs/wlN_energy. At ss, 1.08 V, -40 C with fast
timing the word line fell 0.644, 0.344 and 0.282 ns after SAE in wl1, wl2 and wl3, with a swing of
0.59 to 0.60 V, and 0.592 ns after SAE in wl7, with a swing of 1.09 V (runs
build/runs/wlN_acc_ss_fast). Each run folder holds the netlist that it ran.

- The early tap is two stages ahead of the fast tap, and the mux adds two more before SE_OUT. A close
  from SAE's NAND through WLEN and the decoder therefore reaches the word line four gates later than
  the early tap's close with fast timing, and six with slow timing (wl6, wl7).
- Acting at the drivers is quicker, but the 16 drivers share their supply. With the supply cut, the
  selected driver's PMOS stops conducting with its source near 0.65 V because of its body effect, so
  the word line stays up (wl1), and each pull-down also discharges the shared supply through that
  PMOS, which every read then restores (wl3, wl5; probe runs build/runs/probe_wl2 and probe_wl3).
- SAE rises from 10 to 90% in 228 ps at tt, so a supply switch on SAE fights the pull-downs until
  SAE is nearly high (wl2). WLOFF rose in 223 ps, no faster, because SAE's NAND output falls in
  164 ps under the SAE driver's gates (probe run build/runs/probe_wl3).
- The high predecoder's NAND and inverters are sized for settling in the low phase, so a close
  through them took four slow stages (wl4, probe run build/runs/probe_wl4).
- Widening the decoder's falling path slowed the word line's rise and cut the split at SAE to
  147 mV (wl6).

The lowest energy, 1.942 pJ with wl3, is still above the 1.885 pJ of the early tap, and every
variant went over the 1.90 pJ that the change had to keep. The early tap's close, on the other hand,
already acts before SAE is halfway up, so it also cuts the split at SAE. With wl7 the split at SAE
in the extracted column rose from 217 to 266 mV at tt and from 174 to 248 mV at ss, 1.08 V, -40 C
with fast timing, and from 409 to 489 mV there with slow timing (DR-17), for 1.10 V of swing and
2.82 ns of access against 2.79 ns (run build/runs/wl7_acc_ss108_slow).

The read-yield slice, which carries the same timing blocks, gained more. With fast timing at ss,
1.08 V, -40 C over 20 samples, mean - 3 sigma of the margin rose from 27.2 to 112.2 mV, the mean
split from 212 to 261 mV, and the offset sigma fell from 33.2 to 14.8 mV (runs
build/runs/before_yield_fast and wl7_yield_fast). We have not found why the offset moved, and it
needs a longer run before it is relied on. With slow timing at ss, 0.9 V, -40 C wl7 gave 348.4 mV
over 20 samples (run build/runs/wl7_yield_slow), where the sign-off gives 222.4 mV over 200 with the
early tap. The access bench there read every bit in 5.65 ns against the sign-off's 5.70 ns, with the
word line falling 1.14 ns after SAE and a swing of 0.92 V (run build/runs/wl7_acc_ss_slow). The close from SAE thus trades about 0.08 pJ a read (wl7 read 1.967 and 1.982 pJ, under
the specification's 2 pJ but over the 1.90 pJ kept here) for the 60 mV fast-timing margin of DR-16,
which it met on these 20 samples.

The energy split (``make energy-split``, the groups variant with the schematic column, tt, 1.2 V)
shows where the energy went. With the close of wl7, bit-line restore rose by 0.07 pJ and rf_timing
by 0.02 pJ with either timing, while the chain lost the early tap's 0.01 pJ.

.. list-table::
   :header-rows: 1

   * - Group
     - Early tap, slow timing
     - Early tap, fast timing
     - wl7, fast timing
     - wl7, slow timing
   * - capture latches (rf_ctrl)
     - 0.124 pJ
     - 0.125 pJ
     - 0.121 pJ
     - 0.120 pJ
   * - rf_timing
     - 0.481 pJ
     - 0.481 pJ
     - 0.502 pJ
     - 0.502 pJ
   * - delay chain
     - 0.052 pJ
     - 0.046 pJ
     - 0.038 pJ
     - 0.044 pJ
   * - decoder
     - 0.111 pJ
     - 0.111 pJ
     - 0.116 pJ
     - 0.116 pJ
   * - bit-line restore (precharge)
     - 0.269 pJ
     - 0.264 pJ
     - 0.335 pJ
     - 0.338 pJ
   * - sense amplifiers
     - 0.325 pJ
     - 0.324 pJ
     - 0.313 pJ
     - 0.316 pJ
   * - XORs and flip rails
     - 0.173 pJ
     - 0.172 pJ
     - 0.176 pJ
     - 0.174 pJ
   * - output latches and Q loads
     - 0.288 pJ
     - 0.285 pJ
     - 0.285 pJ
     - 0.288 pJ
   * - total (cells and write drivers under 1 fJ)
     - 1.823 pJ
     - 1.808 pJ
     - 1.887 pJ
     - 1.898 pJ

The first two columns are run build/runs/energy_split_before, the third run
build/runs/energy_split_sae_close and the fourth run build/runs/energy_split_sae_close_slow.

Sense amplifier offset set by the latch nmos
--------------------------------------------

benches/sa_offset.sp holds rf_sa alone with its XOR and 7 fF of D line on each output, bit lines
precharged through rf_pre and then left floating on 12.2 fF (sixteen idle cells, the write driver and
the wire), and SAE from sg13g2_buf_4, which matches the 4 um pull-up in rf_timing, into the other
fifteen tails and the line's wire. A source between each bit line and its input sets the split, so
the kickback still acts on the bit lines. The offset is bisected over -64 to 64 mV in six trials,
each decided by the sign of lt - lc 0.8 ns after SAE, and a sample beyond the interval fails. On the
amplifier as it stood (0.5/0.25 um input fingers, 0.6/0.13 um latch nmos) the bench gave an offset
sigma of 28.5 mV over 30 samples at ss, 1.08 V, -40 C and 30.6 mV at tt, 1.2 V, 25 C (runs
build/runs/off_base and off_base_tt, on the first version of the deck).

To find the devices behind a sample, a probe script reads each rf_sa device's threshold shift,
mobility factor, width and length after the operating point (``show``), and reruns the bench without
mismatch with those draws put back into chosen devices only (probe runs under build/runs/probe/att).
With every rf_sa device's draws and nothing else, each sample came back within 1 mV of its sampled
offset, so the precharge, the XOR and the buffers do not take part. Note that ``mm_ok = 0`` on the
devices to leave out does not serve, because it changes the random draws of every device after them.

The three worst of the 30 samples at ss (offsets in mV, the nominal amplifier reads 0.5):

.. list-table::
   :header-rows: 1

   * - Sample
     - All devices
     - Latch nmos alone
     - Input fingers alone
     - Output inverters alone
     - Threshold of XNT less XNC
   * - 15
     - 55.5
     - 46.5
     - 11.5
     - 0.5
     - 26.9 mV
   * - 14
     - 48.5
     - 35.5
     - 16.5
     - -5.5
     - 20.1 mV
   * - 3
     - -43.5
     - -42.5
     - 2.5
     - -4.5
     - -21.6 mV

The latch pmos, the reset devices and the tail each moved these samples by under 2 mV. On the
nominal amplifier a threshold step on one latch nmos moved the offset by 1.9 to 2.0 times the step,
on one input finger by 0.4 to 0.5 times, and on any other device by 0.1 times or less (probe runs
build/runs/probe/sens). The offset therefore comes from the latch nmos, counted about twice.

The waveforms show why (probe run build/runs/probe/wave). Once the tail conducts, pt and pc fall from
1.14 V to about 0.37 V in 50 ps while lt and lc are still at 1.03 V. The input pair is then in triode,
the difference it had built on pt and pc collapses with them, and lt and lc separate under the latch
nmos alone, against which the input acts only through two small triode resistances. We checked this
four ways:

- A weaker tail (0.3/0.25, 0.3/0.6 or 0.15/0.5 um) left the weight of a latch nmos step at 1.9 to
  1.95.
- With precharge held on, so the bit lines did not float, samples 15 and 3 read 51.5 and -38.5 mV.
  The kickback on the floating lines adds only about 4 mV.
- Reset devices of 1.2 and 2.4 um on lt and lc lowered the weight to 1.4 and 1.2, because they hold
  the latch nodes up while the pair works on pt and pc. This is why the 1.2 um reset devices of run
  off_or helped.
- 5 fF added to pt and pc lowered the weight from 1.45 to 0.95 on a resized amplifier at tt, and 5 fF
  added to lt and lc raised it to 1.6.

The earlier reading that the offset comes from outside the input pair and the latch devices came from
wider input and latch devices. Widening a 0.13 um latch nmos lowers its threshold sigma only by the
root of the width, while its weight stays at 2.0 (1.2/0.13 um, probe runs build/runs/probe/sens).

On the resized amplifier (next section) the worst samples of 200 at each corner combine an input
finger draw and a latch nmos draw of the same sign, and no other group moves them by more than
2.5 mV (runs build/runs/off_n2_ss and off_n2_tt, the final sizes with the earlier SAE load, probe runs
build/runs/probe/att):

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - All devices
     - Input fingers alone
     - Latch nmos alone
     - Other groups
   * - ss, 81
     - 28.5
     - 14.5
     - 14.5 (XNT less XNC 24.3 mV)
     - capacitors -1.5
   * - ss, 175
     - -20.5
     - -12.5
     - -6.5
     - widths -1.5, mobility -1.5
   * - ss, 39
     - 19.5
     - 10.5
     - 9.5
     - under 1
   * - tt, 81
     - 32.5
     - 15.5
     - 18.5
     - capacitors -2.5
   * - tt, 167
     - -25.5
     - -5.5
     - -16.5 (XNT less XNC -21.6 mV)
     - latch pmos -2.5, mobility -2.5
   * - tt, 14
     - 23.5
     - 14.5
     - 7.5
     - mobility 5.5

Sense amplifier sized for its offset budget
-------------------------------------------

The offset needs gain ahead of the latch, and the probes above put it in the ratio of the charge on
pt and pc to that on lt and lc: the more pt and pc hold, the longer the pair stays in saturation
while the latch nodes move. This sizing put two pmos of 1.5/0.5 um with their gates on VSS on pt and
pc. Each holds about 10 fF while its node is above the pmos threshold and little below it, so they
slow the start of the read and not its end. The latch nmos were 1.4/0.3 um and the input fingers
0.7/0.5 um.
We measured each sizing on sa_offset (sigma of the offset, energy of the amplifier's own supply over a
read and its reset, droop of the high bit line) and on saglitch (ss and sf, 0.9 V, -40 C, limit 10%).
Sizes are W/L in um; the runs are under build/runs.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Offset sigma, ss and tt
     - saglitch, ss and sf
     - Energy at tt
     - Droop at tt
     - Runs
   * - as before: fingers 0.5/0.25, latch nmos 0.6/0.13, latch pmos 0.4/0.13, tail 1.0/0.13
     - 28.5 and 30.6 mV (30 samples)
     - 1.7%, 6.5%
     - 34.5 fJ
     - 190 mV
     - off_base, off_base_tt, sa3_saglitch, probe/mc/v0_final_tt
   * - fingers 0.7/0.5, latch nmos 2.0/0.5, latch pmos 0.8/0.25, lt and lc reset 0.6
     - 11.7 mV at ss (200 samples)
     - 11.0%, 50.9%
     - 47.5 fJ at ss
     - 266 mV at ss
     - off_d2_ss, d2_saglitch
   * - as above, output pull-up 0.3, pull-down 0.9/0.13 (commit 3b8e787)
     - not run
     - 3.4%, 28.5%
     - not run
     - not run
     - f2_saglitch
   * - as above, pull-down 1.0/0.5
     - 9.9 and 12.4 mV (40 samples)
     - 1.5%, 3.9%
     - 81 fJ
     - 348 mV
     - probe/mc/o1_ss, o1_tt
   * - commit f79df5c: fingers 0.7/0.5, latch nmos 1.4/0.3, latch pmos 0.5/0.2, capacitors 1.5/0.5, resets 0.3, tail 1.2/0.13, pull-up 0.5, pull-down 0.9/0.3
     - 8.98 and 10.7 mV (200 samples)
     - 1.0%, 5.1%
     - 78.5 fJ
     - 355 mV
     - sa_off_ss2, sa_off_tt2, n2_saglitch, final_nominal_tt
   * - the same with a 2.0/0.13 tail
     - 11.2 mV at tt (200 samples)
     - not run
     - 80.3 fJ
     - 358 mV
     - off_q1_tt, probe/mc/Q1c_final_tt

The first cut failed saglitch at sf. Near the offset lt and lc rest where the latch nmos and pmos
balance, and the long-gate latch nmos have a lower threshold than the 0.13 um ones, so at sf, 0.9 V
both nodes hung at 0.39 to 0.40 V where the old ones hung at 0.48 V (probe runs under
build/runs/probe/hang). A stronger latch pmos moved that level by 20 to 30 mV. The output pull-down
now takes the latch nmos length, so its threshold follows theirs, and both rails stay low.

The same sizing without capacitors met the budget at ss but not at tt (12.4 mV), where a latch nmos
threshold step counts 1.65 times against 1.3 at ss. The capacitors bring it to 0.7 to 0.75 at tt and
0.6 at ss. More area on the latch nmos alone would reach the same sigma at a higher energy (81 fJ for
12.4 mV against 78.5 fJ for 10.7 mV).

The price was energy, speed and droop:

- The amplifier draws 78.5 fJ a read at tt, 1.2 V, against 34.5 fJ before (final_nominal_tt,
  probe/mc/v0_final_tt). The capacitors take about half of the increase by their size, the latch
  nmos, pull-downs and fingers the rest. The macro's read energy at tt rose from 1.885 and 1.898 pJ
  to 2.442 and 2.464 pJ with fast and slow timing (runs sa3_energy, n2_energy and n2_energy_slow),
  so read_energy missed the specification's 2 pJ. Leaner sizings saved 5 to 9 fJ an amplifier
  but left the tt sigma at an estimated 11.6 to 12.7 mV (probe runs under build/runs/probe/q). Its gate load on SAE is
  4.32 fF against 3.02 fF (loads bench at ss, run n2_loads).
- At a split of 200 mV, SAE to D1 at 50% takes 0.49 ns against 0.36 ns at ss, 1.08 V, -40 C (probe
  runs probe/mc/N2c_200 and v0_200). The column's open row, word line to D1 or D0 at ss, 1.08 V, went
  from 1.11 and 1.12 ns to 1.28 and 1.39 ns (-40 and 105 C, run final_signoff_col). A 2.0 um tail
  gives 1.21 and 1.33 ns (col_Q1c.log) but 11.2 mV at tt, and 0.6/0.4 um fingers with it gave 1.19 and 1.29 ns
  (col_Q3.log) at a threshold-only estimate of 9.7 mV at tt, which sampled runs read 1.1 to 1.3 times
  higher.
- The larger fingers pull the floating bit lines down by 355 mV at tt and 260 mV at ss after SAE,
  against 190 and 143 mV, the low line by about the same as the high one. A read that closes its
  word line at SAE still restores that droop on both lines.

A sample of sa_offset takes 0.91 s of CPU in the mean at ss and 0.89 s at tt (runs sa_off_ss2 and
sa_off_tt2, 200 samples each, user and system time of the whole run). The read-yield slice's own
offset trial agrees with the bench: with each of ten slice samples' rf_sa draws put into sa_offset
(fast timing, ss, 1.08 V, -40 C, run n2_yield_fast, probe script build/runs/probe/cmp_yield.py), nine
offsets fell inside the slice's 2 mV bracket and one 1 mV below it. The same seed does not give the
same amplifier in both, because the decks hold different device lists. In that run the slice's margin
with fast timing was 162.7 mV (mean less 3 sigma of 10 samples, split 208 to 323 mV), against 27.2 mV
over 20 samples before.

Sense amplifier sized for read energy
-------------------------------------

The offset sizing above broke the locked 2 pJ read energy, so rf_sa was sized again with the macro's
read energy on the energy bench at tt as the bound. An amplifier's own energy on sa_offset moves the
macro by 6 to 13 times as much, because the bench leaves out the SAE line, whose load follows the
tail and the reset gates, and the restore of the kickback on both lines of every column. Against
the amplifier before the offset work (1.885 and 1.898 pJ with fast and slow timing) the 1.90 pJ
target leaves almost nothing, so we took the lowest sigma that keeps both timings under 1.95 pJ.

The amplifier's supply splits as follows at tt, 1.2 V, on the amplifier before the offset work (34.6
fJ in all, probe diag runs under build/runs/probe/v): the output inverters and their D lines 14.4 fJ,
the reset of pt and pc 11.2 fJ, the reset of lt and lc 5.1 fJ and the latch pmos 4.0 fJ. The output
share is fixed by the D line, and the input fingers' area adds to the pt and pc share through their
channel charge, which also sets the kickback.

We screened each sizing for the weight of a 20 mV step on one latch nmos, energy, droop and
resolution without mismatch at ss and tt (script build/runs/probe/h.py, grids under
build/runs/probe/grid*.log), then sampled the promising ones at ss, 1.08 V, -40 C. The screens ran
before the SAE line load was updated to the new tail (78.4 fF on the bench's SAE line). Sizes are
W/L in um; output is pull-up and pull-down; runs are under build/runs.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Offset sigma at ss
     - Energy and droop at tt
     - Macro read energy, fast and slow
     - Runs
   * - c1: tail 0.5/0.13, fingers 0.8/0.3, latch nmos 1.0/0.25, latch pmos 0.4/0.13, capacitors 0.7/0.3, output 0.5 and 0.6/0.25
     - 10.3 mV (seeds 1 to 40)
     - 50.4 fJ, 297 mV
     - 2.065, 2.083 pJ
     - probe/v/c1, c1_energy
   * - s1: tail 0.5/0.13, fingers 0.6/0.2, latch nmos 0.8/0.25, latch pmos 0.3/0.13, capacitors 0.4/0.3, output 0.3 and 0.4/0.25
     - 13.3 mV (seeds 1 to 40), 15.8 mV (41 to 100)
     - 38.8 fJ, 191 mV
     - 1.909, 1.923 pJ
     - probe/v/s1, s1_energy
   * - t1: s1 with fingers 0.8/0.2 and capacitors 0.5/0.3
     - 14.2 mV (200 samples)
     - 41.6 fJ, 238 mV
     - 1.945, 1.961 pJ
     - probe/v/t1, t1_off_ss, t1_energy
   * - p1: p3 with a 0.35/0.13 tail
     - 13.9 mV (seeds 41 to 100)
     - 41.1 fJ, 191 mV
     - not run
     - probe/v/p1
   * - p3, kept: s1 with capacitors 0.7/0.3
     - 14.8 mV, and 17.1 mV at tt (200 samples each)
     - 41.4 fJ, 192 mV
     - 1.936, 1.948 pJ
     - p3_off_ss2, p3_off_tt, p3_energy

The levers compared on the way, with the weight of a latch nmos step at ss unless said otherwise:

- A latch nmos of 0.25 um has a lower threshold than one of 0.13 um and turns on while the pair still
  holds its split. At 0.6 um width it took the weight from 1.90 to 1.50 for 4 fJ (``probe/v/k_`` and
  ``k_ln0.6x0.25``).
- Small capacitors on pt and pc remain the cheapest gain. On s1, 0.4/0.3 um gave 0.82 and 0.7/0.3
  um 0.70, for 2.7 fJ more (grid7.log, grid8.log).
- A 0.5/0.13 um tail lowered the weight by 0.05 to 0.1 against 1.0/0.13 um, and the energy by 1.3 to
  1.6 fJ, but slowed resolution by about 0.08 ns at ss (grid3.log). At 0.35/0.13 um (p1) the weight
  fell to 0.62, while SAE to D1 at a 200 mV split took 0.63 ns against 0.55 ns with 0.5 um (probe
  r200 runs in probe/v/p1 and probe/v/p3).
- Wider and shorter input fingers at the same area lowered the weight a little, but the kickback and
  the pt and pc charge grow with the fingers' area. Fingers of 0.8/0.2 um in place of 0.6/0.2 um cost
  47 mV of droop and 9 to 13 fJ on the macro for 0.5 mV less sigma (t1 against p3, both with the
  earlier SAE load).
- A slower SAE edge did little. A kit buf_2 in place of buf_4 on the bench (394 ps against 214 ps
  from 10 to 90% at ss) moved the weight of s1 from 0.82 to 0.78 at ss and not at all at tt, and that
  of the amplifier before the offset work from 1.90 to 1.98 (probe/v/S1_b2, probe/v/old_b2). The
  SAE driver in rf_timing is unchanged.
- Coupling an nmos gate between pt and lt raised the weight to 1.8 and 2.2 (probe/v/x_cc1, x_cc2), and
  nmos capacitors from pt to the tail lowered it by 0.03 to 0.21 for 1 to 6 fJ (``probe/v/y_nt_*``).

Sigma over the first 40 seeds read low in every candidate: t1 gave 11.8 mV over seeds 1 to 40 and
14.2 mV over 200 samples, with blocks of 40 rising from 11.8 to 16.2 mV. Screens compare candidates on
the same seeds only.

We kept p3. Its figures, beside those of the offset sizing (commit f79df5c):

- Offset sigma 14.8 mV at ss, 1.08 V, -40 C and 17.1 mV at tt, 1.2 V, 25 C over 200 samples each
  (runs p3_off_ss2 and p3_off_tt), so both sa_offset rows miss their 12 mV. The same run at tt, 1.08
  V, -40 C gave 15.6 mV.
- The amplifier draws 41.4 fJ a read at tt and 31.6 fJ at ss, and the high bit line droops by 192 mV
  at tt and 141 mV at ss (runs p3_nominal_tt and p3_nominal_ss). The macro reads at 1.936 and 1.948
  pJ at tt with fast and slow timing (run p3_energy), inside the 2 pJ limit but not the 1.90 pJ target.
- saglitch holds the lower rail at 1.4% of VDD at ss and 3.1% at sf (run p3_saglitch2).
- At a 200 mV split, SAE to D1 at 50% takes 0.55 ns at ss, 1.08 V, -40 C against 0.51 ns for the
  offset sizing (probe r200 runs in probe/v/p3 and probe/v/base). Access at ss, 1.08 V, -40 C with
  fast timing is 2.895 ns against 2.774 ns (runs p3_access and n2_access), and SAE to the flip rail
  0.685 ns against 0.698 ns, both over the stage table's 0.55 ns. The energy and access runs took the
  column as make all extracts it, with these sizes in the earlier drawing's placement.
- The gate load on SAE is 2.88 fF a column against 4.32 fF (loads bench at ss, run p3_loads). The
  SAE line loads in the sa_offset, saglitch, capture, model and read-yield benches use it (56.8 fF
  for fifteen tails and the wire in the slice).
- SAE rises from 10 to 90% in 224 to 235 ps in the macro at ss, 1.08 V, -40 C and in 396 ps at 0.9 V
  (probe runs probe/edge/macro_1.08 and macro_0.9, on the access deck), against 162 ps on sa_offset
  at ss and 105 ps at tt. The bench's edge is faster than the macro's, which by the buf_2 trial
  above makes its sigma a little pessimistic.

Sense-enable taps with the offset-sized amplifier
-------------------------------------------------

With the offset sigma at about 9 mV the read needs far less split than the 170 to 320 mV that the
taps give, so we tried to fire SAE sooner and close the word line sooner, to cut the bit-line swing
and the restore energy. None of the shorter splits saved energy, and the early close cannot move much
sooner without losing the word line. We kept an early tap of one inverter on the chain's third stage
in place of two inverters on its second. It saves 0.031 pJ a read at tt with either timing, and it
lengthens the split rather than shortening it. These runs were made on the offset sizing of commit
f79df5c, while the amplifier was being sized back for read energy in parallel, and the kept tap went
into the sign-off with the amplifier of the section "Sense amplifier sized for read energy".

The reference is the offset-sized amplifier with the taps as they stood (runs under build/runs):

.. list-table::
   :header-rows: 1

   * - Condition
     - Taps as they stood
     - Kept early tap
   * - read energy, tt, 1.2 V, fast and slow timing
     - 2.442 and 2.464 pJ (b_energy_fast, b_energy_slow)
     - 2.411 and 2.433 pJ (q4_energy_fast, q4_energy_slow)
   * - access, ss, 1.08 V, -40 C, fast timing: access, word line after SAE, swing, split at SAE
     - 2.774 ns, 0.269 ns, 0.690 V, 171 mV (b_acc_ss108_fast)
     - 2.809 ns, 0.266 ns, 0.730 V, 222 mV (q4_acc_ss108_fast)
   * - access, ss, 0.9 V, -40 C, slow timing: the same figures
     - 5.798 ns, 0.227 ns, 0.619 V, 397 mV (b_acc_ss09_slow)
     - 5.758 ns, 0.257 ns, 0.623 V, 389 mV (q4_acc_ss09_slow)
   * - read-yield slice, ss, 1.08 V, -40 C, fast timing, mean - 3 sigma of the margin
     - 145.4 mV over 30 samples, split 198 to 318 mV (b_y108_ss_fast)
     - 161.5 mV over 200 samples, split 187 to 382 mV (build/yield_1v08/ss)
   * - the same with slow timing
     - 418.7 mV over 30 samples, split 493 to 674 mV (b_y108_ss_slow)
     - 456.9 mV over 200 samples, split 465 to 714 mV (build/yield_1v08/ss)
   * - the same at sf with fast timing
     - 166.0 mV over 30 samples (b_y108_sf_fast)
     - 198.7 mV over 50 samples, split 233 to 403 mV (build/yield_1v08/skew)
   * - read-yield slice, ss, 0.9 V, slow timing, -40 and 105 C (read_yield, 50 samples)
     - not run
     - 327.7 and 343.3 mV (q4_y09_cold, q4_y09_hot)

Every candidate was screened on the energy bench at tt, 1.2 V with fast timing and on 8 samples of
the read-yield slice at ss, 1.08 V, -40 C with fast timing (runs NAME_energy_fast and NAME_y8). The
8-sample figure of the taps as they stood is 127.6 mV, from the first 8 samples of b_y108_ss_fast.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Read energy
     - Split at SAE
     - Margin, mean - 3 sigma
   * - k2
     - early tap from the chain's input through its two inverters, two stages sooner
     - no value, 34 wrong bits and 3 wrong pulse counts
     - under 1 mV in all 30 samples
     - -21.8 mV
   * - q1
     - close NAND's pull-downs 0.9 um, both early-tap inverters doubled
     - 2.499 pJ
     - 168 to 352 mV
     - 32.8 mV
   * - q2
     - close NAND's pull-downs 1.35 um, early-tap inverters four times, close pull-up 2.4 um
     - 2.487 pJ
     - under 7 mV in 7 of 8 samples
     - -281.0 mV
   * - r2a
     - fast tap on the fourth stage, two stages sooner, early tap as it stood
     - 2.447 pJ
     - 19 to 102 mV
     - -58.4 mV
   * - r2b
     - r2a with the close of q1
     - 2.487 pJ
     - 31 to 134 mV
     - -63.7 mV
   * - r2c
     - r2a with both early-tap inverters doubled
     - 2.411 pJ
     - 28 to 120 mV
     - -57.3 mV
   * - q3
     - early tap as one 0.6/0.3 um inverter of 0.4 um gate on the chain's first stage
     - 2.397 pJ
     - 263 to 451 mV
     - 160.8 mV
   * - q4, kept
     - early tap as one 0.6/0.3 um inverter on the chain's third stage
     - 2.411 pJ
     - 211 to 375 mV
     - 111.0 mV

- The close has little room. Two stages sooner (k2) the word line never opened in 30 samples, and
  the energy bench read wrong words. A quicker close NAND (q1, q2) cut the split of three samples of
  eight by 50 to 70 mV, and with the stronger sizes the word line stayed shut in seven of eight. The
  wider close NAND alone cost 0.076 pJ a read (r2b against r2c). The k2 runs cover 30 samples of the
  slice and the energy bench at tt with fast timing.
- SAE two stages sooner (r2a) came about 0.1 ns earlier and cut the split from 221 to 316 mV to
  19 to 102 mV on the same samples, far below what the slice needs, and read energy rose by
  0.005 pJ. Near SAE the bit lines split at about 2 V/ns at ss, 1.08 V, -40 C, so a single stage of
  the chain is worth about 100 mV there, and the chain's taps only move in pairs of stages.
- Read energy did not follow the swing. Doubling the early-tap inverters saved 0.036 pJ (r2c
  against r2a), and a single inverter in place of the two (q4) saved 0.031 pJ while the split and
  the swing grew. The energy split puts q4's saving in the sense amplifiers (the groups bench of
  ``make energy-split``, tt, 1.2 V, fast timing, schematic column, runs b_groups_fast and
  q4_groups_fast). They drew 0.795 pJ against 0.827 pJ, while bit-line restore rose from 0.265 to
  0.274 pJ, of 2.289 and 2.322 pJ in all. We did not probe the amplifier's current. A latch that
  draws more the longer it takes to decide would fit q4, but not r2a, whose much smaller split cost
  only 0.005 pJ, so what sets the amplifier's energy here is still open.
- q3 saved the most, but its long gate loads the chain's first stage, so SAE came 38 ps later, and
  a long-gate stage drifts against the word-line path over corners (Long-gate delay chain drifted
  against the word-line path). Its access runs were stopped unfinished.

The kept tap loads the chain's third stage, so SAE comes about 30 ps later. Access at ss, 1.08 V,
-40 C with fast timing rose from 2.774 to 2.809 ns, over the stage table's 2.7 ns as before (limit
4 ns), and at ss, 0.9 V, -40 C with slow timing it fell from 5.798 to 5.758 ns. Every read in both
runs was right, with one word-line and one SAE pulse.

Slow timing at 1.08 V already splits 493 to 674 mV against 198 to 318 mV with fast timing
(b_y108_ss_slow, b_y108_ss_fast), because the slow section's two small gates add about 0.12 ns
before SAE. We left the slow tap as it is (DR-17).

Read energy over 2 pJ when every address bit changes
----------------------------------------------------

The energy bench read words 0 and 1, so only A0 changed between its reads. Reading words 0 and 15,
so that every address bit changes as every Q toggles, it gave 2.0645 pJ with slow timing and
2.0569 pJ with fast timing at tt, 1.2 V against the specification's 2 pJ (run build/runs/e17_fault),
where words 0 and 1 had given 1.95 and 1.94 pJ. The split (energy_groups, slow timing, schematic
column) put the rise in the capture logic, 0.121 to 0.181 pJ, and in the decoder, 0.112 to 0.164 pJ
(runs g17_base and g17_fault). The bench now reads words 0 and 15.

A deck of rf_ctrl, rf_timing, rf_sedly and rf_dec with the line loads of the model's timing run
(build/exp, not kept) gave the address path 128 fJ a read at tt, 1.2 V when all four bits changed
and 25 fJ when A0 alone did. A kit latch (sg13g2_dlhq_1) alone took 16.2 fJ for each change of its
data with nothing on Q, and 14.9 fJ a cycle for its own clock inverters whether its data changed or
not. Four address latches therefore spend about 65 fJ on a change of every bit, which is the whole of
the 64 fJ miss, so no decoder change could meet the row while kit latches captured A.

- Attempt 1, the decoder alone: address inverters of 0.3/0.15 um, the WLEN NMOS of each
  low-predecoder NAND3 next to its output with 0.6 um address NMOS below it, 0.15 um address PMOS
  that only hold pln high, a 0.15/0.3 um high predecoder into a 0.6/0.3 um inverter, and 0.15 um
  row PMOS on the high lines. It saved 33 fJ in the address deck, but the energy bench gave 2.0559
  and 2.0359 pJ (run e17_a1), still over.
- Attempt 2, kept: attempt 1 with the four address latches taken out of rf_ctrl and written as
  transistors at the head of rf_dec. Each is a clocked inverter (0.3 um devices) into a stored node,
  an output inverter (0.4/0.2 um) and a minimum keeper, clocked by CAP and by one inverter on CAP
  inside rf_dec. The energy bench gave 1.8985 and 1.8821 pJ (run e17_a2). The split moved the
  capture logic from 0.181 to 0.042 pJ, rf_timing from 0.456 to 0.435 pJ, since CAP now carries
  three kit latches, and the decoder from 0.164 to 0.157 pJ with the latches in it (run g17_a2).

Bit-line restore also fell, from 0.283 to 0.255 pJ, and the amplifiers rose from 0.379 to 0.391 pJ.
The lighter pln nodes make the word line rise 13 ps sooner and fall 38 ps sooner at tt, 1.2 V, so its
pulse is 229 ps where it was 256 ps (address deck, build/exp). At tt it still falls after SAE,
and the earlier rise adds to the split. The model's timing run gives WLEN to word line 0.256 ns
where it gave 0.268 ns, and word line to SAE 0.112 and 0.184 ns where it gave 0.097 and 0.170 ns
(run model_tt). The read-yield slice at ss, 1.08 V, -40 C with fast timing gave a mean - 3 sigma of
138.7 mV over 100 samples with splits of 171 to 366 mV, where 200 samples on the old decoder gave
90.7 mV (run y17_ss108_fast), and ``make yield-1v08`` on commit 9789ce8 gave at least 134.9 mV in
every case. The sooner close costs the slow read at 0.9 V instead. read_yield fell from 291.6 to
265.9 mV at ss, 0.9 V, -40 C in the sign-off run of commit 9789ce8, because in sample 6 the word
line fell 72 ps before SAE and peaked at 0.73 V, so the split there is 143 mV where the earlier
decoder gave 295 mV on the same draw (run y_base_ss09 on commit 2ebf0b5, which repeats 291.6 mV, and
a rerun of that sample with the word line saved, not kept). The row's limit is 20 mV.

The capture bench now takes steps of at most 10 ps, where it took 50 ps. It gave a hold of
0.056 ns at ss, 0.9 V, -40 C and 0.013 and 0.019 ns at ff and sf, 1.32 V, -40 C, all for the set in
which every input falls (runs cap10_ss09 and cap10_cold), and 0.019 to 0.05 ns at the other corners
of ``make capture`` (runs capture17 and capture17_ss). Every latch opened at least 0.23 ns after the
word line and WDEN were off, the least at ff, 1.32 V, -40 C. The bench's setup, 0.77 ns at ss, 0.9 V, -40 C, is
still that of WE through the data latches. The planted logic fault cleared the address latches on
reset, and those latches have left rf_ctrl, so the logic fault is now a CE latch that takes CE
without RST_N. The logic bench failed it in 4 checks, the writes and reads under reset of both
passes.

A review of the change against the specification, in decks of its own that were not kept, found no
fault in the circuit. The worst unselected word line reached 0.9 mV as WLEN rose after address
changes (ff, 1.32 V), an unselected pln dipped by at most 92 mV (ff, 1.32 V, 105 C) while pl moved
by 2 mV, and at ss, 0.9 V, -40 C none of 400 address latches over 100 mismatch seeds lost its level
with an applied hold of 0.094 to 0.124 ns. It found the read path's comment on when the address
latches open wrong at ss, 0.9 V, which is mended.
