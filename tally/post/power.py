from tally import bench, measure, supply

FRAMES = 4


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("power.txt")

    ends = measure.crossings(data["time"], bench.column(data, "v(xdut.c_sample)"), vdd / 2, "fall")
    start, stop = supply.frames(ends, skip=1, count=FRAMES)
    power = supply.split(data, vdd, vref, start, stop)

    bench.report("window_us", (stop - start) * 1e6)
    bench.report("logic_uw", power["logic"] * 1e6)
    bench.report("rest_vdd_uw", power["rest_vdd"] * 1e6)
    bench.report("vdd_uw", (power["logic"] + power["rest_vdd"]) * 1e6)
    bench.report("vref_uw", power["vref"] * 1e6)
    bench.report("total_uw", power["total"] * 1e6)

    # CODES
    # The synthesized logic runs here, so the codes of the four conversions in
    # the window show that it converts as the model does.
    codes, levels, _ = bench.conversions(data, vdd)
    strobes = measure.strobe_centres(data["time"], bench.column(data, "v(valid)"), vdd / 2)
    codes, levels = measure.codes_in_window(codes, levels, strobes, ends, start, stop, FRAMES)
    for index, (level, code) in enumerate(zip(levels, codes)):
        print(f"level {index + 1}: {level * 1e3:9.3f} mV  code {code}")
    fit_error, _ = measure.convert_figures(levels, codes, vref)
    bench.report("code_fit_lsb", fit_error)


bench.run(main)
