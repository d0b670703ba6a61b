Design review
=============

The converter and authenticate plan was reviewed before design work by reviewers who had no part in it, working from the specification and the plan only. Each finding below has its failing case, its severity, the change made to the design and the test or run that covers it. A second reading of the plan added the three cases at the end. No requirement was eased for any of them.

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
     - Rows signature_order and signature_flips, three seeds at typical. The bench simulates 12.2 us and takes about 50 minutes a seed at reltol 1e-4, so it is the longest run in CI.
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
