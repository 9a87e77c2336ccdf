# rf16x16

rf16x16 is a 16-word by 16-bit single-port register-file SRAM macro in IHP SG13G2, built from sg13_lv
devices in hand-written SPICE for the integer core of an edge accelerator. It runs on one supply of
0.9 to 1.32 V from -40 to 105 C and reads in at most 10 ns at 0.9 V on the slow corner. It evens out
cell ageing by self-controlled bit flipping. Bit 2 is the flip bit, and on a write the other fifteen
bits are stored inverted whenever it is one. On a read the stored flip bit restores them, so no flag
column is needed and each cell holds one and zero about equally often.

```
 CE WE TSEL A D RST_N                     CLK
      |                                    |
+-----v------------+  CAP_B, CAPD_B  +-----v--------------------+     +-----------+
| rf_ctrl          |<----------------| rf_timing                |<----| rf_sedly  |
| capture latches  |  CE_L, WE_L --->| clock, PCH_B, WLSTART,   |---->| chain and |
+--+-------+-------+                 | WLEN, SAE, WDEN          |     | TSEL tap  |
   | A_L   | D_L                     +--+---------+-------------+     +-----------+
+--v-----+ |                     WLEN  |         | PCH_B, SAE, WDEN
| rf_dec |<---------------------------+         |
+--+-----+ |                                     |
   | WL[15:0]                                    |
+--v-------v-------------------------------------v---------------------------------+
| 16 columns: 16 x rf_cell, rf_pre, rf_wdrv (D XOR D[2]), rf_sa, rf_xor            |
|   rf_colf (bit 2) adds rf_flipbuf, which drives the flip rails F1, F0 to the XORs |
|   rf_col (bit 15) is the critical column, rf_cold the other fourteen              |
+----------------------------------------+-----------------------------------------+
                                         | S_B, R_B
                                  16 x rf_olat --> Q[15:0]
```

## Results

Figures from the sign-off run of `.ci/run` on a fresh clone of commit 4e146ee on 2026-12-25, on 8 cores. The critical
column (bit 15) is simulated extracted among fourteen schematic data columns and the schematic flip
column, so every figure of a whole-macro bench comes from the extracted column. Rows not yet met or
built stand in `signoff/pending`.

| Row | Limit | Value | From | Conditions of the worst value |
|---|---|---|---|---|
| func_tt | 0 bits | 0 bits | extracted column | tt, 1.2 V, 25 C, fast timing, 8 ns cycle |
| func_all | 0 bits | 0 bits at every corner | extracted column | tt, ss, ff, sf, fs, slow timing, 12 ns cycle |
| access_fast | at most 4 ns | 2.76 ns | extracted column | ss, 1.08 V, -40 C, fast timing |
| access_slow | at most 10 ns | 5.91 ns | extracted column | ss, 0.9 V, -40 C, slow timing |
| read_snm | at least 50 mV | 91.7 mV | schematic | ff, 0.9 V, mean - 3 sigma of 200 samples |
| write_margin | at least 100 mV | 194.2 mV | schematic | sf, 0.9 V, mean - 3 sigma of 200 samples |
| read_yield | at least 20 mV | 232.6 mV | schematic | ss, 0.9 V, -40 C, slow timing, mean - 3 sigma of 200 samples (240.4 mV at 105 C) |
| standby_leakage | at most 30 nA a bit | 17.6 nA | extracted column | ff, 1.32 V, 105 C |
| read_energy | at most 2 pJ | 1.89 pJ | extracted column | tt, 1.2 V, slow timing (1.87 pJ with fast timing) |
| read_snm_0v8 (stretch) | at least 50 mV | 85.7 mV | schematic | ff, 0.8 V, mean - 3 sigma of 200 samples |
| read_to_rails (rf_col) | at most 0.9 ns | 1.20 ns, open | extracted column alone | ss, 1.08 V, 105 C |
| model_agreement | within 15% | not built | | open in signoff/pending |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | not built | | open in signoff/pending |

The read-yield slice ran at a charge tolerance of 1e-16 in the sign-off run, since the default
read its split 30 to 45 mV high and stopped 3 of 400 samples in the sign-off run of commit e5e9ae0.
That tolerance still read the margin 2 to 8 mV high against the reference settings, so the reworked
slice runs its reads at those settings. It gave 223.4 mV at -40 C and 236.3 mV at 105 C over 50
samples (run build/runs/yield_final, doc/failures.rst). With fast timing the
slice misses its 60 mV target at ss, 1.08 V (`make yield-fast`, doc/crossings.rst), which stays open
in `signoff/pending`. Access runs at tt with fast timing and the same tighter tolerance read 3.5 to
4.5% faster than with the sign-off's (probe runs r_acc and r_acc16), so the access figures above lean
to the safe side.

The column's own configuration (signoff/rf_col.toml) passed DRC, LVS and extraction and caught its
layout fault in the same run. Its row, word line to D1 or D0 with SAE 0.6 ns after the word line,
is open.

The access probes of the same run:

