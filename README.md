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

RESULTS_TABLE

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

CPU_TABLE
