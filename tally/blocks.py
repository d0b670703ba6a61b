import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import numpy as np

from tally import offset
from tally.measure import MeasureError, crossings
from tally.stress import logical_lines
from tally.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "teak_tally.spice"
NOISE_BENCH = ROOT / "benches" / "cof_noise.sp"
CONVERT_BENCH = ROOT / "benches" / "convert.sp"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORE = "cdac_core"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLATES = ("top_p", "top_n", "br_p", "br_n")
STEP_LINES = ("msb", "bit_7", "bit_6", "bit_5", "bit_4", "bit_3", "redundant", "bit_2", "bit_1", "bit_0", "dum")
SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
PRINTED = re.compile(r"^@c\.xcore\.(\S+)\.c1\[capacitance\] = (\S+)$")

# Nodes of the array deck for the top level's nets beside the plates, in the
# state of a conversion's MSB step. The bridge reset follows sample in convert
# mode, and the plate reset and the comparator clock are low through the step.
TOP_CELL = "teak_tally"
PLATE_NETS = {"vss": "0", "vdd": "vdd", "vinp": "cm", "vinn": "cm", "c_sample": "smp", "c_br_rst": "smp",
              "c_tp_rst": "0", "c_cmp_clk": "0", "cmp_p": "outp", "cmp_n": "outn"}

PERIOD = 62.5e-9
FRAME = 8 * PERIOD
SAMPLE = 3 * PERIOD
OFFSET_COMMON_MODES = (0.0, 0.06, 0.12, 0.25, 0.45, 0.75)
SWITCH_LEVELS = tuple(np.round(np.arange(0.0, 1.51, 0.1), 3))
TIMEOUT = 600
WHOLE_CIRCUIT_TIMEOUT = 3600


# RUNS

def run_ngspice(folder, name, text, timeout=TIMEOUT):
    """Writes name.sp in folder and runs it there. A non-zero exit, or an error
    that ngspice reports and carries on past, fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hs\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name} ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}, see {folder}/{name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "measurement failed" in lowered or "timestep too small" in lowered
                or "check node {" in lowered):
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


# CORE NETLIST

def spice_value(text):
    text = text.lower()
    for suffix in ("meg",):
        if text.endswith(suffix):
            return float(text[:-3]) * 1e6
    scale = SUFFIXES.get(text[-1], 1.0)
    try:
        return float(text[:-1] if text[-1] in SUFFIXES else text) * scale
    except ValueError as error:
        raise MeasureError(f"not a capacitance: {text}") from error


def read_core(text):
    """Ports, MIM units (name: (top, bottom)) and wiring capacitors ((a, b, F))
    of cdac_core, from the schematic or the extracted netlist. Resistors that
    tie the substrate node to ground are passed over unless they touch a plate."""
    ports, units, wiring, inside = None, {}, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == CORE:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            break
        elif not inside or keyword.startswith("*."):
            continue
        elif keyword.startswith("x") and len(fields) >= 4 and fields[3] == UNIT_MODEL:
            units[keyword] = (fields[1], fields[2])
        elif keyword.startswith("c") and len(fields) >= 4:
            wiring.append((fields[1], fields[2], spice_value(fields[3])))
        elif keyword.startswith("r") and len(fields) >= 4 and not set(PLATES) & set(fields[1:3]):
            continue
        else:
            raise MeasureError(f"{fields[0]} in {CORE} is neither a MIM unit nor a wiring capacitance")
    if ports is None or not units:
        raise MeasureError(f"no {CORE} with MIM units in the netlist")
    return ports, units, wiring


def step_of(net, side):
    """Switching step (0 for the MSB array) that a bottom-plate net belongs to, or None."""
    if re.fullmatch(f"msb_{side}_\\d+", net):
        return 0
    for index, name in enumerate(STEP_LINES[1:], start=1):
        if net == f"{name}_{side}" or (name.startswith("bit") and net == f"bit_{side}_{name[4:]}"):
            return index
    return None


def read_printed(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a printed capacitance")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not np.isfinite(value) or value <= 0 or match.group(1) in values:
            raise MeasureError(f"{path}:{number}: {match.group(1)} is {value:g} F or printed twice")
        values[match.group(1)] = value
    return values


def plate_to_steps(units, printed, wiring, top, side):
    """Capacitance from the plate top to the bottom-plate lines of each step
    of a side, units with this run's mismatch and wiring alike."""
    steps = np.zeros(len(STEP_LINES))
    for name, (a, b) in units.items():
        if name not in printed:
            raise MeasureError(f"unit {name} was not printed")
        other = b if a == top else a if b == top else None
        if other is not None and step_of(other, side) is not None:
            steps[step_of(other, side)] += printed[name]
    for a, b, value in wiring:
        other = b if a == top else a if b == top else None
        if other is not None and step_of(other, side) is not None:
            steps[step_of(other, side)] += value
    return steps


