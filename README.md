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

Figures from the sign-off run of `.ci/run` on a fresh clone of commit 58758d4 on 2026-12-25, on 8 cores. The critical
column (bit 15) is simulated extracted among fourteen schematic data columns and the schematic flip
column, so every figure of a whole-macro bench comes from the extracted column. Rows not yet met or
built stand in `signoff/pending`.

| Row | Limit | Value | From | Conditions of the worst value |
|---|---|---|---|---|
| func_tt | 0 bits | 0 bits | extracted column | tt, 1.2 V, 25 C, fast timing, 8 ns cycle |
| func_all | 0 bits | 0 bits at every corner | extracted column | tt, ss, ff, sf, fs, slow timing, 12 ns cycle |
| access_fast | at most 4 ns | 2.65 ns | extracted column | ss, 1.08 V, -40 C, fast timing |
| access_slow | at most 10 ns | 5.70 ns | extracted column | ss, 0.9 V, -40 C, slow timing |
| read_snm | at least 50 mV | 91.7 mV | schematic | ff, 0.9 V, mean - 3 sigma of 200 samples |
| write_margin | at least 100 mV | 194.2 mV | schematic | sf, 0.9 V, mean - 3 sigma of 200 samples |
| read_yield | at least 20 mV | 222.4 mV | schematic | ss, 0.9 V, -40 C, slow timing, mean - 3 sigma of 200 samples (239.2 mV at 105 C) |
| standby_leakage | at most 30 nA a bit | 17.8 nA | extracted column | ff, 1.32 V, 105 C |
| read_energy | at most 2 pJ | 1.90 pJ | extracted column | tt, 1.2 V, slow timing (1.89 pJ with fast timing) |
| read_snm_0v8 (stretch) | at least 50 mV | 85.7 mV | schematic | ff, 0.8 V, mean - 3 sigma of 200 samples |
| read_to_rails (rf_col) | at most 0.9 ns | 1.12 ns, open | extracted column alone | ss, 1.08 V, 105 C |
| model_agreement | within 15% | not built | | open in signoff/pending |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | not built | | open in signoff/pending |

The read-yield slice runs each read and each offset trial as a transient of its own from the
operating point. The reads run at the reference settings (reltol = 1e-4, chgtol = 1e-17, 20 ps step),
since chgtol = 1e-16 still read the margin 2 to 8 mV high, and the trials at reltol = 1e-3 with
chgtol = 1e-16 (doc/failures.rst). The figure above is 10.2 mV lower than the 232.6 mV of the old
slice in the sign-off run of commit 4e146ee. With fast timing the slice misses its 60 mV target at
ss, 1.08 V (`make yield-fast`, doc/crossings.rst), which stays open in `signoff/pending`. Access runs
at tt with fast timing and a charge tolerance of 1e-16 read 3.5 to 4.5% faster than with the
sign-off's (probe runs r_acc and r_acc16), so the access figures above lean to the safe side.

The column's own configuration (signoff/rf_col.toml) passed DRC, LVS and extraction and caught its
layout fault in the same run. Its row, word line to D1 or D0 with SAE 0.6 ns after the word line,
is open.

The access probes of the same run:

| Stage | ss, 1.08 V, fast timing | ss, 0.9 V, slow timing |
|---|---|---|
| clock to CAP (capture latches close) | 0.07 ns | 0.13 ns |
| clock to WLEN | 0.47 ns | 0.92 ns |
| clock to word line | 0.93 ns | 1.84 ns |
| word line to SAE | 0.17 ns | 0.62 ns |
| SAE to flip rail | 0.58 ns | 1.21 ns |
| clock to last Q (access) | 2.65 ns | 5.70 ns |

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
run's deck and log were written. func's own statistics give 24 to 28 minutes of analysis a run. Each
run is one ngspice thread.

| Bench | Runs | Time a run | CPU minutes in all |
|---|---|---|---|
| func | 6 | 27.5 min (25.3 to 29.0) | 165 |
| access | 4 | 4.2 min (4.0 to 4.3) | 16.6 |
| energy | 2 | 2.6 min | 5.2 |
| yield | 400 samples | 15.5 s (12.2 to 35.2 s) | 104 |
| snm, write and leak | 3,001 | under 1 s, and 27 s for leak | 13.1 |
| rf_col's column bench | 2 | 36 s | 1.2 |

`.ci/run` took 41 minutes on 8 cores and 303 CPU minutes (user time of the whole run), against 85
minutes and 647 CPU minutes in the sign-off run of commit 4e146ee. This still misses the budgets of
DR-10 (20 CPU minutes a func run, 3 s a read-yield sample, 30 minutes and 200 CPU minutes for
`.ci/run`). func sets most of the total. Its Q pins carry capacitors for the flip-flops' D pins,
and it runs at vntol = 1e-5 with steps of up to 2 ns. What remains is the macro's own switching, at
about 125 time points an idle cycle and 145 a read (doc/failures.rst, "func still over its CPU
budget"). The read-yield slice's two reads take about 5 s at the settings that its accuracy needs.
