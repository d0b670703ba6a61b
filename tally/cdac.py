import numpy as np

from tally.measure import MeasureError

MSB_UNITS = 256
STEPS = (("msb", 256), ("bit_7", 128), ("bit_6", 64), ("bit_5", 32), ("bit_4", 16), ("bit_3", 8),
         ("redundant", 8), ("bit_2", 4), ("bit_1", 2), ("bit_0", 1), ("dum", 1))
ARRAY_UNITS = sum(units for _, units in STEPS)
COF_BITS = 8

# STEP SCHEDULE
# Each slot pulls one step of one side from vref to 0 and returns it half a period later.
START = 200e-9
PERIOD = 40e-9
SETTLE = 2e-9                       # sample this long before each edge


def step_name(step, side):
    return step.replace("bit_", f"bit_{side}_") if step.startswith("bit_") else f"{step}_{side}"


def slots():
    """Name and bottom-plate lines of each slot in turn. The 256 MSB lines of a
    side share one slot, as their drivers share one input in a conversion."""
    order = []
    for side in "pn":
        for step, _ in STEPS:
            name = step_name(step, side)
            if step == "msb":
                order.append((name, tuple(f"msb_{side}_{i}" for i in range(MSB_UNITS))))
            else:
                order.append((name, (name,)))
        order += [(f"cof_{side}_{bit}", (f"cof_{side}_{bit}",)) for bit in reversed(range(COF_BITS))]
    return order


def slot_names():
    return [name for name, _ in slots()]


def side_of(name):
    parts = name.split("_")
    return parts[1] if len(parts) == 3 else parts[-1]


def slot(index):
    return START + index * PERIOD


# STEP SIZES

def line_steps(time, value, count):
    """Top-plate dip of each slot, taken against the mean of the levels before
    the fall and before the next slot, which removes a steady drift."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    last = slot(count) - SETTLE
    if time[0] > slot(0) - SETTLE or time[-1] < last:
        raise MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, the slots need {slot(0) - SETTLE:g} to {last:g} s")

    starts = slot(np.arange(count)) - SETTLE
    before = np.interp(starts, time, value)
    during = np.interp(starts + PERIOD / 2, time, value)
    after = np.interp(starts + PERIOD, time, value)
    return (before + after) / 2 - during


def differential_steps(top_p, top_n, names):
    """Step between the plates for each slot, own side less the other, since the
    comparator sees the difference and the plates are coupled."""
    top_p = np.asarray(top_p, dtype=float)
    top_n = np.asarray(top_n, dtype=float)
    if top_p.shape != (len(names),) or top_n.shape != (len(names),):
        raise MeasureError(f"{top_p.size} and {top_n.size} steps for {len(names)} slots")
    own_p = np.array([side_of(name) == "p" for name in names])
    return np.where(own_p, top_p - top_n, top_n - top_p)


def side_weights(steps, names, side):
    """Step of each binary step of one side, in the order of STEPS."""
    index = {name: number for number, name in enumerate(names)}
    weights = []
    for step, _ in STEPS:
        name = step_name(step, side)
        if name not in index:
            raise MeasureError(f"no step for {name}")
        weights.append(steps[index[name]])
    return np.array(weights, dtype=float)


# FIGURES

def dnl_at_steps(weights):
    """DNL in LSB at the major transition of each step: its weight error less
    the summed errors of every step after it. The LSB is the array's mean unit."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(STEPS),):
        raise MeasureError(f"{weights.size} step weights, expected {len(STEPS)}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise MeasureError("every step must move the top plate down by a positive amount")
    lsb = weights.sum() / ARRAY_UNITS
    ideal = np.array([units for _, units in STEPS], dtype=float)
    error = weights / lsb - ideal
    later = np.concatenate((np.cumsum(error[::-1])[::-1][1:], [0.0]))
    return error - later


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def parasitic_ratio(weights, vref):
    """Cp/Cs from the array's summed step against the full vref swing."""
    total = float(np.sum(weights))
    if total <= 0 or total >= vref:
        raise MeasureError(f"the summed step {total:g} V is outside 0 to vref")
    return vref / total - 1


def cof_step(steps, names, side):
    """Mean C_OF code step over the bank, from the summed steps of its bits."""
    total = sum(steps[names.index(f"cof_{side}_{bit}")] for bit in range(COF_BITS))
    return total / (2 ** COF_BITS - 1)
