# Comparator offset against common mode

The converter samples both top plates at 0.75 V and switches one side's step down after each decision, so the top-plate common mode falls with every step whatever the code. The comparator offset follows it. Decisions 1 to 6 are covered by the second 8-unit step, which gives them 9 LSB of redundancy, and that redundancy must be at least twice the largest offset change between any of them and the last decision, at every corner. The later decisions are all made within about 25 mV of the last one, where the dummy unit absorbs what is left.

## Decision common modes

The array has 520 units a side, switched in steps of 256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1, and the top-plate parasitic Cp is taken as 5 % of Cs. A step of k units lowers the common mode by (vref/2) k / (520 (1 + Cp/Cs)), which puts the twelve decisions at these common modes.

| decision | units switched before it | common mode (mV) |
|---|---|---|
| 1 | 0 | 750.0 |
| 2 | 256 | 398.4 |
| 3 | 384 | 222.5 |
| 4 | 448 | 134.6 |
| 5 | 480 | 90.7 |
| 6 | 496 | 68.7 |
| 7 | 504 | 57.7 |
| 8 | 512 | 46.7 |
| 9 | 516 | 41.2 |
| 10 | 518 | 38.5 |
| 11 | 519 | 37.1 |
| 12 | 520 | 35.7 |

## Method

Each run uses the kit's mismatch sections (tt_mm, ss_mm and ff_mm) with a fixed seed, one ngspice thread and the netlist of the comparator schematic, output buffers included. The inputs are driven through 1 kohm with 1.36 pF on each input, and the comparator is clocked at 16 MHz. At each common mode a binary search of 14 steps over +-100 mV finds the input difference at which the decision changes. Each step is a fresh transient from the reset state, so no result carries memory of earlier decisions. A search pinned at its window edge, or a decision that does not resolve within the cycle, fails the run. The offset is positive when inp must exceed inn for outp to rise.

The offset at each decision is interpolated linearly between the measured common modes. The change is taken for every seed between each of decisions 1 to 6 and decision 12, and the worst over the seeds is given in LSB at the comparator input (vref / 512 times the attenuation Cs/(Cs+Cp), 2.79 mV).

## Results

The redundancy is at least twice the worst change at every corner.

| corner | worst change (mV) | worst change (LSB) | seed | decision | redundancy at least twice the change |
|---|---|---|---|---|---|
| typical | 6.87 | 2.46 | 9 | 1 | yes |
| slow_cold | 9.50 | 3.40 | 9 | 1 | yes |
| fast_hot | 4.62 | 1.66 | 9 | 1 | yes |

The offset sigma at each common mode and the mean at 0 V are given in mV. The offsets at 0 V are what the C_OF bank cancels in authenticate mode.

| corner | seeds | 750 mV | 500 mV | 250 mV | 150 mV | 100 mV | 75 mV | 50 mV | 25 mV | 0 mV | mean at 0 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 20 | 5.52 | 5.44 | 5.86 | 6.26 | 6.54 | 6.70 | 6.88 | 7.07 | 7.28 | -0.61 |
| slow_cold | 20 | 6.30 | 6.13 | 6.68 | 7.21 | 7.58 | 7.79 | 8.03 | 8.30 | 8.59 | -1.20 |
| fast_hot | 20 | 4.90 | 4.93 | 5.30 | 5.62 | 5.83 | 5.94 | 6.07 | 6.21 | 6.36 | 0.12 |

Made on 2026-12-23, on commit 4e1f57f, by:

```
python3 scripts/offset_cm.py
```

## Offsets of every seed (mV)

