from tally import bench, measure


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    data = bench.load("wake.txt")
    codes, _, _ = bench.conversions(data, vdd)
    print("codes after release:", " ".join(str(code) for code in codes))

    delay = measure.wake_delay(data["time"], data["v(pd)"], data["v(xdut.c_sample)"], vdd / 2)
    bench.report("sample_delay_ns", delay * 1e9)
    bench.report("error_lsb", measure.wake_error(codes))


bench.run(main)