| Stage | ss, 1.08 V, fast timing | ss, 0.9 V, slow timing |
|---|---|---|
| clock to CAP (capture latches close) | 0.07 ns | 0.13 ns |
| clock to WLEN | 0.48 ns | 0.92 ns |
| clock to word line | 0.93 ns | 1.84 ns |
| word line to SAE | 0.17 ns | 0.62 ns |
| SAE to flip rail | 0.62 ns | 1.31 ns |
| clock to last Q (access) | 2.76 ns | 5.91 ns |

The sense amplifier near its offset (`make saglitch`, nominal devices, 0.9 V, -40 C, split 1 mV above
the offset) kept the lower of D1 and D0 at 1.7% of VDD at ss and 6.5% at sf, with the output pull-up
at 0.5 um (run build/runs/sa3_saglitch).

## Timing

The macro is clocked at 12 ns with slow timing (TSEL low) and at 8 ns with fast timing (TSEL high),
with 50% duty, at every corner. Fast timing is not used below 1.08 V. Inputs must be stable from
2.0 ns before the rising edge of CLK at the pin until 0.1 ns after it. Every whole-macro bench
applies exactly these figures through kit buffers, and a run whose stimulus gives the macro more
time than that fails.

## Build and test

```
make            # maps rf_ctrl to kit cells and draws the critical column (build/gds/rf_col.gds)
make check      # unit tests, the own rule check of the column, then signoff run on every configuration
```

`.ci/run` installs what the checks use and runs `make check`. The sign-off needs the `signoff`
command on this machine, and KLayout with its Python module for the column. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Other targets run outside the sign-off: `make saglitch` (DR-5), `make energy-split` (read energy by
block group), `make capture` (hold, setup and the latches' reopening at every corner), `make yield-fast`
(the read-yield slice with fast timing at ss, sf and fs, 1.08 V), `make crossings` (doc/crossings.rst),
`make rules` (the own measure of LU.b and the wide-metal spaces on the column), `make plot` (the
column's picture) and `make dr3-fault` (a copy whose schematic data columns cannot write 0 must fail
func). `make netlists` and `make benches` type out the regular netlists and the whole-macro benches
from `scripts/gen_netlists.py` and `scripts/gen_benches.py`.

![rf_col](doc/rf_col.png)

The critical column as drawn by `layout/rf_col.py`: sixteen cells of 3.92 by 2.54 um (9.96 um2) under
the ordinary logic rules, precharge at the top, and the write driver, the sense amplifier with its
common-centroid input quad and the restoring XOR at the foot. The column is 23.05 by 71.45 um.

## Sources

| path | contents |
|---|---|
| cells/ | one block a file; rf_half, rf_cell, rf_pre, rf_wdrv, rf_sa, rf_xor, rf_olat, rf_flipbuf, rf_sedly and rf_timing are written by hand; rf_dec, rf_col, rf_cold, rf_colf, rf16x16, the diagnostic rf16x16_groups and the read-yield slice's rf_dec_slice are typed out by scripts/gen_netlists.py |
| rtl/rf_ctrl.sv | capture latches, mapped by scripts/rf_ctrl.tcl |
| layout/ | the column's drawing script and its picture script |
| benches/ | ngspice decks; func, access, energy, energy_groups, leak and leak_clkhigh are typed out by scripts/gen_benches.py, the others are written by hand |
| scripts/rule_check.py | the own measure of LU.b and the wide-metal spacing rules on a GDS |
| signoff/ | the locked limits, the macro's and the column's sign-off configurations and the open items |
| doc/ | design review table, failure notes, crossings and the column's picture |
| tests/ | unit tests, their cases and the planted faults |

## CPU time per bench

Measured in the sign-off run above, on a fully loaded 8-core machine, from the times at which each
run's deck and log were written; func's own statistics give 38 to 43 minutes of analysis a run. Each
run is one ngspice thread.

| Bench | Runs | Time a run | CPU minutes in all |
|---|---|---|---|
| func | 6 | 42 min (39 to 45) | 254 |
| access | 4 | 5.0 min (4.7 to 5.5) | 20 |
| energy | 2 | 3.4 min | 6.7 |
| yield | 400 samples | 53 s (43 to 75 s) | 352 |
| snm, write and leak | 3,001 | under 1 s, and 26 s for leak | 17 |
| rf_col's column bench | 2 | 47 s | 1.6 |

func's deck has changed since that run. The current deck took 29.8 minutes of analysis at tt and 28.5
minutes at ss, both with slow timing, on a machine shared at a load of about 6.5 (runs
build/runs/full_tt2 and build/runs/full_ss2). On a short proxy run beside the old deck it took 15%
less time. The design failures note "func still over its CPU budget" gives the levers behind the
change.

`.ci/run` took 85 minutes on 8 cores and 647 CPU minutes (user time of the whole run). This misses
the budgets of DR-10 (20 CPU minutes a func run, 3 s a read-yield sample, 30 minutes and 200 CPU
minutes for `.ci/run`), and a 2-core runner would exceed CI's 120 minutes. func and the read-yield
slice set the total; the slice doubled its time when its charge tolerance was tightened so that its
figure and its runs could be trusted (doc/design_review.rst, doc/failures.rst). The reworked slice
takes 13 to 22 s of CPU a sample, against 44 to 51 s for the old one run beside it (run
build/runs/yield_time).
