# Comparator offset against common mode

The top-plate common mode falls from 0.75 V at the first decision towards 0 V at the last, so the
comparator offset is measured at four common modes for each mismatch seed. The change between
0.75 V and 0 V reaches the converter as DNL at the major transitions and is budgeted at 1 mV sigma
at fast_hot.

## Method

Each run uses the kit's mismatch sections (tt_mm, ss_mm and ff_mm) with a fixed seed, one
ngspice thread, and the netlist of the comparator schematic. The inputs are driven through
1 kohm with 1.36 pF on each input, and the comparator is clocked at 16 MHz. At each common mode
a binary search of 14 steps over +-100 mV finds the input difference at which the
decision changes. Each step is a fresh transient from the reset state, so the result carries no
memory of earlier decisions. A search pinned at its window edge, or a decision that does not
resolve within the cycle, fails the run. The offset is positive when inp must exceed inn
for outp to rise.

The same offsets at 0 V are what the C_OF bank must cancel. Its half range is 127.5 steps, which
the cof_offset bench compares with each seed's offset.

## Results

At fast_hot the sigma of the change is 2.35 mV, over the budget of 1 mV.

| corner | seeds | sigma at 0.75 V (mV) | sigma at 0.50 V (mV) | sigma at 0.25 V (mV) | sigma at 0.00 V (mV) | mean at 0 V (mV) | sigma of change 0.75 V to 0 V (mV) |
|---|---|---|---|---|---|---|---|
| typical | 20 | 5.50 | 5.40 | 5.83 | 7.28 | -0.71 | 3.06 |
| slow_cold | 20 | 6.30 | 6.13 | 6.68 | 8.63 | -1.24 | 4.10 |
| fast_hot | 20 | 4.85 | 4.85 | 5.22 | 6.30 | -0.10 | 2.35 |

Made by:

```
python3 scripts/offset_cm.py
```

## Offsets of every seed (mV)

| corner | seed | 0.75 V | 0.50 V | 0.25 V | 0.00 V |
|---|---|---|---|---|---|
| typical | 1 | 3.23 | 2.44 | 1.14 | -1.03 |
| typical | 2 | 4.53 | 4.39 | 4.49 | 5.00 |
| typical | 3 | -3.19 | -3.24 | -3.61 | -4.55 |
| typical | 4 | -2.12 | -1.76 | -1.31 | -0.64 |
| typical | 5 | -10.37 | -10.06 | -10.52 | -12.26 |
| typical | 6 | 1.08 | 0.81 | 0.24 | -0.79 |
| typical | 7 | -7.18 | -6.87 | -6.89 | -7.49 |
| typical | 8 | 1.25 | 1.68 | 2.51 | 4.14 |
| typical | 9 | -7.66 | -8.39 | -10.69 | -15.69 |
| typical | 10 | 5.74 | 5.52 | 5.65 | 6.34 |
| typical | 11 | -2.89 | -3.51 | -5.10 | -8.36 |
| typical | 12 | 3.58 | 3.36 | 3.30 | 3.45 |
| typical | 13 | -1.68 | -2.06 | -3.08 | -5.22 |
| typical | 14 | 2.18 | 2.50 | 3.45 | 5.49 |
| typical | 15 | -3.85 | -4.22 | -5.23 | -7.44 |
| typical | 16 | 7.55 | 7.06 | 6.72 | 6.62 |
| typical | 17 | -0.76 | -1.26 | -2.31 | -4.34 |
| typical | 18 | -0.93 | -0.32 | 0.85 | 3.02 |
| typical | 19 | 7.38 | 7.24 | 7.59 | 8.84 |
| typical | 20 | 10.98 | 10.38 | 10.20 | 10.74 |
| slow_cold | 1 | 4.12 | 3.09 | 1.59 | -1.36 |
| slow_cold | 2 | 5.13 | 4.86 | 4.94 | 5.45 |
| slow_cold | 3 | -3.51 | -3.50 | -3.90 | -4.99 |
| slow_cold | 4 | -2.89 | -2.58 | -2.33 | -1.89 |
| slow_cold | 5 | -12.15 | -11.82 | -12.65 | -15.25 |
| slow_cold | 6 | 0.99 | 0.41 | -0.60 | -2.63 |
| slow_cold | 7 | -8.32 | -7.86 | -7.93 | -8.62 |
| slow_cold | 8 | 0.78 | 1.04 | 1.65 | 3.12 |
| slow_cold | 9 | -8.55 | -9.59 | -12.63 | -19.66 |
| slow_cold | 10 | 6.70 | 6.41 | 6.65 | 7.60 |
| slow_cold | 11 | -3.06 | -3.91 | -5.95 | -10.48 |
| slow_cold | 12 | 4.28 | 4.05 | 4.10 | 4.45 |
| slow_cold | 13 | -2.08 | -2.76 | -4.34 | -7.81 |
| slow_cold | 14 | 2.67 | 3.29 | 4.80 | 8.15 |
| slow_cold | 15 | -3.90 | -4.18 | -5.18 | -7.66 |
| slow_cold | 16 | 8.53 | 7.66 | 7.01 | 6.26 |
| slow_cold | 17 | -0.51 | -1.07 | -2.23 | -4.75 |
| slow_cold | 18 | -1.25 | -0.40 | 1.12 | 4.24 |
| slow_cold | 19 | 8.21 | 7.83 | 8.07 | 9.22 |
| slow_cold | 20 | 12.63 | 11.71 | 11.44 | 11.77 |
| fast_hot | 1 | 2.52 | 1.78 | 0.58 | -1.12 |
| fast_hot | 2 | 4.57 | 5.01 | 5.79 | 6.92 |
| fast_hot | 3 | -2.97 | -3.11 | -3.51 | -4.38 |
| fast_hot | 4 | -1.63 | -1.52 | -1.31 | -0.84 |
| fast_hot | 5 | -8.70 | -8.42 | -8.59 | -9.60 |
| fast_hot | 6 | 1.50 | 1.48 | 1.35 | 1.17 |
| fast_hot | 7 | -6.34 | -6.24 | -6.40 | -7.06 |
| fast_hot | 8 | 1.82 | 2.36 | 3.33 | 5.01 |
| fast_hot | 9 | -6.51 | -7.03 | -8.64 | -11.90 |
| fast_hot | 10 | 4.88 | 4.66 | 4.63 | 5.04 |
| fast_hot | 11 | -2.41 | -2.80 | -3.85 | -5.90 |
| fast_hot | 12 | 3.30 | 3.49 | 3.84 | 4.30 |
| fast_hot | 13 | -0.85 | -0.82 | -1.13 | -1.93 |
| fast_hot | 14 | 1.43 | 1.54 | 2.06 | 3.07 |
| fast_hot | 15 | -3.96 | -4.49 | -5.62 | -7.71 |
| fast_hot | 16 | 6.84 | 6.50 | 6.23 | 6.43 |
| fast_hot | 17 | -0.87 | -1.25 | -2.04 | -3.51 |
| fast_hot | 18 | -0.84 | -0.37 | 0.53 | 1.92 |
| fast_hot | 19 | 6.77 | 6.76 | 7.12 | 8.28 |
| fast_hot | 20 | 9.70 | 9.33 | 9.25 | 9.88 |
