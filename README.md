# teak-tally

teak-tally is a 10-bit, 1 MS/s differential SAR ADC on SKY130 for a duty-cycled sensor hub. It samples on the top plates of two binary arrays of cap_mim_m3_1 units and switches them monotonically downward. Each side holds 520 units, switched in steps of 256, 128, 64, 32, 16, 8, 8, 4, 2, 1 and a dummy 1, so the six decisions before the second 8-unit step have 9 LSB of redundancy against the comparator's offset moving with common mode. A StrongARM comparator with no static bias and a buffer on each output makes twelve decisions a conversion. A wake gate holds the logic behind a supply header between bursts. In authenticate mode the same arrays compare single unit capacitors of the two sides against each other, with an 8-bit offset bank (C_OF) behind a 15-unit bridge on each input, and the comparator's noise dithers those decisions into per-pair counts that identify the die without a database.

## Block diagram

```
 vinp -[bootstrap_switch]-+- top_p ---+--------------+        +------- tally_fsm (sky130_fd_sc_hd, on vddl) -------+
                          |  cdac_core (520 + 520 units,|        | sample, cmp_clk, dn_p/dn_n[10:0], row/col[15:0],    |
 vinn -[bootstrap_switch]-+- top_n ---+ C_OF banks)  comparator->| cofdn_p/cofdn_n[7:0], tp_rst, br_rst, dout, valid   |
                                                       (StrongARM) +----------------------------------------------------+
  msb_side x 2 (decode, 16 row supplies, 256 unit drivers), bit_driver x 20,   isolation clamps (and2; or2b on C_OF)
  C_OF drivers x 16, reset_switch on top plates and C_OF bridge nodes          wake_gate: header vdd->vddl, vddl detector,
  vref decoupling 18 pF                                                        reset, clock gate, iso_n, ready
```

## Results

