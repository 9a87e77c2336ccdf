Design review
=============

The architecture was reviewed against the specification before design work started. Each finding below names
the case that failed, how much it mattered, what changed, and the test or run that now covers it. The
status says what that test or run showed on the schematic. Figures come from the sign-off run of
``make check`` on 2026-12-25 unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - SAE closed the word line through WLEN, which also fed the delay chain, so a high phase held
       several word-line and SAE pulses and a clock stopped high kept the macro oscillating.
     - Blocks read_energy, breaks function
     - The chain starts from WLSTART, ahead of the word-line close. SAE is set once by the chain and
       cleared only by the low phase (rf_timing).
     - func counts the rising edges of the addressed word line and of SAE in every cycle (exactly one
       each in a read, one word-line pulse and no SAE in a write, none in an ignored access). energy
       counts them too and holds the clock high for three periods after a read.
     - Met: no pulse count failed in func at tt with fast timing (func_tt), in func at every corner
       with slow timing (func_all), or in energy at tt with both timings.
   * - DR-2
     - The capture latches were transparent while CLK was low, so new A, D and WE reached the
       predecoder and the write XORs while WLEN, WDEN and SAE were still on.
     - Breaks function
     - The latches are transparent only in the precharge phase, from PCH_B's phase. They now take
       that phase from two lightly loaded gates in rf_timing (CAP, and CAPD for the data latches)
       rather than from the PCH_B line itself, because the loaded line closed them only 30 to 90 ps
       before a flip-flop's clock-to-Q at ss.
     - func and access change every input the datasheet's hold after the rising edge, through kit
       buffers, and func includes writes followed by reads of other words. Q and all 256 stored
       nodes are compared at the end of every cycle.
     - Met at every corner (func_tt, func_all). CAP closes the latches 0.06 ns (ss, 1.08 V, -40 C)
       and 0.12 ns (ss, 0.9 V, -40 C) after the clock, 0.27 and 0.51 ns ahead of a kit
       flip-flop's clock-to-Q (access probes of the sign-off run of commit 9789ce8).
       The run at ss, 1.08 V with fast timing (``make func-ss-fast``, run build/func_ss_fast) read
       and stored every bit with 0 failures, an applied hold of 0.075 ns and a setup of 1.981 ns.
   * - DR-3
     - A word and its inverse store the same fifteen bits, so the checkerboard test leaves each data
       column holding one value and hides a column that cannot write 0.
     - Hides faults from func and access
     - func adds two passes whose stored image is a checkerboard and its inverse. access reads pairs
       with the flip bit changing and with it fixed, so every column senses both ways.
     - A unit test checks that the access pairs sense each column both ways and that func writes a
       stored checkerboard. The copy whose write driver cannot pull BL low is the make target
       ``dr3-fault``.
     - Met: the copy failed func at tt with fast timing with 3,192 bits (112 Q bits and 3,080 stored
       nodes, stored nodes compared every cycle), ``make dr3-fault`` on the extracted column with
       the patch on the schematic data columns (run build/dr3).
   * - DR-4
     - RST_N cleared the latches mid-access, cutting a write short, and the output latch held
       Q = NOT S_B under reset.
     - Breaks function
     - RST_N acts only on the data of the CE and WE latches, so an access in flight completes.
       rf_olat is reset-dominant.
     - func asserts RST_N 1.5 ns into a write and 1.5 ns into a read, checks Q = 0 and that the
       access after the reset is ignored, then reads every word back. func_all runs it at sf and ff.
     - Met at every corner, sf and ff included (func_all).
   * - DR-5
     - Near the offset both StrongARM nodes dip toward VDD - Vtp, below a balanced inverter's trip
       point, so D1 and D0 both rose.
     - Breaks the no-glitch claim
     - Low-trip output inverters on the latch nodes (weak pull-up, strong pull-down).
     - saglitch (make target ``saglitch``): nominal rf_sa at ss and sf, 0.9 V, -40 C, split 1 mV above
       the offset found by bisection. The lower of D1 and D0 must stay under 10% of VDD.
     - Met: 1.7% at ss and 6.5% at sf with the 0.5 um output pull-up (run build/runs/sa3_saglitch).
       Note that at ss the latch had not resolved 7 ns after SAE at 1 mV of split.
   * - DR-6
     - A TSEL change right after a read's edge could switch the chain tap mid-access.
     - Costs margin
     - TSEL is captured with CE in rf_ctrl, so a change acts from the next access only.
     - func toggles TSEL 2 ns after every read edge and back 0.75 period later. That is 0.06 ns (ss,
       0.9 V) to about 1 ns (tt) after the word line rises.
     - Met at every corner (func_tt, func_all).
   * - DR-7
     - The energy split left out the delay chain and under-counted the sense path, so the sum reached
       2.0 to 2.2 pJ against 2 pJ.
     - Blocks read_energy
     - Energy is measured and split by block group (energy_groups bench, one supply per group). The
       data latches now open only ahead of a write.
     - energy at tt with both timings, and the make target ``energy-split``.
     - Met: 1.93 pJ with slow timing and 1.87 pJ with fast timing at tt (energy bench). The split
       with slow timing is 0.49 pJ rf_timing, 0.33 pJ bit-line restore, 0.31 pJ sense amplifiers,
       0.28 pJ output latches and Q loads, 0.17 pJ XORs and flip rails, 0.12 pJ capture latches,
       0.12 pJ decoder and 0.11 pJ delay chain (``make energy-split``).
   * - DR-8
     - Mismatch rows at 2 s a sample and 6-minute whole-macro runs made the sign-off about
       180 CPU minutes.
     - CI fails on small runners
     - SNM and write trip are measured inside ngspice with no Python process. The yield slice drives
       only the cell and latch, with a regula-falsi offset search of at most twelve trials. Faults
       aim at the leakage row.
     - The whole sign-off timed once on 8 cores, with CPU time per bench in the README.
     - Open. The spec check took 63 minutes on 8 cores. A func run takes about 58 minutes, an
       access run 5 minutes, and a yield sample about 1.6 s (README).
   * - DR-9
     - The access stage table did not add up to the targets.
     - Costs margin
     - The stage table is re-derived from the probed bench.
     - access prints the worst clock to WLEN, end of precharge to word line, clock to word line,
       word line to SAE and SAE to flip rail for each run.
     - Measured at ss, 1.08 V and 0.9 V (README). The word line to SAE stage is 1.33 ns and 3.80 ns
       against the re-derived 0.6 ns and 2.0 ns, and the access times of 3.53 ns and 7.53 ns still
       meet the rows.

