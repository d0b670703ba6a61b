from tally import bench, measure


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("wake.txt")
    time = data["time"]
    codes, levels, sample_ends = bench.conversions(data, vdd)
    if len(codes) < 4:
        raise measure.MeasureError(f"{len(codes)} codes in the run, expected 4")
    print("codes after release:", " ".join(str(code) for code in codes))

    delay = measure.wake_delay(time, bench.column(data, "v(pd)"), bench.column(data, "v(xdut.c_sample)"), vdd / 2)
    bench.report("sample_delay_ns", delay * 1e9)

    # REFERENCE
    # Each code is held against the level that the input and this run's own
    # Cp/Cs predict, taken from the MSB step of the last conversion. A recovery
    # that lasts every conversion of the run cannot hide in this reference.
    top_p, top_n = bench.column(data, "v(xdut.top_p)"), bench.column(data, "v(xdut.top_n)")
    ratio = measure.msb_step_ratio(time, top_p, top_n, sample_ends[-1], vref, bench.CYCLE)
    errors = []
    for index, (code, level) in enumerate(zip(codes, levels)):
        predicted = measure.ideal_code(level, vref, ratio)
        errors.append(measure.wake_error(code, predicted))
        print(f"conversion {index + 1}: code {code}, predicted {predicted:.2f}, error {errors[-1]:.2f} LSB")
    bench.report("cp_over_cs", ratio)
    bench.report("error_lsb", errors[0])
    bench.report("settled_error_lsb", errors[-1])


bench.run(main)
