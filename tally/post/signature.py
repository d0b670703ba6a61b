import numpy as np

from tally import bench, measure

PAIRS = 4
CODES = 4
LEAD = 0.5e-9


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    data = bench.load("signature.txt")
    time = data["time"]
    threshold = vdd / 2

    strobes = measure.strobe_centres(time, bench.column(data, "v(valid)"), threshold)
    bits = [bench.column(data, f"v(dout_{bit})") for bit in range(14, -1, -1)]
    words = measure.words_at(time, bits, strobes, threshold)
    # The first result after wake is always a conversion, then comes the
    # null code with its side, then the counts.
    needed = 2 + PAIRS * 2 * CODES
    if len(words) < needed:
        raise measure.MeasureError(f"{len(words)} results in the run, expected {needed}")

    null = int(words[1]) & 0xFF
    raise_n = bool(int(words[1]) >> 8 & 1)
    print(f"null code {null}, searched on the {'N' if raise_n else 'P'} input")
    # The null follows each seed's comparator offset, so it shows that mismatch
    # acts even when the counts of different seeds agree. Positive when the
    # search ran on the N bank.
    bench.report("null_code", null if raise_n else -null)

    counts = [int(word) for word in words[2:needed]]

    # TOP PLATES
    # The difference is read just before the comparator clock rises for each
    # decision, which is the last rising edge ahead of that decision's result.
    difference = bench.column(data, "v(xdut.top_p)") - bench.column(data, "v(xdut.top_n)")
    clock = bench.column(data, "v(xdut.c_cmp_clk)")
    levels = measure.levels_before_decisions(time, clock, difference, strobes[2:needed], threshold, LEAD) * 1e6

    windows_a, windows_b, levels_a = [], [], []
    for pair in range(PAIRS):
        block = counts[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        level = levels[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        windows_a.append(block[:CODES])
        windows_b.append(block[CODES:])
        levels_a.append(level[:CODES])
        print(f"pair {pair}: window A {block[:CODES]}  window B {block[CODES:]}")
        print(f"  top_p - top_n (uV): window A {' '.join(f'{v:8.1f}' for v in level[:CODES])}"
              f"  window B {' '.join(f'{v:8.1f}' for v in level[CODES:])}")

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
