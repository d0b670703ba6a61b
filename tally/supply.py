import numpy as np

from tally import measure

SUPPLY = "i(vdd)"
REFERENCE = "i(vref_src)"
HEADER = "@m.xdut.xwake.xm1.msky130_fd_pr__pfet_01v8_hvt[id]"


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, interpolated at both edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal arrays of two or more points")
    if not stop > start:
        raise measure.MeasureError(f"window from {start:g} s to {stop:g} s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window from {start:g} s to {stop:g} s runs outside the data")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def frames(sample_ends, skip=1, count=4):
    """Window of count whole frames between sampling-phase ends, after skip frames."""
    sample_ends = np.asarray(sample_ends, dtype=float)
    if sample_ends.size < skip + count + 1:
        raise measure.MeasureError(f"{sample_ends.size} sampling phases in the run, expected {skip + count + 1}")
    return float(sample_ends[skip]), float(sample_ends[skip + count])


def split(data, vdd, vref, start, stop):
    """Power in W from the logic (through the header), the rest of vdd, and vref.

    ngspice gives a source's current into its positive node, so a supply that
    delivers power reads negative. The PMOS header's drain current (BSIM4 id)
    reads positive while it feeds vddl."""
    columns = {}
    for name in ("time", SUPPLY, REFERENCE, HEADER):
        if name not in data:
            raise measure.MeasureError(f"no vector {name} in the run's data")
        columns[name] = data[name]
    time = columns["time"]

    supply = -vdd * mean_between(time, columns[SUPPLY], start, stop)
    logic = vdd * mean_between(time, columns[HEADER], start, stop)
    reference = -vref * mean_between(time, columns[REFERENCE], start, stop)
    for name, power in (("vdd", supply), ("logic", logic), ("vref", reference)):
        if power <= 0:
            raise measure.MeasureError(f"{name} power reads {power:g} W; a current probe has the wrong sign")
    if logic >= supply:
        raise measure.MeasureError(f"logic power {logic:g} W is not below the whole vdd power {supply:g} W")

    return {
        "logic": logic,
        "rest_vdd": supply - logic,
        "vref": reference,
        "total": supply + reference,
    }


def delivered_currents(data, start, stop, sources=(SUPPLY, REFERENCE)):
    """Mean current that each source delivers into the circuit over the window,
    one figure a source. A source that takes current in reads negative."""
    if "time" not in data:
        raise measure.MeasureError("no time vector in the run's data")
    currents = {}
    for name in sources:
        if name not in data:
            raise measure.MeasureError(f"no vector {name} in the run's data")
        currents[name] = -mean_between(data["time"], data[name], start, stop)
    return currents


def total_drawn(currents):
    """Sum of the magnitudes, so that a current flowing back into one source
    never cancels the current that another delivers."""
    if not currents:
        raise measure.MeasureError("no currents to add")
    return float(sum(abs(value) for value in currents.values()))
