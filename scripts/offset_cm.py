#!/usr/bin/env python3
import argparse
import datetime
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "comparator.spice"
DOC = ROOT / "doc" / "comparator_offset.md"

CORNERS = {
    "typical": ("tt", 1.8, 27),
    "slow_cold": ("ss", 1.7, -40),
    "fast_hot": ("ff", 1.95, 85),
}
COMMON_MODES = (0.75, 0.5, 0.25, 0.15, 0.1, 0.075, 0.05, 0.025, 0.0)
PERIOD = 62.5e-9
SEARCH_RANGE = 0.1   # differential search window, +-V
STEPS = 14           # binary search steps, 12 uV resolution

# ARRAY
SAMPLED_COMMON_MODE = 0.75
VREF = 1.5
ARRAY_STEPS = (256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1)
PARASITIC_RATIO = 0.05   # top-plate Cp over Cs
REDUNDANT_DECISIONS = 6  # decisions made before the second 8 step is switched
REDUNDANCY_LSB = 9


def deck(corner, seed):
    """One run: a binary search for the offset at each common mode in turn.

    Each step is a fresh two-cycle transient from the reset state, with the input sources
    changed by alter, so the mismatch drawn at parse time is kept for the whole search.
    """
    process, vdd, temp = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        f"* comparator offset against common mode, {corner}, seed {seed}",
        f".lib {library} {process}_mm",
        f".option seed={seed}",
        ".options reltol=1e-4 abstol=1e-15 vntol=1e-9 chgtol=1e-18",
        f".temp {temp}",
        f".include {NETLIST}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vinp inpsrc 0 dc 0",
        "vinn innsrc 0 dc 0",
        "rinp inpsrc inp 1k",
        "rinn innsrc inn 1k",
        "cinp inp 0 1.36p",
        "cinn inn 0 1.36p",
        f"vclk clksrc 0 pulse(0 {vdd} {PERIOD / 2:.4e} 0.3n 0.3n {PERIOD / 2 - 0.3e-9:.4e} {PERIOD:.4e})",
        "rclk clksrc clk 100",
        "xdut inp inn clk outp outn vdd vss comparator",
        "coutp outp 0 6f",
        "coutn outn 0 6f",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
    ]
    for index, common_mode in enumerate(COMMON_MODES):
        lines += [
            f"let low = {-SEARCH_RANGE}",
            f"let high = {SEARCH_RANGE}",
            "let step = 0",
            f"while step < {STEPS}",
            "  let middle = (low + high) / 2",
            f"  let plus = {common_mode} + middle / 2",
            f"  let minus = {common_mode} - middle / 2",
            "  alter vinp dc = $&plus",
            "  alter vinn dc = $&minus",
            f"  tran 0.5n {PERIOD * 0.95:.4e}",
            f"  meas tran decision find v(outp) at={PERIOD * 0.9:.4e}",
            f"  meas tran other find v(outn) at={PERIOD * 0.9:.4e}",
            f"  if abs(decision - other) < {vdd / 2}",
            "    echo undecided",
            "  end",
            f"  if decision > {vdd / 2}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  destroy",
            "  let step = step + 1",
            "end",
            f"let offset_{index} = 1e3 * (low + high) / 2",
            f"print offset_{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(log):
    """Offsets in mV at each common mode. A search pinned at its window edge fails."""
    if "undecided" in log:
        raise ValueError("a decision did not resolve within the cycle")
    values = {int(index): float(value) for index, value in re.findall(r"^offset_(\d+)\s*=\s*(\S+)", log, re.M)}
    offsets = []
    edge = 1e3 * SEARCH_RANGE * (1 - 2.0 ** (1 - STEPS))
    for index, common_mode in enumerate(COMMON_MODES):
        if index not in values:
            raise ValueError(f"no offset at common mode {common_mode} V")
        if abs(values[index]) >= edge:
            raise ValueError(f"offset outside +-{SEARCH_RANGE * 1e3:.0f} mV at common mode {common_mode} V")
        offsets.append(values[index])
    return offsets


def simulate(corner, seed, work):
    folder = Path(tempfile.mkdtemp(prefix=f"{corner}_{seed}_", dir=work))
    (folder / "deck.sp").write_text(deck(corner, seed))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "log.txt").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"ngspice failed for {corner} seed {seed}, see {folder}/log.txt")
    return parse_offsets(result.stdout)


def decision_common_modes(steps=ARRAY_STEPS, parasitic=PARASITIC_RATIO, start=SAMPLED_COMMON_MODE, vref=VREF):
    """Top-plate common mode at each decision. Every step falls on one side only, so the
    common mode drops by vref/2 times its share of the array and Cp, whichever side it lands on."""
    total = sum(steps) * (1 + parasitic)
    levels = [start]
    switched = 0
    for step in steps:
        switched += step
        levels.append(start - vref / 2 * switched / total)
    return levels


