# rf16x16

rf16x16 is a 16-word by 16-bit single-port register-file SRAM macro in IHP SG13G2, built from sg13_lv
devices in hand-written SPICE for the integer core of an edge accelerator. It runs on one supply of
0.9 to 1.32 V from -40 to 105 C and reads in at most 10 ns at 0.9 V on the slow corner. It evens out
cell ageing by self-controlled bit flipping. Bit 2 is the flip bit, and on a write the other fifteen
bits are stored inverted whenever it is one. On a read the stored flip bit restores them, so no flag
column is needed and each cell holds one and zero about equally often.

```
 CE WE TSEL D RST_N                       CLK
      |                                    |
+-----v------------+  CAP_B, CAPD_B  +-----v--------------------+     +-----------+
| rf_ctrl          |<----------------| rf_timing                |<----| rf_sedly  |
| capture latches  |  CE_L, WE_L --->| clock, PCH_B, WLSTART,   |---->| chain and |
+----------+-------+                 | WLEN, SAE, WDEN          |     | TSEL tap  |
  A        | D_L                     +--+---------+-------------+     +-----------+
+-v-----------+ |            CAP_B, WLEN  |         | PCH_B, SAE, WDEN
| rf_dec      |<------------------------+         |
| A latches   | |                                  |
+--+----------+ |                                  |
   | WL[15:0]   |                                  |
+--v------------v----------------------------------v-------------------------------+
| 16 columns: 16 x rf_cell, rf_pre, rf_wdrv (D XOR D[2]), rf_sa, rf_xor            |
|   rf_colf (bit 2) adds rf_flipbuf, which drives the flip rails F1, F0 to the XORs |
|   rf_col (bit 15) is the critical column, rf_cold the other fourteen              |
+----------------------------------------+-----------------------------------------+
                                         | S_B, R_B
                                  16 x rf_olat --> Q[15:0]
```

## Results

Figures from the sign-off run of `.ci/run` on a fresh clone of commit 9789ce8 on 2026-12-26, on 8
cores, which exited 0. The runs of commits 6a77ae3, 5e40639 and 9db3248, on the same circuits,
repeated every row's figure. rf16x16 ended SIGNOFF OPEN, with every locked row met, its three
planted faults caught, and only the two sense-amplifier offset rows of its own open. The critical column (bit 15) is
simulated extracted among fourteen schematic data columns and the schematic flip column, so every
figure of a whole-macro bench comes from the extracted column. Rows not yet met stand in
`signoff/pending`.

| Row | Limit | Value | From | Conditions of the worst value |
|---|---|---|---|---|
| func_tt | 0 bits | 0 bits | extracted column | tt, 1.2 V, 25 C, fast timing, 8 ns cycle |
| func_all | 0 bits | 0 bits at every corner | extracted column | tt, ss, ff, sf, fs, slow timing, 12 ns cycle |
| access_fast | at most 4 ns | 2.96 ns | extracted column | ss, 1.08 V, 105 C, fast timing (2.92 ns at -40 C) |
| access_slow | at most 10 ns | 6.10 ns | extracted column | ss, 0.9 V, -40 C, slow timing (5.20 ns at 105 C) |
| read_snm | at least 50 mV | 91.7 mV | schematic | ff, 0.9 V, mean - 3 sigma of 200 samples |
| write_margin | at least 100 mV | 194.2 mV | schematic | sf, 0.9 V, mean - 3 sigma of 200 samples |
| read_yield | at least 20 mV | 265.9 mV | schematic | ss, 0.9 V, -40 C, slow timing, mean - 3 sigma of 200 samples (303.7 mV at 105 C) |
| standby_leakage | at most 30 nA a bit | 17.1 nA | extracted column | ff, 1.32 V, 105 C |
| read_energy | at most 2 pJ | 1.90 pJ | extracted column | tt, 1.2 V, slow timing, every Q and every address bit changing (1.88 pJ with fast timing) |
| read_snm_0v8 (stretch) | at least 50 mV | 85.7 mV | schematic | ff, 0.8 V, mean - 3 sigma of 200 samples |
| model_agreement | at most 15% | 2.64% | model against the read path on transistors (extracted column) | fs, 0.9 V, 105 C, slow timing |
| logic_bench | 0 failed checks | 0 | model and rf_ctrl in Icarus | tt parameters |
| logic_setup_slack | at least 0 ns | 0.000 ns | routed rf_ctrl | latch inputs borrowing, slow and fast corners, 5% derate |
| logic_hold_slack | at least 0 ns | 0.149 ns | routed rf_ctrl | fast corner, 5% derate |
| logic_route | 0 violations | 0 | routed rf_ctrl | |
| sa_offset (own) | at most 12 mV | 14.8 mV, open | schematic, rf_sa alone | ss, 1.08 V, -40 C, sigma of 200 samples |
| sa_offset_tt (own) | at most 12 mV | 17.1 mV, open | schematic, rf_sa alone | tt, 1.2 V, 25 C, sigma of 200 samples |
| read_to_rails (rf_col) | at most 0.9 ns | 1.41 ns, open | extracted column alone | ss, 1.08 V, 105 C (1.39 ns at -40 C) |

