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
       that phase from two lightly loaded gates in rf_timing (CAP_B, and CAPD_B for the data latches)
       rather than from the PCH_B line itself, because the loaded line closed them only 30 to 90 ps
       before a flip-flop's clock-to-Q at ss.
     - func and access feed every input from a kit flip-flop clocked by the bench clock, so each input
       changes one clock-to-Q after the rising edge, and func includes writes followed by reads of
       other words. Q and all 256 stored nodes are compared at the end of every cycle.
     - Met at every corner (func_tt, func_all). CAP_B closes the latches 0.26 ns (ss, 1.08 V) and
       0.49 ns (ss, 0.9 V) after the clock, 0.07 and 0.14 ns ahead of a kit flip-flop's clock-to-Q.
       The run at ss, 1.08 V with fast timing is the make target ``func-ss-fast`` and has not been
       run yet.
   * - DR-3
     - A word and its inverse store the same fifteen bits, so the checkerboard test leaves each data
       column holding one value and hides a column that cannot write 0.
     - Hides faults from func and access
     - func adds two passes whose stored image is a checkerboard and its inverse. access reads pairs
       with the flip bit changing and with it fixed, so every column senses both ways.
     - A unit test checks that the access pairs sense each column both ways and that func writes a
       stored checkerboard. The copy whose write driver cannot pull BL low is the make target
       ``dr3-fault``.
     - Met: the copy failed func at tt with 38 bits (15 Q bits and 23 stored nodes, stored nodes then
       compared after each write pass), ``make dr3-fault``.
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
     - Met: 0.86% at ss and 3.3% at sf. Note that at ss the latch had not resolved 7 ns after SAE
       at 1 mV of split.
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
