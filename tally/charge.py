import re

import numpy as np

from tally.cdac import COF_BITS as BITS, MSB_UNITS
from tally.measure import MeasureError

REDUNDANT = 8
BRIDGE = 15
BANK_MAX = 2 ** BITS - 1

LINE = re.compile(r"^@c\.(\S+)\[capacitance\] = (\S+)$")


# DRAWN CAPACITANCES

def read_capacitances(path):
    """Instance name (xcmp0, cwire_top_p) and value of every line that the
    bench's print commands wrote."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} holds no capacitances")

    values = {}
    for number, line in enumerate(lines, start=1):
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a printed capacitance: {line[:60]}")
        parts = [part for part in match.group(1).split(".") if part not in ("xdut", "xcore", "c1")]
        name = ".".join(parts)
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: {name} is {value:g} F")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        values[name] = value
    return values


def side_capacitances(values, side):
    """Totals of one side (p or n) that charge sharing needs. Top and node hold
    every capacitor on the top plate and on the bridge node, bridge included."""
    if side not in ("p", "n"):
        raise MeasureError(f"side must be p or n, not {side!r}")

    def pick(names):
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"{len(missing)} capacitors missing on side {side}, first {missing[0]}")
        return np.array([values[name] for name in names])

    units = pick([f"xcm{side}{index}" for index in range(MSB_UNITS)])
    array = sum(pick([f"xcb{side}{bit}_{index}" for index in range(2 ** bit)]).sum() for bit in range(BITS))
    redundant = pick([f"xce{side}_{index}" for index in range(REDUNDANT)]).sum()
    dummy = pick([f"xcd{side}"])[0]
    bank = np.array([pick([f"xco{side}{bit}_{index}" for index in range(2 ** bit)]).sum() for bit in range(BITS)])
    termination = pick([f"xcot{side}"])[0]
    bridge = pick([f"xcr{side}{index}" for index in range(BRIDGE)]).sum()
    wire_top, wire_node = pick([f"cwire_top_{side}", f"cwire_br_{side}"])

    return {
        "units": units,
        "bank": bank,
        "bridge": bridge,
        "termination": termination,
        "top": units.sum() + array + redundant + dummy + bridge + wire_top,
        "node": bank.sum() + termination + bridge + wire_node,
    }


# CHARGE SHARING

def bank_capacitance(side, code):
    if not 0 <= code <= BANK_MAX:
        raise MeasureError(f"C_OF code {code} outside 0 to {BANK_MAX}")
    return sum(side["bank"][bit] for bit in range(BITS) if code >> bit & 1)


def top_plate(side, unit, code, vref):
    """Top plate after both plates start at 0 V and MSB unit and C_OF code rise
    to vref. Charge is kept on the top plate and on the bridge node:
    top*Vt - bridge*Vb = vref*unit and node*Vb - bridge*Vt = vref*bank."""
    if not 0 <= unit < len(side["units"]):
        raise MeasureError(f"MSB unit {unit} outside the array")
    rising = side["units"][unit]
    bank = bank_capacitance(side, code)
    determinant = side["top"] * side["node"] - side["bridge"] ** 2
    if determinant <= 0:
        raise MeasureError("the bridge is larger than the nodes it joins")
    return vref * (rising * side["node"] + side["bridge"] * bank) / determinant


def window_codes(null, raise_n, steps=4):
    """(code_p, code_n) of every decision of one pair, window A then window B,
    clamped to the bank as the sequencer does."""
    if not 0 <= null <= BANK_MAX:
        raise MeasureError(f"null code {null} outside 0 to {BANK_MAX}")
    high = min(null + 2, BANK_MAX)
    opposing = [min(max(null + step - 1, 0), BANK_MAX) for step in range(steps)] + [high] * steps
    other = [0] * steps + list(range(steps))
    return [(other_code, opposing_code) if raise_n else (opposing_code, other_code)
            for opposing_code, other_code in zip(opposing, other)]


def predicted_differences(side_p, side_n, pairs, null, raise_n, vref, steps=4):
    """top_p - top_n of every decision, pair by pair, window A then window B."""
    levels = []
    for pair in pairs:
        for code_p, code_n in window_codes(null, raise_n, steps):
            levels.append(top_plate(side_p, pair, code_p, vref) - top_plate(side_n, pair, code_n, vref))
    return np.array(levels)


def cof_step(side, null, vref, steps=4):
    """Mean top-plate step of one C_OF code over window A's codes."""
    codes = [min(max(null + step - 1, 0), BANK_MAX) for step in range(steps)]
    if codes[-1] == codes[0]:
        raise MeasureError(f"window A holds a single code at null {null}")
    change = top_plate(side, 0, codes[-1], vref) - top_plate(side, 0, codes[0], vref)
    return change / (codes[-1] - codes[0])


# AGAINST THE RUN

def departures(predicted, simulated):
    """Prediction moved onto the mean of the simulated levels, and what is left
    of each simulated level."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.ndim != 1 or predicted.size < 2:
        raise MeasureError(f"{predicted.size} predicted levels against {simulated.size} simulated")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(simulated))):
        raise MeasureError("a level is not finite")
    aligned = predicted + np.mean(simulated - predicted)
    return aligned, simulated - aligned


def largest_departure(error):
    error = np.asarray(error, dtype=float)
    if error.size == 0:
        raise MeasureError("no departures to judge")
    return float(np.max(np.abs(error)))
