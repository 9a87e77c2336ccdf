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

Figures from `signoff sim` runs of the benches on the schematic (no block is drawn yet), at the
conditions of each row. The access rows run on the schematic column until rf_col is drawn and
extracted. Rows not yet met or built stand in `signoff/pending`.

| Row | Limit | Value | From | Conditions of the worst value |
|---|---|---|---|---|
| func_tt | 0 bits | 0 bits | schematic | tt, 1.2 V, 25 C, fast timing |
| func_all | 0 bits | 0 bits at every corner | schematic | tt, ss, ff, sf, fs, slow timing |
| access_fast | at most 4 ns | 3.53 ns | schematic, column not yet drawn | ss, 1.08 V, 105 C, fast timing |
| access_slow | at most 10 ns | 7.53 ns | schematic, column not yet drawn | ss, 0.9 V, 105 C, slow timing |
| read_snm | at least 50 mV | 91.7 mV | schematic | ff, 0.9 V, mean - 3 sigma of 200 samples |
| write_margin | at least 100 mV | 194.2 mV | schematic | sf, 0.9 V, mean - 3 sigma of 200 samples |
| read_yield | at least 20 mV | 832 mV | schematic | ss, 0.9 V, -40 C, slow timing, mean - 3 sigma of 200 samples |
| standby_leakage | at most 30 nA a bit | 17.8 nA | schematic | ff, 1.32 V, 105 C |
| read_energy | at most 2 pJ | 1.93 pJ | schematic | tt, 1.2 V, slow timing (1.87 pJ with fast timing) |
| read_snm_0v8 (stretch) | at least 50 mV | 85.7 mV | schematic | ff, 0.8 V, mean - 3 sigma of 200 samples |
| model_agreement | within 15% | not built | | open in signoff/pending |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | not built | | open in signoff/pending |

Every value comes from the sign-off run of `make check` (`.ci/run`) on a fresh clone on
2026-12-25, on 8 cores. Its verdict was SIGNOFF OPEN, with the unbuilt rows as the open items.

The access probes of the same run, worst over the four read pairs:

| Stage | ss, 1.08 V, fast timing | ss, 0.9 V, slow timing |
|---|---|---|
| clock to CAP_B (capture latches close) | 0.26 ns | 0.49 ns |
| clock to WLEN | 0.55 ns | 1.07 ns |
| clock to word line | 1.00 ns | 1.92 ns |
| word line to SAE | 1.33 ns | 3.80 ns |
| SAE to flip rail | 0.61 ns | 1.27 ns |
| clock to last Q (access) | 3.53 ns | 7.53 ns |

The sense amplifier near its offset (`make saglitch`, nominal devices, 0.9 V, -40 C, split 1 mV above
the offset) kept the lower of D1 and D0 at 0.86% of VDD at ss and 3.3% at sf.

## Build and test

```
make            # maps rf_ctrl to kit cells with Yosys and writes build/rf_ctrl.spice
make check      # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what the checks use and runs `make check`. The sign-off needs the `signoff`
command on this machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

Other targets run outside the sign-off: `make saglitch` (DR-5), `make energy-split` (read energy by
block group), `make func-ss-fast` (DR-2 at ss, 1.08 V with fast timing) and `make dr3-fault` (a copy
whose critical column cannot write 0 must fail func). `make netlists` and `make benches` type out the
regular netlists and the whole-macro benches from `scripts/gen_netlists.py` and
`scripts/gen_benches.py`.

## Sources

| path | contents |
|---|---|
| cells/ | one block a file; rf_half, rf_cell, rf_pre, rf_wdrv, rf_sa, rf_xor, rf_olat, rf_flipbuf, rf_sedly and rf_timing are written by hand; rf_dec, rf_col, rf_cold, rf_colf, rf16x16 and the diagnostic rf16x16_groups are typed out by scripts/gen_netlists.py |
| rtl/rf_ctrl.sv | capture latches, mapped by scripts/rf_ctrl.tcl |
| benches/ | ngspice decks; func, access, energy, energy_groups and leak are typed out by scripts/gen_benches.py, the others are written by hand |
| signoff/ | the locked limits, the sign-off configuration and the open items |
| doc/ | design review table and failure notes |
| tests/ | unit tests, their cases and the planted faults |

## CPU time per bench

Measured in the sign-off run above. Each run is one ngspice thread, so its time from start to end
on the loaded machine is close to its CPU time.

| Bench | Runs | Time a run | CPU minutes in all |
|---|---|---|---|
| func | 6 | 58 min (63 at most) | 349 |
| access | 4 | 5.1 min | 20.2 |
| energy | 2 | 2.8 min | 5.5 |
| leak | 1 | 37 s | 0.6 |
| snm | 2000 samples | 0.32 s | 10.6 |
| write | 1000 samples | 0.53 s | 8.9 |
| yield | 400 samples | 1.6 s | 10.5 |
| leakage fault | 1 | 28 s | 0.5 |

The spec check took 63 minutes on 8 cores, and `.ci/run` about 64 minutes in all. This misses the
budgets of DR-8: 6 minutes for a whole-macro run, 1 s for a mismatch sample and 25 minutes for the
whole sign-off on 8 cores. The func runs set the total, at about 30 ms for each Newton iteration of
the whole macro in the PSP model (doc/failures.rst).
