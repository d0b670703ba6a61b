import numpy as np

from tally import measure
from tally.measure import MeasureError
from tally.waves import read_wrdata

WINDOW = 0.1             # search from -WINDOW to +WINDOW, differential V
STEPS = 14
RUN_END = 59e-9
HALF_RANGE_STEPS = 253   # only the opposing bank nulls, and window B needs null + 2 inside it


# C_OF STEP

def cof_step(path, before=95e-9, after=180e-9):
    """Step of top_p - top_n when the bank's smallest bit rises."""
    data = read_wrdata(path)
    for name in ("time", "v(top_p)", "v(top_n)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    time = data["time"]
    if not time[0] <= before < after <= time[-1]:
        raise MeasureError(f"{path}: the run does not cover {before:g} s to {after:g} s")
    difference = data["v(top_p)"] - data["v(top_n)"]
    return float(np.interp(after, time, difference) - np.interp(before, time, difference))


# OFFSET SEARCH

def read_search(path):
    """Rows of step, input difference, outp, outn and last time point."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["step", "middle", "outp", "outn", "end"]:
        raise MeasureError(f"{path}: no header line")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return np.array(rows).reshape(-1, 5)


def offset(rows, vdd, window=WINDOW, steps=STEPS, run_end=RUN_END):
    """Input offset from the recorded binary search, replayed step by step.
    Every step must have run to its end and resolved to opposite rails, and
    the search must not end pinned at either edge of its window."""
    if len(rows) != steps:
        raise MeasureError(f"{len(rows)} search steps recorded, expected {steps}")
    low, high = -window, window
    for index, (step, middle, outp, outn, end) in enumerate(rows):
        if int(step) != index:
            raise MeasureError(f"step {index} is recorded as {step:g}")
        if end < run_end * (1 - 1e-6):
            raise MeasureError(f"the transient of step {index} stopped at {end:g} s")
        expected = (low + high) / 2
        if abs(middle - expected) > 1e-5 * window:
            raise MeasureError(f"step {index} drove {middle:g} V, the search expects {expected:g} V")
        if abs(outp - outn) < 0.8 * vdd or not (min(outp, outn) < 0.1 * vdd and max(outp, outn) > 0.9 * vdd):
            raise MeasureError(f"step {index} did not resolve: outp {outp:g} V, outn {outn:g} V")
        if outp > vdd / 2:
            high = expected
        else:
            low = expected
    if high - low > 2 * window / 2 ** steps * (1 + 1e-9):
        raise MeasureError("the search did not narrow")
    if min(high - -window, window - low) <= 2 * window / 2 ** steps * (1 + 1e-9):
        raise MeasureError(f"the search is pinned at the edge of its +-{window:g} V window")
    return (low + high) / 2


def over_range(offset_v, step_v, steps=HALF_RANGE_STEPS):
    """Offset as a share of what the opposing bank can null."""
    if not step_v > 0:
        raise MeasureError(f"the C_OF step reads {step_v:g} V")
    return offset_v / (steps * step_v)


# COMPARATOR NOISE

def integration_time(data, latch_sum=0.8):
    """From the comparator clock's first rise through vdd/2 to the latch
    common mode's first rise through latch_sum / 2."""
    for name in ("time", "v(clk)", "v(vdd)", "v(xcmp.latp)", "v(xcmp.latn)"):
        if name not in data:
            raise MeasureError(f"no vector {name} in the run's data")
    time = data["time"]
    clock = measure.crossings(time, data["v(clk)"] - data["v(vdd)"] / 2, 0.0, "rise")
    latch = measure.crossings(time, data["v(xcmp.latp)"] + data["v(xcmp.latn)"], latch_sum, "rise")
    if clock.size == 0:
        raise MeasureError("the comparator clock never rises")
    latch = latch[latch > clock[0]]
    if latch.size == 0:
        raise MeasureError("the latch never resolves after the clock rises")
    return float(latch[0] - clock[0])


def integrated_noise(frequency, density):
    """rms of a density in V/sqrt(Hz), integrated over the points given, each
    interval taken as a power law of frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape:
        raise MeasureError("need two or more frequencies, each with a density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("a noise density is zero, negative or not finite")
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1)
    pieces = np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio),
                      power[:-1] * frequency[:-1] / np.where(flat, 1.0, safe) * (ratio ** safe - 1))
    return float(np.sqrt(np.sum(pieces)))


def read_total(path, name="inoise_total"):
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(fields) != 2 or fields[0] != name:
        raise MeasureError(f"{path}: expected '{name} value'")
    try:
        return float(fields[1])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
