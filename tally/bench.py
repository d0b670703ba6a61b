import os
import sys

import numpy as np

from tally import measure
from tally.waves import read_wrdata

CYCLE = 62.5e-9


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set; run this through signoff")
    return value


def load(filename):
    return read_wrdata(os.path.join(environment("SIGNOFF_DIR"), filename))


def column(data, name):
    if name not in data:
        raise measure.MeasureError(f"no vector {name} in the run's data")
    return data[name]


def conversions(data, vdd, bits=10):
    """Codes at each valid strobe, the differential input at the end of the
    sampling phase that each code belongs to, and the end of that phase."""
    time = data["time"]
    threshold = vdd / 2
    strobes = measure.strobe_centres(time, column(data, "v(valid)"), threshold)
    words = [column(data, f"v(dout_{bit})") for bit in range(bits - 1, -1, -1)]
    codes = measure.words_at(time, words, strobes, threshold)

    sample = column(data, "v(xdut.c_sample)")
    ends = measure.crossings(time, sample, threshold, "fall")
    starts = measure.crossings(time, sample, threshold, "rise")
    differential = column(data, "v(inp_src)") - column(data, "v(inn_src)")

    held, own_ends = [], []
    for strobe in strobes:
        end = ends[ends < strobe]
        if end.size == 0:
            raise measure.MeasureError(f"a code at {strobe:g} s has no sampling phase before it")
        end = end[-1]
        start = starts[starts < end][-1]
        window = (time >= start) & (time <= end)
        level = np.interp(end, time, differential)
        if window.any() and np.ptp(differential[window]) > 1e-5:
            raise measure.MeasureError(f"the input moved during the sampling phase ending at {end:g} s")
        held.append(level)
        own_ends.append(end)
    return codes, np.array(held), np.array(own_ends)


def report(name, value):
    print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