def lsb_mv(parasitic=PARASITIC_RATIO, vref=VREF):
    return 1e3 * vref / 512 / (1 + parasitic)


def check_table(offsets, common_modes=COMMON_MODES):
    if not offsets:
        raise ValueError("the offset table is empty")
    for corner, seeds in offsets.items():
        if not seeds:
            raise ValueError(f"no seeds at {corner}")
        for seed, values in seeds.items():
            if len(values) != len(common_modes):
                raise ValueError(f"{corner} seed {seed}: {len(values)} offsets for {len(common_modes)} common modes")
            for value in values:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{corner} seed {seed}: offset {value!r} is not a number")


def offset_at(values, level, common_modes=COMMON_MODES):
    """Linear interpolation between the measured common modes."""
    points = sorted(zip(common_modes, values))
    if not points[0][0] <= level <= points[-1][0]:
        raise ValueError(f"common mode {level:.4f} V is outside the measured {points[0][0]} to {points[-1][0]} V")
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if low <= level <= high:
            return low_value + (high_value - low_value) * (level - low) / (high - low)
    raise ValueError(f"no interval holds {level} V")


def worst_change(seeds, levels, early=REDUNDANT_DECISIONS, common_modes=COMMON_MODES):
    """Largest offset change over the seeds between any of the first early decisions and
    the last one, in mV, with the seed and decision (counted from 1) where it occurs."""
    if not 0 < early < len(levels):
        raise ValueError(f"{early} early decisions out of {len(levels)}")
    worst = (-1.0, None, None)
    for seed, values in seeds.items():
        last = offset_at(values, levels[-1], common_modes)
        for decision in range(early):
            change = abs(offset_at(values, levels[decision], common_modes) - last)
            if change > worst[0]:
                worst = (change, seed, decision + 1)
    return worst


def redundancy_rows(offsets, levels, parasitic=PARASITIC_RATIO, vref=VREF, common_modes=COMMON_MODES, early=REDUNDANT_DECISIONS):
    check_table(offsets, common_modes)
    rows = []
    for corner, seeds in offsets.items():
        change, seed, decision = worst_change(seeds, levels, early, common_modes)
        change_lsb = change / lsb_mv(parasitic, vref)
        rows.append((corner, change, change_lsb, seed, decision, REDUNDANCY_LSB >= 2 * change_lsb))
    return rows


def summary(offsets):
    rows = []
    for corner, seeds in offsets.items():
        columns = list(zip(*seeds.values()))
        sigmas = [statistics.stdev(column) for column in columns]
        lowest = COMMON_MODES.index(min(COMMON_MODES))
        rows.append((corner, len(seeds), sigmas, statistics.mean(columns[lowest])))
    return rows


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "xschem", "scripts"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read the git revision: {error}") from error
    return commit + (" with uncommitted changes" if dirty else "")


