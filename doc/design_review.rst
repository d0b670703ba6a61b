Design review
=============

The converter and authenticate plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan only. Each finding below has its failing case, its severity, the change made to the design and the test or run that covers it. After the first cut had run on transistors, the revised plan was reviewed again in the same way (second round), and a second reading of the plan added three more cases (S1 to S3). A third round read the closed design after the corners were closed and the core drawn (findings 23 to 33). No requirement was eased for any of them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A C_OF step of 140 uV, set by a capacitor ratio, is coarser than the StrongARM noise at slow_cold (105 to 132 uV), which falls with kT and overdrive.
     - serious
     - 8-bit C_OF bank behind a bridge of 7 units, about 70 uV a step and 255 steps over 18 mV.
     - Row cof_step at every corner, from the ``cof_noise`` bench.
   * - 2
     - Cp budgeted against the nominal array. At fast_hot the low-capacitance MIM gives Cs of 1.01 pF, and 135 fF of Cp means 13.4 % gain error and a clipped -1 dBFS tone (49 dB SNDR).
     - serious
     - Cp held under 7 % of the low-corner array with the bridge and comparator included, input pair sized for offset only, levels and tones placed against the actual full scale.
     - Row convert_gain at every corner. The ``convert`` bench prints ``cp_over_cs`` at every corner (5.79, 5.34 and 6.30 % on the extracted core, CI run of f8acd70). Row sndr at fast_hot reads 59.57 dB on the extracted core, the worst of 20 seeds in the model (same run); an earlier model on the schematic core read 56.24 dB (``signoff sim`` of 2026-12-24).
   * - 3
     - Latch mismatch reaches the input through a first-phase gain that changes from 0.75 V to 0 V common mode, so MSB and LSB decisions see different offsets, 1.2 to 1.5 LSB DNL and missing codes over 20 seeds.
     - serious
     - Offset change budgeted at 1 mV sigma at fast_hot, the dummy unit switched as an eleventh decision for one LSB of redundancy, and offset against common mode carried for each seed in the model.
     - ``make offset-cm``, 20 seeds at each corner, recorded in the comparator offset note. The change reads 2.35 mV sigma at fast_hot, over the 1 mV budget, Rows dnl and missing_codes, from the model over 20 seeds at each corner with the offset at six common modes, read 0.37, 0.32 and 0.42 LSB on the extracted core (CI run of 8c3ae28) and 0.33, 0.27 and 0.32 LSB on the schematic core (CI run of 5e7584c), with no missing codes in either.
   * - 4
     - The wake reset was made inside unpowered logic, so 90 flip-flops start unreset and a counter that starts at cycle 2 tracks for 62 ns and lands 30 LSB short.
     - serious
     - wake_gate on vdd stops the clock and holds an asynchronous reset and the clamps until vddl is good. The logic synchronizes the release.
     - Rows wake_delay and wake_error at every corner, from the ``wake`` bench with vddl at 0 V, empty bootstrap capacitors, top plates at the far rail and the logic model started mid-conversion.
   * - 5
     - The separation row compares traces at five conditions, but block benches at one corner give offset and noise at one condition only.
     - serious
     - One model run draws its seeds and runs the offset and noise benches at all five conditions of its process.
     - Arrives with the model (row separation, and a test of the distance code on traces with a planted drift).
   * - 6
     - With 40 flip-flops clocked at 16 MHz the logic takes 35 to 38 uW and the total 48 to 52 uW.
     - serious
     - At most 16 flip-flops see each edge in convert mode, the rest clock-gated.
     - Row power on the synthesized netlist (``power`` bench, 47.96 uW with logic 17.63 uW in the CI run of f8acd70). The flow's power figure arrives with the flow. On average 11.6 flip-flops see an edge over a conversion, but 38 see the edge that starts cycle 15, because the third round's fix has all 22 bottom-plate line flip-flops clear on it. That edge cannot meet 16, and the count stays open in ``signoff/pending`` (logic_edge_load).
   * - 7
     - With R of 256 or more the signature bench needs 2.9 ms of whole-circuit transient a seed.
     - serious
     - R = 1 setting, pair-major order, and a bench that stops after four pairs.
     - Rows signature_order and signature_flips, three seeds at typical. The bench simulates 13.25 us from wake, with the sequence and its 40-cycle entry starting at release, and is the longest run in CI.
   * - 8
     - 14 whole-circuit runs, a transistor-level logic bench and about 240 other runs come to about 375 CPU-minutes.
     - serious
     - Short signature bench, the circuit fault aimed at a short block bench, one whole-circuit run timed before benches were added.
     - CPU minutes of every bench and the wall time of CI recorded in the README: the CI run of 2026-12-24 on commit f8acd70, on the extracted core, took 6,702 s on 8 cores and about 514 CPU-minutes of ngspice runs, which a 2-core machine cannot finish in 120 minutes (``signoff/pending``, ci_cost).
   * - 9
     - C_OF raises only its own input, so for most seeds one input's decisions never change and its window wraps below code 0.
     - moderate
     - Null search on the opposing input, window A steps that bank, window B holds it at null+2 and steps the other bank, codes clamped.
     - Self-checking logic bench with both offset signs (row logic_bench), row signature_flips.
   * - 10
     - A count near the flip at R = 16384 is about 8192, which a 13-bit dout wraps.
     - moderate
     - 15-bit counter and dout.
     - Self-checking logic bench with all-ones, all-zeros and half counts at R = 16384.
   * - 11
     - 512 unit drivers with vref across their off devices leak 1.3 to 2.2 uA at 85 C, and an early window misreads while vddl decays.
     - moderate
     - Long or stacked driver devices, within 1 nA a driver, current taken from a late window.
     - Row powerdown_current at fast_hot (``powerdown`` bench).

