import numpy as np


class MeasureError(ValueError):
    pass


# EDGES

def crossings(time, value, level, edge):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")

    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    later = np.asarray(times)[np.asarray(times) > start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:g} s")
    return float(later[0])


# DIGITAL WORDS

def strobe_centres(time, strobe, threshold):
    rises = crossings(time, strobe, threshold, "rise")
    falls = crossings(time, strobe, threshold, "fall")
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            centres.append(0.5 * (rise + later[0]))
    return np.array(centres)


def words_at(time, bits, instants, threshold):
    """bits lists the bit waveforms from the most significant down."""
    if not bits:
        raise MeasureError("no bits given")
    words = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = np.interp(instants, time, bit)
        words = 2 * words + (level > threshold).astype(int)
    return words


def codes_in_window(codes, levels, strobes, sample_ends, start, stop, count):
    """Codes and levels of the conversions whose sampling phase ends in
    [start, stop), each code taken with the last sampling end before its
    strobe. Exactly count of them must be there."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    sample_ends = np.asarray(sample_ends, dtype=float)
    if not codes.shape == levels.shape == strobes.shape:
        raise MeasureError("codes, levels and strobes must be equal arrays")
    if not stop > start:
        raise MeasureError(f"window from {start:g} s to {stop:g} s is empty or reversed")
    keep = []
    for index, strobe in enumerate(strobes):
        earlier = sample_ends[sample_ends < strobe]
        if earlier.size and start <= earlier[-1] < stop:
            keep.append(index)
    if len(keep) != count:
        raise MeasureError(f"{len(keep)} codes in the window, expected {count}")
    return codes[keep], levels[keep]


# CONVERTER TRANSFER

def fit_line(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise MeasureError("need three or more input and code pairs of equal count")
    if np.ptp(inputs) == 0:
        raise MeasureError("all inputs are equal")
    slope, offset = np.polyfit(inputs, codes, 1)
    residual = codes - (slope * inputs + offset)
    return slope, offset, residual


def convert_figures(differential_inputs, codes, vref, bits=10):
    """Largest deviation from the fitted line in LSB, and the gain error
    against a full scale of 2 vref in percent (magnitude)."""
    if vref <= 0:
        raise MeasureError("vref must be positive")
    slope, _, residual = fit_line(differential_inputs, codes)
    ideal = 2 ** bits / (2 * vref)
    fit_error = float(np.max(np.abs(residual)))
    gain_error = float(abs(slope / ideal - 1) * 100)
    return fit_error, gain_error


def parasitic_ratio(top_step, vref, units_switched, units_total):
    """Cp/Cs from the top-plate step when units_switched of units_total
    bottom plates fall by vref."""
    if top_step <= 0 or vref <= 0:
        raise MeasureError("the step and vref must be positive")
    if not 0 < units_switched <= units_total:
        raise MeasureError(f"{units_switched} units switched of {units_total}")
    return vref * units_switched / units_total / top_step - 1


# WAKE

def wake_delay(time, pd, sample, threshold):
    """Power-down release to the end of the first sampling phase after it."""
    release = crossings(time, pd, threshold, "fall")
    if release.size == 0:
        raise MeasureError("pd is never released")
    start = float(release[0])
    sample_rise = first_after(crossings(time, sample, threshold, "rise"), start)
    sample_fall = first_after(crossings(time, sample, threshold, "fall"), sample_rise)
    return sample_fall - start


def msb_step_ratio(time, top_p, top_n, sample_end, vref, cycle, units=256, total=520):
    """Cp/Cs from the first step of a conversion. Both instants fall in the
    comparator's reset half, before it fires in the first two cycles after
    sampling, so its input capacitance is the same at each."""
    before = sample_end + 0.35 * cycle
    after = sample_end + 1.45 * cycle
    if after > time[-1]:
        raise MeasureError(f"the run ends before the first step after {sample_end:g} s")
    steps = [np.interp(after, time, top) - np.interp(before, time, top) for top in (top_p, top_n)]
    switched, other = min(steps), max(steps)
    return parasitic_ratio(other - switched, vref, units, total)


def ideal_code(differential, vref, cp_over_cs, bits=10):
    """Code, as a real number, that a converter with no error but its top-plate
    parasitic gives for a held differential input. Code k spans k to k + 1."""
    if vref <= 0 or cp_over_cs < 0:
        raise MeasureError("vref must be positive and Cp/Cs not negative")
    full_scale = 2 * vref * (512 / 520) / (1 + cp_over_cs)
    return 2 ** (bits - 1) + 2 ** bits * differential / full_scale


def wake_error(code, predicted):
    """Distance in LSB from the centre of a code to the level it should read."""
    if not np.isfinite(predicted):
        raise MeasureError("the predicted code is not finite")
    return abs(int(code) + 0.5 - float(predicted))


# SIGNATURE

def order_error(sequence, rising):
    """A sequence of decisions over increasing codes must move only one way:
    up when rising is True, down otherwise."""
    steps = np.diff(np.asarray(sequence, dtype=int))
    return bool(np.any(steps < 0) if rising else np.any(steps > 0))


def flips(sequence):
    return len(set(int(value) for value in sequence)) > 1


def signature_figures(windows_a, windows_b, raise_n):
    """windows_a and windows_b hold one four-code decision sequence (cmp_p)
    for each pair. When the N input is raised in window A, cmp_p falls with
    the code there and rises with the P code in window B; otherwise the
    reverse. Returns order errors over all sequences and the count of pairs
    that flip in both windows."""
    if len(windows_a) != len(windows_b) or not windows_a:
        raise MeasureError("windows A and B must hold the same, nonzero number of pairs")
    for sequence in list(windows_a) + list(windows_b):
        if len(sequence) != 4 or any(value not in (0, 1) for value in sequence):
            raise MeasureError(f"a window holds four decisions of 0 or 1, not {list(sequence)}")

    errors = 0
    both = 0
    for sequence_a, sequence_b in zip(windows_a, windows_b):
        errors += order_error(sequence_a, rising=not raise_n)
        errors += order_error(sequence_b, rising=raise_n)
        both += flips(sequence_a) and flips(sequence_b)
    return errors, both


# TOP PLATES AT EACH DECISION

def levels_before_decisions(time, clock, value, results, threshold, lead):
    """value at lead seconds before the comparator clock's last rising edge
    ahead of each result strobe, one level for each result."""
    if lead <= 0:
        raise MeasureError("the lead before the clock edge must be positive")
    edges = crossings(time, clock, threshold, "rise")
    value = np.asarray(value, dtype=float)
    if value.shape != np.asarray(time).shape:
        raise MeasureError("value and time must be equal arrays")
    levels = []
    for result in results:
        earlier = edges[edges < result]
        if earlier.size == 0:
            raise MeasureError(f"no comparator clock edge before the result at {result:g} s")
        instant = earlier[-1] - lead
        if instant < time[0]:
            raise MeasureError(f"the level {lead:g} s before {earlier[-1]:g} s lies before the run")
        levels.append(float(np.interp(instant, time, value)))
    return np.array(levels)