def line_capacitances(units, printed, wiring, side):
    """Capacitance from a side's top plate to the bottom-plate lines of each
    step: its units with this run's mismatch, and any wiring in parallel."""
    steps = plate_to_steps(units, printed, wiring, f"top_{side}", side)
    if np.any(steps <= 0):
        raise MeasureError(f"a step of side {side} has no capacitance")
    return steps


def cross_capacitances(units, printed, wiring, side):
    """Capacitance from the other side's top plate to the lines of each step
    of this side, the extracted core's coupling across the array."""
    other = "n" if side == "p" else "p"
    return plate_to_steps(units, printed, wiring, f"top_{other}", side)


def plate_loads(path=TOP_LEVEL, nets=PLATE_NETS):
    """Every capacitor and instance that the top level puts on the plates, the
    core aside, with its other nets renamed to the array deck's nodes. A net
    the deck has no node for fails, so that a new load cannot be left out."""
    loads, inside = [], False
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == TOP_CELL
            continue
        if keyword.startswith(".ends"):
            inside = False
        if not inside or keyword.startswith(".") or not set(fields[1:]) & set(PLATES):
            continue
        positional = [field for field in fields if "=" not in field]
        if keyword[0] == "x":
            if positional[-1] == CORE:
                continue
            ends = len(positional) - 1
        elif keyword[0] == "c":
            ends = 3
        else:
            raise MeasureError(f"{fields[0]} on a plate is neither an instance nor a capacitor")
        renamed = []
        for net in positional[1:ends]:
            if net not in nets and net not in PLATES:
                raise MeasureError(f"{fields[0]} on a plate reaches {net}, which the array deck has no node for")
            renamed.append(nets.get(net, net))
        loads.append(" ".join([fields[0], *renamed, *positional[ends:], *fields[len(positional):]]))
    return loads


# ARRAY

