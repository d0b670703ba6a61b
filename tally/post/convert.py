from tally import bench, measure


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


bench.run(main)
