import os
import re
from collections import defaultdict

import numpy as np

from tally.cdac import COF_BITS as BITS, MSB_UNITS
from tally.measure import MeasureError

BANK_MAX = 2 ** BITS - 1
CORE = "cdac_core"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLATES = {"top_p", "top_n", "br_p", "br_n"}
SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}

LINE = re.compile(r"^@c\.(\S+)\[capacitance\] = (\S+)$")


# DRAWN CAPACITANCES

def read_printed(path):
    """Instance name (x0, x1, ...) and value of every MIM unit that the bench's
    print commands wrote. Each unit draws its own mismatch in the run."""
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


def spice_value(text):
    text = text.lower()
    scale = SUFFIXES.get(text[-1], 1.0)
    try:
        return float(text[:-1] if text[-1] in SUFFIXES else text) * scale
    except ValueError as error:
        raise MeasureError(f"not a capacitance: {text}") from error


def read_core(path):
    """MIM units (name: (top, bottom)) and extracted wiring ((node, node, F), ...)
    of the cdac_core subcircuit in a netlist. Magic ties its substrate node to
    ground through resistors, which are passed over unless they touch a plate."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    units, wiring, inside = {}, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == CORE:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x") and len(fields) >= 4 and fields[3] == UNIT_MODEL:
            units[keyword] = (fields[1], fields[2])
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            wiring.append((fields[1], fields[2], spice_value(fields[3])))
        elif inside and keyword.startswith("r") and len(fields) >= 4 and not PLATES & set(fields[1:3]):
            continue
        elif inside:
            raise MeasureError(f"{path}: {fields[0]} in {CORE} is neither a MIM unit nor a wiring capacitance")
    if not units:
        raise MeasureError(f"{path} holds no {CORE} with MIM units")
    return units, wiring


def read_capacitances(path, netlist=None):
    """Every capacitor of the drawn core as (kind, node, node, value): the MIM
    units with the values this run printed, and the extracted wiring of the
    netlist that the run simulated, by default cells.spice beside the file."""
    printed = read_printed(path)
    units, wiring = read_core(netlist or os.path.join(os.path.dirname(path), "cells.spice"))
    extra = sorted(set(printed) - set(units))
    if extra:
        raise MeasureError(f"{len(extra)} printed capacitors are not units of {CORE}, first {extra[0]}")

    capacitors = []
    for name, (top, bottom) in units.items():
        if top == bottom:
            continue
        if name not in printed:
            raise MeasureError(f"unit {name} of {CORE} ({top} to {bottom}) was not printed")
        capacitors.append(("unit", top, bottom, printed[name]))
    capacitors += [("wire", a, b, value) for a, b, value in wiring if a != b]
    return capacitors


def side_capacitances(capacitors, side):
    """Totals of one side (p or n) that charge sharing needs. Wiring in parallel
    with a unit, a bank bit or the bridge counts with it, and so does a unit's
    wiring to the bridge node and a bank bit's wiring to the top plate. Top and
    node hold every capacitance on the top plate and on the bridge node, taking
    every other net as held, the other top plate included."""
    if side not in ("p", "n"):
        raise MeasureError(f"side must be p or n, not {side!r}")
    top, node = f"top_{side}", f"br_{side}"

    between = defaultdict(float)
    units_between = defaultdict(float)
    total = defaultdict(float)
    for kind, a, b, value in capacitors:
        pair = frozenset((a, b))
        between[pair] += value
        if kind == "unit":
            units_between[pair] += value
        total[a] += value
        total[b] += value

    def pick(names, other):
        values = np.array([between[frozenset((other, name))] for name in names])
        missing = [name for name in names if units_between[frozenset((other, name))] <= 0]
        if missing:
            raise MeasureError(f"{len(missing)} units missing on side {side}, first {other} to {missing[0]}")
        return values

    units = pick([f"msb_{side}_{index}" for index in range(MSB_UNITS)], top)
    bank = pick([f"cof_{side}_{bit}" for bit in range(BITS)], node)
    bridge = pick([node], top)[0]
    termination = units_between[frozenset((node, "vss"))]
    if termination <= 0:
        raise MeasureError(f"no terminating unit on {node}")

    return {
        "units": units,
        "units_to_node": np.array([between[frozenset((node, f"msb_{side}_{index}"))] for index in range(MSB_UNITS)]),
        "bank": bank,
        "bank_to_top": np.array([between[frozenset((top, f"cof_{side}_{bit}"))] for bit in range(BITS)]),
        "bridge": bridge,
        "termination": termination,
        "top": total[top],
        "node": total[node],
    }


# CHARGE SHARING

def bank_capacitance(side, code, key="bank"):
    if not 0 <= code <= BANK_MAX:
        raise MeasureError(f"C_OF code {code} outside 0 to {BANK_MAX}")
    if key not in side:
        return 0.0
    return sum(side[key][bit] for bit in range(BITS) if code >> bit & 1)


def top_plate(side, unit, code, vref):
    """Top plate after both plates start at 0 V and MSB unit and C_OF code rise
    to vref. Charge is kept on the top plate and on the bridge node:
    top*Vt - bridge*Vb = vref*(unit + bank wiring to the top plate) and
    node*Vb - bridge*Vt = vref*(bank + unit wiring to the node)."""
    if not 0 <= unit < len(side["units"]):
        raise MeasureError(f"MSB unit {unit} outside the array")
    onto_top = side["units"][unit] + bank_capacitance(side, code, "bank_to_top")
    onto_node = bank_capacitance(side, code) + (side["units_to_node"][unit] if "units_to_node" in side else 0.0)
    determinant = side["top"] * side["node"] - side["bridge"] ** 2
    if determinant <= 0:
        raise MeasureError("the bridge is larger than the nodes it joins")
    return vref * (onto_top * side["node"] + side["bridge"] * onto_node) / determinant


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
