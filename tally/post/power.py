import numpy as np

from tally import bench, measure


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("power.txt")
    time = data["time"]

    ends = measure.crossings(time, bench.column(data, "v(xdut.c_sample)"), vdd / 2, "fall")
    if ends.size < 2:
        raise measure.MeasureError(f"{ends.size} sampling phases in the run, expected 2")
    start, stop = ends[0], ends[1]
    window = (time >= start) & (time <= stop)

    supply = -np.trapezoid(bench.column(data, "i(vdd)")[window], time[window]) / (stop - start) * vdd
    reference = -np.trapezoid(bench.column(data, "i(vref_src)")[window], time[window]) / (stop - start) * vref
    bench.report("window_us", (stop - start) * 1e6)
    bench.report("vdd_uw", supply * 1e6)
    bench.report("vref_uw", reference * 1e6)
    bench.report("total_uw", (supply + reference) * 1e6)


bench.run(main)
