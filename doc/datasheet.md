# rf16x16 datasheet

rf16x16 is a single-port register-file SRAM macro of 16 words by 16 bits in IHP SG13G2, built from
sg13_lv devices on one supply of 0.9 to 1.32 V for -40 to 105 C. Each clock cycle in which CE is high
holds one read or one write. The macro evens out the ageing of its cells by self-controlled bit
flipping. Bit 2 is the flip bit. On a write the other fifteen bits are stored inverted when D[2] is
one, and D[2] is stored as it is. On a read the stored bit 2 restores the other fifteen, so Q returns
the word as written and no flag column is needed.

A static pin selects one of two read timings. Fast timing (TSEL high) serves 1.08 to 1.32 V at an
8 ns cycle, and slow timing (TSEL low) serves the whole supply range at a 12 ns cycle.

Every figure below names its source and the run that made it. "Extracted column" means a whole-macro
simulation on transistors in which the critical column (bit 15) is the netlist extracted from its
layout, among fourteen schematic data columns and the schematic flip column. "Schematic" means the
block's schematic alone. The Results table comes from the sign-off run of commit 9789ce8. The plots
were made on the design of commit 58758d4 or d2d2572, before the sense amplifier was sized for its
offset, and they have not been run again (Plots). Figures of the sign-off run of commit 58758d4 are
kept in build/runs/signoff_58758d4.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. The high phase holds the access, and the low phase precharges the bit lines and opens the capture latches. |
| RST_N | input | Reset, active low. An access captured while it is low is ignored, an access already captured completes, Q is held at 0 and the array keeps its data. |
| CE | input | Chip enable, captured at the rising edge of CLK. Low is no access, and Q holds. |
| WE | input | Write enable, captured at the rising edge. High writes and low reads. |
| TSEL | input | Timing select, captured with CE, so a change acts from the next access. High is fast timing and low is slow timing. |
| A[3:0] | input | Word address, captured at the rising edge. |
| D[15:0] | input | Write data, captured at the rising edge. |
| Q[15:0] | output | Read data, valid one access time after the rising edge and held until the next read. |
| VDD, VSS | supply | One supply for the array, the periphery and the capture logic. |

Every figure was measured with each Q loaded by the D pin of a kit flip-flop (sg13g2_dfrbp_1) and
5 fF, and with every input driven through a kit buffer (sg13g2_buf_2, sg13g2_buf_8 for CLK) on the
macro supply.

## Timing

```
                    |<- setup ->|<->| hold
CE WE TSEL A D  XXXXX===========X===XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX=====
                    |<- recovery ->|
RST_N           ____/"""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
                                |<------------------ cycle ------------------->|
CLK             ________________/"""""""""""""""""""""""\_______________________/""
                                |<------ high phase ---->|<---- low phase ---->|
                                |<- access ->|
Q               ================XXXXXXXXXXXXX=========================================
```

Inputs are captured at the rising edge of CLK at the pin. They must be stable from the setup time
before that edge until the hold time after it. RST_N obeys the same window, so it must rise at least
the recovery time before the first edge whose access is to run. The macro is specified at a 50% duty
cycle only, so each phase is half the cycle time.

| Parameter | Slow timing (TSEL low) | Fast timing (TSEL high) |
|---|---|---|
| Supply | 0.9 to 1.32 V | 1.08 to 1.32 V |
| Cycle time, least | 12 ns | 8 ns |
| High phase, least | 6 ns | 4 ns |
| Low phase, least | 6 ns | 4 ns |
| Setup of every input, RST_N included | 2.0 ns | 2.0 ns |
| Hold of every input after the rising edge | 0.1 ns | 0.1 ns |
| RST_N recovery, RST_N rising to the rising edge of CLK | 2.0 ns | 2.0 ns |
| Access, CLK at the pin to the last Q at 50%, ss | 6.10 ns at 0.9 V | 2.96 ns at 1.08 V |

Fast timing must not be used below 1.08 V. Its sense-enable tap was set from the read-yield slice at
ss, 1.08 V, and no bench runs it at a lower supply. At 1.08 V the read-yield slice meets its 60 mV
margin target with either timing at ss and with fast timing at sf and fs (``make yield-1v08``, the
crossings notes).

Notes on the figures:

- The cycle times are those of every whole-macro bench of the sign-off, each of which clocks the macro
  at them with 50% duty. The design review (DR-12) found reads that still completed with a high phase
  of 3.0 ns with slow timing and 1.3 ns with fast timing at ss, -40 C, but only because the latch
  resets slowly, so the datasheet does not rely on a shorter phase.
