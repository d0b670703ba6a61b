# Design failures

Each entry is a failure met while designing, with its cause and the fix. The block benches named are in `benches/block/` and run with `signoff sim signoff/teak_tally.toml BENCH --corner CORNER`.

## MSB unit driver

- **Whole-circuit runs were too slow to sign off.** The first unit driver was an AOI21 on vdd ahead of an inverter from vref, eight devices for each of 512 units. With the kit's binned models every device carries its own model cards, so ngspice took 76 s to expand 256 such drivers and about twice that per microsecond of transient, which put an eight-level run near an hour. We now build each unit driver as a single inverter whose PMOS source is a row supply, decoded once for each row and side (`rowsup` is vref while the row is selected or the side is not switched down), and whose gate is a column line decoded the same way. That is two devices a unit and 1,400 fewer than before for the arrays. A unit in a selected column but an unselected row then had both devices off and floated.
- **Authenticate pairs flipped up to two C_OF codes apart.** In the first signature runs (R = 1, two seeds at typical) only one or two of the four pairs flipped in both windows, and their flip points spread by more than 150 uV where capacitor mismatch allows about 16 uV. The two-device unit driver left the 15 other units of the selected column floating, and the channel charge of their NMOS kicked each bottom plate below ground as the column line fell. Fifteen such plates move a top plate by millivolts, with a column-dependent mismatch between the sides. A third device (M3, gated by the row's own deselect line) now holds every unit of a deselected row at 0 V, so no bottom plate floats in either mode. The signature bench also runs at reltol 1e-4, because its decisions rest on inputs of tens of microvolts.
- **Power rose to 51.3 uW with the third device.** M2 and M3 were L=1 for leakage, so each carried about 3.5 fF of gate on the column and row lines, and one side's 512 such gates toggled every conversion. A four-conversion power bench with a split priced the MSB decode at about 7.7 pJ a conversion (6.4 pJ from vdd, `block_msb_decode`). The row lines are now decoded against each other rather than against the MSB line, so in convert mode only the 16 column lines and the MSB inverter toggle and the row supplies stay at vref, and M1 to M3 are at minimum length. The decode now costs about 1.5 pJ, and power fell from 47.9 to 41.7 uW at typical, with power-down current at 0.167 uA at fast_hot and 0.035 nA a driver.
- **Authenticate-mode glitch on the selected column.** When a unit is selected its column line falls a couple of gate delays before the other rows' supplies fall, so units of that column in other rows rise for about 0.3 ns. They are back at 0 V long before the comparator fires, so the charge they moved returns.
- **Expansion time grew faster than the device count.** Even at two devices a unit the kit's subcircuit models made ngspice's expansion grow faster than the square of the device count, 72 s for 2,048 devices against 12 s for 1,024 and over 13 minutes unfinished for the synthesized logic alone. `set ngbehavior=hs` in the simulator's start-up brings 2,048 devices down to 4 s, so every signoff run now sets it.

## Bit driver

- **Output-low leakage of 3.9 nA at ff, 85 C and 1.7 V.** A plain pfet_01v8 with its gate only 0.2 V above vref is not far enough off when hot. A pfet_01v8_hvt of W=5 leaks 2 pA there, and the 128-unit bit still rises in 7.6 ns at slow_cold (`block_bit_driver`).

## Reset switch

- **Too slow at W=0.42.** It took 53 ns to reset 1.36 pF from 0.75 V to 10 uV at slow_cold, close to the 62.5 ns cycle. W=0.84 takes 22 ns, and charge injection grows to 0.5 to 0.8 mV, about equal on both sides (`block_reset_switch`).

## Wake gate

- **0.40 uA in power-down at typical.** The running clock kept toggling the enable flop and the clock-gate latch inside the cell. An and2 that stops clk_in with pd at the input brings it to 0.4 nA (1.6 nA at fast_hot, `block_wake_gate`).
- **The vddl detector released too early when hot.** Its first sizing rose at 0.73 to 0.81 of vdd at fast_hot against 0.84 to 0.94 at slow_cold, because the short pull-down and feedback devices track differently over corner and temperature. A long M7 (0.42/2) against M8 at W=12, with a short M3 and a long M5 (L=4), gives 0.91 to 0.95 at every corner (`block_wake_detector`).
- **Detector mismatch too large.** With a minimum-size M6, six seeds at ff and 1.7 V spread the rising threshold from 0.856 to 0.946 of vdd. M6 at 1/0.5 cuts the spread to about 0.007.
- **A short sleep let rst_n rise at 0.77 vdd.** Hysteresis kept the detector in its good state through a 150 ns pd pulse, so rst_n rose 0.3 ns after release and a runt edge of the gated clock captured the enable. M9 and M10 now hold the detector low while pd is high, and rst_n waits 19 to 26 ns, until vddl is at 0.95 vdd or more.
- **The trapezoidal method stalled** with "timestep too small" at a clock edge during the short sleep. The wake decks use gear integration.

## Bootstrap switch

- **The gate-drive PMOS saw 3.25 V.** Its gate was tied where it followed the switch gate, so at fast_hot it saw vin + vdd across its oxide (`bootstrap_stress` bench, old switch). Its gate now has a node of its own, pulled to the capacitor's bottom plate by an NMOS while tracking and tied to the capacitor top in hold, as in the Abo and Gray switch.
- **The main switch's gate reached 2.35 V over the top plate at the start of tracking.** The top plate still holds the last sample while the gate rides on the new input, and the gap is the drop across the switch while it charges 1.4 pF through 1 kohm. MS is now W=6, which lowers that drop and brings the boost to 80 to 85 % of vdd (1.85 V).
- **A slower gate rise lost boost.** With the gate-drive PMOS at L=2 the charging device stayed on while the bottom plate rose, and the boost fell to 1.33 V. It is back at 0.7/0.15.
- **The bottom plate dipped to -0.2 V at the start of tracking,** because MBOT let go before MIN took over, which put 2.19 V on MPGS. MNI3 at L=0.5 with a 2 x 2 um MIM on its output slows that edge, and MBOT is wider.
- **The off-path cascode saw 2.2 to 2.3 V at hold entry** (typical and slow_cold), because its middle node sat at vdd - Vt while tracking and fell faster than the gate. MMID now holds that node at vdd, MOFFC is a wider lvt device and MOFF is weaker.
- **Still over 1.95 V by edge overshoot.** At fast_hot the largest terminal voltage is 2.02 V, the sample inverter's output undershooting to -0.07 V, and at slow_cold 1.97 V on the off-path cascode at hold entry. The bench's own logic inverter alone swings from -0.02 to 1.99 V at fast_hot. The row stands in `signoff/pending`.
- **The held sample was 7 to 20 mV low from a charge path at hold entry.** The `bootstrap_hold` bench put the held error at -7.0 to -9.9 mV at slow_cold, -9.1 to -12.2 mV at typical and -12.8 to -20.3 mV at fast_hot, with vin dipping by up to 330 mV at fast_hot. There were two paths, both through MIN while it still tied the bottom plate to vin. At slow_cold the off path pulled the gate and the capacitor top down together through MTOP, and vin made up the charge. At fast_hot smpbd rose about 0.25 ns after the sampling edge while the gate was still at 2.5 V, so MBOT grounded the bottom plate through MIN and vin supplied about 39 fC at 1.5 V. A 12.5 fF kick capacitor (CKICK) from smpb now lifts pgate at hold entry and turns MTOP off before the gate falls. MDIS then pulls the gate to the bottom plate, so MS and MIN open together without the gate charge passing the capacitor top, and MPGT (now W=0.84) takes pgate with the capacitor top as the pair falls. MOFF, now 0.42/0.7, pulls the gate down more slowly than MDIS. MPI3 at L=1 with CDLY at 4 x 4 um delays MBOT to 1 to 3 ns after MS has opened. MPGS reaches pgate through an lvt cascode (MPGC, held at vdd in hold by MCAS), because pgate now rises to vin plus the boost while smp is low, and the kick's pull on smpb is met by MPI1 at W=2 and MNI1 at W=0.6. The held error is now -1.9 to -2.6 mV at slow_cold, -2.0 to -3.3 mV at typical and -2.3 to -4.3 mV at fast_hot, and vin dips by at most 25, 29 and 42 mV. The largest terminal voltage in `bootstrap_stress` is 1.86 V at slow_cold (1.97 V before), 2.01 V at fast_hot (2.02 V before) and 1.892 V at typical, against 1.886 V before. The rest of the error is mostly MS's own channel charge, which a W=6, L=0.3 device puts at a few millivolts on 1.4 pF.
- **A `.ic` on the bootstrap capacitor gave a false start.** Its bottom node started at 2.12 V and showed as stress. The stress bench starts from the operating point, and the wake bench covers an empty capacitor.

## Comparator

- **A standard-Vt input pair did not turn on at 0.75 V common mode.** At slow_cold the pair had only 0.95 V of source-gate voltage, so the comparator never fired. The pair and the latch PMOS are pfet_01v8_lvt.
- **Offset far too large at 0 V common mode.** A small latch gave 27 mV sigma at typical, and standard-Vt latch PMOS made it worse (over 200 mV), because the pair leaves saturation before the latch starts. A long-L pair (W=4, L=1) and a large lvt PMOS and NMOS latch bring it to 7.3 mV at typical (`make offset-cm`).
- **Offset against the C_OF range, and its change with common mode.** The kit's lvt PMOS mismatch needs about 15 um2 a device for 4 mV, about 100 fF of gate on each top plate, which the parasitic budget cannot take, so the offset stays at 6 to 9 mV sigma at 0 V common mode. With a 7-unit bridge and the half range taken as 127.5 steps, the offset spanned 2 to 3 times the range at 3 sigma, and it moved by 2.35 mV sigma between 0.75 V and 0 V at fast_hot. A 15-unit bridge (154 uV a step) against the 253-step half range now holds it (cof_range -0.47 to 0.63), and the second 8-unit step gives the early decisions 9 LSB of redundancy against a worst change of 3.4 LSB (`make offset-cm`).
- **Noise is twice the budgeted estimate.** The frozen-integration .noise estimate gives 282 uV at typical and 212 uV at slow_cold against 150 and 110 uV. The C_OF step stays below it at every corner (row cof_step), and the authentication model must use these figures.
- **Offset search by slow ramp was unreliable or slow.** With default tolerances the ramp gave false crossings, and with tight ones a run took 40 to 90 s. A binary search that alters the sources between short transients takes about 4 s.
- **Noise at the balanced DC point meant nothing,** because the input pair sits in triode there. The noise copy of the comparator is frozen at the end of integration by noiseless loads.
- **The noise bench read the buffered outputs after the buffers went in.** `cof_noise` finds the end of integration from the latch outputs, and with the buffers in the cell it read the ports and printed 92.6 uV at slow_cold. It now reads the latch nodes inside the cell (212 uV at slow_cold, as before the buffers).

## Benches

- **The first whole-circuit runs took 3.5 minutes a microsecond.** The `.tran` step of 0.1 ns also capped the internal step, forcing 87,000 points on an eight-level run. Each whole-circuit deck now gives a maximum step of 2 ns, and KLU, which cut the matrix time by a quarter.
- **The power bench read the logic's power with the wrong sign.** The PMOS header's drain current reads positive while it feeds vddl. The sign check in the split refused the run, as it should, and the sign is now taken as positive.
- **Transistor-logic runs were killed for memory.** Each run with the synthesized logic takes about 7 GB, and two of them beside six whole-circuit runs filled the 23 GB machine. CI runs at most six simulations at once.
- **The machine went down during long runs.** Four times on 2026-12-24 the machine was shut down before the runs on it ended: during `.ci/run` of 99aa80e with both configurations side by side (cdac_core's two jobs beside teak_tally's six), during `.ci/run` of 51e16c2 side by side with a two-job model_adc run beside it, during a seven-job model_adc run alone, and about a quarter of an hour into a session with what was running not recorded. Memory was not recorded in any of them, so the cause is not shown. A model_adc run of two samples at fast_hot held at most 1.1 GB (`/usr/bin/time -v`), and its 60 runs on five jobs left 23.7 GB of the 24 available, so the model runs alone do not explain it; six jobs of teak_tally reach about 23 of the 23.5 GB when the two transistor-logic runs overlap, and the machine has no swap. The configurations run one after the other again, as in the landed CI run of e4d579a, which costs cdac_core's four minutes.
- **xtrtol=7 moved codes, so it is not used.** With any XSPICE device ngspice cuts trtol to 1, and `set xtrtol=7` restores 7, which halved the time of the convert and wake decks. It was kept only if every code and decision stayed the same. Over the first cut's design it did not. Convert at slow_cold gave 200 and 823 against 199 and 824 at two of its eight levels, wake at typical gave 711 712 711 711 against 712 712 712 712, and pair 3 of signature seed 3 stayed at 1 through window A where it had flipped. Convert at fast_hot, wake at slow_cold and fast_hot and signature seed 1 were unchanged (`signoff sim`, both settings, 2026-12-23). Every deck runs with trtol at 1.
- **reltol 1e-3 breaks the signature decisions.** With the signature deck at reltol 1e-3 (and xtrtol 7), seed 3 found null code 68 against 52, and the three seeds gave 7, 2 and 1 order errors against 0. The deck stays at reltol 1e-4.
- **The whole-circuit runs cost twice the CI budget.** A profile of the signature deck (`rusage all`, first 0.6 us at typical) showed 77 % of the analysis time in device evaluation of about 2,500 transistors, 25 % of the time points rejected, and 70 to 95 s of netlist expansion before the first step. Device bypass (`bypass=1` in the decks' options) cut the load time from 68 to 37 s on that profile. Over a whole signoff run it left every code of convert and wake, the null code and all 96 decisions of the three signature seeds and the powerdown current unchanged, moved the top-plate levels by at most 0.5 uV and the power by 0.2 uW (47.7 to 47.9 uW), and took the ngspice runs from 301 to 201 CPU-minutes.
- **A block bench with tight tolerances ran for over 10 minutes.** `block_msb_decode` with gmin and abstol at 1e-15 and 256 drivers was far too slow, and with default tolerances, gear and KLU it takes 8 s.
- **Signoff would not judge the signature rows when every seed gave the same counts.** With a 154 uV step, ten times the pair signal, all four pairs of a seed flip at the same code, so the three seeds gave equal figures and nothing showed that mismatch acted. The bench now prints the top-plate difference before each decision, its spread over the pairs (26 to 41 uV) and the C_OF step seen at the comparator (151.5 to 151.9 uV) beside the counts.
- **Power rose again when the parts were merged.** The decode change alone gave 41.7 uW, but with the twelve-decision logic (one more clock gate and a flop for valid), the comparator's output buffers and the larger bootstrap switch the CI run reads 47.7 uW (logic 27.6, rest of vdd 17.0, vref 3.2). The row is met, and the 10 % margin aimed at stands open in `signoff/pending`.

- **The staged entry ran past the end of the from-wake entry deck.** The deck stopped at 3.05 us, and with the 40-cycle entry the top-plate reset opens at 2.91 us and the first firing follows about 156 ns later, so the post found no firing and the run gave no value (`signoff sim` of 2026-12-24 at typical). The from-wake case now stops at 3.15 us, one cycle after that firing, and the case after a conversion runs to 4.15 us.
- **The whole-circuit entry deck is not the short block bench that the entry edge asked for.** Each of its six runs simulates the whole converter for 3.15 or 4.15 us, 33.2 CPU-minutes in all in the CI run of 5e7584c and 48.7 on the extracted core in the CI run of f8acd70. A bench of the array, its drivers, the sampling and reset switches and the input source alone, driven by recorded line edges, has not been written (`signoff/pending`, ci_cost).
- **A 1 ns step bound in the model's decks moved the model's figures.** The model's array and switch decks are held at their 0.1 ns print step, because ngspice takes the smaller of the print step and a fiftieth of the run as its largest step; the switch deck spends 13 of the 34 CPU-seconds of a model_adc run on 97,000 points. With `tran 0.1n T 0 1n` the held errors moved by under 0.1 uV and the array's MSB fall by 1e-9 of itself, and model_adc took 22.5 CPU-minutes for its 60 runs against 33.8 (`signoff sim` of 2026-12-25 on f8acd70's circuit). But the model's seeded noise turned those sub-microvolt moves into other codes: SNDR, SFDR, DNL or INL moved at 5 of the 60 seeds, by up to 0.12 dB and 0.004 LSB. A change that moves codes does not buy time here, so the print step stays the bound, and the model's benches stay at 60.2 CPU-minutes against their 60 (CI run of f8acd70).

## Drawn core

- **Top plates shorted to bottom plates in the first extraction.** Magic's `load` reopens a cell saved by an earlier run and paints over it, so a wide m4 jog from a first draft stayed in the cell and touched the bottom-plate contact of every unit in the last row. The script now deletes its own cells before drawing, and the jog leaves the strap at least 0.3 um above that contact.
- **Ring rows were wide metal3.** The merged dummy plates along the top and bottom rows are over 3 um tall, so they need 0.4 um to the array (met3.3d) where 0.3 um had been left. Both ring rows step back by 0.1 um on their inner side.
- **dac_dnl missed by up to 1.25 LSB.** The floating bridge nodes' metal2 tracks ran beside switched tracks (the msb_n lines beside br_p gave 57.7 fF, and the alphabetical order of the buses put br_n beside bit_p_7 and redundant_n), so switching those lines moved the bridge nodes and changed the steps. Grounded guard tracks on both sides of each bridge track, and the other side's bridge bus placed between vss and a guard, brought it to 0.44 to 0.52 LSB. Deleting the 237 fF between the P and N straps from the extracted netlist had moved it only from 0.48 to 0.49 LSB.
- **The first strap shield broke metal4 spacing.** A shield centred in the gap came too close to the unit's own metal4, which reaches 173 nm into the gap. The shield now sits at 298 nm.
- **The cdac_steps bench took 30 CPU-minutes a corner.** It stepped each of the 548 bottom-plate lines in turn. It now switches the 256 MSB lines of a side together, as a conversion does, in 38 slots, and takes about 2.6 CPU-minutes a corner.
- **Cp/Cs of 34 to 41 % with the strap shields.** The grounded metal4 shield between each P and N strap of the alternating columns held 519 fF of each top plate to vss. The pairs now alternate P N and N P, so same-side straps are neighbours, each strap sits on the outer side of its pair, and the shields are gone.
- **The P and N straps of a pair still coupled by 93 fF.** Magic couples parallel metal4 edges up to 8 um apart, and the two straps of a pair were 3.5 um apart with nothing between them, which counts twice against the differential step. Each unit's bottom-plate contact is now drawn up its whole row as a metal4 bar between the straps, which left 6.2 fF between the top plates and added about 0.5 fF a unit in parallel with the unit.
- **Units of the first and last rows were light on one side.** The straps ended at the top-plate contacts of the end rows, so the far half of those plates had no strap over it, and units there were up to 0.64 fF lighter than the rest on the side whose strap left at the other end. The straps now cover every plate from end to end, and the wiring in parallel with the two units of a pair differs by 15 aF rms (111 aF in the first drawn core).
- **Strap exits over the ring.** Nine exits a side crossing the ring's merged metal3 gave 20 fF to vss on each top plate. The ring rows now leave the column gap open under each exit, reach only the dummies' own plates on their outer side, and are tied to vss by a metal2 line under each row, which brought it to 9.4 fF.
- **The two bridge nodes coupled by 73 fF.** Their tracks ran side by side between one pair of guards. A guard track now runs between them too (24 tracks a row half, pitch 8.75 um instead of 8.4), the bridge units sit in the outermost pair columns next to the banks, and the bridge buses and joins keep 2.1 um from their neighbours. The coupling fell to 14 fF and br_p's capacitance to vss from 181 to 135 fF. An empty track on each side of every bridge track took that to 99 fF but the pitch to 10.15 um, so it was not kept.
- **Metal1 floors under the capm did nothing.** Magic keeps the capm on the metal3 plane, and an isolated unit shows 65 aF from its top plate to the substrate. An m1 floor under each capm, tied to the unit's own track, left the 38.5 fF from top_p to the substrate unchanged within 1 fF, so it was removed. That capacitance is still the largest parasitic of the top plates, and its source is not yet found.
- **The top plates' 30.3 fF to the substrate came from openings in metal3 beside the straps.** For each top plate, Magic's full netlist was summed by the other net, and the flattened layout was extracted again with the straps cut into one piece a unit site and with the exits and the bus cut off. About 34 aF sits at every unit site, where a strap's fringe passes the plates through the openings in metal3: the 1.2 um wide hole beside each capm, which capm.11 keeps the plate extension out of (6.4 fF a plate), the row gaps (about 4 fF) and the narrow column gaps. Of the rest, the joiners and strap ends at the array edge hold about 6.5 fF, the nine exits across the ring 1.5 fF and the bus beyond the ring 5.5 fF, besides 3.3 of the 9.4 fF to vss. Each main unit other than a bridge unit now has a metal2 floor under the half of that hole on its strap side, tied to its own bottom plate. The substrate share fell to 23.9 fF on top_p and 23.6 fF on top_n, and the wiring in parallel with the units rose from 833 to 852 fF (about 36 aF a unit). The floor lies over the tracks that cross the hole, which added 324 fF between bottom-plate lines, 70 fF of it between MSB lines of one side. With the floors, cdac_steps (`signoff run signoff/cdac_core.toml`, SIGNOFF PASS) read Cp/Cs of 6.71, 6.04 and 7.45 % at typical, slow_cold and fast_hot against 7.12, 6.37 and 7.94 % on e4d579a, dac_dnl of 0.095, 0.079 and 0.107 LSB, and a C_OF step of 133.6, 129.2 and 130.6 uV. In the CI run of f8acd70 convert read Cp/Cs of 5.79, 5.34 and 6.30 % at typical, slow_cold and fast_hot against 6.18, 5.67 and 6.77 % in the CI run of af501ee, and power 47.96 uW against 47.25 (vref 13.29 against 12.54 uW). Floors under the whole strap side took another 1.4 fF for 440 fF more between lines and were not kept. Cp/Cs is still over 6 % at fast_hot.
- **DRC after the ring rows were narrowed.** The br_p bus's via stack came within 0.9 um of a corner dummy's capm (capm.11 and capm.2b_a). The top-plate buses now run 1.2 um beyond the ring.
- **C_OF lines of the last bank column reached the top plate.** The first main strap's fringe fell on the bottom plates of the bank column beside it, 0.34 and 0.37 fF from top_p to the lines of bits 6 and 7, which adds 5 to 10 % to those bits past the bridge. That column's strap is now widened to its plate's edge, which leaves no C_OF line on a top plate and adds 1.7 fF to the bridge.
- **The extracted core doubled the cost of a whole-circuit run.** Magic's netlist of the core holds 10,897 capacitors over 554 nets, most of them couplings between bottom-plate lines, and the convert deck took 26.9 CPU-minutes at typical instead of about 13. Every bottom-plate line is held by its driver through a conversion, so `scripts/lump_couplings.py` moves each coupling between two such lines to ground on both nets and keeps every coupling that touches a top plate or a bridge node (1,769 of them). Each net keeps its total capacitance. Convert at typical on the lumped netlist took 17.7 CPU-minutes.
- **The planted bank fault no longer reached a bench.** It moved the offset bank onto the top plate in the schematic generator, but once the benches simulate the extracted core, the schematic only feeds LVS, and cof_step would not move. The planted circuit fault is now a comparator input device resized to W=3.5 while its partner stays at W=4. At half width, or with a regular-threshold device in place of the lvt one, the offset passed the cof_offset search's 100 mV window (and a widened 400 mV one), so the row got no value, which is no catch. At W=3.5 the offset is -57 to -79 mV over 20 seeds at typical and cof_range reads -2.5.
- **The power row failed on the extracted core.** With the lumped netlist, the CI run of 364ba7b read 53.0 uW against the 50 uW row, with vref at 20.7 uW instead of 3.5. The extracted MSB lines carry 18.6 fF of wire each and the 128-unit line 1.25 pF, against estimates of 1 to 18 fF, and lumping charges the couplings between lines that switch together, which draw no charge in the circuit. The layout key of cdac_core was taken out of the models configuration again, so the whole-circuit benches simulate the schematic core. Power on Magic's full netlist has not been run.
- **The switched top plate dipped to -0.22 V after the MSB step.** With the extracted core, near mid-scale at slow_cold, the 256 MSB lines of a side fell in about 0.5 ns, faster than the drivers of the held lines could follow. The other side's MSB lines, coupled by about 5.6 fF a pair, fell from 1.5 to 0.6 V, the 128-unit line to 0.83 V and vref by 75 mV, and top_p reached -0.224 V before settling at 0.04 V (first conversion of the convert deck at a level 2.5 LSB above mid-scale). At typical and fast_hot it reached -0.013 and -0.009 V, and on the schematic core, whose lines carry less wire, -0.18 to -0.24 V at -176 mV. The 16 unit drivers of each row now pull down through one minimum NMOS (the row's foot), which stretches the MSB edge to about 3 ns. The same run then gives -0.005 V at slow_cold and -0.029 V at fast_hot, both at a later step. A held-low MSB line now dips to -0.25 to -0.30 V for about 0.2 ns when lines of the other side fall, because its foot is shared. It is a driven line and recovers, so no charge is lost from a top plate. In the convert deck the lowest top plate is now -0.042, -0.036 and -0.130 V at typical, slow_cold and fast_hot. The fast_hot figure is top_p in the first conversion (-1.23 V), where top_p sits near 0.13 V and is the plate that is not switched.
- **Grounding the bootstrap capacitor's bottom plate late did not stop the drag on the input.** With MBOT enabled only once mid, and so the switch gate, is low (a PMOS on mid in series with MPI3), the bottom plate still fell from 1.5 to 0.2 V at hold entry at slow_cold, and the held error stayed at -7 to -10 mV from 0 to 1.5 V. MTOP stays on until the gate is well below the capacitor top, so the off path discharges the capacitor top through it while MIN still ties the bottom plate to vin. The bottom plate also went to -0.27 V at 0 V input, against -0.13 V before. A 3 x 3 um MIM from smpb to pgate, which turns MTOP off at hold entry, halved the held error (-2.4 to -4.2 mV at slow_cold, -4.6 to -5.8 mV at typical) and kept the bottom plate above -0.04 V, but it put 2.79 V across MPGS's gate and drain, and 2.14 V on MTOP and MPGB, because the capacitor top stays at vin + vdd while the gate is already low. Neither change was kept.
- **At fast_hot the stress row leaves no room for an edge past a rail.** vdd is itself 1.95 V there, so any node of the switch that passes a rail fails some device. In the bootstrap_stress bench at fast_hot (`signoff sim` of 2026-12-24, switch of main) 48 terminal pairs on 20 of the 23 devices read above 1.95 V, the worst MPI1 gate to drain at 2.0135 V. smpb reaches 2.013 V when CKICK kicks it back as MPGT lifts pgate at hold entry, and -0.059 V when MPGS pulls pgate down at the start of tracking. smpbd falls to -0.059 V from the fast smpd edge, and mid reaches 2.012 V through MOFFC as the gate rises. The input smp itself swings from -0.036 to 1.989 V from the inverter that drives it. A MIM to ground on smp (55 or 300 fF) gave 2.100 and 2.196 V, because the slower edge stressed other devices, and smp still reached 1.953 V. Stronger smpb inverters with about 55 fF on smpb and 20 fF on mid gave 2.015 V (smpd then undershot), longer second-stage devices with a larger CDLY 2.017 V, and loads on smpb, mid and smpd 2.009 V, with the boost down from 1.50 to 1.38 V and the held error turned positive (+3.1 to +6.4 mV). Each load moved the overshoot to the next node. None was kept; the row stays unmet at fast_hot (`signoff/pending`).
- **Lumping overstated the extracted core's power.** Magic's full netlist of the core read 49.63 uW in the power bench at typical (logic 15.37, rest of vdd 16.85, vref 17.40), against 53.0 uW with every coupling between driven lines lumped to ground. With only the couplings between MSB lines of one side removed, which always switch together in convert mode, the same bench read 49.65 uW, and convert at typical gave the same eight codes, fit and gain as on the full netlist, so the whole-circuit benches now simulate that netlist. In authenticate mode one MSB line rises at a time, so the removed couplings would only load that line's driver and briefly kick its held neighbours, which their drivers restore long before the comparator fires. The reduction saves little time (convert 22.8 against 24.8 CPU-minutes, power 35.3 against 40.6). The power row is met by 0.35 uW, far short of the 45 uW aimed at, because the couplings between lines that switch at different times cost about 12.5 uW of vref.

- **Couplings between lines that move at different times kept the extracted core's power near the row.** In each row half the tracks ran in the order of their columns, so the P and N lines of every pair site, and the two sides of every step, ran side by side at 0.35 um for up to 75 um. Those couplings came to 5.6 pF and about 12.5 uW of vref, and the power bench read 51.64 uW on the reduced netlist (`signoff sim` of 2026-12-24, core of 82a90bb). Each row half now puts the MSB lines of one side in a block at one end and the other side's at the other end, with the held lines and the step lines between them, and the rows alternate, so the only close neighbours at the minimum pitch are MSB lines of one side, which fall together. The tracks run on metal1 under the plates and rise to metal2 beyond the ring, and the rest of the row height goes to the gaps between lines that move at different times. The couplings between such lines fell to 2.8 pF, and power to 47.25 uW. Doubling the pitch of the edge buses and joins cut 332 fF of them but added 477 fF to held nets and 17 um of width, narrowing the bottom-plate bars saved 30 fF, and grouping the step lines with the held lines at the sides traded 270 fF more moving coupling for 620 fF less held coupling. None of these was kept.
- **The reduced netlist hid a plate dip that the full netlist showed.** Moving the couplings between the two sides of one step to ground keeps each conversion's charge, but a line held by its driver no longer sees the kick of its partner's fall. On the core before the track reorder, with the two MSB lines of a pair site side by side, convert at typical gave the same codes on both netlists but a lowest top plate of +15.5 mV on the reduced one against -30.0 mV on the full one (`signoff sim` of 2026-12-24). With the lines apart the two read +0.54 and -0.25 mV.

## Measurement code and model

- **Five one-line slips in the measurement scripts passed every test.** Reversed dout bits, swapped min and max in the MSB step, the side read from bit 9, the moving-input guard removed and the null code cut to 7 bits all left the tests green, because no test ran the post scripts. `tests/test_posts.py` now runs convert, wake and signature on synthetic runs with known codes, sides and null codes (29 N, 35 P, 135 P, 200 N), and each of the five slips fails it.
- **A failed offset-search step read as a low decision.** ngspice keeps a failed measure's old value, so a transient that stopped early still gave a plausible offset. The deck now writes each step's input, both outputs and last time point, and `tally/offset.py` replays the search and refuses a step that stopped short, did not resolve, or does not follow the decisions before it.
- **Power-down current netted the supplies.** The deck added the signed currents of vdd and vref, so current flowing back into vref would have hidden current drawn from vdd. Each source's delivered current is now printed apart and the row adds their magnitudes (0.285 and 0.014 uA at fast_hot, 0.299 uA in all, as before).
- **wake_error compared a run with itself.** The first code was held against the fourth of the same run, so an error lasting four conversions passed. Each code is now held against the level that the input and the run's own Cp/Cs (from the last conversion's MSB step) predict.
- **The noise band stops short of its edge.** A sweep of 20 points a decade ends at its last point below 1/(2 t_int), 631 MHz against 652 MHz at typical. It is kept, because more noise would only lower the step over noise, and the post script checks that the sweep ends within a twentieth of a decade of the edge.
- **The model's noise deck stopped at a source's corner at some seeds.** At fast_hot the transient of the model's copy of the offset bank's noise bench stopped with the timestep too small at the C_OF step's 1 ns corner (100 ns, samples 12 and 13 of a 14-sample run) or at the clock's corners (200 and 231.3 ns, samples 8 and 13 of a 20-sample run), so t_latch, the noise band's edge and the whole run gave no value, and sndr, dnl, missing_codes and sfdr read as not measured (`signoff sim ... model_adc --corner fast_hot` of 2026-12-24 on 51e16c2). The deck ran the trapezoidal rule at reltol 1e-5 and chgtol 1e-18. The model's copy now runs gear integration. On the three failing samples that gave total noise of 353.73 to 353.85 uV with t_latch within 0.1 ps of a run that did not stop (a 2 ns step, or the C_OF plate held low). The offset bank's own noise bench is unchanged.
- **A node named vref became a parameter.** The model's array deck tied the bottom-plate lines to a node named vref on continuation lines of the core's instance, and ngspice's compatibility mode read that name as the parameter {vref}, a floating node. The MSB fall read 0.98 V instead of 0.71 V. The node is now named held, and a run whose log names a node in braces fails.
- **The model missed the transistors by 2 LSB on the extracted core.** model_match read 1 LSB on the schematic core and 2 LSB once the core's layout key was set (CI run of 8c3ae28), with a model Cp/Cs of 6.36 % against the convert bench's 6.92 %. On the current extracted core it read 3 LSB, the model giving 55 and 968 at the end levels where the transistors give 52 and 971 (`signoff sim ... model_match --corner typical` of 2026-12-24, before the fix). No plate load was missing from the gain. The held plate follows the switched one by about 0.5 % of its fall through the couplings between the sides (6.2 fF from plate to plate and 2 fF from each side's MSB lines to the other plate in the extracted core), and the model moved only the switched plate. The convert bench reads Cp/Cs from the differential step, and the array deck read it from the switched plate alone. The array deck now reads both plates in each MSB step, and the model moves the other plate in every step by the plates' coupling found there plus the step's own lines' coupling to that plate from the netlist. The deck also takes every load on the plates from the top level, which added the top-plate reset switches and replaced the bare bridge reset devices with the reset cell (0.2 mV on a 690.9 mV fall). The same run after the fix gives all eight codes as the transistors do (0 LSB), with Cp/Cs of 6.95 % on the switched plate and 7.48 % from the differential step against the convert deck's 7.46 to 7.48 %.

## Logic

- **Bottom-plate lines pulsed in the synthesized logic.** The lines were decoded from the binary cycle counter and the decisions (an N line was the decision inverted and gated by the step's cycle), so two to four counter bits changing at once pulsed some lines for 0.27 to 0.64 ns in logic-only transistor runs. A pulse that pulls a lower side's line down pushes its floating plate below ground, and the charge taken by the junctions stays. Every line to the analog blocks but cmp_clk is now a flip-flop output: step j's two lines load {cmp_p, !cmp_p} on the edge that starts cycle 3 + j and clear on the edge that starts cycle 15, and the P lines are the decisions. A pytest test reads the synthesized netlist and fails if any such port is driven by anything but a flip-flop's Q.
- **The sequence entry from a tracking cycle still drove the plates below ground.** Lowering every bottom plate on one edge while the sampling switches held the top plates moved about 2 pC through each switch, and with the bench's 1 kohm source the top plate could not follow a driver edge of a fraction of a nanosecond. With a full-scale input top_n fell from 0 V to -1.03 V at typical and the vinn pin to -0.78 V (entry bench, after a conversion). The entry now lowers at most 16 units a side an edge over 40 cycles: with every row selected the MSB units fall a column an edge, and the 128, 64, 32 and 16-unit lines each fall on the edge on which MSB columns rise by their count less one column. The entry bench then read -0.067, -0.068 and -0.064 V at typical, slow_cold and fast_hot (`signoff sim` of 2026-12-24, schematic core).
- **The C_OF plates pulled the bridge nodes below ground when they fell.** With the bridge reset closed a cycle before, lowering the whole bank at once after wake took br_p and br_n to -1.08 V and put 2.87 V between the reset switch's gate and drain at typical (entry bench, from wake with mode high). The reset switch cannot hold 0.7 pF against an edge of under a nanosecond. The C_OF plates are now low from reset and their isolation clamps (or2b) hold them low in power-down, so they never fall onto a held bridge node; they rise only for an authenticate code. The reset lines' clamps run on vref, so a reset switch's gate reaches vref and not vdd and its edge overshoot. The reset switches then saw at most 1.63, 1.66 and 1.56 V (same runs).
- **Power missed once the extracted core and the flip-flop lines met.** The line flip-flops took the logic from 15.4 to 17.0 uW, and the power bench on the extracted core read 50.97 uW against 50 (CI run of 8c3ae28), where each change alone had stayed under the row (49.63 uW on the extracted core with the old logic, 37.5 uW on the schematic core with the new). The whole-circuit benches are back on the schematic core until the drawn core's coupling between driven lines is cut (and because the run took 6,972 s).
- **The power row was met only on the kit's plain cell netlists.** Every standard cell was simulated from the kit's SPICE, which has no junction areas or in-cell wiring, and the logic's nets had no wire load. A dfrtp_1 then drew 16.8 fJ a cycle from its clock, against 43.0 fJ extracted from the kit's layout and 40.4 fJ in the kit's Liberty, and the power bench read 47.96 uW (CI run of f8acd70). Every kit cell is now simulated from signoff's extraction of its layout, and every net of the synthesized logic carries the Liberty's wire-load length at the flow's metal1 capacitance (7.4 pF in all). By the Liberty estimate (`make logic-power`), three changes took the logic from 37.8 to 30.9 uW: cmp_clk from one nor2 on clk in place of a clock gate and an inverter (35.8 uW), the authenticate registers seeing the frame boundary only when a sequence starts or ends, whose next-state logic had evaluated twice every conversion (31.4 uW), and the synchronizer and dout's count bits behind the authenticate clock gate, two gates fewer (30.9 uW). A Gray-coded counter (0.3 uW more), the comparator gated into each line bank (0.3 uW less for 30 more cells), a counter with synchronous reset (0.1 uW less) and latched adder inputs (about 0.9 uW less in a scratch estimate, with a latch that closes on the edge that clears the lines) were not kept. On transistors the power bench now reads 66.71 uW (logic 32.80, rest of vdd 20.59, vref 13.33, CI run of 3795813), and the row is still missed (`signoff/pending`, power): the comparator draws about 1 pJ a decision from vdd in its long-channel latch, 12.4 pJ a conversion (scratch run of the comparator alone at typical), and vref about 13 uW through the core's wiring. Merging each extracted cell's capacitors to its supply pins into one to ground did not shorten the power deck (1,094 against 1,015 s for its first 1.2 us), so the extraction is simulated as signoff writes it.
