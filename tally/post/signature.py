from tally import bench, measure

PAIRS = 4
CODES = 4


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
    windows_a, windows_b = [], []
    for pair in range(PAIRS):
        block = counts[pair * 2 * CODES:(pair + 1) * 2 * CODES]
        windows_a.append(block[:CODES])
        windows_b.append(block[CODES:])
        print(f"pair {pair}: window A {block[:CODES]}  window B {block[CODES:]}")

    errors, both = measure.signature_figures(windows_a, windows_b, raise_n)
    bench.report("order_errors", errors)
    bench.report("flips", both)


bench.run(main)
