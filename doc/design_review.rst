Design review
=============

The converter and authenticate plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan only. Each finding below has its failing case, its severity, the change made to the design and the test or run that covers it. After the first cut had run on transistors, the revised plan was reviewed again in the same way (second round), and a second reading of the plan added three more cases (S1 to S3). No requirement was eased for any of them.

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
     - Row convert_gain at every corner. The ``convert`` bench prints ``cp_over_cs`` at every corner (2.85 % at typical). Model SNDR at fast_hot arrives with the model.
   * - 3
     - Latch mismatch reaches the input through a first-phase gain that changes from 0.75 V to 0 V common mode, so MSB and LSB decisions see different offsets, 1.2 to 1.5 LSB DNL and missing codes over 20 seeds.
     - serious
     - Offset change budgeted at 1 mV sigma at fast_hot, the dummy unit switched as an eleventh decision for one LSB of redundancy, and offset against common mode carried for each seed in the model.
     - ``make offset-cm``, 20 seeds at each corner, recorded in the comparator offset note. The change reads 2.35 mV sigma at fast_hot, over the 1 mV budget, and stays open with the comparator's offset range (row cof_range, pending). Rows dnl and missing_codes arrive with the model.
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
     - Row power on the synthesized netlist (``power`` bench). The flow's power figure arrives with the flow.
   * - 7
     - With R of 256 or more the signature bench needs 2.9 ms of whole-circuit transient a seed.
     - serious
     - R = 1 setting, pair-major order, and a bench that stops after four pairs.
     - Rows signature_order and signature_flips, three seeds at typical. The bench simulates 10.75 us from wake, with the sequence starting at release, and is the longest run in CI.
   * - 8
     - 14 whole-circuit runs, a transistor-level logic bench and about 240 other runs come to about 375 CPU-minutes.
     - serious
     - Short signature bench, the circuit fault aimed at a short block bench, one whole-circuit run timed before benches were added.
     - Wall times of one whole-circuit run (15.6 minutes) and of CI (62 minutes on 8 cores) recorded in the README.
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
     - ``make offset-cm`` prints the worst change against the redundancy: 2.46, 3.40 and 1.66 LSB at typical, slow_cold and fast_hot against 9 LSB. Rows dnl and missing_codes arrive with the model.
   * - 13
     - A 76 uV C_OF step sits at a quarter to a third of the noise, and the half range was taken as 127.5 steps, so mean plus three sigma of the offset read 1.9 to 2.6 of it.
     - serious
     - A bridge of 15 units for about 150 uV a step. The offset is divided by the 253-step half range, because the opposing bank alone nulls it and window B needs null+2 inside the bank.
     - Rows cof_step (0.44 to 0.73) and cof_range (-0.47 to 0.63) at every corner (``cof_noise``, ``cof_offset`` over 20 seeds), CI run of 2026-12-23.
   * - 14
     - Power came from one frame after wake at one held level with no split, so the cost of the 32 MSB decode lines (about 8 uW) did not show.
     - serious
     - The power bench averages several conversions at different levels and prints the logic, the rest of vdd and vref apart. The decode's energy is priced and cut.
     - Row power at typical (``power``). The decision registers now sit in three gated banks and the idle logic sees no toggling inputs, which took the logic from 27.8 to 15.2 uW and the total to 36.4 uW on the schematic core (``signoff sim`` of 2026-12-23). Row powerdown_current at fast_hot (0.30 uA) after the change.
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
     - Row convert_gain at every corner, 5.8 to 6.4 % on the schematic core. On the extracted core, in a CI run of 364ba7b, it read 8.70, 8.01 and 9.63 % with Cp/Cs of 6.27 to 7.68 % printed by ``convert``, over the 6 % budget (pending ``layout``).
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