- The setup and hold are those that func and access apply to every input at every corner (the design
  review, DR-13). At ss, 0.9 V, -40 C the data latches use nearly all of the 0.1 ns hold, so no
  clock skew can be taken from it there. A data pin falling a few tens of picoseconds inside the hold
  has been seen to flip a data latch, so that the write stores the data that follows the edge (run
  build/runs/hold_ss09_probe). Reads at ss, 0.9 V, -40 C with slow timing failed with a setup of 1.0
  and 1.25 ns and passed with 1.5 ns (the design failure notes, "Setup at ss, 0.9 V longer than the
  capture bench gave").
- The recovery was measured on the recovery bench, whose RST_N rises a set time before the edge of
  a write and, after a second reset, before the edge of a read. Each run checks Q, all 256 stored nodes
  and the word-line and SAE pulses of every cycle. The table below gives the time from RST_N at its
  pin to CLK at its pin. The datasheet takes the setup of the other inputs, which is more than three
  times the least recovery that worked.

| Condition | Failed | Passed | Runs |
|---|---|---|---|
| ss, 0.9 V, -40 C, slow timing | 0.48 ns (the write was lost, the read was right), and 0.38 ns and less (both lost) | 0.58, 0.68, 1.29 and 1.88 ns | build/runs/recovery_slow_1 to recovery_slow_3 |
| ss, 1.08 V, -40 C, fast timing | 0.23 ns (both accesses ignored) | 0.38 and 0.53 ns | build/runs/recovery_fast_1 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 0.9 to 1.32 V |
| Temperature | -40 to 105 C |
| Slow timing | 0.9 to 1.32 V |
| Fast timing | 1.08 to 1.32 V |
| Input edges at the source | 0.1 ns, through kit buffers on VDD |

The sign-off corners are tt (1.2 V, 25 C), ss (0.9 V, -40 C, worst-case resistors and capacitors),
ff (1.32 V, 105 C, best-case resistors and capacitors), sf (0.9 V, -40 C) and fs (0.9 V, 105 C). A
row stated at other conditions names them.

## Results

The figures come from the sign-off run of commit 9789ce8 on 2026-12-26. The limits are the
specification's, except the sense amplifier's offset, whose 12 mV budget is the design's own.

| Row | Limit | Figure | Source | Worst conditions |
|---|---|---|---|---|
| Function at tt, fast timing | 0 failed bits | 0 bits | extracted column | tt, 1.2 V, 25 C, 8 ns cycle |
| Function at every corner, slow timing | 0 failed bits | 0 bits at tt, ss, ff, sf and fs | extracted column | 12 ns cycle |
| Read access, fast timing | at most 4 ns | 2.96 ns | extracted column | ss, 1.08 V, 105 C (2.92 ns at -40 C) |
| Read access, slow timing | at most 10 ns | 6.10 ns | extracted column | ss, 0.9 V, -40 C (5.20 ns at 105 C) |
| Read SNM, mean - 3 sigma of 200 samples | at least 50 mV | 91.7 mV | schematic | ff, 0.9 V, 105 C |
| Write trip margin, mean - 3 sigma of 200 samples | at least 100 mV | 194.2 mV | schematic | sf, 0.9 V, -40 C |
| Read yield, split at SAE less offset, mean - 3 sigma of 200 samples | at least 20 mV | 265.9 mV | schematic | ss, 0.9 V, -40 C, slow timing (303.7 mV at 105 C) |
| Standby leakage | at most 30 nA a bit | 17.1 nA | extracted column | ff, 1.32 V, 105 C |
| Read energy, every Q and every address bit changing | at most 2 pJ | 1.90 pJ slow timing, 1.88 pJ fast timing | extracted column | tt, 1.2 V, 25 C |
| Read SNM at 0.8 V (stretch) | at least 50 mV | 85.7 mV | schematic | ff, 0.8 V, 105 C |
| Sense-amplifier offset, sigma of 200 samples | at most 12 mV | 14.8 mV, open | schematic, rf_sa alone | ss, 1.08 V, -40 C (17.1 mV at tt, 1.2 V, 25 C) |
| Word line to D1 or D0 of the column | at most 0.9 ns | 1.41 ns, open | extracted column alone | ss, 1.08 V, 105 C |
| Model access against transistors | at most 15% | 2.64% | model against the read path on transistors | fs, 0.9 V, 105 C, slow timing |
| Logic bench failures | 0 | 0 | model and rf_ctrl in Icarus | tt parameters |
| Setup slack of the routed logic | at least 0 ns | 0.000 ns | routed rf_ctrl | slow and fast Liberty corners, 5% derate |
| Hold slack of the routed logic | at least 0 ns | 0.149 ns | routed rf_ctrl | fast Liberty corner, 5% derate |
| Route violations of the logic | 0 | 0 | routed rf_ctrl | |

The offset and the column's row are open. The model and the flow are described in the README.

## Plots

The access and energy sweeps, the leakage against temperature and the cell-margin histograms were
run on the design of commit 58758d4 (with the model's and the flip run's on commit d2d2572), before
the sense amplifier was sized for its offset and the early tap moved. They have not been run again.
The amplifier moved access at ss by 0.29 ns at 1.08 V and 0.45 ns at 0.9 V, read energy at tt,
1.2 V by 0.05 pJ and leakage at ff, 1.32 V, 105 C by -0.2 nA a bit (sign-off runs of commits
58758d4 and 25e91a2), so the sweeps read low by about that much. The energy sweeps read words 0
and 1, so only A0 changes between their reads. On the design of commit 25e91a2 a read that changed
every address bit took 2.06 pJ at tt, 1.2 V (run e17_fault) where one that changed A0 took 1.95 pJ
(its sign-off run), and the address latches in rf_dec brought the first to 1.90 pJ (sign-off run of
commit 9789ce8). The
cells did not change, and the cell margins and the butterfly stand.

### Access and read energy against supply

![access and energy](access_energy.png)

Access runs from the rising edge of CLK at the pin to the last Q at 50%, over reads that toggle every
Q both with the flip bit changing and with it fixed. Read energy is the charge drawn from VDD over one
read cycle in which every Q toggles and A0 changes, times VDD. Both come from the access and energy
benches on the extracted column, each corner at its own temperature (ss at -40 C, tt at 25 C, ff at
105 C), and a figure is printed only when every Q bit and every word-line and SAE pulse of the run was
right.

Access (ns):

| Corner, timing | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| ss, slow | 5.70 | 2.79 | 2.03 | 1.59 |
| tt, slow | 3.65 | 2.17 | 1.68 | 1.38 |
| ff, slow | 2.52 | 1.72 | 1.42 | 1.22 |
| ss, fast | | 2.65 | 1.93 | 1.52 |
| tt, fast | | 2.06 | 1.60 | 1.32 |
| ff, fast | | 1.64 | 1.36 | 1.16 |

Read energy (pJ):

| Corner, timing | 0.9 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|
| ss, slow | 1.03 | 1.48 | 1.85 | 2.23 |
| tt, slow | 1.05 | 1.52 | 1.90 | 2.32 |
| ff, slow | 1.12 | 1.64 | 2.04 | 2.51 |
| ss, fast | | 1.47 | 1.84 | 2.22 |
| tt, fast | | 1.51 | 1.89 | 2.31 |
| ff, fast | | 1.60 | 2.02 | 2.47 |

The specification's energy limit of 2 pJ applies at tt, 1.2 V. Above that supply, and at ff from
1.2 V, a read takes more. The two timings differ by under 3% at every point (2.5% at ff, 1.08 V).

The points come from these runs under build/runs: sweep_slow (ss, slow timing, 0.9 to 1.2 V),
access_slow_ss (1.32 V), access_slow_tt, access_slow_ff, access_fast_ss (1.2 and 1.32 V),
access_fast_tt, access_fast_ff, energy_slow_ss, energy_slow_tt (all but 1.2 V), energy_slow_ff,
energy_fast_ss (1.08 and 1.2 V), energy_fast_ss_1v32, energy_fast_tt (1.08 and 1.32 V) and
energy_fast_ff. Access at ss, 1.08 V with fast timing and energy
at tt, 1.2 V with both timings come from the sign-off run of commit 58758d4. Access at ss, 0.9 V with
slow timing was run in both and gave 5.7005 ns each time.

### Standby leakage against temperature

![leakage](leakage.png)

Supply current of the whole macro in standby (CLK low, CE low, inputs still) divided over the 256
bits, from the leak bench on the extracted column, at ff, 1.32 V and at tt, 1.2 V.

| Corner | -40 C | 0 C | 25 C | 55 C | 85 C | 105 C |
|---|---|---|---|---|---|---|
| ff, 1.32 V (nA a bit) | 0.40 | 0.75 | 1.39 | 3.49 | 9.36 | 17.8 |
| tt, 1.2 V (nA a bit) | 0.12 | 0.17 | 0.26 | 0.56 | 1.55 | 3.16 |

The limit of 30 nA a bit applies at ff, 1.32 V, 105 C, where the run gave the sign-off figure of
17.8 nA again. Runs build/runs/leak_ff and build/runs/leak_tt.

### Cell margins at the worst corners

![cell margins](cell_margins.png)

The histograms hold the 200 mismatch samples of the sign-off run of commit 58758d4 at the corner of
each row's worst figure: read SNM at ff, 0.9 V and write trip at sf, 0.9 V. The line marks the
figure that the sign-off recorded for the row at that corner. The smallest single samples were 89.7 mV of SNM and 195.9 mV of write trip.

### Read butterfly

![butterfly](butterfly.png)

The two transfer curves of the nominal cell under read bias (word line and both bit lines at VDD) at
ff, 0.9 V, 105 C, the corner of the least read SNM, on the schematic. The butterfly bench is the SNM
bench with both curves written out, and the square in each lobe is the largest that fits. The smaller
one is 120.4 mV for the nominal devices. Mismatch brings the mean less 3 sigma of 200 samples down
to 91.7 mV (above). Run build/runs/butterfly.

### Critical column

![rf_col](rf_col.png)

The critical column as drawn, from `make plot`: sixteen cells of 3.92 by 2.54 um, precharge at the
top, and the write driver, the sense amplifier with its common-centroid input quad and the restoring
XOR at the foot. The column is 23.36 by 71.75 um.

## The flipping's worth

![flip worth](flip_worth.png)

We ran the real-number model of the macro (model/rf16x16.sv at commit d2d2572, with the tt parameters
of the model bench) in Icarus over a synthetic trace (`make flip-worth`, 2.2 minutes), and counted for
every cell the share of time that it holds 1. The share with flipping takes the model's stored image
after each write. The share without flipping takes the word as written, as a plain array would hold
it. Each access is one clock cycle, and a word counts from its first write. The bench also checks that
every stored image is the flip coding of the written word and that every read returns the written
word, and the script checks its counts against its own count over the trace. The run
(build/runs/flip_worth) found no error in either. An earlier run on the model's first version (commit
7ae3466, with typed-in parameters) gave the same count for every cell.

