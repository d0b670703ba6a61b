from tally import bench, measure, supply


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("power.txt")

    ends = measure.crossings(data["time"], bench.column(data, "v(xdut.c_sample)"), vdd / 2, "fall")
    start, stop = supply.frames(ends, skip=1, count=4)
    power = supply.split(data, vdd, vref, start, stop)

    bench.report("window_us", (stop - start) * 1e6)
    bench.report("logic_uw", power["logic"] * 1e6)
    bench.report("rest_vdd_uw", power["rest_vdd"] * 1e6)
    bench.report("vdd_uw", (power["logic"] + power["rest_vdd"]) * 1e6)
    bench.report("vref_uw", power["vref"] * 1e6)
    bench.report("total_uw", power["total"] * 1e6)


bench.run(main)
