import numpy as np

from tally import bench, measure

MSB_UNITS = 256
ARRAY_UNITS = 520


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("convert.txt")
    codes, levels, sample_ends = bench.conversions(data, vdd)
    if len(codes) < 8:
        raise measure.MeasureError(f"{len(codes)} codes in the run, expected 8")
    codes, levels = codes[:8], levels[:8]

    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"level {index}: {level * 1e3:9.3f} mV  code {code}")
    fit_error, gain_error = measure.convert_figures(levels, codes, vref)
    bench.report("fit_error_lsb", fit_error)
    bench.report("gain_error_pct", gain_error)

    # MSB step, first conversion
    # Both instants fall in the comparator's reset half, before it fires in
    # cycles 3 and 4, so its input capacitance is the same at each.
    time = data["time"]
    before = sample_ends[0] + 0.35 * bench.CYCLE
    after = sample_ends[0] + 1.45 * bench.CYCLE
    steps = []
    for side in ("p", "n"):
        top = data[f"v(xdut.top_{side})"]
        steps.append(np.interp(after, time, top) - np.interp(before, time, top))
    switched = min(steps)
    other = max(steps)
    bench.report("cp_over_cs", measure.parasitic_ratio(other - switched, vref, MSB_UNITS, ARRAY_UNITS))


bench.run(main)