def write_doc(rows, checks, levels, offsets, command, run):
    sigma_table = ["| corner | seeds | " + " | ".join(f"{1e3 * cm:.0f} mV" for cm in COMMON_MODES) + " | mean at 0 V |",
                   "|" + "---|" * (len(COMMON_MODES) + 3)]
    for corner, count, sigmas, mean_zero in rows:
        sigma_table.append(f"| {corner} | {count} | " + " | ".join(f"{sigma:.2f}" for sigma in sigmas) + f" | {mean_zero:.2f} |")

    check_table = ["| corner | worst change (mV) | worst change (LSB) | seed | decision | redundancy at least twice the change |",
                   "|---|---|---|---|---|---|"]
    for corner, change, change_lsb, seed, decision, met in checks:
        check_table.append(f"| {corner} | {change:.2f} | {change_lsb:.2f} | {seed} | {decision} | {'yes' if met else 'no'} |")

    switched = [0]
    for step in ARRAY_STEPS:
        switched.append(switched[-1] + step)
    level_table = ["| decision | units switched before it | common mode (mV) |", "|---|---|---|"]
    for decision, (units, level) in enumerate(zip(switched, levels), start=1):
        level_table.append(f"| {decision} | {units} | {1e3 * level:.1f} |")

    seeds_table = ["| corner | seed | " + " | ".join(f"{1e3 * cm:.0f} mV" for cm in COMMON_MODES) + " |",
                   "|" + "---|" * (len(COMMON_MODES) + 2)]
    for corner, seeds in offsets.items():
        for seed, values in seeds.items():
            seeds_table.append(f"| {corner} | {seed} | " + " | ".join(f"{value:.2f}" for value in values) + " |")

    verdict = ("The redundancy is at least twice the worst change at every corner."
               if all(check[-1] for check in checks) else
               "The redundancy is less than twice the worst change at " + ", ".join(check[0] for check in checks if not check[-1]) + ".")
    newline = chr(10)

    text = f"""# Comparator offset against common mode

The converter samples both top plates at {SAMPLED_COMMON_MODE} V and switches one side's step down after each decision, so the top-plate common mode falls with every step whatever the code. The comparator offset follows it. Decisions 1 to {REDUNDANT_DECISIONS} are covered by the second 8-unit step, which gives them {REDUNDANCY_LSB} LSB of redundancy, and that redundancy must be at least twice the largest offset change between any of them and the last decision, at every corner. The later decisions are all made within about 25 mV of the last one, where the dummy unit absorbs what is left.

## Decision common modes

The array has {sum(ARRAY_STEPS)} units a side, switched in steps of {", ".join(str(step) for step in ARRAY_STEPS)}, and the top-plate parasitic Cp is taken as {100 * PARASITIC_RATIO:.0f} % of Cs. A step of k units lowers the common mode by (vref/2) k / ({sum(ARRAY_STEPS)} (1 + Cp/Cs)), which puts the twelve decisions at these common modes.

{newline.join(level_table)}

## Method

Each run uses the kit's mismatch sections (tt_mm, ss_mm and ff_mm) with a fixed seed, one ngspice thread and the netlist of the comparator schematic, output buffers included. The inputs are driven through 1 kohm with 1.36 pF on each input, and the comparator is clocked at 16 MHz. At each common mode a binary search of {STEPS} steps over +-{SEARCH_RANGE * 1e3:.0f} mV finds the input difference at which the decision changes. Each step is a fresh transient from the reset state, so no result carries memory of earlier decisions. A search pinned at its window edge, or a decision that does not resolve within the cycle, fails the run. The offset is positive when inp must exceed inn for outp to rise.

The offset at each decision is interpolated linearly between the measured common modes. The change is taken for every seed between each of decisions 1 to {REDUNDANT_DECISIONS} and decision {len(levels)}, and the worst over the seeds is given in LSB at the comparator input (vref / 512 times the attenuation Cs/(Cs+Cp), {lsb_mv():.2f} mV).

## Results

{verdict}

{newline.join(check_table)}

The offset sigma at each common mode and the mean at 0 V are given in mV. The offsets at 0 V are what the C_OF bank cancels in authenticate mode.

{newline.join(sigma_table)}

Made on {datetime.date.today().isoformat()}, on commit {revision()}, by:

```
{command}
```

## Offsets of every seed (mV)

{newline.join(seeds_table)}
"""
    DOC.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Comparator offset against common mode over mismatch seeds.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", type=Path, help="run folder, a fresh temporary one by default")
    parser.add_argument("--no-doc", action="store_true", help="print the tables only")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("a sigma needs two seeds or more")

    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: netlist xschem/comparator.sch first")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")

    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        work = args.out.resolve()
    else:
        work = Path(tempfile.mkdtemp(prefix="offset_cm_"))
    print(f"run folder {work}", flush=True)

    jobs = [(corner, seed) for corner in args.corners for seed in range(1, args.seeds + 1)]
    offsets = {corner: {} for corner in args.corners}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, corner, seed, work): (corner, seed) for corner, seed in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, seed = futures[future]
            try:
                offsets[corner][seed] = future.result()
                print(f"{corner} seed {seed}: " + " ".join(f"{value:.2f}" for value in offsets[corner][seed]), flush=True)
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                failures.append(f"{corner} seed {seed}: {error}")

    if failures:
        print("\n".join(failures), file=sys.stderr)
        sys.exit(1)

    offsets = {corner: dict(sorted(seeds.items())) for corner, seeds in offsets.items()}
    levels = decision_common_modes()
    print("decision common modes (mV): " + " ".join(f"{1e3 * level:.1f}" for level in levels))
    rows = summary(offsets)
    for corner, count, sigmas, mean_zero in rows:
        print(f"{corner}: sigma " + " ".join(f"{sigma:.2f}" for sigma in sigmas) + f" mV, mean at 0 V {mean_zero:.2f} mV")
    checks = redundancy_rows(offsets, levels)
    for corner, change, change_lsb, seed, decision, met in checks:
        print(f"{corner}: worst change {change:.2f} mV = {change_lsb:.2f} LSB (seed {seed}, decision {decision}), "
              f"redundancy {REDUNDANCY_LSB} LSB, {'met' if met else 'NOT MET'}")

    if not args.no_doc:
        command = "python3 scripts/offset_cm.py" + ("" if args.corners == list(CORNERS) else " --corners " + " ".join(args.corners))
        if args.seeds != 20:
            command += f" --seeds {args.seeds}"
        write_doc(rows, checks, levels, offsets, command, work)
    if not all(check[-1] for check in checks):
        sys.exit(1)


if __name__ == "__main__":
    main()
