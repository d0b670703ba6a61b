import os

import numpy as np

from tally import bench, charge, measure

PAIRS = 4
CODES = 4
LEAD = 0.5e-9


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("signature.txt")
    time = data["time"]
    threshold = vdd / 2

    strobes = measure.strobe_centres(time, bench.column(data, "v(valid)"), threshold)
    bits = [bench.column(data, f"v(dout_{bit})") for bit in range(14, -1, -1)]
    words = measure.words_at(time, bits, strobes, threshold)
    needed = 1 + PAIRS * 2 * CODES
    if len(words) < needed:
        raise measure.MeasureError(f"{len(words)} results in the run, expected {needed}")

    # With mode high at wake the sequence starts at once, so the first result
    # is the null code with its side, after the sign and eight search decisions.
    # A conversion first would fire the comparator twelve times instead.
    clock = bench.column(data, "v(xdut.c_cmp_clk)")
    firings = measure.crossings(time, clock, threshold, "rise")
    sample_end = measure.crossings(time, bench.column(data, "v(xdut.c_sample)"), threshold, "fall")
    if sample_end.size != 1:
        raise measure.MeasureError(f"sample fell {sample_end.size} times in the run, expected once")
    decisions_before = int(np.sum((firings > sample_end[0]) & (firings < strobes[0])))
    if decisions_before != 9:
        raise measure.MeasureError(f"{decisions_before} decisions before the first result, expected 9 of the null search")

    null = int(words[0]) & 0xFF
    raise_n = bool(int(words[0]) >> 8 & 1)
    print(f"null code {null}, searched on the {'N' if raise_n else 'P'} input")
    # The null follows each seed's comparator offset, so it shows that mismatch
    # acts even when the counts of different seeds agree. Positive when the
    # search ran on the N bank.
    bench.report("null_code", null if raise_n else -null)

    counts = [int(word) for word in words[1:needed]]

    # TOP PLATES
    # The difference is read just before the comparator clock rises for each
    # decision, which is the last rising edge ahead of that decision's result.
    difference = bench.column(data, "v(xdut.top_p)") - bench.column(data, "v(xdut.top_n)")
    levels = measure.levels_before_decisions(time, clock, difference, strobes[1:needed], threshold, LEAD) * 1e6

    # PREDICTION
    # The comparator offset, reset charge and kickback are the same at every
    # decision and cancel when pairs and codes are compared, so only those
    # differences are predicted, and the prediction is moved onto the mean of
    # the simulated levels. Transistor capacitance on the plates is not in the
    # list, so the predicted C_OF step runs about 1 % above the simulated one.
    values = charge.read_capacitances(os.path.join(bench.environment("SIGNOFF_DIR"), "signature_caps.txt"))
    side_p = charge.side_capacitances(values, "p")
    side_n = charge.side_capacitances(values, "n")
    predicted = charge.predicted_differences(side_p, side_n, range(PAIRS), null, raise_n, vref, CODES) * 1e6
    predicted, error = charge.departures(predicted, levels)
    step = abs(charge.cof_step(side_n if raise_n else side_p, null, vref, CODES)) * 1e6

    for name, side in (("P", side_p), ("N", side_n)):
        units = " ".join(f"{value * 1e15:.5f}" for value in side["units"][:PAIRS])
        print(f"side {name} (fF): units {units}  bridge {side['bridge'] * 1e15:.4f}"
              f"  bank {side['bank'].sum() * 1e15:.3f}  termination {side['termination'] * 1e15:.4f}"
              f"  top {side['top'] * 1e15:.3f}  bridge node {side['node'] * 1e15:.3f}")
        print(f"  C_OF bits 0 to 7 (fF): {' '.join(f'{value * 1e15:.4f}' for value in side['bank'])}")

    windows_a, windows_b, levels_a = [], [], []
    for pair in range(PAIRS):
        block = counts[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        level = levels[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        expected = predicted[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        windows_a.append(block[:CODES])
        windows_b.append(block[CODES:])
        levels_a.append(level[:CODES])
        print(f"pair {pair}: window A {block[:CODES]}  window B {block[CODES:]}")
        print(f"  top_p - top_n (uV): window A {' '.join(f'{v:8.1f}' for v in level[:CODES])}"
              f"  window B {' '.join(f'{v:8.1f}' for v in level[CODES:])}")
        print(f"  predicted (uV):     window A {' '.join(f'{v:8.1f}' for v in expected[:CODES])}"
              f"  window B {' '.join(f'{v:8.1f}' for v in expected[CODES:])}")

    largest = charge.largest_departure(error)
    bench.report("prediction_error_uv", largest)
    bench.report("cof_step_uv", step)
    bench.report("prediction_error_steps", largest / step)

    # At one code of window A every pair sees the same offset banks, so the
    # spread over pairs is the units' mismatch, and the change from code to
    # code is the C_OF step at the comparator.
    levels_a = np.array(levels_a)
    bench.report("pair_spread_uv", float(np.max(np.ptp(levels_a, axis=0))))
    bench.report("window_step_uv", float(np.mean(np.abs(np.diff(levels_a, axis=1)))))

    errors, both = measure.signature_figures(windows_a, windows_b, raise_n)
    bench.report("order_errors", errors)
    bench.report("flips", both)


bench.run(main)