Findings of the second review
-----------------------------

The second round read the first cut's netlists, benches, offset record and a clean-clone CI run against the plan, and then the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The comparator offset moves by 2.4 to 4.1 mV sigma between 0.75 V and 0 V common mode. With one LSB of redundancy the 20-seed record gives 1.7 LSB worst DNL at typical, and 2.7 LSB with four missing codes at slow_cold.
     - serious
     - A second 8-unit step after the 8 step (520 units a side, twelve decisions in cycles 3 to 14), which gives decisions one to six 9 LSB of redundancy.
     - ``make offset-cm`` prints the worst change against the redundancy: 2.46, 3.40 and 1.66 LSB at typical, slow_cold and fast_hot against 9 LSB. Rows dnl and missing_codes read 0.42 LSB at worst and no missing codes (model, CI run of 8c3ae28), and 0.33 LSB at worst on the schematic core (CI run of 5e7584c).
   * - 13
     - A 76 uV C_OF step sits at a quarter to a third of the noise, and the half range was taken as 127.5 steps, so mean plus three sigma of the offset read 1.9 to 2.6 of it.
     - serious
     - A bridge of 15 units for about 150 uV a step. The offset is divided by the 253-step half range, because the opposing bank alone nulls it and window B needs null+2 inside the bank.
     - Rows cof_step (0.44 to 0.73) and cof_range (-0.47 to 0.63) at every corner (``cof_noise``, ``cof_offset`` over 20 seeds), CI run of 2026-12-23.
   * - 14
     - Power came from one frame after wake at one held level with no split, so the cost of the 32 MSB decode lines (about 8 uW) did not show.
     - serious
     - The power bench averages several conversions at different levels and prints the logic, the rest of vdd and vref apart. The decode's energy is priced and cut.
     - Row power at typical (``power``). The decision registers now sit in three gated banks and the idle logic sees no toggling inputs, which took the logic from 27.8 to 15.2 uW and the total to 36.4 uW on the schematic core (``signoff sim`` of 2026-12-23). On the extracted core, with every line to the analog blocks from a flip-flop, the row read 50.97 uW (logic 16.97, rest of vdd 16.85, vref 17.15) and was not met (CI run of 8c3ae28), so the whole-circuit benches are on the schematic core again, where it reads 38.03 uW (logic 17.94, rest of vdd 16.94, vref 3.16, CI run of 5e7584c). Row powerdown_current at fast_hot (0.30 uA) after the change.
   * - 15
     - The bootstrap PMOS from the capacitor top to the switch gate sees vin + vdd, up to 3.45 V, across a 1.8 V oxide. Tying its gate to the switch gate would make it a diode that conducts in hold.
     - serious
     - Its gate is pulled to the capacitor's bottom plate through an NMOS while tracking and to the capacitor top in hold, as in the Abo and Gray switch.
     - Row bootstrap_stress of the project's configuration (every device's largest terminal voltage at most 1.95 V). It reads 2.02 V at fast_hot from edge overshoot on the switch's logic nodes and stands in the pending list.
   * - 16
     - CI took about 430 CPU-minutes and 100 minutes on 8 cores, more than half in the three signature runs, before the model, extraction, flow and faults were added. A machine of this kind may have 2 cores.
     - serious
     - The CPU time of every ngspice run is sampled in CI and recorded. ``set xtrtol=7`` (SPICE's truncation-error factor, which ngspice cuts to 1 with XSPICE devices) and reltol 1e-3 in the signature deck were tried over the first cut's design and dropped, because both moved codes or decisions. Device bypass in the whole-circuit decks left every code and decision unchanged and took the whole CI to 194 CPU-minutes. The authenticate sequence now starts at wake with no conversion first, and the decks end one cycle after their last result. Magic's netlist of the extracted core doubled the cost of a convert run; lumping its couplings between driven bottom-plate lines to ground brought that down but overstated the power, so the core is not yet in the whole-circuit benches.
     - CPU minutes of every bench and of the whole CI in the README for each CI run. Still open against the 180 CPU-minute aim.
   * - 17
     - The null is the largest code at which pair 0 has not flipped, so window A from null-2 to null+1 sees only pairs less than a step above pair 0. A noiseless Monte Carlo misses four flips for 11 to 22 % of seeds.
     - serious
     - Window A runs from null-1 to null+2.
     - Rows signature_flips (4, 4, 4) and signature_order (0), and the self-checking logic bench (row logic_bench).
   * - 18
     - The gain row reads (N/512)(1 + Cp/Cs) - 1, so a 528-unit array with 7 % of Cp already reads 10.3 %.
     - serious
     - The redundant step has 8 units (520 a side), and Cp with the bridge stays at or below 6 % of the low-corner array.
     - Row convert_gain at every corner, 6.19, 5.81 and 6.69 % on the schematic core (CI run of 5e7584c). On the extracted core it reads 8.70, 8.01 and 9.64 % with Cp/Cs of 6.27 to 7.66 % printed by ``convert``, over the 6 % budget (CI run of 8c3ae28, pending ``layout``).
   * - 19
     - Where an MSB unit's own bottom-plate wire crosses a gap between bottom plates under a metal-4 strap, it couples about 3.5 aF to a top plate, and two crossings give that unit a systematic 0.8 LSB.
     - serious
     - Straps run over the units and not along the wire channels, or a grounded strip covers each gap. The model takes its weights from the extracted core.
     - Row dac_dnl on the drawn core (``cdac_steps``), met at every corner. Same-side straps now join beyond the last row and leave through one exit, so no strap steps aside over bare tracks. The largest DNL had come from switched wires beside the floating bridge tracks, which now have grounded guards. The redrawn core has mirrored pair columns, no strap shields and straps over every plate end to end, with dac_dnl of 0.03, 0.17 and 0.04 LSB. The whole-circuit benches still simulate the schematic core, because the power row failed on the extracted one (pending ``layout``).
   * - 20
     - cmp_n drives nothing in the logic, so the two latch outputs regenerate into different loads, which gives an offset and a kickback asymmetry.
     - moderate
     - An identical buffer on each comparator output inside the cell.
     - ``make offset-cm`` rerun after the change, recorded in the comparator offset note.
   * - 21
     - Pairs of the first cut flipped up to two codes apart where mismatch allows about 23 uV, and nothing showed that the comparator's input was the capacitor mismatch.
     - moderate
     - The signature bench prints the top-plate difference before each decision against the difference that the seed's drawn capacitances predict.
     - Row signature_prediction (project row, at most 0.1 C_OF step over three seeds). The bench prints every drawn capacitance of the core after the run, and the post solves the charge on each top plate and bridge node for every decision. Two seeds departed by at most 2.4 uV (0.015 of a step), all of it a 0.9 % scale error from the transistor capacitance on the plates, which the prediction leaves out, so no pair departs and no circuit cause was found.
   * - 22
     - With Cp the common mode ends near 35 mV, and the offset record had no point between 0 and 0.25 V, where the last eight decisions are made.
     - moderate
     - Offsets recorded at 25, 50, 75, 100 and 150 mV as well.
     - ``make offset-cm``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - All repeats of a pair are taken together (8.2 ms a pair), so flicker noise and slow supply or temperature drift shift whole pairs against each other. The signal is 16 uV sigma, so about 5 uV rms of wander per trace already breaks the separation row, while a model of independent binomial draws treats all noise as white.
     - serious
     - Open. The readout order must spread each pair's repeats over many short sweeps of all pairs with the null code held, and the model must carry the low-frequency part of the comparator noise as wander between pairs.
     - Listed as pending. Arrives with the model and a change of the authenticate order in the logic.
   * - S2
     - A live input leaks through the open sampling switches during an authenticate readout and moves the top plates by tens of uV between pairs.
     - serious
     - vinp and vinn must be equal and constant through an authenticate readout (port table). The model must add the switches' residual leakage at each condition.
     - The ``signature`` bench holds both inputs equal and still. The leakage term arrives with the model, listed as pending.
   * - S3
     - With a dead N-side bank, window B never flips, a constant sequence counts as monotonic, and four flips from window A alone pass the flips row.
     - moderate
     - The flips figure counts pairs that flip in both windows, so the minimum of four needs all eight sequences to flip. Order errors are judged against the direction each window must move in.
     - Rows signature_flips and signature_order (``signature`` bench), and the tests of the signature measurement.

Findings of the third review
----------------------------

The third round read the closed design (main at a9db492, with the redundant step, the 15-unit bridge, matched comparator buffers, the Abo and Gray gate drive and the drawn core) against the plan: its analog netlists, its logic where it meets the analog blocks, and its measurement code, tests and documents. The reviewers worked cases by hand and in numpy, ran short scratch benches of one block at one corner, and read a clean-clone CI run of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The bottom-plate lines were decoded from the binary cycle counter, so the synthesized netlist pulsed some lines for 0.27 to 0.64 ns where several counter bits change at once. A pulse that pulls a lower side's line down drives its floating top plate below ground, the switch junctions conduct, and the charge stays (62 mV, about 21 LSB, on top_n at typical from a 0.4 ns pulse). Benches that run the RTL through d_cosim cannot show a pulse.
     - serious
     - Every line to the analog blocks is a flip-flop output. Step j's two lines load {cmp_p, !cmp_p} on its own edge and clear on the edge that starts cycle 15.
     - ``tests/test_logic_lines.py`` fails if any of the 89 line bits of the synthesized netlist is driven by anything but a flip-flop. The power bench, which runs the synthesized logic on transistors, prints its four codes, one of them 1 LSB from mid-scale, and their fit (project row power_codes, 0.10 LSB in the CI run of f8acd70). ``make convert-gates`` gave the RTL run's eight codes at slow_cold and, on the logic with the staged entry, at fast_hot (64 to 959, 2026-12-24).
   * - 24
     - At the edge that started a sequence, sample fell while every dn and cofdn line and tp_rst rose. The plates fell from the input to -0.65 to -0.97 V and the bridge nodes to -1.05 V before the resets caught them, the reset switches saw 2.5 to 3.0 V gate to drain at fast_hot, and the input pin was pulled to -0.23 V.
     - serious
     - A sequence starts from a tracking cycle and lowers the array's bottom plates over 40 cycles, at most 16 units a side an edge, while the sampling switches still hold the top plates at the input; then sample opens and the resets close. The C_OF bottom plates are low from reset, held low in power-down by their clamps, and rise only for authenticate codes. The reset lines swing to vref.
     - The ``entry`` bench at every corner, after a full-scale conversion and from wake with mode high, with rows entry_plates (at least -0.2 V) and entry_reset_stress (at most 1.95 V) of the project's configuration. Both met at every corner on the extracted core: -0.062, -0.055, -0.060 V and 1.64, 1.64, 1.62 V at typical, slow_cold and fast_hot (CI run of f8acd70, as in that of af501ee). ``make rtl-bench`` fails when an entry edge lowers more than 16 units a side, fires the comparator or moves C_OF.
   * - 25
     - The MSB step undershoots the switched top plate: in the convert decks at the -176 mV level top_n fell to -0.18, -0.24 and -0.23 V at typical, slow_cold and fast_hot. Near mid-scale the same undershoot would reach about -0.3 V.
     - moderate
     - The 256 MSB lines fell in about 0.5 ns, faster than the held lines' drivers and vref could follow: the other side's MSB lines were dragged from 1.5 to 0.6 V through the pair coupling, the 128-unit line to 0.83 V, and vref drooped by 75 mV. Each MSB driver row now pulls down through one shared minimum NMOS foot, so the MSB edge takes about 3 ns.
     - ``convert`` prints the lowest top-plate voltage of its run (project row convert_plate_min, at least -0.2 V at every corner), with one of its eight levels 2.6 LSB above mid-scale: -0.005, -0.020 and -0.031 V at typical, slow_cold and fast_hot on the extracted core (CI run of f8acd70).
   * - 26
     - The bootstrap switch grounded its capacitor's bottom plate about 0.3 ns after sample fell, while the switch gate was still at 2.2 to 2.6 V, so the held sample was dragged 7.4 mV low at 1.5 V and 9.4 mV low at 0 V at slow_cold.
     - moderate
     - A 12.5 fF kick capacitor turns the capacitor-top PMOS off before the gate falls, the gate is discharged to the capacitor's bottom plate so that the switch and the input device open together, and the bottom plate is grounded 1 to 3 ns after the switch has opened. Two earlier attempts (the bottom-plate switch enabled once the gate is low, a larger kick capacitor alone) were not kept.
     - ``bootstrap_hold`` prints the held error at five levels at every corner: 2.0 to 3.3 mV low at typical, 1.9 to 2.7 at slow_cold and 2.3 to 4.3 at fast_hot, with the input dipping by at most 42 mV (``signoff sim`` of 2026-12-24; 7.0 to 20.3 mV and 330 mV before). The converter model takes the switch's held error at 16 levels from its own deck. The stress row reads 1.89, 1.86, 2.01 V, not met at fast_hot (CI run of f8acd70).
   * - 27
     - The whole-circuit benches carried 1 fF of wire a MSB line where the drawn core has 15.4 fF on average and 0.12 to 1.44 pF on the step lines. On Magic's full netlist of the core the power bench read 49.63 uW (vref 17.40), and couplings between lines that switch at different times cost about 12.5 uW of it.
     - serious
     - The extracted core is in every whole-circuit bench. Each row half's tracks are ordered by side, so that the only close neighbours are MSB lines of one side, which fall together, and run on metal1 under the plates. The couplings between lines that move at different times fell from 5.6 to 2.8 pF. The benches simulate a reduction of Magic's netlist that removes the couplings between MSB lines of one side and moves those between the two sides of one step, or to a C_OF line, to ground, because in a conversion at most one of their two lines moves.
     - Power at typical on Magic's full netlist 47.29 uW and on the reduced one 47.25 uW, with the same eight convert codes (``signoff sim`` and ``make power-full``, 2026-12-24, core of commit af501ee). Row power on the extracted core: 47.96 uW (logic 17.63, rest of vdd 17.04, vref 13.29) (CI run of f8acd70), against the 45 uW aimed at (``signoff/pending``, layout).
   * - 28
     - On the extracted core convert_gain read 8.70, 8.01 and 9.63 % with Cp/Cs 6.27 to 7.68 % against the 6 % budget, and 38.5 fF from each top plate to the substrate had no known source.
     - moderate
     - Partly fixed. The plate extension now closes the column gaps beside the straps (38.5 to 30.3 fF from each top plate to the substrate), and a metal2 floor under the capm hole on each main unit's strap side, tied to the unit's own bottom plate, takes the strap fringe through that hole off the substrate (30.3 to 23.9 fF). The rest is traced to the openings in metal3 beside the straps, the joiners and strap ends at the array edge (about 6.5 fF), the exits across the ring (1.5 fF) and the bus beyond the ring (5.5 fF).
     - Row convert_gain at every corner on the extracted core, with Cp/Cs printed by ``convert``: 7.47, 6.93 and 7.96 % with Cp/Cs of 5.79, 5.34 and 6.30 % (CI run of f8acd70). Cp/Cs over 6 % at fast_hot is open in ``signoff/pending`` (layout).
   * - 29
     - The code reading of convert and wake and the convert, wake and signature scripts had no tests, and five one-line faults in them left every test passing. cof_range, cof_step and powerdown computed their figures in ngspice control code. powerdown netted signed supply currents, and a failed cof_offset transient read as a low decision.
     - serious
     - Known-answer tests for ``tally/bench.py`` and every post script, each of the five slips now failing at least one. The offset search, the noise integral and the power-down currents are computed in Python (``tally/offset.py``, ``tally/supply.py``), a step that stopped early or never resolved fails the run, and each supply's current is printed apart and added by magnitude.
     - pytest (``make check``). cof_offset, cof_noise and powerdown gave the same figures as before the move within 0.02 %.
   * - 30
     - The self-checking bench passed with the plate-reset clear moved from phase 0 to phase 2, and the reset test counted wrong reset values without judging them.
     - moderate
     - The bench fails when tp_rst, br_rst or sample is high at a firing, or when row, col or cofdn change less than a cycle before it. The reset test fails on a wrong value as well as an unknown.
     - Rows logic_bench and logic_reset. A scratch copy with the plate-reset clear moved to phase 2 now gives about 619,000 failures, and one with br_rst reset high gives 2 wrong values. The planted logic fault arrives with later work.
   * - 31
     - wake_error compared the first code after wake with the fourth of the same run, so an error lasting four conversions passed.
     - moderate
     - Each code after wake is judged against the code that the held input predicts from the run's own Cp/Cs, taken from the last conversion's MSB step, so a slow recovery cannot share the reference.
     - Row wake_error at every corner, and a test in which an error lasting all four conversions fails. 0.20, 0.08 and 0.19 LSB on the extracted core (CI run of f8acd70).
   * - 32
     - The flip-flops take cmp_p on the edge that ends cmp_clk, so hold depends on the comparator's reset-to-output delay, which d_cosim always meets and no constraint describes.
     - moderate
     - The flow's constraints define a generated clock on cmp_clk, input delays on cmp_p against it, false paths from rst_n and the real output loads.
     - Rows flow_setup and flow_hold, which arrive with the flow script (pending).
   * - 33
     - The model rows add 60 model_adc runs, three model_auth runs and a model_match run that repeats the eight-level deck, about 100 CPU-minutes on top of about 194, which a 2-core machine cannot finish inside CI's 120 minutes.
     - serious
     - The model's benches together stay within 60 CPU-minutes, with short block decks for each seed.
     - CPU minutes of every bench in the README. In the CI run of f8acd70, on the extracted core, the 60 model_adc runs took 33.8 CPU-minutes and model_match 26.4, 60.2 in all and 0.2 over the 60 (59.4 in the CI run of af501ee; a shorter model deck that moved the model's figures was not kept, ``signoff/pending``, ci_cost), and the whole run about 514 CPU-minutes in 6,702 s on 8 cores, which a 2-core machine cannot finish in 120 minutes (``signoff/pending``, ci_cost).
   * - 34
     - The power row passed only on the kit's plain cell netlists, without junction areas, in-cell wiring or logic wire loads.
     - serious
     - Extracted kit cells and estimated wire loads in every bench; logic power cut.
     - Row power, unmet (``signoff/pending``).