The read-yield slice reads at the reference settings (reltol = 1e-4, chgtol = 1e-17, 20 ps step),
since chgtol = 1e-16 still read the margin 2 to 8 mV high. Its offset trials run on a netlist of their
own that holds the latch, its bit lines, precharge and kit buffers for PCH_B and SAE, at the reads'
settings. They agreed with the old trials, which fired the latch through the whole slice, within 1.13
mV on ten samples at ss, 0.9 V and at ss, 1.08 V, -40 C, and on five at 105 C (doc/failures.rst,
"Offset trials on a netlist of their own"). The device order of the new netlist changes the mismatch
draws, so the samples differ from those of earlier sign-off runs. On the amplifier before the offset
work the new slice gave 190.5 mV at -40 C over 400 samples, and 180.7 mV on a second draw, where the
sign-off run of commit d2d2572 gave 222.4 mV (runs yield_ref400 and yield_seed2 of the slice's
rework). The reads' splits did not move, and whether the old figure came from a kind draw is still
open. The resized amplifier's smaller offset raised the figure to 291.6 mV (sign-off run of commit
25e91a2). The address-path change lowered it to the 265.9 mV above. Its lighter predecoder nodes close
the word line sooner (0.19 ns after SAE at ss, 0.9 V, -40 C in the access probes, where it was 0.29
ns), and in sample 6 at -40 C the word line fell 72 ps before SAE, so its split is 143 mV where the
earlier decoder gave 295 mV on the same draw (run y_base_ss09, which repeats 291.6 mV on commit
2ebf0b5). The read-yield slice at 1.08 V with either timing is the `make yield-1v08` target. On commit
9789ce8 it meets its 60 mV target in every case, with 134.9 mV at ss, 1.08 V, -40 C with fast timing
as the least (doc/crossings.rst). Access runs at tt with fast timing and a charge tolerance of 1e-16
read 3.5 to 4.5% faster than with the sign-off's (probe runs r_acc and r_acc16), so the access figures
above lean to the safe side.

The column's own configuration (signoff/rf_col.toml) passed DRC, LVS and extraction and caught its
layout fault in the same run. Its row, word line to D1 or D0 with SAE 0.6 ns after the word line,
is open at 1.41 ns.

The access probes of the same run, each the worst of four reads:

| Stage | ss, 1.08 V, -40 C, fast timing | ss, 0.9 V, -40 C, slow timing |
|---|---|---|
| clock to CAP (capture latches close) | 0.06 ns | 0.12 ns |
| clock to WLEN | 0.48 ns | 0.94 ns |
| clock to word line | 0.91 ns | 1.79 ns |
| word line to SAE | 0.20 ns | 0.61 ns |
| SAE to flip rail | 0.69 ns | 1.37 ns |
| clock to last Q (access) | 2.92 ns | 6.10 ns |
| SAE to the word line's fall | 0.21 ns | 0.19 ns |
| deepest bit-line swing, extracted column | 0.65 V | 0.58 V |
| least split at SAE, extracted column | 220 mV | 389 mV |

Both access figures miss the stage table's targets (2.7 and 6.0 ns), mostly in SAE to the flip rail,
where the amplifier sized for its offset resolves more slowly. Both stay inside the specification's
limits.

## Sense amplifier