The workload is synthetic. It is not a recording of a real program, and the figures hold for this
trace alone. It models a small 16-bit integer core that calls four leaf kernels at random:

- a dot product of small signed samples and weights into an accumulator;
- a copy that shifts each sample right;
- a search of an array for a key, with a boolean result;
- a rotate-and-xor checksum over bytes.

Each call takes its registers at random from registers 0 to 13 and saves half of them on the stack,
and now and then it runs under an outer call that saves the link register. Register 15 is the stack
pointer, which moves down from 0x7F00 by each frame, and register 14 is the link register, which takes
one of 24 return addresses. Values are small signed integers (exponential magnitudes of 12 to 200,
either sign), even pointers into a data area from 0x2000, loop counters that count down to zero,
booleans and 16-bit checksums. Each instruction reads its operands and then writes its result, so
38.5% of the accesses are writes, about 1.6 reads for each write. Boot code first writes every
register. The generator (scripts/gen_trace.py) has a fixed seed and wrote 1,000,250 accesses.

| Figure | Without flipping | With flipping |
|---|---|---|
| Worst cell, share of time at 1 | 0.0% (word 14, bit 0) | 86.7% (word 15, bit 1) |
| Cells held at 1 for under 1% or over 99% of the time | 19 | 0 |
| Cells within 40 to 60% | 85 of 256 | 219 of 256 |
| Mean share over the array | 39.7% | 44.3% |

Without flipping, the stack pointer's upper bits and bit 0 of the link register, whose return
addresses are even, hardly ever change. With flipping, the worst cell is bit 1 of the stack pointer. The pointer holds 0x7EFC, 0x7EFA or
0x7EF8 for almost the whole trace, and in the first two bit 1 differs from bit 2. Most cells sit at
35 to 47% rather than 50%, because bit 2 of the general registers is one for only 39 to 46% of the
time in this trace. A cell evens out only where bit 2 toggles, so a register whose values keep bit 2
fixed keeps its cells as they are written.

## Making the plots again

`make datasheet` draws every plot from the recorded runs and starts no simulation. The runs come from
these targets, each into a folder of its own under build/runs:

| Target | Runs |
|---|---|
| `make -k sweeps` | access and energy at ss, tt and ff for both timings (`sweep-BENCH-TIMING-CORNER` for one) |
| `make leak-temp` | leakage at ff, 1.32 V and tt, 1.2 V over temperature |
| `make butterfly` | the nominal butterfly at ff, 0.9 V |
| `make recovery-slow`, `make recovery-fast` | RST_N recovery at ss with `RECOVERY` and `RECOVERY_RUN` |
| `make flip-worth` | the trace, the model in Icarus and the counts |
