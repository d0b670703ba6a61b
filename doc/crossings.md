# Block benches at the crossings

CI signs off at three corners (typical, slow_cold and fast_hot), each with process, supply, temperature and passives moving together. The ranges also allow crossings, so each block's shortest bench was run once, outside CI, at four more combinations. The corners are set in `benches/crossings.toml`, and a block is rerun with

```
signoff sim benches/crossings.toml BENCH --corner slow_cold,fast_hot_low_supply,fast_slow_passives,slow_fast_passives
```

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.7 V | -40 C | high |
| fast_hot_low_supply | ff | 1.7 V | 85 C | low |
| fast_slow_passives | ff | 1.95 V | 85 C | high |
| slow_fast_passives | ss | 1.7 V | -40 C | low |

vref is 1.5 V throughout. Every figure below is from the schematic with estimated wire loads.

## Bit driver

`block_bit_driver` switches a 128-unit load from vref to 0 and back, and holds each state to measure leakage (run of 2026-12-23).

| Corner | Fall (ns) | Rise (ns) | Leakage high (nA) | Leakage low (nA) |
|---|---|---|---|---|
| slow_cold | 3.1 | 7.6 | 0.000001 | 0.0003 |
| fast_hot_low_supply | 2.0 | 6.1 | 0.054 | 0.002 |
| fast_slow_passives | 2.9 | 10.1 | 0.054 | 0.003 |
| slow_fast_passives | 1.9 | 4.6 | 0.000002 | 0.0003 |

The slowest rise, 10.1 ns with fast transistors and high-capacitance units, still settles well inside the 62.5 ns cycle.

## Reset switch

`block_reset_switch` resets 1.36 pF from 0.75 V with the gate driven from an isolation clamp on vref, as in the whole circuit, then holds a floating plate at 0.75 V and 1.5 V for 1 us (`signoff sim` of 2026-12-24, after the reset lines moved to vref).

| Corner | Reset (ns) | Injection (uV) | Leakage at 1.5 V (pA) | Drift at 1.5 V over 1 us (uV) |
|---|---|---|---|---|
| typical | 23.8 | -500 | 0.15 | 0 |
| slow_cold | 25.7 | -418 | 0.002 | 0 |
| fast_hot | 20.8 | -589 | 23.1 | 19 |

The hot corners leak 23 pA, which moves a floating top plate by 15 to 20 uV a microsecond at 1.5 V. A top plate floats near 0 V in authenticate mode, where the switch leaks far less. The authentication model, not built yet, must carry this leakage at each condition.

## Wake gate

`block_wake_gate` releases power-down with vddl at 0 V, runs the clock, puts the block through a 150 ns sleep, and sleeps again (run of 2026-12-23).

| Corner | vddl good (ns) | rst_n (ns) | vddl at rst_n (of vdd) | First logic clock (ns) | Short sleep, rst_n (ns) | Asleep (nA) |
|---|---|---|---|---|---|---|
| slow_cold | 53.6 | 60.2 | 0.94 | 125.4 | 20.4 | 1.25 |
| fast_hot_low_supply | 57.0 | 92.9 | 0.99 | 187.8 | 39.4 | 1.01 |
| fast_slow_passives | 57.8 | 99.0 | 0.99 | 187.7 | 44.1 | 1.40 |
| slow_fast_passives | 42.7 | 48.3 | 0.94 | 125.4 | 20.4 | 1.24 |

Every crossing releases the reset only with vddl at 0.94 of vdd or more, and the first clock pulse is a whole 31.2 ns wide. The hot crossings lose one clock cycle in the detector, which the wake delay (419 ns at the CI corners against 1000 ns) absorbs.

## Wake detector

`block_wake_detector` ramps vddl up and down (run of 2026-12-23).

| Corner | Rises at (of vdd) | Falls at (of vdd) |
|---|---|---|
| slow_cold | 0.915 | 0.427 |
| fast_hot_low_supply | 0.940 | 0.588 |
| fast_slow_passives | 0.952 | 0.601 |
| slow_fast_passives | 0.915 | 0.427 |

## Unit driver and MSB decode

`block_unit_driver` drives one unit from its row and column lines, and `block_msb_decode` runs one side's decode with its 256 drivers through a conversion and an authenticate selection (runs of 2026-12-23, after the decode change).

| Corner | Slowest settling (ns) | Leakage a driver (nA) | Convert energy, vdd and vref (pJ) | Units up when one is selected |
|---|---|---|---|---|
| slow_cold | 1.49 | 0.004 | 1.27, 1.70 | 1.00 |
| fast_hot_low_supply | 0.67 | 0.032 | 1.40, 1.51 | 1.00 |
| fast_slow_passives | 0.92 | 0.035 | 1.81, 1.64 | 1.00 |
| slow_fast_passives | 1.12 | 0.004 | 1.27, 1.56 | 1.00 |

## Comparator

`cof_noise` gives the C_OF step at the comparator and the comparator's input-referred noise from its frozen-integration .noise estimate (runs of 2026-12-23, with the output buffers).

| Corner | C_OF step (uV) | Noise (uV) | Step over noise | Integration (ns) |
|---|---|---|---|---|
| slow_cold | 154.7 | 211.8 | 0.73 | 1.09 |
| fast_hot_low_supply | 154.2 | 331.9 | 0.46 | 0.75 |
| fast_slow_passives | 154.7 | 353.5 | 0.44 | 0.56 |
| slow_fast_passives | 154.2 | 211.8 | 0.73 | 1.08 |

The comparator resolves at every crossing, and the step stays under 0.75 of the noise.

## Bootstrap switch

`bootstrap_stress` tracks a full-scale 500 kHz sine and prints the largest terminal voltage of any device in the switch (runs of 2026-12-23).

| Corner | Largest terminal voltage (V) | Gate over input (V) | Held error (mV) |
|---|---|---|---|
| slow_cold | 1.97 | 1.44 | 9.4 |
| fast_hot_low_supply | 1.77 | 1.36 | 11.3 |
| fast_slow_passives | 2.02 | 1.63 | 12.1 |
| slow_fast_passives | 1.91 | 1.38 | 10.6 |

The switch works at every crossing, but it misses the 1.95 V stress limit where it misses at the CI corners: 2.02 V with fast transistors at 1.95 V, whatever the passives, and 1.97 V at slow_cold. The row bootstrap_stress stands in `signoff/pending` with these figures.