rf_sa is a StrongARM latch with low-trip output inverters. Its offset is set by the latch nmos. When
the tail turns on, pt and pc fall from the supply within about 50 ps, before lt and lc move, so the
input pair loses the difference that it built, and a threshold step on one latch nmos counted about
twice in the offset (doc/failures.rst, "Sense amplifier offset set by the latch nmos"). Two small pmos
capacitors on pt and pc keep the pair in saturation for longer, and latch nmos with 0.25 um gates
turn on while the pair still holds its split. Together they bring that weight to about 0.7 at ss. The
output pull-downs take the latch's gate length, so their trip follows the level at which both latch
nodes rest near the offset (DR-5).

| Device | W/L (um) |
|---|---|
| input fingers, four drawn as a common-centroid quad | 0.6/0.2 |
| latch nmos | 0.8/0.25 |
| latch pmos | 0.3/0.13 |
| capacitors on pt and pc | 0.7/0.3 |
| tail | 0.5/0.13 |
| reset devices | 0.3/0.13 |
| output pull-up and pull-down | 0.3/0.13 and 0.4/0.25 |

| Figure | Value | Conditions | Run |
|---|---|---|---|
| offset sigma (sa_offset) | 14.8 mV, budget 12 mV | ss, 1.08 V, -40 C, 200 samples | sign-off run above |
| offset sigma (sa_offset_tt) | 17.1 mV, budget 12 mV | tt, 1.2 V, 25 C, 200 samples | sign-off run above |
| energy a read, the amplifier's own supply | 41.4 fJ (34.5 fJ before the offset work) | tt, 1.2 V, nominal devices | p3_nominal_tt |
| droop of the high bit line from kickback | 192 mV | tt, 1.2 V | p3_nominal_tt |
| lower of D1 and D0 near the offset (`make saglitch`, DR-5) | 1.4% and 3.1% of VDD | ss and sf, 0.9 V, -40 C | p3_saglitch2 |
| SAE to D1 at a 200 mV split | 0.55 ns (0.38 ns before the offset work) | ss, 1.08 V, -40 C | r200 probe of p3 |

The runs other than the sign-off's are those of the sizing study (doc/failures.rst).

The 12 mV budget of the architecture was met by larger capacitors and latch nmos (8.98 mV at ss), but
read energy then rose to 2.44 pJ against the specification's 2 pJ. Every fJ of the amplifier's own
energy moves the macro by 6 to 13 fJ, because the SAE line and the restore of the kickback on both
bit lines of every column follow it. The amplifier was therefore sized back to the lowest offset that
keeps read energy under 1.95 pJ, and both offset rows stay open in `signoff/pending`
(doc/failures.rst, "Sense amplifier sized for read energy").

## Timing

The macro is clocked at 12 ns with slow timing (TSEL low) and at 8 ns with fast timing (TSEL high),
with 50% duty, at every corner. Fast timing is not used below 1.08 V. Inputs must be stable from
2.0 ns before the rising edge of CLK at the pin until 0.1 ns after it. Every whole-macro bench
applies exactly these figures through kit buffers, and a run whose stimulus gives the macro more
time than that fails.

## Model

model/rf16x16.sv is a real-number SystemVerilog model of the macro. It instantiates rtl/rf_ctrl.sv as
it is and holds one short module for each analog block: rf_timing_model (rf_timing and rf_sedly),
rf_dec_model (the address latches and the decoder), rf_array_model (cells, precharge, write drivers
and sense amplifiers), rf_rails_model (rf_flipbuf) and rf_olat_model (XORs, output latches and Q).
Each stage has one delay and each block one read energy, from `rf16x16_params.svh` on the include
path. A read takes

```
access = T_CLK_WLEN + T_WLEN_WL + T_WL_SAE (slow or fast tap) + max(T_SAE_D, T_SAE_RAIL) + T_RAIL_Q
energy = E_CTRL + E_TIMING (tap) + E_DEC + 14 E_COLUMN + E_CRITICAL_COLUMN + E_FLIP_COLUMN
         + E_OLAT for each Q bit that toggles
```

The model bench (`model`, a command bench) runs three decks at each corner through the sign-off's
header and netlist:

- The timing run holds rf_timing, rf_sedly, rf_dec and rf_ctrl, with the other columns' line loads
  as capacitors. Its slow read follows a write and precedes a read whose address differs in every
  bit, so E_CTRL and E_DEC hold a change of the whole address.
