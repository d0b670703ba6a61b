# teak-tally

teak-tally is a 10-bit, 1 MS/s differential SAR ADC on SKY130 for a duty-cycled sensor hub. It samples on the top plates of two binary arrays of cap_mim_m3_1 units and switches them monotonically downward. Each side holds 520 units, switched in steps of 256, 128, 64, 32, 16, 8, 8, 4, 2, 1 and a dummy 1, so the six decisions before the second 8-unit step have 9 LSB of redundancy against the comparator's offset moving with common mode. A StrongARM comparator with no static bias and a buffer on each output makes twelve decisions a conversion. A wake gate holds the logic behind a supply header between bursts. In authenticate mode the same arrays compare single unit capacitors of the two sides against each other, with an 8-bit offset bank (C_OF) behind a 15-unit bridge on each input, and the comparator's noise dithers those decisions into per-pair counts that identify the die without a database.

## Block diagram

```
 vinp -[bootstrap_switch]-+- top_p ---+--------------+        +------- tally_fsm (sky130_fd_sc_hd, on vddl) -------+
                          |  cdac_core (520 + 520 units,|        | sample, cmp_clk, dn_p/dn_n[10:0], row/col[15:0],    |
 vinn -[bootstrap_switch]-+- top_n ---+ C_OF banks)  comparator->| cofdn_p/cofdn_n[7:0], tp_rst, br_rst, dout, valid   |
                                                       (StrongARM) +----------------------------------------------------+
  msb_side x 2 (decode, 16 row supplies, 256 unit drivers), bit_driver x 20,   isolation clamps (and2 on vdd)
  C_OF drivers x 16, reset_switch on top plates and C_OF bridge nodes          wake_gate: header vdd->vddl, vddl detector,
  vref decoupling 18 pF                                                        reset, clock gate, iso_n, ready
```

## Results

Each figure names the run that made it. Rows not yet met, and parts not yet built, are in `signoff/pending`, which CI prints. The whole-circuit benches simulate the schematic core with its estimated wire loads. The drawn core's extracted netlist was tried in them this session and taken out again, because the power row failed on it (see the extracted core in the whole circuit, below).

Unless a line says otherwise, the figures are from the CI run of 2026-12-23 (`bash .ci/run` on a clean clone of commit 2915fe1, with `signoff run` on both configurations), which ran every row at every corner it names and ended SIGNOFF OPEN on teak_tally and SIGNOFF PASS on cdac_core. Since then the logic has changed (gated decision banks, the authenticate sequence starting at wake) and the decks end one cycle after their last result. `signoff sim` runs at typical after those changes gave the same convert and wake codes, the same signature decisions and the same powerdown current (see Power and CI cost).

