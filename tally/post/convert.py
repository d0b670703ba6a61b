import numpy as np

from tally import bench, measure

PLATES = ("v(xdut.top_p)", "v(xdut.top_n)")


def plate_min(time, plates, start):
    """Lowest voltage of any top plate from start to the end of the run, with its
    plate and instant."""
    window = time >= start
    if not window.any():
        raise measure.MeasureError(f"no time point after {start:g} s")
    lowest = None
    for name, value in plates.items():
        value = np.asarray(value)[window]
        if not np.all(np.isfinite(value)):
            raise measure.MeasureError(f"{name} is not finite")
        index = int(np.argmin(value))
        if lowest is None or value[index] < lowest[0]:
            lowest = (float(value[index]), name, float(time[window][index]))
    if lowest is None:
        raise measure.MeasureError("no top plate in the run")
    return lowest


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

    time = data["time"]
    top_p, top_n = bench.column(data, "v(xdut.top_p)"), bench.column(data, "v(xdut.top_n)")
    bench.report("cp_over_cs", measure.msb_step_ratio(time, top_p, top_n, sample_ends[0], vref, bench.CYCLE))

    # LOWEST TOP PLATE, from the first sampling phase on
    starts = measure.crossings(time, bench.column(data, "v(xdut.c_sample)"), vdd / 2, "rise")
    if starts.size == 0:
        raise measure.MeasureError("no sampling phase in the run")
    plates = {name: bench.column(data, name) for name in PLATES}
    lowest, plate, instant = plate_min(time, plates, starts[0])
    print(f"lowest top plate: {plate} at {instant * 1e9:.2f} ns")
    bench.report("plate_min_v", lowest)


if __name__ == "__main__":
    bench.run(main)