| corner | seed | 750 mV | 500 mV | 250 mV | 150 mV | 100 mV | 75 mV | 50 mV | 25 mV | 0 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1 | 3.36 | 2.68 | 1.56 | 0.91 | 0.53 | 0.32 | 0.12 | -0.12 | -0.36 |
| typical | 2 | 4.47 | 4.28 | 4.32 | 4.41 | 4.49 | 4.53 | 4.58 | 4.64 | 4.71 |
| typical | 3 | -3.27 | -3.38 | -3.81 | -4.14 | -4.35 | -4.47 | -4.60 | -4.73 | -4.88 |
| typical | 4 | -2.06 | -1.65 | -1.13 | -0.85 | -0.70 | -0.62 | -0.53 | -0.43 | -0.34 |
| typical | 5 | -10.50 | -10.30 | -10.86 | -11.42 | -11.79 | -12.01 | -12.24 | -12.51 | -12.79 |
| typical | 6 | 1.12 | 0.89 | 0.40 | 0.09 | -0.09 | -0.19 | -0.29 | -0.41 | -0.53 |
| typical | 7 | -7.20 | -6.89 | -6.93 | -7.09 | -7.20 | -7.27 | -7.35 | -7.44 | -7.54 |
| typical | 8 | 1.19 | 1.58 | 2.37 | 2.87 | 3.17 | 3.34 | 3.51 | 3.70 | 3.90 |
| typical | 9 | -7.65 | -8.36 | -10.58 | -12.10 | -13.07 | -13.59 | -14.17 | -14.79 | -15.45 |
| typical | 10 | 5.74 | 5.52 | 5.63 | 5.82 | 5.94 | 6.02 | 6.11 | 6.20 | 6.30 |
| typical | 11 | -2.84 | -3.41 | -4.91 | -5.90 | -6.51 | -6.85 | -7.22 | -7.60 | -8.03 |
| typical | 12 | 3.80 | 3.73 | 3.85 | 4.00 | 4.10 | 4.14 | 4.21 | 4.27 | 4.34 |
| typical | 13 | -1.79 | -2.20 | -3.29 | -3.99 | -4.43 | -4.67 | -4.94 | -5.22 | -5.51 |
| typical | 14 | 2.08 | 2.31 | 3.14 | 3.72 | 4.07 | 4.28 | 4.50 | 4.73 | 4.97 |
| typical | 15 | -3.70 | -3.97 | -4.84 | -5.46 | -5.84 | -6.05 | -6.28 | -6.52 | -6.79 |
| typical | 16 | 7.55 | 7.11 | 6.78 | 6.72 | 6.72 | 6.71 | 6.71 | 6.72 | 6.73 |
| typical | 17 | -0.69 | -1.13 | -2.09 | -2.69 | -3.07 | -3.27 | -3.49 | -3.72 | -3.97 |
| typical | 18 | -0.87 | -0.25 | 0.95 | 1.67 | 2.11 | 2.34 | 2.59 | 2.86 | 3.16 |
| typical | 19 | 7.37 | 7.21 | 7.55 | 7.89 | 8.12 | 8.26 | 8.40 | 8.58 | 8.75 |
| typical | 20 | 11.04 | 10.52 | 10.42 | 10.55 | 10.69 | 10.76 | 10.86 | 10.96 | 11.07 |
| slow_cold | 1 | 4.13 | 3.13 | 1.68 | 0.78 | 0.21 | -0.09 | -0.42 | -0.79 | -1.19 |
| slow_cold | 2 | 5.13 | 4.86 | 4.95 | 5.10 | 5.19 | 5.26 | 5.32 | 5.39 | 5.46 |
| slow_cold | 3 | -3.52 | -3.52 | -3.92 | -4.25 | -4.46 | -4.58 | -4.72 | -4.86 | -5.02 |
| slow_cold | 4 | -2.87 | -2.57 | -2.31 | -2.17 | -2.08 | -2.04 | -2.00 | -1.93 | -1.87 |
| slow_cold | 5 | -12.18 | -11.87 | -12.73 | -13.49 | -14.00 | -14.29 | -14.61 | -14.95 | -15.34 |
| slow_cold | 6 | 0.98 | 0.42 | -0.58 | -1.20 | -1.58 | -1.80 | -2.03 | -2.29 | -2.56 |
| slow_cold | 7 | -8.32 | -7.86 | -7.94 | -8.12 | -8.26 | -8.34 | -8.43 | -8.53 | -8.64 |
| slow_cold | 8 | 0.76 | 1.03 | 1.65 | 2.09 | 2.37 | 2.53 | 2.70 | 2.90 | 3.11 |
| slow_cold | 9 | -8.54 | -9.55 | -12.52 | -14.61 | -15.95 | -16.71 | -17.52 | -18.43 | -19.39 |
| slow_cold | 10 | 6.70 | 6.41 | 6.65 | 6.92 | 7.10 | 7.21 | 7.32 | 7.45 | 7.59 |
| slow_cold | 11 | -3.06 | -3.89 | -5.90 | -7.27 | -8.14 | -8.62 | -9.16 | -9.74 | -10.36 |
| slow_cold | 12 | 4.32 | 4.12 | 4.19 | 4.30 | 4.39 | 4.43 | 4.47 | 4.53 | 4.58 |
| slow_cold | 13 | -2.11 | -2.80 | -4.35 | -5.40 | -6.06 | -6.44 | -6.83 | -7.28 | -7.75 |
| slow_cold | 14 | 2.66 | 3.23 | 4.69 | 5.68 | 6.32 | 6.67 | 7.05 | 7.48 | 7.93 |
| slow_cold | 15 | -3.86 | -4.12 | -5.08 | -5.80 | -6.27 | -6.54 | -6.82 | -7.14 | -7.46 |
| slow_cold | 16 | 8.53 | 7.68 | 7.05 | 6.81 | 6.66 | 6.59 | 6.51 | 6.43 | 6.33 |
| slow_cold | 17 | -0.49 | -1.04 | -2.17 | -2.92 | -3.41 | -3.68 | -3.99 | -4.30 | -4.64 |
| slow_cold | 18 | -1.24 | -0.38 | 1.10 | 2.04 | 2.64 | 2.98 | 3.34 | 3.74 | 4.17 |
| slow_cold | 19 | 8.20 | 7.82 | 8.07 | 8.39 | 8.61 | 8.75 | 8.88 | 9.04 | 9.21 |
| slow_cold | 20 | 12.64 | 11.74 | 11.48 | 11.55 | 11.63 | 11.66 | 11.71 | 11.77 | 11.85 |
| fast_hot | 1 | 2.95 | 2.47 | 1.62 | 1.20 | 0.97 | 0.85 | 0.73 | 0.60 | 0.47 |
| fast_hot | 2 | 4.36 | 4.72 | 5.33 | 5.63 | 5.80 | 5.89 | 5.99 | 6.09 | 6.18 |
| fast_hot | 3 | -3.20 | -3.45 | -4.02 | -4.39 | -4.61 | -4.73 | -4.85 | -5.00 | -5.15 |
| fast_hot | 4 | -1.40 | -1.17 | -0.76 | -0.49 | -0.34 | -0.25 | -0.15 | -0.05 | 0.05 |
| fast_hot | 5 | -9.05 | -8.94 | -9.34 | -9.74 | -10.00 | -10.15 | -10.32 | -10.50 | -10.70 |
| fast_hot | 6 | 1.64 | 1.72 | 1.72 | 1.73 | 1.73 | 1.73 | 1.74 | 1.74 | 1.75 |
| fast_hot | 7 | -6.39 | -6.32 | -6.50 | -6.70 | -6.83 | -6.90 | -6.99 | -7.09 | -7.18 |
| fast_hot | 8 | 1.63 | 2.07 | 2.87 | 3.35 | 3.64 | 3.79 | 3.96 | 4.13 | 4.32 |
| fast_hot | 9 | -6.51 | -7.00 | -8.55 | -9.58 | -10.20 | -10.54 | -10.91 | -11.30 | -11.71 |
| fast_hot | 10 | 4.85 | 4.62 | 4.57 | 4.64 | 4.71 | 4.75 | 4.80 | 4.85 | 4.91 |
| fast_hot | 11 | -2.25 | -2.53 | -3.44 | -4.02 | -4.38 | -4.57 | -4.78 | -5.00 | -5.24 |
| fast_hot | 12 | 3.97 | 4.50 | 5.35 | 5.78 | 6.01 | 6.15 | 6.27 | 6.41 | 6.55 |
| fast_hot | 13 | -1.08 | -1.14 | -1.57 | -1.87 | -2.07 | -2.18 | -2.30 | -2.42 | -2.56 |
| fast_hot | 14 | 1.18 | 1.15 | 1.45 | 1.67 | 1.80 | 1.87 | 1.95 | 2.03 | 2.13 |
| fast_hot | 15 | -3.57 | -3.90 | -4.73 | -5.26 | -5.57 | -5.76 | -5.94 | -6.13 | -6.35 |
| fast_hot | 16 | 6.87 | 6.55 | 6.30 | 6.32 | 6.35 | 6.39 | 6.43 | 6.49 | 6.54 |
| fast_hot | 17 | -0.64 | -0.89 | -1.50 | -1.89 | -2.12 | -2.24 | -2.37 | -2.52 | -2.68 |
| fast_hot | 18 | -0.65 | -0.12 | 0.90 | 1.45 | 1.76 | 1.93 | 2.11 | 2.29 | 2.48 |
| fast_hot | 19 | 6.70 | 6.66 | 6.96 | 7.27 | 7.48 | 7.60 | 7.73 | 7.88 | 8.04 |
| fast_hot | 20 | 9.92 | 9.67 | 9.75 | 9.97 | 10.14 | 10.24 | 10.35 | 10.48 | 10.61 |