| Row | Limit | Figure | Corners |
|---|---|---|---|
| convert_typical, largest deviation from the fitted line | 2 LSB max | 0.46 LSB (codes 66 to 957 over eight levels) | typical |
| convert_corners | 2 LSB max | 0.46, 0.00, 0.89 LSB | typical, slow_cold, fast_hot |
| convert_gain | 10 % max | 6.11, 5.81, 6.42 % | typical, slow_cold, fast_hot |
| Cp/Cs against 520 units (printed by convert) | 6 % of the low-corner array | 4.42, 4.08, 4.90 % | typical, slow_cold, fast_hot |
| wake_delay | 1000 ns max | 419.0, 419.2, 418.9 ns | typical, slow_cold, fast_hot |
| wake_error | 2 LSB max | 0, 0, 1 LSB | typical, slow_cold, fast_hot |
| power at 1 MS/s, four conversions, synthesized logic on transistors | 50 uW max | 36.4 uW (logic 15.2, rest of vdd 17.6, vref 3.5), 27 % margin, from `signoff sim` of commit dac4959 (47.9 uW in the CI run, see Power) | typical |
| powerdown_current | 2 uA max | 0.30 uA (0.29916 uA again from `signoff sim` of commit dac4959) | fast_hot |
| signature_order | 0 max | 0, 0, 0 | typical, three seeds |
| signature_flips, pairs that flip in both windows | 4 min | 4, 4, 4 (null codes 29 N, 35 P, 19 P) | typical, three seeds |
| top-plate difference in the signature bench (printed) | none | C_OF step 151.6 to 151.9 uV, spread over the four pairs 26 to 42 uV | typical, three seeds |
| signature_prediction, departure from the drawn capacitances' prediction (project row) | 0.1 C_OF step max | 0.015, 0.015, 0.016 step (2.2, 2.4, 2.5 uV) | typical, three seeds |
| dac_dnl on the extracted core (cdac_core configuration, CI run of commit 364ba7b, SIGNOFF PASS) | 0.8 LSB max | 0.03, 0.17, 0.04 LSB, DRC zero, LVS matched | typical, slow_cold, fast_hot |
| cof_step, C_OF step over comparator noise | 1 max | 0.55, 0.73, 0.44 (step 154.5 uV, noise 282, 212, 354 uV) | typical, slow_cold, fast_hot |
| cof_range, mean +- 3 sigma over the 253-step half range | -1 to 1 | -0.41 to 0.52, -0.47 to 0.63, -0.45 to 0.52 | 20 seeds at each corner |
| bootstrap_stress, largest terminal voltage (project row) | 1.95 V max | 1.89, 1.97, 2.02 V, not met | typical, slow_cold, fast_hot |
| logic_bench, logic_reset | 0 max | 0 failures over 11,109 results, 0 unknown outputs (`make rtl-bench`, `make rtl-reset` on the merged logic, 2026-12-23) | none (Icarus) |
| planted circuit fault (one comparator input device at W=3.5, its partner at 4) | caught | cof_range -2.5 at typical in a `signoff sim` of the patched copy (2026-12-23) | every corner of cof_range |
| planted layout fault (missing via on msb_p_0's wire) | caught | caught by LVS (same run as dac_dnl) | none (layout) |

The comparator's offset against common mode (`make offset-cm`, 20 seeds a corner, run of 2026-12-23, recorded in `doc/comparator_offset.md`) moves by at most 2.46, 3.40 and 1.66 LSB between any of decisions 1 to 6 and decision 12 at typical, slow_cold and fast_hot, against the 9 LSB of redundancy, which is at least twice that change at every corner. The model rows (SNDR, DNL, missing codes, separation, model match) and the flow rows are not built yet.

### The extracted core in the whole circuit

We ran the whole circuit on the drawn core's extracted netlist in a CI run of commit 364ba7b (`bash .ci/run` on a clean clone, 2026-12-23), stopped once its power bench had failed and before the last signature run had ended, and in `signoff sim` runs of the same benches. The power row failed, so `signoff/teak_tally.toml` names no layout for cdac_core again (commit c0ab110).

| Row | Limit | Extracted core | Run |
|---|---|---|---|
| convert_corners | 2 LSB max | 0.31, 0.39, 0.42 LSB | CI run of 364ba7b |
| convert_gain | 10 % max | 8.70, 8.01, 9.63 % | CI run of 364ba7b |
| Cp/Cs printed by convert | 6 % of the low-corner array (plan) | 6.92, 6.27, 7.68 % | CI run of 364ba7b |
| wake_delay, wake_error | 1000 ns, 2 LSB max | 419.0, 419.2, 418.9 ns, 0 LSB | CI run of 364ba7b |
| power | 50 uW max | 53.0 uW (logic 15.4, rest of vdd 16.9, vref 20.7), failed | CI run of 364ba7b |
| powerdown_current | 2 uA max | 0.30 uA | CI run of 364ba7b |
| signature_order, signature_flips | 0 max, 4 min | 0, 0, 0 and 4, 4, 4 (null codes 0, 19 P, 87 N) | `signoff sim` of 855c92b |
| signature_prediction | 0.1 C_OF step max | 0.057, 0.058, 0.060 step | `signoff sim` of 855c92b |
| cof_step | 1 max | 0.49, 0.66, 0.38 | `signoff sim` of 855c92b |
| cof_range | -1 to 1 | -0.47 to 0.59, -0.52 to 0.70, -0.52 to 0.60 | `signoff sim` of 855c92b, 20 seeds |

In those runs the core's netlist had the couplings between two bottom-plate lines lumped to ground (`make extract`, `scripts/lump_couplings.py`), because Magic's full netlist doubled the cost of a convert run. Every such line is held by its driver through a conversion, and each net keeps its total capacitance. Couplings that touch a top plate or a bridge node stay as extracted (1,769 of Magic's 10,897 capacitors). Convert at typical on the full and the lumped netlist of the same layout (commit 82a90bb), each a `signoff sim` of 2026-12-23 with other simulations beside it:

| Netlist of the core | Capacitors | Codes of the eight levels | Fit error | convert_gain | Run time |
|---|---|---|---|---|---|
| Magic's extraction | 10,897 | 55, 185, 316, 446, 576, 707, 838, 968 | 0.61 LSB | 8.69 % | 29 minutes wall, seven runs beside it |
| couplings between driven lines lumped | 2,318 | 55, 185, 316, 446, 577, 707, 838, 968 | 0.31 LSB | 8.70 % | 17.7 CPU-minutes, three runs beside it |

The 175.8 mV level lands one code apart, so it sits within a fraction of an LSB of a code edge. Every other code and the gain agree. The cause of the difference at that level was not looked into.

The power failure is in vref, 20.7 uW against 3.5 uW on the schematic core. The extracted bottom-plate lines carry 18.6 fF each on the MSB lines and 1.25 pF on the 128-unit line, against estimates of 1 to 18 fF. The lumping adds to that, because lines that switch together (the 256 MSB lines of a side) draw no charge through their couplings but do through the lumped capacitors. Power on Magic's full netlist was not run. About 1.5 fF a unit of well-matched wiring sits in parallel with every 2.65 fF unit, so the spread of the four pairs before a decision fell from 26 to 42 uV to 8.5 to 28 uV and the four pairs of a seed flip at the same code.

### Power

The CI run read 47.9 uW, with 27.8 uW in the logic. The logic change of commit dac4959 (see Logic) brought the power bench to 36.4 uW (`signoff sim signoff/teak_tally.toml power --corner typical`, 32 CPU-minutes), which leaves 8.6 uW under the 45 uW aimed at for the drawn core's wire loads. With the same RTL, convert gives the same eight codes as before (66, 193, 320, 448, 575, 703, 830 and 957, fit error 0.46 LSB at typical), and powerdown gives the same 0.29916 uA at fast_hot.

| Part | CI run (uW) | Commit dac4959 (uW) |
|---|---|---|
| Logic, through the header | 27.8 | 15.2 |
| Rest of vdd | 17.0 | 17.6 |
| vref | 3.2 | 3.5 |
| Total | 47.9 | 36.4 |

The rest of vdd and vref read 0.6 and 0.3 uW more than before. The two added clock gates load the wake gate's clock driver with about 0.3 uW more (logic-only runs, see Logic). We have not separated the rest, and the short pulses on bottom-plate lines described under Logic are a likely part of it.

We split the rest of vdd with a copy of the power deck in which each block has its own metered vdd branch and the logic runs as RTL through d_cosim (scratch run of 2026-12-23, 10 CPU-minutes). Its vdd total is 15.5 uW, against 17.6 uW with the logic on transistors, because the RTL puts no load on the clock driver or on cmp_p.

| Block on vdd | Power (uW) |
|---|---|
| Comparator | 11.47 |
| MSB decode, both sides | 1.53 |
| Wake gate, clock path and detector | 1.32 |
| Isolation clamps | 0.73 |
| Bootstrap switches | 0.41 |
| Bit and C_OF drivers (vdd pin unused) | 0.00 |

The comparator takes three quarters of it, about 0.96 pJ a decision, mostly in its large long-channel latch, which is sized for offset. The MSB decode costs 1.5 pJ a conversion, as the failures note predicted, and is mostly the gates of the 256 unit drivers on the switched side. The wake gate's enable flip-flop sees every clock edge while awake, although it changes only once after wake, and costs about 0.7 uW by its Liberty clock energy (41 fJ a cycle and 1.8 fF of pin). Neither the comparator nor the wake gate was changed here.

### CI cost

The CI run took 2,542 s (42 minutes) on an otherwise idle 8-core machine and 194 CPU-minutes (11,579 s user and 66 s system for the whole of `.ci/run`). Its CPU record of the ngspice runs gives:

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| signature | 3 | 88.1 | 29.9 |
| convert | 3 | 36.7 | 13.2 |
| power | 1 | 31.8 | 31.8 |
| wake | 3 | 18.4 | 6.5 |
| cdac_steps (core configuration) | 3 | 6.9 | 2.4 |
| powerdown | 1 | 4.3 | 4.3 |
| cof_offset | 58 | 2.5 | 0.1 |
| cof_noise, bootstrap_stress, planted faults | 3 | under 0.1 | under 0.1 |
| all ngspice runs | 74 | 188.7 | |

The whole-circuit decks set device bypass (`bypass=1`). A whole signoff run with it against the previous CI run without it (commit f654c79, 301 CPU-minutes of ngspice runs) gave the same codes of convert and wake at every corner, the same null code and 96 decisions for the three signature seeds and the same powerdown current, with the top-plate levels within 0.5 uV and the power 0.2 uW higher (47.7 to 47.9 uW). `set xtrtol=7` and reltol 1e-3 would save more but move codes and decisions, so neither is used. The CI run was 14 CPU-minutes over the 180 aimed at, so a 2-core machine would need about 100 minutes for it.

#### Where the signature deck spends its time

We profiled the signature deck at the three CI seeds (`signoff sim signoff/teak_tally.toml signature --corner typical --samples 3`, commit 0e0e20e with `rusage all` added, 2026-12-23). Each run took about 83,000 time points, a quarter of them rejected, and 70 % of its analysis time in device load. Subcircuit and parameter expansion took 7 to 9 s in every run of these. Along the run of seed 1:

| Stretch | Time points accepted | Share |
|---|---|---|
| wake, up to the start of the first sampling phase | 1,144 | 2 % |
| conversion before the sequence | 6,310 | 10 % |
| sign vote, search and 32 counts (41 decisions) | 51,773 | 83 % |
| after the last count (0.6 us) | 2,974 | 5 % |

A decision takes four cycles and about 1,255 accepted points, nearly all of them within a few nanoseconds of its eight clock edges, 76 to 158 an edge. Edges at which no output of the logic changes still cost about 80, so the points go to the edges and not to idle stretches. Steps at the 2 ns maximum covered 9.1 of the 12.2 us with 4,539 points, so a longer maximum step could save at most about 5 % of the points.

#### Shorter runs

The logic now starts the authenticate sequence on the first edge after the reset synchronizer releases when mode is high at wake, with no conversion first, and the signature deck ends one cycle after the 32nd count (10.75 us in place of 12.2 us). The convert and wake decks end one cycle after their last code (8.4 and 4.35 us in place of 8.7 and 4.7 us). No tolerance, step or edge changed. Before and after, on one machine with other simulations running beside them (`signoff sim`, typical, 2026-12-23):

| Bench | Runs | CPU minutes before | CPU minutes after | Accepted points before | Accepted points after |
|---|---|---|---|---|---|
| signature, three CI seeds | 3 | 138.9 | 108.5 | 186,014 | 159,836 |
| convert | 1 | 16.6 | 15.3 | 25,405 | 24,499 |
| wake | 1 | 8.7 | 8.2 | 13,546 | 12,574 |

The three signature seeds found the same null codes (29 N, 35 P, 19 P) and all 96 decisions unchanged, the top-plate levels moved by at most 0.3 uV, and the prediction error went from 0.0146, 0.0154 and 0.0161 to 0.0143, 0.0151 and 0.0156 C_OF step. The convert and wake runs after the change repeat the runs before it point for point up to the new end, so their codes (66 to 957 over the eight levels, and 715 four times after wake), fit, gain, Cp/Cs and wake delay are the same.

These runs were slower than CI's because other simulations shared the machine, so we scale the CI figures by the time points. That gives about 75.7 CPU-minutes for signature, 35.4 for convert and 17.1 for wake, 15 fewer in all. The ngspice runs of teak_tally would take about 167 CPU-minutes against 182 before, still well over the 140 aimed at before the drawn core goes in, and the whole of `.ci/run` about 179. A whole CI run has not been made since, so the totals above are estimates. What is left of the signature deck is the cost of each clock edge at reltol 1e-4 and trtol 1. We see no way to cut it without a change of tolerance or of the bench's clock edge, and neither has been tried.

## Commands

```
make convert            # eight DC levels through the whole circuit (CORNER=tt|ss|ff, TEMP=...)
make check              # the tests
```

Both set themselves up, the Python packages included (`make setup`). `make wake CORNER=ss TEMP=-40`, `make signature SEED=7`, `make power`, `make powerdown` and `make cof` run the other benches. `make signature` runs two mismatch draws starting from the seed given, because `signoff sim` takes either no samples or two and more. `make offset-cm` runs the comparator's offset against common mode over 20 seeds at each corner and rewrites `doc/comparator_offset.md`. `make model` and `make datasheet` are not built yet and say so.

The benches are judged by `signoff`, which the project needs installed. `signoff run signoff/teak_tally.toml` runs every row of the specification at every corner, and only a last line of SIGNOFF PASS means signed off. CI (`.ci/run`) builds everything, runs `make check`, runs `signoff run` on every configuration in `signoff/`, prints the CPU minutes of every ngspice run (sampled from /proc by `tally/cost.py`) and prints `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0 to vref each, common mode vref/2 | differential input. In authenticate mode both must be equal and constant for the whole readout, because a moving input leaks through the open sampling switches onto the top plates. |
| vref | in | 1.5 V | reference for every bottom plate, decoupled inside by 18 pF |
| vdd, vss | supply | 1.7 to 1.95 V | analog and logic supply |
| clk | in | 16 MHz | conversion clock, 16 cycles a conversion |
| pd | in | vdd | power-down, high asleep |
| mode | in | vdd | 0 convert, 1 authenticate, taken at the start of a conversion or sequence |
| reps[1:0] | in | vdd | repeats of each authenticate decision: 1, 1024, 4096, 16384 |
| dout[14:0] | out | vdd | code in bits 9..0, or a count |
| valid | out | vdd | one-cycle strobe for each result |
| ready | out | vdd | high once awake |

The actual full scale is 2 vref (512/520) Cs/(Cs+Cp), and the benches place their levels against it.

## Logic

`rtl/tally_fsm.sv` is one SystemVerilog module mapped by Yosys to sky130_fd_sc_hd (871 cells, 143 flip-flops, 9 clock gates). It runs on vddl behind the wake gate's header and takes its asynchronous reset from the wake gate, synchronizing the release with two flip-flops. In reset, sample is high and every other output is low, so the first conversion starts by sampling. When mode is high at the release, a third flip-flop beside the synchronizer starts the authenticate sequence on the next edge instead, with no conversion first. mode and reps are read only at the start of a conversion or sequence.

| Port | Direction | Function |
|---|---|---|
| clk | in | 16 MHz clock, gated by the wake gate |
| rst_n | in | asynchronous reset, active low |
| mode, reps[1:0] | in | as at the top level |
| cmp_p, cmp_n | in | comparator outputs (cmp_p is the decision) |
| sample | out | bootstrap switches track while high |
| cmp_clk | out | comparator evaluates while high, the low half of clk |
| dn_p[10:0], dn_n[10:0] | out | bottom plates pulled to 0 V while high (10 the MSB array, 9..5 the steps of 128..8 units, 4 the second 8, 3..1 the steps of 4..1, 0 the dummy) |
| row[15:0], col[15:0] | out | one-hot unit select, authenticate mode only |
| cofdn_p[7:0], cofdn_n[7:0] | out | C_OF bank bottom plates, same sense |
| tp_rst, br_rst | out | top-plate and bridge-node resets |
| dout[14:0], valid | out | result and its one-cycle strobe |

A conversion takes 16 cycles.

| Cycle | sample | cmp_clk | Bottom plates |
|---|---|---|---|
| 0 to 2 | 1 | off | all at vref, bridge nodes grounded |
| 3 | 0 | fires (d1) | all at vref |
| 4 to 14 | 0 | fires (d2 to d12) | step j = cycle - 3 (j = 1 to 11) pulled down on the side that was higher |
| 15 | 0 | off | all back to vref; dout holds the code and valid is high |

The code is 512 + sum of s_j k_j + (s_12 - 1)/2 with s = 2d - 1 and k = 256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1 (the last the dummy), clipped to 0..1023. At most 17 flip-flops see a clock edge in convert mode, and 9.1 on average. Only the cycle counter and sample run on the free clock. The eleven decisions sit in three banks behind their own clock gates, and each bank is clocked only in cycle 0, which clears it, and in the cycles that write it. The authenticate registers, the output register, valid and the reset synchronizer have clock gates of their own as well.

In authenticate mode a decision takes four cycles: both top plates and bridge nodes are reset with every bottom plate low, the resets open, unit i rises on both sides with the C_OF codes, and the comparator fires. A sign vote at zero codes picks the input that opposes the offset, and an 8-bit search on that input's bank finds the null code, the largest code at which pair 0 has not flipped. One result then gives the null code in dout[7:0] and the side in dout[8] (1 when P was higher and the search ran on the N bank). For pairs 0 to 255 in order, window A steps the opposing bank through null-1 to null+2 with the other bank at 0, and window B holds the opposing bank at null+2 and steps the other bank through 0 to 3, codes clamped to 0..255. Each code gives a 15-bit count of ones over R decisions. A result's valid is high in the first cycle of the next decision. At R = 1 a whole sequence takes 8,228 cycles (514 us). The readout is still pair-major. Sweeps over all pairs with partial counts arrive with the authentication model.

In convert mode only the 16 column lines and the MSB line of the switched side toggle in the MSB decode. The row lines are decoded against each other, so the row supplies stay at vref through a conversion.

### Power of the logic

We priced the logic alone on transistors at typical, with each register group, each clock gate and the combinational cells on a 1.8 V source of its own, over three conversions of the power bench's levels with the comparator's decisions replayed from the RTL (logic-only runs of 2026-12-23, 17 and 13 CPU-minutes). The clock inverter that drives the logic's clock pins is on a separate source, as the wake gate's is on vdd in the converter.

| Group | Cells before, after | Before (uW) | After (uW) |
|---|---|---|---|
| Combinational cells | 658, 722 | 15.56 | 7.03 |
| Cycle counter | 4, 4 | 3.02 | 2.66 |
| sample and the decisions | 12, 12 | 3.39 | 1.74 |
| Row, column and C_OF registers | 48, 48 | 2.57 | 0.35 |
| Other authenticate registers | 59, 59 | 0.29 | 0.00 |
| Output register, mode_next, valid | 17, 17 | 0.38 | 0.42 |
| Clock gates | 7, 9 | 2.84 | 2.86 |
| Whole logic, from vddl | 807, 873 | 28.05 | 15.06 |
| Clock driver, from vdd | | 1.23 | 1.56 |

The registers that hold still through a conversion were already clock-gated, so their clocks were not where the power went. Most of it was data toggling in logic that nothing clocked. The phase bits of the cycle counter and the comparator output reached the authenticate next-state logic in every cycle, so the D inputs of the row, column and C_OF registers moved while their clock was off, and each decision and each comparator firing rippled through the code adder and its clipping. We changed four things.

- The authenticate next-state logic sees the phase and cmp_p only while auth_on is high.
- The code adder sees the decisions and the twelfth comparator output only in cycle 14, where dout loads.
- The decisions sit in three banks with a clock gate each, and they have no reset, because cycle 0 of every conversion clears them.
- sample runs on the free clock, because a clock gate of its own would cost more than the one flip-flop.

What is left is mostly the cycle counter, the combinational cells that follow it, and the clock gates. Each clock gate costs about 0.2 uW from vddl while it runs on the free clock with its enable low, and 4 fF more on the clock driver, so a gate pays only where it stops more than about one flip-flop.

The bottom-plate lines are decoded from the binary cycle counter and are not glitch-free in the synthesized netlist. In the logic-only runs (first two conversions, lines loaded with 2 fF) some lines pulse for 0.27 to 0.64 ns where two to four counter bits change at once. Before the change these were dn_p[1], dn_p[5] and dn_n[8]. After it they are dn_p[10], dn_p[9], dn_n[10], dn_n[8] and dn_n[7], at the step from cycle 7 to cycle 8, so the MSB lines now carry them. The convert and signature benches run the RTL and cannot show them, and they stand in `signoff/pending`.

## Layout

`layout/cdac_core.tcl` draws cdac_core in Magic (`make layout`, part of `make build`) and writes `build/layout/cdac_core.gds`. The unit is the kit generator's cap_mim_m3_1 at w = l = 1 um, with the generator's 2 um floor lowered to the 1 um of capm.1, and the script stops if Magic's DRC finds anything in it before it is arrayed. `signoff/cdac_core.toml` checks the core on its own (DRC, LVS, extraction and the cdac_steps bench), and `signoff/teak_tally.toml` gives the core its layout, so every whole-circuit bench simulates its extracted netlist.

![cdac_core](doc/cdac_core.png)

| Item | Value |
|---|---|
| Array | 50 columns by 32 rows of units, and a ring of 168 dummy units |
| Columns, left to right | 8 of the P offset bank, 34 of the main arrays (pairs P N and N P in turn), 8 of the N offset bank |
| Unit pitch | 3.0 um across the columns, 8.75 um along them |
| Size | 202.7 by 311.1 um (63,066 um2) |

### Placement

Each pair of main columns holds unit i of P and unit i of N side by side in every row, P on the left in even pairs and on the right in odd ones, so the columns run P N N P P N and so on. The right-hand unit of each pair is mirrored, and so are the P bank's units, so each half of the core is the other half reflected. The main array is placed common-centroid: each step's units fill point-symmetric pairs of sites, dealt out from the centre so that every step spreads evenly to the edge. The 1-unit step and the dummy step take the two central sites. The 15 bridge units of a side sit in the outermost pair columns, next to the banks, so that their tracks to the edges are short. The 9 sites a side left over sit in the innermost column, shorted to the top plate, where no other unit's wire runs under them. The offset banks are placed the same way, the terminating unit opposite the 1-unit bit, and the N bank is the P bank reflected. The dummy units of the ring have both plates on vss.

### Top plates

Each column's top plates are joined by a minimum-width metal4 strap over its own units, on the outer side of its pair. Neighbouring straps of the same net are joined in the row gap beyond the last row, where no track runs, and leave through the column gap between them to a metal4 bus beyond the ring: top_p and br_n along the top, top_n and br_p along the bottom. The ring's metal3 is open under each exit, and a metal2 line under each ring row ties its pieces to vss.

Magic couples parallel metal4 edges up to 8 um apart, so without anything between them the P and N straps of a pair, 3.5 um apart, coupled by 93 fF. Each unit's bottom-plate contact is therefore drawn up its whole row as a metal4 bar between the two straps. A strap then faces its own units' bars, which is about 1.5 fF a unit in parallel with the unit and the same for every unit, and the two top plates see each other through 6.2 fF.

### Bottom plates and bridge nodes

The bottom plates are extended in metal3 along the row to 8.45 um, and each row half carries one metal2 track for every net in it under those plates, 24 at most, to the nearer edge. The tracks cross only the column gaps, where no strap runs, and the straps cross only the row gaps, where no track runs. MSB tracks end at the edge with their labels. The other nets reach vertical metal1 buses beyond the ring, and the buses of nets that reach both edges are joined on metal2 below the array.

The bridge nodes (br_p, br_n) float during a conversion, so every switched wire beside them adds to the C_OF and LSB steps. Each bridge track has a grounded metal2 guard track on each side, one guard between the two bridge tracks. The bridge buses and their joins keep 2.1 um from their neighbours, because the nodes' capacitance to ground divides the C_OF step.

### Extracted parasitics

The capacitance of each plate net to the other nets, from `signoff extract signoff/cdac_core.toml` of commit 82a90bb (the first drawn core in brackets):

| Other net | top_p | br_p |
|---|---|---|
| own bottom plates, in parallel with their units | 769 fF (548) | 285 fF (302) |
| vss | 9.4 fF (519) | 135 fF (181) |
| substrate | 38.5 fF (24.9) | 61.2 fF (54.8) |
| its own bridge node or top plate | 34.4 fF (22.8) | 34.4 fF (22.8) |
| other top plate | 6.2 fF (0.5) | 0.5 fF (1.3) |
| other bridge node | 0.03 fF (0.6) | 14.2 fF (72.8) |
| other side's bottom plates | 3.6 fF (6.7) | 25.2 fF (27.7) |
| own C_OF bottom plates | 0 (2.8) | |

The N side's figures are within a few percent of these, except br_n's 65.4 fF to the substrate. About 22 fF of the 34.4 fF between a top plate and its bridge node is the bridge units' own share of the 1.5 fF a unit, and about 12 fF is the first main strap beside the last bank strap, which is widened to its plate's edge so that no C_OF line sees a top plate. Between the two units of a pair, the wiring in parallel differs by 15 aF rms (111 aF before), 0.4 % of the 4.1 fF that a unit now presents, a systematic difference that every die shares.

### cdac_steps

The cdac_steps bench drives the extracted core through inverters from vref, which comes through 50 ohm onto the converter's 18 pF of kit decoupling. It switches each step as a conversion does, the 256 MSB lines of a side together and every other step and C_OF bit alone (38 slots), with both top plates loaded by the comparator's input devices, and takes each step as the difference between the plates. The deck is written by `scripts/gen_cdac_steps.py`.

| Figure (`cdac_steps`, `signoff run signoff/cdac_core.toml` on commit 82a90bb, SIGNOFF PASS) | typical | slow_cold | fast_hot |
|---|---|---|---|
| dac_dnl, largest DNL at the steps (limit 0.8 LSB) | 0.03 LSB | 0.17 LSB | 0.04 LSB |
| Cp/Cs from the summed differential steps | 7.88 % | 7.00 % | 8.88 % |
| C_OF step | 132.5 uV | 126.7 uV | 130.3 uV |

The first drawn core read 0.44, 0.40 and 0.52 LSB, Cp/Cs of 34.3, 28.6 and 41.3 % and a C_OF step of 93.4, 93.6 and 87.2 uV in the same bench. Its grounded metal4 shields between alternating P and N straps made 519 fF to vss on each top plate.

The same run took 3.5 minutes on 3 cores and 9.8 CPU-minutes, the planted layout fault included. This bench's Cp/Cs holds the comparator's input devices and the bridge in series with its node as well as the wiring. At typical the 168 fF it implies is about 72 fF of wiring, 70 fF of bridge and 26 fF of input devices. The wiring alone is 3.4 % of the 2.14 pF array, against the 2 % aimed at, so the extracted core still exceeds the plan's 6 % budget for Cp with the bridge included.

## Tools

ngspice 45, xschem, Yosys with read_slang, Icarus Verilog and `signoff` are used as installed on the machine. Python packages (numpy, scipy, matplotlib, pytest) come from PyPI. Every ngspice run sets `ngbehavior=hs`, without which the kit's binned transistor models make netlist expansion grow faster than the square of the device count. The runs keep ngspice's trtol of 1 with XSPICE devices, because `set xtrtol=7` moved codes and decisions (`doc/failures.md`, Benches). The whole-circuit decks set `bypass=1`, which left every code and decision unchanged (see CI cost).

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each (`cdac_core.sch` is written by `scripts/gen_cdac_core.py`) |
| `spice/` | the hand-written top level `teak_tally` with its MSB decode, and the logic's co-simulation wrapper |
| `rtl/` | `tally_fsm.sv` and its co-simulation pin packing |
| `benches/` | the signoff benches, the shared harness in `lib/`, block benches in `block/`, and `crossings.toml` for the block runs at the crossings |
| `tally/` | measurement code the benches call, and the CPU record of CI |
| `tests/` | pytest tests, the logic's Icarus benches, inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `layout/` | the Magic script that draws cdac_core |
| `doc/` | design review, failures, comparator offset record, crossings, layout picture |