- The column run holds the extracted rf_col, one schematic rf_cold and the flip column, with their
  output latches and Q loads, their lines driven through kit buffers at the timing run's edges.
- The read path holds rf_timing, rf_sedly, the whole rf_dec, the extracted rf_col and the flip column
  with all fifteen XORs on its rails, and the output latches with their Q loads.

The first two write the parameters, and the model in Icarus is then compared with the read path on
two reads that toggle Q15 both ways. The read path is never used for a parameter.
model/rf16x16_params_tt.svh is the tt parameter file that the bench wrote, committed for the logic
bench and the long records, and `make model-smoke` runs a short self-checking bench on it.

| Corner | Model | Read path on transistors | Error | Model read energy |
|---|---|---|---|---|
| tt | 1.719 ns | 1.758 ns | 2.21% | 1.869 pJ |
| ss | 5.699 ns | 5.789 ns | 1.56% | 0.984 pJ |
| ff | 1.267 ns | 1.284 ns | 1.34% | 2.395 pJ |
| sf | 4.056 ns | 4.114 ns | 1.40% | 0.974 pJ |
| fs | 3.457 ns | 3.551 ns | 2.64% | 1.058 pJ |

The table comes from the sign-off run of commit 9789ce8. These runs use slow timing, as the row
does. A corner takes 48 to 53 s of CPU. The committed tt parameters come from the bench's run on
the same design (build/runs/model_tt), which gave the tt figures above. On the design of commit
d2d2572 the error with fast timing at tt was 1.76% (build/runs/model_tt_tsel1). Note that the read
path gave 5.35 ns at ss on that design, where the whole-macro access bench gave 5.70 ns at the same
conditions. The read path runs at
reltol = 1e-4 with steps of up to 200 ps. Run again at the access bench's settings (the default
reltol, steps of up to 500 ps), it gave 5.55 and 5.60 ns, so about 0.25 ns of the gap is the access
bench's looser tolerance, which reads slow. Most of the rest lies in the delay chain, whose WLSTART to
SE_OUT took 1.29 ns there and 1.36 ns in the macro (probe runs under build/runs/gap, from the
sign-off run's decks with the chain's nodes saved). Against the whole macro the model was 8.4% fast at
ss then, and 6.6% now (5.70 against 6.10 ns), within the 15% of the row. In the sign-off run of
commit 9789ce8 the model read 1.87 pJ at tt with slow timing, where the energy bench read 1.90 pJ.

`make sedly-fault` and the sign-off's fault run apply a slip in rf_sedly (the slow section's NAND with
its lower NMOS on TSEL in place of its inverse), so the slow section runs with fast timing too. The
energy bench then read 2.16 pJ with fast timing and 32 wrong bits with slow timing (sign-off run of
commit 9789ce8; 2.22 pJ in that of commit 25e91a2, before the address latches moved), and
on that commit the model
bench on the same copy moved E_TIMING_FAST from 0.491 to 0.910 pJ (run
build/runs/fault_copy/build/runs/fault_model_tsel1).

## Logic

rf_ctrl holds the capture latches of CE, WE, TSEL and D. The address latches are transistors at the
head of rf_dec, open on the same phase, and the model holds them in rf_dec_model. The testbench
(tb/rf16x16_tb.sv, `make logic`, bench `logic`) runs around the model in Icarus with the committed
tt parameters. It covers power-up under reset, the
checkerboard and its inverse into every word and back with slow timing at 12 ns and fast timing at
8 ns, the complement image with a reset 1.5 ns into a write and into a read and the ignored accesses
after each, TSEL taken afresh at every edge, and CE low with WE, A and D live. Every input but RST_N is
unknown between the hold and setup points. At the end of each cycle the bench compares Q with the
expected word and the stored image with the word inverted exactly when bit 2 is one. From the first
release of RST_N, Q must never be X or Z. Two slips of rf_ctrl would pass it, because the model samples
each control once after the edge: WR taken from WE alone, and a TSEL latch that is always open.

`make logic-fault` and the sign-off's fault run apply a CE latch that takes CE without RST_N. A write
or read captured under reset then runs, and the bench failed 4 checks, the accesses under reset of
both passes (sign-off run of commit 9789ce8).