Review of the first transistor-level macro
------------------------------------------

The first transistor-level landing was reviewed in turn. Its findings are below, with the same
columns. Figures marked as the sign-off run come from ``.ci/run`` on a fresh clone on 2026-12-25,
with the critical column extracted. Other figures name their ``signoff sim`` run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-10
     - func took 58 CPU minutes a run and the sign-off 64 minutes on 8 cores, about 400 CPU
       minutes, so a 2-core runner would exceed CI's time.
     - CI fails on small runners
     - func is a short deck whose control block loops over vectors of expected Q words, stored
       images and pulse counts (1,666 lines instead of 40,393). The sequence is 101 cycles: the
       checkerboard and its inverse with every word written and read, a CE-low cycle, and a pass
       whose stored image is the complement, which carries the reset tests. The 38 launch
       flip-flops are gone, and the clock runs at the datasheet's cycle. Each Q carries 6.75 fF (5 fF
       of wire and the largest D-pin load of a kit flip-flop that the loads bench measured) in place of
       the flip-flop, which spares 512 devices. func sets vntol = 1e-5 and a largest step of 2 ns,
       which moved access at tt by under 0.01%. Trapezoidal integration moved access at tt by 5.9%,
       reltol = 1.5e-3 by up to 0.98% and reltol = 2e-3 stopped runs at ss, so func keeps gear
       integration, reltol and trtol (doc/failures.rst).
     - The README's CPU table from the sign-off run. ``make dr3-fault`` (a copy whose schematic data
       columns cannot write 0) must fail func.
     - Open. In the sign-off run of ``.ci/run`` on commit 58758d4 a func run took 25 to 29 minutes
       on a loaded core (24 to 28 of analysis) against 20, a read-yield sample 15.5 s in the mean
       (12 to 35 s) against 3, and ``.ci/run`` 41 minutes on 8 cores and 303 CPU minutes against 30
       minutes and 200 (README). The run of commit 4e146ee before these changes took 85 minutes and
       647 CPU minutes. The capacitor loads on Q took 16% off func's time and the voltage tolerance and
       the larger step about 3% of its iterations (doc/failures.rst). ``make dr3-fault`` failed the
       new deck with 3,192 bits, as it must (DR-3). The read-yield slice runs each read and each
       offset trial from the operating point and trims rf_dec to the rows that it needs. Its two reads
       at the reference settings alone take about 5 s, so the 3 s budget stays out of reach
       (doc/failures.rst). With the model, the logic bench and the flow added, the sign-off run of
       commit d2d2572 took 43 minutes and 311 CPU minutes, with func and the read-yield slice at the
       same cost.
   * - DR-11
     - The read-yield slice was driven by PWL word-line and SAE edges typed in from an access run,
       so it did not follow the timing blocks or their spread.
     - The row measured something other than the macro
     - The slice holds rf_timing, rf_sedly and the word-line path of rf_dec (rf_dec_slice) as
       transistors with mismatch, and no delay is typed in. Each offset trial was first a read of
       address 2, whose word line reaches no cell, so the same latch fired with the bit lines
       undisturbed. The trials now run on a netlist of their own with the same latch, its bit lines
       and kit buffers for PCH_B and SAE (DR-18). The bench runs with either timing.
     - read_yield on the new slice. ``make yield-1v08`` (formerly ``make yield-fast``) runs the
       slice at 1.08 V with both timings at ss and with fast timing at sf and fs, both
       temperatures.
     - Met with slow timing: read_yield 222.4 mV at -40 C and 239.2 mV at 105 C (ss, 0.9 V, the
       mean less 3 sigma of 200 samples, sign-off run of commit 58758d4, with the reworked slice). Met with fast timing since the
       amplifier was sized for its offset (DR-16). Before that, ``make yield-fast`` with 20
       samples (run build/yield_fast) gave -0.4 mV at ss, 1.08 V, -40 C against the 60 mV target,
       with a latch offset sigma of 31 to 35 mV against the 12 mV budget (doc/crossings.rst). The reworked slice, whose reads run at the reference settings, gave
       223.4 mV at -40 C and 236.3 mV at 105 C over 50 samples with slow timing (run
       build/runs/yield_final), 222.2 and 239.6 mV over 200 samples (run build/runs/yield_200), and
       27.7 mV over 20 samples with fast timing at ss, 1.08 V, -40 C (run build/runs/yield_fast).
       Its reads start from the operating point, which split 2 to 28 mV less than reads after a
       cycle (doc/failures.rst).
   * - DR-12
     - SAE fired only inside the high phase, so a 10 ns clock at 0.9 V read nothing, and both taps
       swung the bit lines almost fully.
     - Breaks function at a legal clock
     - The chain uses short gates that track the word-line path, both taps are set from the slice
       to a split of 430 to 470 mV (slow timing, ss, 0.9 V) and 215 mV (fast timing, ss, 1.08 V), and a
       read closes the word line from an early tap. The datasheet cycle is 12 ns with slow timing
       and 8 ns with fast timing, with 50% duty, and every macro bench clocks at it.
     - func, access and energy at the datasheet cycle at every corner. The crossing at ss, 1.08 V,
       105 C with slow timing (``make crossing-ss-slow``, 12 and 10 ns).
     - Met on the sign-off run of commit 58758d4: access 2.65 ns (fast timing, ss, 1.08 V) and
       5.70 ns (slow timing, ss, 0.9 V, -40 C), func at every corner at the datasheet cycle with 0
       bits, read energy 1.90 pJ. The least high phase at ss, -40 C is 1.3 ns with fast timing
       and 3.0 ns with slow timing (access runs high_f13 and high_s30). Past those the read completes
       only because the latch resets slowly, so the datasheet gives the 50% duty. The crossing at
       ss, 1.08 V, 105 C with slow timing read with 0 failures at 12 and 10 ns cycles, access 2.90 ns
       (build/crossings/ss_slow). The split with fast timing misses its 60 mV margin target (DR-11).
   * - DR-13
     - The capture latches held their inputs by only 59 to 145 ps against a flip-flop's
       clock-to-Q.
     - Breaks function in a system
     - The CE, WE, TSEL and data latches are kit dlhq_1 cells and the address latches are transistors
       at the head of rf_dec, all on CAP and CAPD, NOR gates fed straight from the clock pin. The
       datasheet gives a hold of 0.1 ns and a setup of 2.0 ns.
     - func and access change every input exactly 0.1 ns after the clock pin and settle it 2.0 ns
       before the next edge, through kit buffers, and fail a run whose stimulus is easier than that.
       The capture bench (``make capture``) measures hold, setup and the latches' reopening.
     - Met, with nothing to spare at ss, 0.9 V, -40 C. There the data latches use nearly all of the
       0.1 ns hold, so no clock skew can be taken from it there. A data pin falling a few tens of
       picoseconds inside the hold has been seen to flip a data latch, so that the write stores the
       data that follows the edge (build/runs/hold_ss09_probe). Reads at ss, 0.9 V, -40 C failed
       with 1.0 and 1.25 ns of setup and passed with 1.5 ns, so the setup is 2.0 ns
       (doc/failures.rst).
   * - DR-14
     - Read energy had 4% to spare before the drawn column added its wiring.
     - A row lost on extraction
     - Shorter taps and the early word-line close cut bit-line restore. The sense amplifier keeps
       short-gate latch devices, because the long-gate latch that met the 12 mV offset budget took
       read energy to 2.04 pJ.
     - read_energy with the column extracted, and ``make energy-split``.
     - Open against the 1.7 pJ target, met against the specification's 2 pJ: 1.90 pJ with slow
       timing and 1.89 pJ with fast timing (sign-off run of commit 58758d4, extracted column, with
       the 0.5 um sense pull-ups). ``make energy-split``
       (run build/energy_split, tt, the groups variant with the schematic column) gave 1.80 and
       1.79 pJ: 0.48 pJ rf_timing, 0.31 pJ sense amplifiers, 0.29 pJ output latches and Q loads,
       0.27 pJ bit-line restore, 0.17 pJ XORs and flip rails, 0.12 pJ capture latches, 0.11 pJ
       decoder and 0.05 pJ delay chain (slow timing). The same deck with rf_timing's supply split
       by section (probe run build/runs/timing_split, slow timing) put its 0.48 pJ at 0.15 pJ for
       the SAE driver and line, 0.10 pJ PCH_B, 0.06 pJ capture clocks, 0.05 pJ precharge hold-off
       line, 0.05 pJ word-line enable, 0.04 pJ clock buffer and 0.03 pJ WLSTART, so no single
       section holds the 0.2 pJ that the target needs. A shorter bit-line swing would cut restore
       energy but needs a latch with less offset first (DR-11). Of two earlier word-line closes on
       the energy bench at tt, the close from the chain's input read wrong bits, and a quicker close
       NAND gave 1.86 pJ but shortens the fast-timing split, so it was not kept (runs
       build/runs/e_early_in and build/runs/e_quick_close, doc/failures.rst).