def array_deck(header, netlist, ports, units, loads):
    """Both top plates sampled at vref/2 through the top level's own loads on
    the plates (plate_loads), held, then each side's MSB lines fall. The
    other lines sit on node held, because ngspice's compatibility mode read a
    node named vref in the core's long instance line as the parameter vref."""
    nodes = []
    for port in ports:
        if port in PLATES:
            nodes.append(port)
        elif port.startswith("msb_p_"):
            nodes.append("msbp")
        elif port.startswith("msb_n_"):
            nodes.append("msbn")
        elif port == "vss":
            nodes.append("0")
        elif step_of(port, "p") is not None or step_of(port, "n") is not None or port.startswith("cof_"):
            nodes.append("held")
        else:
            raise MeasureError(f"{CORE} port {port} has no place in the array deck")
    lines = ["* converter model: array steps and unit capacitances", *includes(header, netlist),
             ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18",
             "vdd vdd 0 {vdd}", "vref_src vref_ext 0 {vref}", "rref vref_ext held 50",
             "vcm cm_src 0 {vref/2}", "rcm cm_src cm 1k",
             "vsmp smp_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 350n {vdd} 350.2n 0)",
             "rsmp smp_src smp 100",
             "vmsbp msbp 0 pwl(0 {vref} 400n {vref} 401n 0)",
             "vmsbn msbn 0 pwl(0 {vref} 450n {vref} 451n 0)",
             *loads]
    line = "xcore"
    for node in nodes:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += f" {node}"
    lines += [line + f" {CORE}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(top_p) v(top_n)", "tran 0.1n 500n", "wrdata array.txt v(top_p) v(top_n)"]
    for index, name in enumerate(sorted(units)):
        lines.append(f"print @c.xcore.{name}.c1[capacitance] {'>' if index == 0 else '>>'} caps.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def msb_falls(path):
    """Fall of each top plate and of the other, held plate when a side's MSB
    lines fall: ((fall_p, cross_p), (fall_n, cross_n)), with cross_p the fall
    of top_n during the P step."""
    data = read_wrdata(path)
    for name in ("time", "v(top_p)", "v(top_n)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    time = data["time"]
    if time[-1] < 495e-9:
        raise MeasureError(f"{path}: the run stops at {time[-1]:g} s")

    def fall(plate, start):
        return np.interp(start, time, data[f"v(top_{plate})"]) - np.interp(start + 50e-9, time, data[f"v(top_{plate})"])

    steps = ((fall("p", 395e-9), fall("n", 395e-9)), (fall("n", 445e-9), fall("p", 445e-9)))
    for own, cross in steps:
        if own <= 0 or abs(cross) >= own:
            raise MeasureError(f"{path}: a top plate did not fall with its MSB lines, or fell no more than the other")
    return steps


# COMPARATOR

def offset_deck(header, netlist, vdd, common_modes=OFFSET_COMMON_MODES):
    """One binary search for the offset at each common mode, each step a fresh
    cycle from reset, as the offset bench does."""
    lines = ["* converter model: comparator offset against common mode", *includes(header, netlist),
             ".options reltol=1e-4 abstol=1e-15 vntol=1e-9 chgtol=1e-18",
             "vdd vdd 0 {vdd}", "vinp inpsrc 0 dc 0", "vinn innsrc 0 dc 0",
             "rinp inpsrc inp 1k", "rinn innsrc inn 1k", "cinp inp 0 1.36p", "cinn inn 0 1.36p",
             f"vclk clksrc 0 pulse(0 {{vdd}} {PERIOD / 2:.4e} 0.3n 0.3n {PERIOD / 2 - 0.3e-9:.4e} {PERIOD:.4e})",
             "rclk clksrc clk 100", "xdut inp inn clk outp outn vdd 0 comparator",
             "coutp outp 0 6f", "coutn outn 0 6f",
             ".control", "set num_threads=1", "save v(outp) v(outn)",
             "echo \"level step middle outp outn end\" > offsets.txt"]
    for index, common_mode in enumerate(common_modes):
        lines += [
            f"let low = {-offset.WINDOW}", f"let high = {offset.WINDOW}", "let step = 0",
            f"while step < {offset.STEPS}",
            "  let middle = (low + high) / 2",
            f"  let plus = {common_mode} + middle / 2",
            f"  let minus = {common_mode} - middle / 2",
            "  alter vinp dc = $&plus", "  alter vinn dc = $&minus",
            f"  tran 0.5n {offset.RUN_END:.4e}",
            "  meas tran decision find v(outp) at=56n",
            "  meas tran other find v(outn) at=56n",
            "  let last = time[length(time) - 1]",
            f"  echo \"{index} $&step $&middle $&decision $&other $&last\" >> offsets.txt",
            f"  if decision > {vdd / 2}", "    let high = middle", "  else", "    let low = middle", "  end",
            "  destroy", "  let step = step + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_offsets(path, vdd, common_modes=OFFSET_COMMON_MODES):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != ["level", "step", "middle", "outp", "outn", "end"]:
        raise MeasureError(f"{path}: no header line")
    searches = defaultdict(list)
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 6:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 6")
        searches[int(fields[0])].append([float(field) for field in fields[1:]])
    if sorted(searches) != list(range(len(common_modes))):
        raise MeasureError(f"{path}: searches {sorted(searches)} for {len(common_modes)} common modes")
    return np.array([offset.offset(np.array(searches[index]), vdd) for index in range(len(common_modes))])


def noise_deck(header, netlist):
    """The offset bank's noise bench with gear integration: the model takes
    the comparator's noise and integration time from it, and the trapezoidal
    rule stopped its transient at a source's corner at some seeds (failures
    note)."""
    body = NOISE_BENCH.read_text().splitlines()[1:]
    return "\n".join(["* converter model: comparator noise, the offset bank's noise bench",
                      *includes(header, netlist), ".options method=gear", *body]) + "\n"


def read_noise(folder):
    folder = Path(folder)
    spectrum = read_wrdata(folder / "cof_noise_spectrum.txt")
    for name in ("frequency", "inoise_spectrum"):
        if name not in spectrum:
            raise MeasureError(f"no vector {name} in the noise spectrum")
    noise = offset.integrated_noise(spectrum["frequency"], spectrum["inoise_spectrum"])
    total = offset.read_total(folder / "cof_noise_total.txt")
    if abs(noise / total - 1) > 0.05:
        raise MeasureError(f"integrated noise {noise:g} V against ngspice's total {total:g} V")
    return noise


# SAMPLING SWITCH

def switch_deck(header, netlist, load, levels=SWITCH_LEVELS):
    """One switch onto the top plate's capacitance, sampling each level in
    turn with the converter's sampling phase. Levels change while it holds."""
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:], start=1):
        change = index * FRAME + FRAME / 4
        points.append(f"{change:.4e} {levels[index - 1]} {change + 5e-9:.4e} {level}")
    lines = ["* converter model: sampling switch, held error against input level", *includes(header, netlist),
             ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18",
             "vdd vdd 0 {vdd}", f"vin src 0 pwl({' '.join(points)})", "rin src in 1k",
             f"vsmp smp_src 0 pulse(0 {{vdd}} {FRAME - SAMPLE:.4e} 0.2n 0.2n {SAMPLE - 0.2e-9:.4e} {FRAME:.4e})",
             "rsmp smp_src smp 100", "xdut in out smp vdd 0 bootstrap_switch", f"cload out 0 {load:.5e}",
             f".tran 0.1n {len(levels) * FRAME + FRAME / 4:.4e}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(src) v(out) v(smp)", "run", "wrdata switch.txt v(src) v(out) v(smp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_errors(path, vdd, levels=SWITCH_LEVELS, settle=40e-9):
    """Held value minus input, settle after each sampling phase ends."""
    data = read_wrdata(path)
    for name in ("time", "v(src)", "v(out)", "v(smp)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    time = data["time"]
    ends = crossings(time, data["v(smp)"], vdd / 2, "fall")
    if ends.size != len(levels):
        raise MeasureError(f"{path}: {ends.size} sampling phases for {len(levels)} levels")
    errors = []
    for end, level in zip(ends, levels):
        instant = end + settle
        source = np.interp(instant, time, data["v(src)"])
        if abs(source - level) > 1e-6:
            raise MeasureError(f"{path}: the input reads {source:g} V while {level:g} V is held")
        errors.append(np.interp(instant, time, data["v(out)"]) - level)
    return np.array(errors)


# WHOLE CIRCUIT

def inline(path):
    """Lines of a deck with its includes read in, as signoff prepares a deck."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            lines += inline((path.parent / fields[1]).resolve())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def subcircuits(text):
    return {line.split()[1] for line in logical_lines(text) if line.lower().startswith(".subckt")}


def standard_cells(names, library=STANDARD_CELLS):
    """Subcircuits of the named standard cells, from the kit's library."""
    wanted, lines, inside = set(names), [], False
    for line in Path(library).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] in wanted
            if inside:
                wanted.discard(fields[1])
        if inside:
            lines.append(line)
            if fields and fields[0].lower() == ".ends":
                inside = False
    if wanted:
        raise MeasureError(f"the kit's library holds no {sorted(wanted)[0]}")
    return lines


def convert_deck(header, netlist):
    """The eight-level convert deck on the cells of this run."""
    body = inline(CONVERT_BENCH)
    have = subcircuits(Path(netlist).read_text()) | subcircuits("\n".join(body))
    used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(body))) - have
    return "\n".join([body[0], *includes(header, netlist), *standard_cells(used), *body[1:]]) + "\n"