`scripts/flow.py` (`make flow`, bench `flow`) takes rf_ctrl through the kit's stock OpenROAD flow to
a routed block, timed at the Liberty corners slow_1p08V_125C and fast_1p32V_m40C with a 5% derate,
early and late, on cell and net delays. The SDC takes the fast-timing cycle of 8 ns at 50% duty. CAP
and CAPD are clocks at their ports. They fall 0 to 0.13 ns after the CLK pin rises and rise 1.4 ns
after it falls (capture bench at ss, 1.08 V, run build/runs/capture_ss). Inputs come through sg13g2_buf_2 and may change from
0.1 ns after the CLK edge until 2.0 ns before the next. Latched outputs must settle by the CLK edge,
and WR 1.0 ns earlier because it opens CAPD in rf_timing. Every input reaches its latch while the
latch is open, so OpenSTA gives those inputs zero setup slack with time borrowed, and the flow's
repair after clock-tree synthesis is replaced by a hold repair of its own (flow/post_cts.tcl).

The output loads are the gates that each output drives in rf16x16, at 1.13 fF/um of NMOS and
1.43 fF/um of PMOS width (loads bench, run build/runs/loads), plus the wire estimate of rf16x16, or 5 fF where it has none.

| Output | Gates driven | Load |
|---|---|---|
| D_L[c], c other than 2 | write XOR data input | 6.2 fF |
| D_L[2] | 15 XOR flip inputs and the flip column's data input | 89.2 fF |
| CE_L, WR | one NAND input | 6.6 fF |
| WE_L | sense-enable inverter and WDEN NAND3 | 7.5 fF |
| TSEL_L | tap inverter and tap-select gate | 6.4 fF |

The flow took 70 s of wall time and 95 s of CPU on 2 threads in the sign-off run of commit 9789ce8,
and gave a setup slack of 0.000 ns, a hold slack of 0.149 ns at the fast corner and no route
violation. The setup slack is that of the borrowing latch inputs. In the report of run
build/runs/flow_1t, made while rf_ctrl still held the address latches, they borrowed at most 1.20 of
the 2.39 ns open to them, and the output paths had 0.46 ns (D_L[2] at the slow corner).

## Build and test

```
make            # maps rf_ctrl to kit cells and draws the critical column (build/gds/rf_col.gds)
make check      # unit tests, the own rule check of the column, then signoff run on every configuration
```