Review of the drawn column, the model and the logic
---------------------------------------------------

The landings that drew the critical column and added the model, the logic and the datasheet were
reviewed the same way, with an offset bench of the sense amplifier alone and waveforms of reads at
ss, 1.08 V and tt, 1.2 V. Its findings are below, with the same columns. Figures marked as the
sign-off run come from ``.ci/run`` on a fresh clone (commit 9789ce8 on 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-15
     - The drawn column does not tile. Its cells are 3.92 um wide but its periphery spreads over
       23 um, so sixteen columns would take about 26,000 um2 and the extracted column carries wiring
       that no macro has.
     - The drawn block is not the macro's block
     - The column is drawn to its pitch as the tile of the array (architecture, Array floorplan).
     - The column's width in the GDS equals its pitch, sixteen columns abut DRC clean, and every
       macro bench simulates the extracted tile.
     - Open, and the next part of the work (``column_pitch`` in ``signoff/pending``). The drawing
       only took the new sense-amplifier sizes here: rf_col passed DRC, LVS and extraction and caught
       its layout fault at 23.36 by 71.75 um (sign-off run).
   * - DR-16
     - The sense amplifier's offset sigma was 45 to 53 mV on an independent bench of the amplifier
       alone (budget 12 mV), so with fast timing at ss, 1.08 V a 3-sigma amplifier against a
       2-sigma weak cell reads wrong.
     - Wrong reads at a legal condition; blocks every cut of swing and energy
     - The offset comes from the latch nmos, whose threshold counted about twice because pt and pc
       fall before lt and lc move. rf_sa now has 0.8/0.25 um latch nmos, small pmos capacitors on pt
       and pc that hold the pair in saturation longer, 0.6/0.2 um input fingers and a 0.5 um tail,
       and its output pull-downs take the latch length so DR-5 still holds. Capacitors of 1.5/0.5 um
       with 1.4/0.3 um latch nmos met the budget (8.98 mV) but took read energy to 2.44 pJ, so the
       amplifier was sized back to the lowest offset that keeps read energy under 1.95 pJ
       (doc/failures.rst).
     - sa_offset (benches/sa_offset.sp): rf_sa alone with its XOR and D-line loads, bit lines
       precharged and then floating, SAE from a kit buffer into the line's load, 200 samples at ss,
       1.08 V, -40 C and at tt, rows sa_offset and sa_offset_tt. ``make yield-1v08`` runs the
       read-yield slice with fast timing at ss, sf and fs, 1.08 V, both temperatures.
     - Open against the 12 mV budget: sa_offset 14.8 mV at ss, 1.08 V, -40 C and 17.1 mV at tt
       over 200 samples each (sign-off run). The earlier amplifier read 28.5 and 30.6 mV on the same
       bench (30 samples each). The read-yield slice at 1.08 V meets its 60 mV target in every case
       with either timing (``make yield-1v08`` on commit 9789ce8: mean less 3 sigma of the margin
       134.9 and 165.1 mV at ss with fast timing, 178.6 to 237.3 mV at sf and fs,
       doc/crossings.rst). Read energy is 1.90 and 1.88 pJ with slow and fast timing (sign-off run),
       inside the 1.90 pJ kept for this change. Both offset rows stand in ``signoff/pending``.
   * - DR-17
     - Slow timing was thought to split barely more than fast timing at 1.08 V, and nothing ran it
       there.
     - An untested operating point that the datasheet sells
     - No change was needed to the slow tap. The access probes gave a split at SAE of 409 mV with
       slow timing against 174 mV with fast timing at ss, 1.08 V, -40 C on the unchanged timing
       (doc/failures.rst, "Word line closed from SAE").
     - ``make yield-1v08`` runs slow timing at ss, 1.08 V, both temperatures, 200 samples.
     - Met: ``make yield-1v08`` on commit 9789ce8 gave 424.1 and 413.5 mV (mean less 3 sigma of the
       margin, ss, 1.08 V, slow timing, -40 and 105 C, 200 samples each), with splits of 433 to
       699 mV against 170 to 366 mV with fast timing.
   * - DR-18
     - The sign-off took 46 minutes and 330 CPU minutes on 8 cores, so a 2-core machine would need
       at least 165 minutes against CI's 120.
     - No landing on a small machine
     - The read-yield slice's offset trials run on a netlist of their own, with the latch, its bit
       lines and kit buffers for PCH_B and SAE, so a trial no longer carries the timing blocks. The
       reads start 0.9 ns sooner and take a cheaper operating point. A shorter precharge hold-off,
       looser step control and a single input move were measured on func and not kept
       (doc/failures.rst).
     - The README's CPU table from the sign-off run, with the user and system time of the whole
       ``.ci/run``, which now ends its log with them.
     - Open: ``.ci/run`` took 258 CPU minutes and 35.0 minutes on 8 cores (sign-off run of commit
       6a77ae3, and 267 and 285 CPU minutes on the same circuits at commits f0081d1 and 9789ce8),
       against 330 CPU minutes before. On the same circuits the run of commit 9db3248 took 366 CPU
       minutes in 49.5 minutes and that of commit 5e40639 469 CPU minutes in 63.8 minutes, with
       every bench 1.25 to 1.5 and 1.7 to 2.1 times slower. The read-yield slice fell from 15.0 to
       6.8 s a sample (45.5 CPU minutes for 400 samples against 30), and func still takes 24.8 to
       28.1 minutes a run against 20 (``signoff/pending``, ci_cost).
   * - DR-19
     - The access bench took each Q's first crossing, so a Q that glitched would give an early
       access.
     - An optimistic figure from a glitch
     - The access bench takes the last crossing of each toggling Q inside the cycle, counts a
       toggling Q that crosses other than once or a still Q that crosses at all in crossing_fails,
       and prints access only when that count is 0.
     - tests/test_access_measure.py runs the measure in ngspice on cases in tests/cases/crossings:
       single crossings in both orders, a Q that crosses three times, a still Q that glitches, and
       a Q that never crosses.
     - Met: the three-crossing case gives its last crossing (2.5 ns against 1.0 ns for the first)
       and is counted, and access at ss, 1.08 V, -40 C was unchanged at 2.653 ns on the design of
       that time (run build/runs/dr19_access). In the sign-off run every access run counted 0 crossing failures.
   * - DR-20
     - A read's word line stayed on about 0.3 ns past SAE, so the low bit line swung 0.85 to 1.0 V
       where the amplifier had decided on 0.29 to 0.49 V.
     - Costs the energy that DR-16 needs
     - A close from SAE was built in seven ways, and each took more read energy (1.94 to 2.03 pJ)
       than the chain's early tap (1.885 pJ), because a close through SAE's own gate, WLEN and the
       decoder reaches the word line four gates later than the early tap's close with fast timing
       (doc/failures.rst, "Word line closed from SAE"). The early tap stays, and the early tap is now one inverter on the chain's third stage. Shorter fast taps and
       quicker closes with the lower-offset amplifier lost the margin or read wrong (doc/failures.rst,
       "Sense-enable taps with the offset-sized amplifier").
     - The access bench prints the word line's fall after SAE, the deepest bit-line swing of the
       extracted column and the split at SAE. ``make energy-split`` before and after.
     - Open: the word line falls 0.21 and 0.19 ns after SAE at ss, 1.08 V and ss, 0.9 V, and the
       extracted column's bit line swings 0.65 and 0.58 V there (access probes of the sign-off run).
       The third-stage early tap saved 0.031 pJ a read. Read energy is 1.90 and 1.88 pJ, which meets
       the 1.90 pJ kept for this change and misses the 1.7 pJ target (``signoff/pending``,
       energy_target).
   * - DR-21
     - A read changing every address bit took 2.06 pJ.
     - Blocks read_energy
     - Address latches moved into rf_dec as transistors.
     - energy reads words 0 and 15.
     - Met: 1.90 and 1.88 pJ.