Each figure names the run that made it. Rows not yet met, and parts not yet built, are in `signoff/pending`, which CI prints. The logic's lines to the analog blocks all come from flip-flops, every whole-circuit bench simulates the drawn core's extracted netlist (Extracted core against Magic's full netlist), and every standard cell is simulated from the kit's extracted cell layout, with estimated wire loads on the logic's nets (Tools).

The table below is the CI run of 2026-12-24 on commit f8acd70 (`bash .ci/run` with an empty HOME and CI=true on a clean clone, with `signoff run` on both configurations), the first with the metal-2 floors under the capm holes in the drawn core (Layout): exit 0 in 6,702 s, SIGNOFF PASS on cdac_core, and SIGNOFF OPEN on teak_tally. The power and power_codes rows are from the CI run of 2026-12-25 on commit 3795813 (6,766 s), the first with every kit cell extracted and wire loads on the logic's nets; in that run power is unmet, bootstrap_stress read 2.03 V at fast_hot, and convert, wake, signature, powerdown (0.299 uA) and entry read as in the table within a few thousandths. Every row that fails is in `signoff/pending`.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| convert_typical, largest deviation from the fitted line | 2 LSB max | 0.07 LSB (codes 60, 189, 318, 447, 514, 705, 834, 963) | typical |
| convert_corners | 2 LSB max | 0.07, 0.43, 0.44 LSB | typical, slow_cold, fast_hot |
| convert_gain | 10 % max | 7.47, 6.93, 7.96 % | typical, slow_cold, fast_hot |
| Cp/Cs against 520 units (printed by convert) | 6 % of the low-corner array (plan) | 5.79, 5.34, 6.30 %, over the plan at fast_hot | typical, slow_cold, fast_hot |
| convert_plate_min, lowest top plate of the convert run (project row) | -0.2 V min | -0.005, -0.020, -0.031 V | typical, slow_cold, fast_hot |
| wake_delay | 1000 ns max | 419.0, 419.2, 418.9 ns | typical, slow_cold, fast_hot |
| wake_error, against the code the held level predicts from the run's own Cp/Cs | 2 LSB max | 0.20, 0.08, 0.19 LSB | typical, slow_cold, fast_hot |
| power at 1 MS/s, four conversions, synthesized logic on transistors | 50 uW max | 66.71 uW (logic 32.80, rest of vdd 20.59, vref 13.33), not met | typical |
| power_codes, the power bench's four codes against their fitted line (project row) | 2 LSB max | 0.27 LSB (codes 842, 374, 513, 99) | typical |
| powerdown_current, each supply's current added by magnitude | 2 uA max | 0.298 uA (vdd 0.285, vref 0.013) | fast_hot |
| entry_plates, lowest top plate or bridge node at the sequence entry (project row) | -0.2 V min | -0.062, -0.055, -0.060 V (worst of the two cases) | typical, slow_cold, fast_hot |
| entry_reset_stress, reset switches' largest terminal voltage at the entry (project row) | 1.95 V max | 1.64, 1.64, 1.62 V (worst of the two cases) | typical, slow_cold, fast_hot |
| signature_order | 0 max | 0, 0, 0 | typical, three seeds |
| signature_flips, pairs that flip in both windows | 4 min | 4, 4, 4 (null codes 22 N, 10 N, 42 P) | typical, three seeds |
| signature_prediction, departure from the drawn capacitances' prediction (project row) | 0.1 C_OF step max | 0.058, 0.061, 0.063 step (C_OF step 141.2 to 142.1 uV) | typical, three seeds |
| dac_dnl on the extracted core (cdac_core configuration) | 0.8 LSB max | 0.095, 0.079, 0.107 LSB, DRC zero, LVS matched | typical, slow_cold, fast_hot |
| cof_step, C_OF step over comparator noise | 1 max | 0.49, 0.66, 0.38 (step 137.0, 140.0, 133.4 uV, noise 282, 212, 354 uV) | typical, slow_cold, fast_hot |
| cof_range, mean +- 3 sigma over the 253-step half range | -1 to 1 | -0.47 to 0.59, -0.52 to 0.70, -0.52 to 0.60 | 20 seeds at each corner |
| sndr, worst of 20 seeds (model) | 56 dB min | 60.55, 60.96, 59.57 dB | typical, slow_cold, fast_hot |
| dnl, worst of 20 seeds (model) | 0.8 LSB max | 0.24, 0.27, 0.23 LSB | typical, slow_cold, fast_hot |
| missing_codes, worst of 20 seeds (model) | 0 max | 0, 0, 0 | typical, slow_cold, fast_hot |
| sfdr, worst of 20 seeds (model, stretch) | 68 dB min | 74.44, 80.15, 67.06 dB, missed at fast_hot (4 of 20 seeds under 68) | typical, slow_cold, fast_hot |
| model_match, largest code difference at eight levels | 1 LSB max | 0 LSB (all eight codes equal) | typical |
| bootstrap_stress, largest terminal voltage (project row) | 1.95 V max | 1.89, 1.86, 2.01 V, not met at fast_hot | typical, slow_cold, fast_hot |
| logic_bench, logic_reset | 0 max | 0 failures over 11,109 results and 20 sequence entries; 0 unknown and 0 wrong values over 305 reset checks | none (Icarus) |
| planted circuit fault (one comparator input device at W=3.5, its partner at 4) | caught | caught, cof_range reads down to -2.91 (fast_hot) | every corner of cof_range |
| planted layout fault (missing via on msb_p_0's wire) | caught | caught by LVS | none (layout) |

The stretch SFDR is missed at fast_hot, where 4 of 20 seeds read under 68 dB; the model's spectra have not been examined for the cause. The fast_hot SNDR has 3.6 dB of margin. The model's own decks took 33.8 CPU-minutes of ngspice for the 60 model_adc runs and 26.4 for model_match, 60.2 in all, 0.2 over the 60 the model may take (34.3 and 25.1, 59.4 in all, in the CI run of af501ee). model_match's share is its own run of the eight-level transistor deck, which took 5 % more CPU than in that run, as the convert runs did. A 1 ns step bound in the model's array and switch decks (they are held at their 0.1 ns print step) cut model_adc to 22.5 CPU-minutes in a scratch run (`signoff sim` of the 60 runs, 2026-12-25), but moved the printed SNDR, SFDR, DNL or INL of 5 of the 60 seeds by up to 0.12 dB and 0.004 LSB, so it was not kept (failures note, Benches; `signoff/pending`, ci_cost). `make convert-gates` gave the RTL run's eight codes exactly at slow_cold and fast_hot, outside CI and on the schematic core (Logic). The planted layout fault is checked in the cdac_core configuration of the same run.

The comparator's offset against common mode (`make offset-cm`, 20 seeds a corner, run of 2026-12-23, recorded in `doc/comparator_offset.md`) moves by at most 2.46, 3.40 and 1.66 LSB between any of decisions 1 to 6 and decision 12 at typical, slow_cold and fast_hot, against the 9 LSB of redundancy. The separation and flow rows are not built yet.

### Earlier runs

The CI run of af501ee (2026-12-24, 6,526 s), on the extracted core before the metal-2 floors: convert fit 0.45, 0.46 and 0.34 LSB, convert_gain 7.84, 7.23 and 8.46 % with Cp/Cs 6.18, 5.67 and 6.77 %, lowest top plate +0.001, -0.016 and -0.024 V, wake_error 0.57, 0.56 and 0.25 LSB, power 47.25 uW (logic 17.61, rest of vdd 17.09, vref 12.54), power_codes 0.32 LSB, dac_dnl 0.073, 0.078 and 0.079 LSB, sndr 60.60, 60.98 and 59.63 dB, dnl 0.22, 0.25 and 0.20 LSB, sfdr 67.09 dB at fast_hot, model_match 1 LSB, with the same rows met as here. The CI run of 5e7584c (2026-12-24, 4,559 s) had the whole-circuit benches on the schematic core with estimated wire loads: power 38.03 uW (vref 3.16), convert_gain 6.19, 5.81 and 6.69 %, Cp/Cs 4.42, 4.08 and 4.90 %, wake_error 0.85, 0.53 and 0.88 LSB, model_match 1 LSB, and the same rows met as here. The CI run of 8c3ae28 (2026-12-24, 6,972 s) put the extracted core of the core before the track reorder into every whole-circuit bench, with only the couplings between MSB lines of one side removed: power read 50.97 uW (vref 17.15) and model_match 2 LSB, both missed, and its signature seeds took about 60 CPU-minutes each.

### Open on the extracted core

- Power at typical is 66.71 uW against the row's 50 uW now that every kit cell is simulated from its extracted layout and the logic's nets carry wire loads (Power, `signoff/pending`). The comparator draws about 12 uW of it and vref 13.33 uW. About 13.3 uW of vref is drawn through the core's own wiring (12.5 before the metal-2 floors, which add bottom-plate capacitance to every main unit), of which the couplings between lines that move at different times are 2.8 pF (5.6 pF before the track reorder).
- Cp/Cs is over the plan's 6 % of the low-corner array at fast_hot (6.30 %; 5.79 % at typical, convert, Results), and each top plate still has 23.9 fF to the substrate, traced to the openings in metal3 beside the straps, the array edge, the exits across the ring and the bus beyond it (Layout, `signoff/pending`).
- The bootstrap switch still exceeds the stress limit at fast_hot, by edge overshoot of its own logic nodes and of its input smp (`signoff/pending`). vdd is itself 1.95 V there, and loads or slower inverters on the overshooting nodes only moved the overshoot to the next node (failures note).

### Extracted core against Magic's full netlist

The whole-circuit benches simulate `build/extracted/cdac_core_convert.spice`, which `scripts/lump_couplings.py` writes from Magic's netlist of the core. Couplings between MSB lines of one side are removed, because those lines fall and rise together in a conversion. A coupling between the two sides of one step, or to a C_OF line, is moved to ground on both of its nets, because in a conversion at most one of its two lines falls and rises again, which draws the same charge from vref as a capacitance to ground. Every other coupling is kept. `make power-full` runs the power bench and the convert deck on the full netlist. Both netlists were run at typical with `signoff sim` on 2026-12-24, with the core and the bootstrap switch of commit af501ee (before the metal-2 floors), one ngspice thread a run and other simulations beside them:

| Netlist of the core | Capacitors | Power (logic, rest of vdd, vref) | Power bench codes | Lowest top plate in convert | Run time, power and convert |
|---|---|---|---|---|---|
| Magic's full netlist | 11,440 | 47.29 uW (17.63, 17.09, 12.58) | 843, 373, 513, 98 | -0.25 mV | 45.4 and 26.8 min |
| reduced | 6,223 | 47.25 uW (17.61, 17.09, 12.54) | 842, 374, 513, 98 | +0.54 mV | 37.1 and 16.2 min |

Convert gave the same eight codes on both (58, 188, 317, 447, 514, 706, 835, 964), fit 0.446 LSB, gain 7.84 % and Cp/Cs 6.19 %. The power bench's codes differ by one at two levels. On the core before the track reorder the reduction also gave equal convert codes, but its lowest top plate read +15.5 mV where the full netlist read -30.0 mV, because there the two MSB lines of a pair site ran side by side and a falling line kicked its partner (failures note, Drawn core).

### Sampling switch at hold entry

`bootstrap_hold` holds each of five levels and prints the held error (`signoff sim`, 2026-12-24). At hold entry a 12.5 fF kick capacitor turns the capacitor-top PMOS off before the gate falls, the gate is discharged to the capacitor's bottom plate, and the bottom plate is grounded 1 to 3 ns after the switch has opened (failures note, Bootstrap switch).

| Corner | 0 V | 0.375 V | 0.75 V | 1.125 V | 1.5 V | Largest input dip |
|---|---|---|---|---|---|---|
| typical | -1.98 mV | -2.88 | -2.79 | -2.92 | -3.28 | 29 mV |
| slow_cold | -1.92 mV | -2.04 | -1.93 | -2.24 | -2.65 | 25 mV |
| fast_hot | -2.27 mV | -4.11 | -3.99 | -3.94 | -4.31 | 42 mV |

Before the change the same bench read -7.0 to -20.3 mV and an input dip of up to 330 mV. The rest of the error varies by 0.7 to 2.0 mV over the input range and is mostly the switch's own channel charge. The converter model takes the held error from its own deck at 16 levels with the extracted plate load.

### Power

The power bench averages four conversions at four levels (one of them 1.5 LSB from mid-scale) with the synthesized logic on transistors and prints the logic (through the header), the rest of vdd and vref apart, with the four codes. Every standard cell is simulated from its extracted layout, and every net of the logic carries an estimated wire load (Tools).

| Part | CI run of 3795813 (uW) |
|---|---|
| Logic, through the header | 32.80 |
| Rest of vdd | 20.59 |
| vref | 13.33 |
| Total | 66.71 |

The row is missed (`signoff/pending`, power). On the kit's plain cell netlists, with no wire loads and the logic before commit 3795813, the same bench read 47.96 uW (logic 17.63, rest of vdd 17.04, vref 13.29, CI run of f8acd70). The changes to the logic are in Logic (Power of the logic) and the failures note.

The rest of vdd was split, on the kit's plain cell netlists, with a copy of the power deck in which each block has its own metered vdd branch and the logic runs as RTL through d_cosim (scratch run of 2026-12-23, 10 CPU-minutes). Its vdd total is 15.5 uW, against 17.6 uW with the logic on transistors, because the RTL puts no load on the clock driver or on cmp_p.

| Block on vdd | Power (uW) |
|---|---|
| Comparator | 11.47 |
| MSB decode, both sides | 1.53 |
| Wake gate, clock path and detector | 1.32 |
| Isolation clamps | 0.73 |
| Bootstrap switches | 0.41 |
| Bit and C_OF drivers (vdd pin unused) | 0.00 |

The comparator takes three quarters of it, about 0.96 pJ a decision, mostly in its large long-channel latch, which is sized for offset. The comparator alone, clocked through two kit inverters with 5 fF on each output and 1 mV between its inputs, drew 6.88 pC from vdd over twelve decisions at typical (1.03 pJ a decision, scratch run of 2026-12-25). The MSB decode costs 1.5 pJ a conversion, as the failures note predicted, and is mostly the gates of the 256 unit drivers on the switched side. The wake gate's enable flip-flop sees every clock edge while awake, although it changes only once after wake, and costs about 0.7 uW by its Liberty clock energy (41 fJ a cycle and 1.8 fF of pin). Neither the comparator nor the wake gate has been changed since.

### CI cost

The CI run of 3795813 (every kit cell from its extracted layout and wire loads on the logic's nets, `bash .ci/run` with an empty HOME and CI=true on a clean clone, 2026-12-25) took 6,766 s on this 8-core machine with nothing else running, 6,380 s of it for teak_tally's rows. The power run, started a few minutes in, sets the critical path. Its CPU record of the ngspice runs (`tally/cost.py`) gives:

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| signature | 3 | 227.4 | 77.6 |
| convert | 3 | 87.5 | 31.2 |
| power | 1 | 84.6 | 84.6 |
| entry | 6 | 58.6 | 12.3 |
| wake | 3 | 46.3 | 16.4 |
| cof_offset, planted comparator fault included | 120 | 25.4 | 0.3 |
| cdac_steps (core configuration) | 3 | 15.2 | 5.2 |
| powerdown | 1 | 12.2 | 12.2 |
| cof_noise | 3 | 0.2 | 0.1 |
| bootstrap_stress | 1 | 0.0 | 0.0 |
| all ngspice runs counted | 144 | 557.5 | |

The model's own decks (model_adc and model_match) are not in this record. In this run the power deck (7.9 GB) ended about 88 minutes in, before powerdown (7.9 GB) started, so the two did not overlap.

The earlier record of the CI run of f8acd70 (6,702 s, kit cells plain) follows.

By their logs, model_match took 26.4 CPU-minutes of ngspice and the 60 model_adc runs 33.8, which the record leaves out, so the ngspice runs came to about 514 CPU-minutes, against about 493 in the CI run of af501ee (6,526 s, before the floors), about 347 in the CI run of 5e7584c on the schematic core and about 500 in the CI run of 8c3ae28 on the extracted core before the track reorder and the reduced netlist. Against the run of af501ee, signature, convert, power and cdac_steps took 4 to 11 % more CPU, entry and wake within 2 % and powerdown 6 % less; whether the floors' couplings are part of it has not been looked into. signoff starts benches in the order of the locked rows, so the signature seeds started about 19, 32 and 41 minutes into teak_tally's run (by their decks' times), and the last of them ended 104 minutes in. A 2-core machine would need about 257 minutes of ngspice alone for this run, over CI's 120 (`signoff/pending`, ci_cost). Memory available, sampled every 15 s during the run, fell to 0.97 GB of 23.5 GB while the power and powerdown runs (7.9 GB each) overlapped four whole-circuit runs. The run's 6,702 s leave about 8 minutes of CI's 120; it is the signature seeds, which start late, that set it.

The whole-circuit decks set device bypass (`bypass=1`). A whole signoff run with it against the previous CI run without it (commit f654c79, 301 CPU-minutes of ngspice runs) gave the same codes of convert and wake at every corner, the same null code and 96 decisions for the three signature seeds and the same powerdown current, with the top-plate levels within 0.5 uV and the power 0.2 uW higher (47.7 to 47.9 uW). `set xtrtol=7` and reltol 1e-3 would save more but move codes and decisions, so neither is used. The CI run was 14 CPU-minutes over the 180 aimed at, so a 2-core machine would need about 100 minutes for it.

#### One configuration after the other, and what bounds the job count

`.ci/run` runs the configurations one after the other, each with six jobs. For a while it started both together (cdac_core with two jobs beside teak_tally's six); the machine was shut down during two such CI runs before they ended, and twice more during other runs, with memory not recorded, so the cause is not shown (failures note, Benches). Running them in turn costs cdac_core's 246.7 s of the CI run of af501ee.

Six jobs is what memory allows, not cores. A parse-only run of the power deck (transient stopped at 1 ns, typical, 2026-12-24) held 7.9 GB, and one of 2,000 kit nfet instances alone 1.57 GB: the kit's transistor subcircuits give every instance its own binned model, about 0.8 MB each, so the 972 cells of the synthesized logic cost about 6 GB in the power and powerdown decks. With the kit's header as signoff writes it, subcircuit expansion took 8 s in the convert deck and 84 s in the power deck.

A clock edge of 1 ns in place of 200 ps at the bench's clock inverter did not cut the time points: the first 2.5 us of the convert deck at typical took 7,066 accepted and 2,123 rejected points against 7,000 and 2,036 (`ngspice` on the deck that `signoff sim` wrote, 2026-12-24), because the inverter restores the edge and the points go to the internal nodes.

#### Where the signature deck spends its time

The signature deck was profiled at the three CI seeds (`signoff sim signoff/teak_tally.toml signature --corner typical --samples 3`, commit 0e0e20e with `rusage all` added, 2026-12-23). Each run took about 83,000 time points, a quarter of them rejected, and 70 % of its analysis time in device load. Subcircuit and parameter expansion took 7 to 9 s in every run of these. Along the run of seed 1:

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

These runs were slower than CI's because other simulations shared the machine, so the CI figures are scaled by the time points. That gives about 75.7 CPU-minutes for signature, 35.4 for convert and 17.1 for wake, 15 fewer in all. The ngspice runs of teak_tally would take about 167 CPU-minutes against 182 before, still well over the 140 aimed at before the drawn core goes in, and the whole of `.ci/run` about 179. Those totals were estimates at the time; the CI runs since are in the table above. What is left of the signature deck is the cost of each clock edge at reltol 1e-4 and trtol 1. No way to cut it without a change of tolerance or of the bench's clock edge is known, and neither has been tried. The staged entry of 2026-12-24 adds 36 cycles to every sequence, so the signature deck now runs to 13.25 us, and its three seeds took 122.6 CPU-minutes at typical with up to eight other simulations beside them (`signoff sim` of 2026-12-24 on commit 5834322).

## Commands

```
make convert            # eight DC levels through the whole circuit (CORNER=tt|ss|ff, TEMP=...)
make check              # the tests
```

Both set themselves up, the Python packages included (`make setup`). `make wake CORNER=ss TEMP=-40`, `make signature SEED=7`, `make power`, `make powerdown` and `make cof` run the other benches, and `make power-full` runs the power bench and the convert deck at typical on Magic's full netlist of the core. `make signature` runs two mismatch draws starting from the seed given, because `signoff sim` takes either no samples or two and more. `make offset-cm` runs the comparator's offset against common mode over 20 seeds at each corner and rewrites `doc/comparator_offset.md`. `make logic-power` prints the Liberty estimate of the logic's power by register group (Logic). `make model CORNER=tt|ss|ff` runs the converter model over 20 seeds at one corner and prints SNDR, SFDR, DNL, INL and missing codes (`signoff sim ... model_adc --samples 20`). `CORNER` takes tt, ss, ff, typical, slow_cold or fast_hot, and any other name stops `make` with an error. `make datasheet` is not built yet and says so.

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

`rtl/tally_fsm.sv` is one SystemVerilog module mapped by Yosys to sky130_fd_sc_hd (988 cells, 162 flip-flops, 7 clock gates, by the synthesis log of `make build`). It runs on vddl behind the wake gate's header and takes its asynchronous reset from the wake gate, synchronizing the release with two flip-flops. In reset, sample is high and every other output is low, so the first conversion starts by sampling. When mode is high at the release, a third flip-flop beside the synchronizer starts the authenticate sequence on the next edge instead, with no conversion first. mode and reps are read only at the start of a conversion or sequence.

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
| cofdn_p[7:0], cofdn_n[7:0] | out | C_OF bank bottom plates, same sense (high outside authenticate codes) |
| tp_rst, br_rst | out | top-plate and bridge-node resets |
| dout[14:0], valid | out | result and its one-cycle strobe |

A conversion takes 16 cycles.

| Cycle | sample | cmp_clk | Bottom plates |
|---|---|---|---|
| 0 to 2 | 1 | off | all at vref, bridge nodes grounded |
| 3 | 0 | fires (d1) | all at vref |
| 4 to 14 | 0 | fires (d2 to d12) | step j = cycle - 3 (j = 1 to 11) pulled down on the side that was higher |
| 15 | 0 | off | all back to vref; dout holds the code and valid is high |

The code is 512 + sum of s_j k_j + (s_12 - 1)/2 with s = 2d - 1 and k = 256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1 (the last the dummy), clipped to 0..1023. The eleven decisions sit in three banks behind their own clock gates, and each bank is clocked only in the cycles that write it and on the edge that clears it. The output register, valid, and sample with br_rst have clock gates of their own. The authenticate registers share theirs with the reset synchronizer and dout's count bits, which move only at wake, in a sequence and in the first conversion after it. cmp_clk is one nor2 of clk and the inverted enable, because the enable moves only just after a rising edge, while clk holds the gate's output low.

In authenticate mode a decision takes four cycles: both top plates and bridge nodes are reset with every bottom plate low, the resets open, unit i rises on both sides with the C_OF codes, and the comparator fires. A sign vote at zero codes picks the input that opposes the offset, and an 8-bit search on that input's bank finds the null code, the largest code at which pair 0 has not flipped. One result then gives the null code in dout[7:0] and the side in dout[8] (1 when P was higher and the search ran on the N bank). For pairs 0 to 255 in order, window A steps the opposing bank through null-1 to null+2 with the other bank at 0, and window B holds the opposing bank at null+2 and steps the other bank through 0 to 3, codes clamped to 0..255. Each code gives a 15-bit count of ones over R decisions. A result's valid is high in the first cycle of the next decision. A sequence starts from a tracking cycle (sample and br_rst high) and lowers the bottom plates over 40 cycles while the sampling switches hold the top plates at the input: with every row selected the MSB units fall a column (16 units a side) an edge, the 128, 64, 32 and 16-unit lines fall on the edges at which MSB columns rise again by their count less one column, and the lines of 8 units and fewer fall last, so that no edge lowers more than 16 units a side. The rows are released on the next edge, sample falls three edges later, the plate resets close on the edge after that, and a last cycle ends the entry with no firing. The C_OF plates are low from reset, held low by their isolation clamps (or2b) in power-down, and rise only for an authenticate code. The reset lines' clamps run on vref, so a reset switch's gate swings to vref and not to vdd. At R = 1 a whole sequence takes 8,268 cycles (517 us): the 8,232 of the four-cycle entry, 36 cycles more. The readout is still pair-major. Sweeps over all pairs with partial counts arrive with the authentication model.

In convert mode only the 16 column lines and the MSB line of the switched side toggle in the MSB decode. The row lines are decoded against each other, so the row supplies stay at vref through a conversion.

### Power of the logic

`make logic-power` estimates the logic's power by group with the kit's Liberty (tt, 1.8 V, 25 C). A gate-level Icarus run of the synthesized netlist over the power bench's window of four conversions, with the comparator's decisions from a behavioural array (`benches/logic/tally_fsm_activity_tb.sv`), gives the switching activity, and OpenSTA adds the same wire loads as the transistor netlist. The clock and cmp_p nets, which are driven from outside the logic, are not in it. The columns are the logic before and after the changes of commit 3795813, run on 2026-12-25.

| Group | Cells before, after | Before (uW) | After (uW) |
|---|---|---|---|
| Combinational cells | 800, 819 | 18.82 | 13.75 |
| Cycle counter | 4, 4 | 5.44 | 5.43 |
| Bottom-plate line registers | 22, 22 | 5.31 | 5.31 |
| Clock gates | 10, 7 | 7.06 | 5.29 |
| Output register and mode_next | 11, 11 | 0.64 | 0.64 |
| sample and br_rst | 2, 2 | 0.37 | 0.37 |
| valid | 1, 1 | 0.15 | 0.15 |
| Authenticate registers, synchronizer, count bits | 122, 122 | 0.00 | 0.00 |
| Whole logic | 972, 988 | 37.79 | 30.93 |

Registers that hold still through a conversion are clock-gated, and the logic that only the authenticate registers read sees no toggling input while converting: the authenticate next-state logic sees the phase and cmp_p only while auth_on is high, and the frame boundary only when a sequence starts or ends. The code adder sees the decisions and the twelfth comparator output only in cycle 14, where dout loads. sample runs on the free clock, because a clock gate of its own would cost more than the one flip-flop. A clock gate costs about 0.4 uW while it runs on the free clock with its enable low, and 4.2 fF more on the clock net, so a gate pays only where it stops more than about one flip-flop. What is left is mostly the cycle counter and the decoders behind it (about 40 fJ a flip-flop and edge by the Liberty), the clock gates, and the 22 line registers, each clocked on five edges a conversion.

Every line to the analog blocks but cmp_clk is a flip-flop output, and `tests/test_logic_lines.py` checks that on the synthesized netlist (each of the 89 line bits driven by a flip-flop's Q or Q_N). Step j's two lines load {cmp_p, !cmp_p} on the edge that starts cycle 3 + j and clear on the edge that starts cycle 15. br_rst follows sample in convert mode. The closed design decoded these lines from the binary cycle counter, and its synthesized netlist pulsed some of them for 0.27 to 0.64 ns, enough to push a floating top plate below ground. Up to 38 flip-flops now see one edge (the one that starts cycle 15, where the 22 line flip-flops clear while the output register loads), 11.6 on average, against at most 16 at each edge in the design review's fix for logic power. The 22 line flip-flops alone pass 16 on that edge, so the row stands out of reach (`signoff/pending`, logic_edge_load), and the plan's third revision bounds the edge load by the power row instead.

`make convert-gates CORNER=ss` runs the convert deck with the synthesized netlist on transistors in place of the RTL (about 7 GB and 55 CPU-minutes). At slow_cold it gave 67, 194, 321, 448, 575, 702, 829 and 956, the same eight codes as the RTL run of the same deck (`signoff sim`, branch of 2026-12-24 on the schematic core, before the extracted core and the new mid-scale level). At fast_hot, on the logic with the staged entry, it gave 64, 191, 318, 446, 515, 704, 832 and 959, again the same eight codes as the RTL run of the same deck (`make convert-gates CORNER=fast_hot` and `signoff sim ... convert --corner fast_hot` of 2026-12-24 on commit 9fdad6e, 53.4 and 13.5 CPU-minutes). Neither was run again on the logic of commit 3795813, whose codes on transistors are those of the power bench (power_codes).

## Layout

`layout/cdac_core.tcl` draws cdac_core in Magic (`make layout`, part of `make build`) and writes `build/layout/cdac_core.gds`. The unit is the kit generator's cap_mim_m3_1 at w = l = 1 um, with the generator's 2 um floor lowered to the 1 um of capm.1, and the script stops if Magic's DRC finds anything in it before it is arrayed. `signoff/cdac_core.toml` checks the core on its own (DRC, LVS, extraction and the cdac_steps bench), and `signoff/teak_tally.toml` gives the core its layout and extracted netlist, so every whole-circuit bench simulates the drawn core (see Results). `make extract` writes Magic's netlist of the core and the reduction of it that every whole-circuit bench simulates (Extracted core against Magic's full netlist). In authenticate mode one line rises at a time, and a coupling moved to ground or removed would only load that line's driver and briefly kick its held neighbours, which their drivers restore; no coupling to a top plate or bridge node is changed. That effect has not been simulated.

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

The bottom plates are extended in metal3 along the row to 8.45 um, and each row half carries one metal1 track for every net in it under those plates, 24 at most, to the nearer edge. On metal1 a track sees about half the plate capacitance that it would on metal2, and most of the plates it passes under belong to lines that switch at other times. The tracks rise to metal2 beyond the ring, at staggered points, to cross the buses. The tracks cross only the column gaps, where no strap runs, and the straps cross only the row gaps, where no track runs. MSB tracks end at the edge with their labels. The other nets reach vertical metal1 buses beyond the ring, and the buses of nets that reach both edges are joined on metal2 below the array.

Magic couples a track only to its nearest neighbour on the same layer, so the order of the tracks decides which lines couple. In each row half the MSB lines of one side form a block at one end of the row and those of the other side a block at the other end, with the held lines (the C_OF lines, vss and the guarded bridge group) and the step lines between them. Rows alternate the order, so that the rows meet MSB block to MSB block of one side, and the MSB lines of one side, which fall together in a conversion, are the only close neighbours at the minimum pitch of 0.35 um. The rest of the plate's height goes to the gaps between lines that move at different times, in proportion to the square root of the length they share.

In the main array the plate extension reaches to 0.3 um from the next pair's plate on the strap side, from 1.65 um off the row's centre, where capm.11 allows it. The strap's fringe then lands on its own bottom plate rather than on the substrate through the column gap. Nearer the row's centre the plate cannot widen, and a 1.2 um wide hole in metal3 is left beside each capm. Under the half of that hole on its strap side, each main unit other than a bridge unit has a metal2 floor tied to its own bottom plate by a via2 under the plate extension, so the strap's fringe through the hole lands on the unit's own line.

The bridge nodes (br_p, br_n) float during a conversion, so every switched wire beside them adds to the C_OF and LSB steps. Each bridge track has a grounded metal2 guard track on each side, one guard between the two bridge tracks. The bridge buses and their joins keep 2.1 um from their neighbours, because the nodes' capacitance to ground divides the C_OF step.

### Extracted parasitics

The capacitance of each plate net to the other nets, from `make extract` of commit 4a19480 (commit e32e6a6, before the floors under the capm holes, in brackets):

| Other net | top_p | br_p |
|---|---|---|
| own bottom plates, in parallel with their units | 852 fF (833) | 283 fF (283) |
| vss | 9.4 fF (9.4) | 130 fF (130) |
| substrate | 23.9 fF (30.3) | 61.0 fF (61.3) |
| its own bridge node or top plate | 36.0 fF (36.0) | 36.0 fF (36.0) |
| other top plate | 6.2 fF (6.2) | 0.5 fF (0.5) |
| other bridge node | 0.02 fF (0.02) | 14.4 fF (14.4) |
| other side's bottom plates | 0.8 fF (1.3) | 19.6 fF (19.6) |
| own C_OF bottom plates | 0 (0) | |

The N side's figures are within a few percent of these, except br_n's 62.9 fF to the substrate. About 22 fF of the 36.0 fF between a top plate and its bridge node is the bridge units' own share of the 1.5 fF a unit, and about 12 fF is the first main strap beside the last bank strap, which is widened to its plate's edge so that no C_OF line sees a top plate. Between the two MSB units of a pair, the wiring in parallel differs by 25 aF rms (15 aF before the plate extension was widened, 111 aF in the first drawn core), 0.6 % of the 4.2 fF that a unit now presents, a systematic difference that every die shares.

### cdac_steps

The cdac_steps bench drives the extracted core through inverters from vref, which comes through 50 ohm onto the converter's 18 pF of kit decoupling. It switches each step as a conversion does, the 256 MSB lines of a side together and every other step and C_OF bit alone (38 slots), with both top plates loaded by the comparator's input devices, and takes each step as the difference between the plates. The deck is written by `scripts/gen_cdac_steps.py`.

| Figure (`cdac_steps`, cdac_core configuration of the CI run of f8acd70, SIGNOFF PASS) | typical | slow_cold | fast_hot |
|---|---|---|---|
| dac_dnl, largest DNL at the steps (limit 0.8 LSB) | 0.095 LSB | 0.079 LSB | 0.107 LSB |
| Cp/Cs from the summed differential steps | 6.71 % | 6.04 % | 7.45 % |
| C_OF step | 133.6 uV | 129.2 uV | 130.6 uV |

Before the metal-2 floors (`signoff run -j 2 signoff/cdac_core.toml` on commit e32e6a6, SIGNOFF PASS) the same bench read 0.073, 0.078 and 0.079 LSB, Cp/Cs of 7.12, 6.37 and 7.94 % and a C_OF step of 134.4, 129.9 and 131.5 uV.

On commit 82a90bb, with metal2 tracks in the order of their columns, the same bench read 0.03, 0.17 and 0.04 LSB, Cp/Cs of 7.88, 7.00 and 8.88 % and a C_OF step of 132.5, 126.7 and 130.3 uV.

The first drawn core read 0.44, 0.40 and 0.52 LSB, Cp/Cs of 34.3, 28.6 and 41.3 % and a C_OF step of 93.4, 93.6 and 87.2 uV in the same bench. Its grounded metal4 shields between alternating P and N straps made 519 fF to vss on each top plate.

The run of 82a90bb took 3.5 minutes on 3 cores and 9.8 CPU-minutes, the planted layout fault included, and the run above took 6 minutes on 2 cores. This bench's Cp/Cs holds the comparator's input devices and the bridge in series with its node as well as the wiring. At typical on 82a90bb the 168 fF it implies was about 72 fF of wiring, 70 fF of bridge and 26 fF of input devices. The wiring alone was 3.4 % of the 2.14 pF array, against the 2 % aimed at, and the extracted core still exceeds the plan's 6 % budget for Cp with the bridge included.

## Model

`tally/model.py` is the converter in numpy, fitted at one corner and one mismatch seed from four short block decks that `tally/blocks.py` writes around the same netlist that signoff simulates (the extracted core once cdac_core has its layout key):

- the array, which prints every unit capacitance with the seed's mismatch and measures each side's plate capacitance from an MSB fall with every load that the top level puts on the plates, so each step weight is its lines' capacitance over the plate's total. The same fall moves the held plate by about 0.5 %, and the model moves it in every step by the plates' coupling and the step's lines' own coupling to it;
- the comparator's offset by binary search at common modes of 0, 0.06, 0.12, 0.25, 0.45 and 0.75 V, interpolated at each decision's common mode;
- the comparator's noise from `benches/cof_noise.sp`'s .noise analysis, which the model adds as white noise to every decision (an estimate, because ngspice has no periodic noise analysis);
- the bootstrap switch's held error at 16 levels from 0 to vref, added to the sampled input.

The SAR follows `tally_fsm.sv` (twelve decisions, monotonic switching, code = 512 + sum of s_j k_j + (s_12 - 1)/2, clipped). `tally/study.py adc` converts a coherent 4,096-sample sine at 499.76 kHz, 0.5 dB below the actual full scale, with seeded noise, for SNDR and SFDR, and a ramp of 2^18 samples for the code histogram (DNL, INL, missing codes), with `tally/spectrum.py`. `tally/study.py match` runs the convert deck's circuit and eight levels on transistors and the model fitted at the same corner, and prints the largest code difference. Each model_adc run takes about 34 CPU-seconds of ngspice (34.3 CPU-minutes for the 60 runs of the CI run of af501ee).

## Tools

ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, OpenSTA and `signoff` are used as installed on the machine. Python packages (numpy, scipy, matplotlib, pytest) come from PyPI. Every ngspice run sets `ngbehavior=hs`, without which the kit's binned transistor models make netlist expansion grow faster than the square of the device count. The runs keep ngspice's trtol of 1 with XSPICE devices, because `set xtrtol=7` moved codes and decisions (`doc/failures.md`, Benches). The whole-circuit decks set `bypass=1`, which left every code and decision unchanged (see CI cost).

Every kit standard cell that a bench reaches is simulated from Magic's extraction of the kit's own layout, with its junction areas and in-cell capacitance, because `signoff/include/kit_cells.toml` (written by `scripts/kit_cells.py`, and checked by a test against the netlists) gives each one `parasitics = "c"`. The wake gate's buf_4, buf_2 and inv_1 are the exception, because signoff takes a listed cell's children from its schematic (`signoff/pending`, kit_cells_in_wake_gate). Every net of the synthesized logic carries a capacitor to vss for its wire, the kit Liberty's default wire-load length for the net's fanout (23 um for one input, 84 um for six, 8.4 um more for each input beyond) at the flow's metal1 capacitance of 0.172 fF/um, with an output port counted as one input. `scripts/gate_spice.py` writes them, 7.4 pF over the 994 nets of the present logic. With these views the first 1.2 us of the power deck took 940 to 1,094 s of transient analysis in three scratch runs at typical, against 530 s with the kit's plain cell netlists and no wire loads (2026-12-25), about 1.8 times as long, mostly in device evaluation.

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
