import os
import subprocess
import sys

import numpy as np

from tally import charge

VDD = 1.8
VREF = 1.5
CYCLE = 62.5e-9
FRAME = 16 * CYCLE
STEP = 0.5e-9
EDGE = 1e-9
UNIT = 2.6e-15
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def pulse(time, start, stop, high=VDD):
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - stop) / EDGE, 0, 1)
    return high * (rise - fall)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def run_post(module, folder, vdd=VDD, vref=VREF, cwd=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_VREF=str(vref),
                       PYTHONPATH=ROOT)
    result = subprocess.run([sys.executable, "-m", module], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


# CONVERSIONS

def conversion_run(levels, codes, cp_over_cs=0.05, first=100e-9, moving=None, drop=()):
    """Conversions of held differential levels, one frame each, as the convert
    and wake decks write them. moving names a conversion whose input ramps
    during its sampling phase; drop names vectors left out."""
    count = len(codes)
    time = np.arange(0, first + count * FRAME + 2 * CYCLE, STEP)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    differential = np.full_like(time, levels[0])
    top = {"p": np.full_like(time, VREF / 2), "n": np.full_like(time, VREF / 2)}
    step = VREF * 256 / 520 / (1 + cp_over_cs)

    for index, (level, code) in enumerate(zip(levels, codes)):
        start = first + index * FRAME
        end = start + 3 * CYCLE
        sample += pulse(time, start, end)
        valid += pulse(time, start + 15 * CYCLE, start + 16 * CYCLE)
        holding = time >= start + 15 * CYCLE
        for bit in range(10):
            bits[bit][holding] = VDD * (code >> bit & 1)
        differential[time >= start - 0.5 * FRAME] = level
        if index == moving:
            window = (time > start + CYCLE) & (time < end - CYCLE)
            differential[window] += 1e-3 * (time[window] - start) / CYCLE
        switched = "p" if level > 0 else "n"
        falling = np.clip((time - end - CYCLE) / EDGE, 0, 1) * (time < start + FRAME)
        top[switched] -= step * falling

    columns = {
        "time": time,
        "v(pd)": VDD * np.clip(1 - (time - 20e-9) / EDGE, 0, 1),
        "v(inp_src)": VREF / 2 + differential / 2,
        "v(inn_src)": VREF / 2 - differential / 2,
        "v(xdut.c_sample)": sample,
        "v(xdut.top_p)": top["p"],
        "v(xdut.top_n)": top["n"],
        "v(valid)": valid,
    }
    for bit in range(9, -1, -1):
        columns[f"v(dout_{bit})"] = bits[bit]
    for name in drop:
        del columns[name]
    return columns


def ideal_code(level, cp_over_cs=0.05):
    full_scale = 2 * VREF * (512 / 520) / (1 + cp_over_cs)
    return int(np.floor(512 + 1024 * level / full_scale))


# AUTHENTICATE SEQUENCE

BRIDGE_UNITS = 15


def core_units(unit=UNIT):
    """(top, bottom, value) of every MIM unit of a core with small, unequal MSB
    units, named by the drawn core's nets."""
    units = []
    for side in "pn":
        top, node = f"top_{side}", f"br_{side}"
        for index in range(charge.MSB_UNITS):
            units.append((top, f"msb_{side}_{index}", unit * (1 + 0.002 * ((index * 7 + (side == "n")) % 5 - 2))))
        for bit in range(charge.BITS):
            for _ in range(2 ** bit):
                units += [(top, f"bit_{side}_{bit}", unit), (node, f"cof_{side}_{bit}", unit)]
        units += [(top, f"dum_{side}", unit), (node, "vss", unit)]
        units += [(top, node, unit)] * BRIDGE_UNITS
    return units


def core_files(folder, unit=UNIT):
    """signature_caps.txt as the bench prints it, and cells.spice with the core
    that the printed names belong to and its wiring to ground."""
    units = core_units(unit)
    netlist = [".subckt cdac_core top_p top_n br_p br_n vss"]
    netlist += [f"x{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=1 l=1" for index, (top, bottom, _) in enumerate(units)]
    netlist += ["c0 top_p vss 12f", "c1 top_n vss 12f", "c2 br_p vss 4f", "c3 br_n vss 4f", ".ends"]
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(netlist) + "\n")
    with open(os.path.join(folder, "signature_caps.txt"), "w") as handle:
        handle.write("".join(f"@c.xdut.xcore.x{index}.c1[capacitance] = {value:.6e}\n"
                             for index, (_, _, value) in enumerate(units)))


def signature_run(folder, null, raise_n, search_firings=9, drop=(), pairs=4, codes=4):
    """Writes signature.txt and signature_caps.txt: the first result (null code
    and side) after search_firings decisions, then window A and window B of
    each pair, one decision a code, with the top plates at the levels that the
    printed capacitances predict."""
    core_files(folder)
    values = charge.read_capacitances(os.path.join(folder, "signature_caps.txt"))
    side_p = charge.side_capacitances(values, "p")
    side_n = charge.side_capacitances(values, "n")
    predicted = charge.predicted_differences(side_p, side_n, range(pairs), null, raise_n, VREF, codes)

    falling = [1, 1, 0, 0]
    rising = [0, 0, 1, 1]
    decisions = []
    for _ in range(pairs):
        decisions += (falling + rising) if raise_n else (rising + falling)

    time = np.arange(0, 1.4e-6 + len(decisions) * 200e-9 + 100e-9, STEP)
    sample = pulse(time, -1e-6, 200e-9)
    clock = np.zeros_like(time)
    valid = np.zeros_like(time)
    difference = np.zeros_like(time)
    words = [null | raise_n << 8] + decisions
    results = [1.25e-6] + [1.4e-6 + index * 200e-9 for index in range(len(decisions))]
    for index in range(search_firings):
        clock += pulse(time, 300e-9 + index * 100e-9, 330e-9 + index * 100e-9)
    bits = np.zeros((15, time.size))
    for index, (result, word) in enumerate(zip(results, words)):
        valid += pulse(time, result - 31e-9, result + 31e-9)
        holding = time >= result - 31e-9
        for bit in range(15):
            bits[bit][holding] = VDD * (word >> bit & 1)
        if index:
            clock += pulse(time, result - 120e-9, result - 90e-9)
            difference[time >= result - 190e-9] = predicted[index - 1]

    columns = {
        "time": time,
        "v(xdut.top_p)": VREF / 2 + difference / 2,
        "v(xdut.top_n)": VREF / 2 - difference / 2,
        "v(xdut.c_cmp_clk)": clock,
        "v(xdut.c_sample)": sample,
        "v(valid)": valid,
    }
    for bit in range(14, -1, -1):
        columns[f"v(dout_{bit})"] = bits[bit]
    for name in drop:
        del columns[name]
    write_wrdata(os.path.join(folder, "signature.txt"), columns)