`.ci/run` installs what the checks use and runs `make check`. The sign-off needs the `signoff`
command on this machine, KLayout with its Python module for the column, Icarus Verilog for the model
and the logic bench, and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME` for the flow. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Other targets run outside the sign-off: `make saglitch` (DR-5), `make energy-split` (read energy by
block group), `make capture` (hold, setup and the latches' reopening at every corner), `make yield-1v08`
(the read-yield slice at 1.08 V, ss with either timing, sf and fs with fast timing), `make crossings` (doc/crossings.rst),
`make rules` (the own measure of LU.b and the wide-metal spaces on the column), `make plot` (the
column's picture) and `make dr3-fault` (a copy whose schematic data columns cannot write 0 must fail
func). `make model-smoke`, `make logic`, `make flow`, `make logic-fault` and `make sedly-fault` run
the model, the logic and their faults alone. `make flip-worth`, `make -k sweeps`, `make leak-temp`,
`make butterfly`, `make recovery-slow` and `make recovery-fast` make the datasheet's runs, and
`make datasheet` draws its plots from them (doc/datasheet.md). `make netlists` and `make benches` type out the regular netlists and the whole-macro benches
from `scripts/gen_netlists.py` and `scripts/gen_benches.py`.

![rf_col](doc/rf_col.png)

The critical column as drawn by `layout/rf_col.py`: sixteen cells of 3.92 by 2.54 um (9.96 um2) under
the ordinary logic rules, precharge at the top, and the write driver, the sense amplifier with its
common-centroid input quad and the restoring XOR at the foot. The column is 23.36 by 71.75 um.

## Sources

| path | contents |
|---|---|
| cells/ | one block a file; rf_half, rf_cell, rf_pre, rf_wdrv, rf_sa, rf_xor, rf_olat, rf_flipbuf, rf_sedly and rf_timing are written by hand; rf_dec, rf_col, rf_cold, rf_colf, rf16x16, the diagnostic rf16x16_groups and the read-yield slice's rf_dec_slice are typed out by scripts/gen_netlists.py |
| rtl/rf_ctrl.sv | capture latches of CE, WE, TSEL and D, mapped by scripts/rf_ctrl.tcl |
| model/ | the real-number model, one module a block, its tt parameters and its smoke bench |
| tb/ | the logic's self-checking testbench around the model |
| flow/ | the configuration, SDC and Tcl hooks of rf_ctrl's stock OpenROAD flow, run by scripts/flow.py |
| layout/ | the column's drawing script and its picture script |
| benches/ | ngspice decks; func, access, energy, energy_groups, leak and leak_clkhigh are typed out by scripts/gen_benches.py, the others are written by hand |
| scripts/rule_check.py | the own measure of LU.b and the wide-metal spacing rules on a GDS |
| scripts/ | also the model, logic and flow benches (model_bench.py, logic_bench.py, flow.py), the synthetic trace and its counts (gen_trace.py, flip_worth.py) and the datasheet's plots (datasheet_plots.py) |
| signoff/ | the locked limits, the macro's and the column's sign-off configurations and the open items |
| doc/ | datasheet with its plots, design review table, failure notes and crossings |
| tests/ | unit tests, their cases and the planted faults |

## CPU time per bench

Measured in the sign-off run of commit 9db3248 on 2026-12-27, on a fully loaded 8-core machine, from
the times at which each run's deck and log were written, or from the bench's own CPU count for the
model and the flow. Each run is one ngspice thread.

| Bench | Runs | Time a run | CPU minutes in all |
|---|---|---|---|
| func | 6 | 38.1 min (35.8 to 39.9) | 228.5 |
| yield | 400 samples | 9.2 s (7.1 to 14.3 s) | 61.6 |
| access | 4 | 5.9 min (5.2 to 6.7) | 23.5 |
| snm, write and leak | 3,001 | 0.3 s, 0.6 s, and 31 s for leak | 20.2 |
| sa_offset | 400 samples | 1.3 s (0.9 to 2.4 s) | 8.6 |
| energy | 2 | 3.5 min (3.4 to 3.6) | 7.0 |
| faults (leak, logic bench, energy at both timings) | 4 | 31 s, under 1 s, and 3.4 and 3.5 min for the energy runs | 7.4 |
| model | 5 | 63 to 68 s | 5.4 |
| rf_col's column bench | 2 | 44 and 47 s | 1.5 |
| flow | 1 | 95 s, 130 s of CPU on 2 threads | 2.2 |
| logic | 1 | under 1 s | 0 |

`.ci/run` ends its log with its own user and system time and that of every process it waited for. In
this run that came to 362.4 minutes of user and 3.3 minutes of system time, 366 CPU minutes in all, in
49.5 minutes on 8 cores. On the same circuits, the sign-off run of commit 6a77ae3 on 2026-12-26 took
258 CPU minutes in 35.0 minutes, with func at 24.8 to 28.1 minutes a run, the read-yield slice at
6.8 s a sample and rf_col's column bench at 37 s; the runs of commits f0081d1 and 9789ce8 took 267
and 285 CPU minutes, and that of commit 5e40639 469 CPU minutes in 63.8 minutes. Every bench took
1.25 to 1.5 times as long in this run as in the run of 6a77ae3, and 1.7 to 2.1 times as long in the
run of 5e40639, which points to the machine rather than the circuits; no run has tested that. The
budgets of DR-10 and DR-18 are missed in every one of these runs: 20 CPU minutes a func run, 30 CPU
minutes for the slice's 400 samples, and 200 CPU minutes and 30 minutes for `.ci/run`, so a 2-core
machine would need about 183 minutes at the speed of this run, 129 at that of the 6a77ae3 run and
235 at that of the 5e40639 run, against CI's 120. func sets
most of the total. Its Q pins carry capacitors for the flip-flops' D pins, and it runs at vntol = 1e-5 with steps
of up to 2 ns. What remains is the macro's own switching, in Newton iterations more than in time
points. A shorter precharge hold-off left the iterations unchanged, and looser step control and
tolerances saved at most 6% (doc/failures.rst, "Fewer hold-off stages and looser step control did not
cut func"). In the run of 6a77ae3 the slice's two reads took about 5.5 s of its 6.8 s a sample at
the settings that its accuracy needs.

In the same run rf_col's configuration ended SIGNOFF OPEN on read_to_rails alone, with DRC, LVS,
extraction and its fault passed.