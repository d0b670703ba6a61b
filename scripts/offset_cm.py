#!/usr/bin/env python3
import argparse
import concurrent.futures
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
COMMON_MODES = (0.75, 0.5, 0.25, 0.0)
PERIOD = 62.5e-9
SEARCH_RANGE = 0.1   # differential search window, +-V
STEPS = 14           # binary search steps, 12 uV resolution
CHANGE_BUDGET_MV = 1.0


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


def summary(offsets):
    rows = []
    for corner, seeds in offsets.items():
        columns = list(zip(*seeds.values()))
        sigmas = [statistics.stdev(column) for column in columns]
        changes = [values[0] - values[-1] for values in seeds.values()]
        rows.append((corner, sigmas, statistics.mean(columns[-1]), statistics.stdev(changes), len(seeds)))
    return rows


def write_doc(rows, offsets, command):
    head = "| corner | seeds | " + " | ".join(f"sigma at {cm:.2f} V (mV)" for cm in COMMON_MODES)
    head += " | mean at 0 V (mV) | sigma of change 0.75 V to 0 V (mV) |"
    table = [head, "|" + "---|" * (len(COMMON_MODES) + 4)]
    for corner, sigmas, mean_zero, change, count in rows:
        cells = " | ".join(f"{sigma:.2f}" for sigma in sigmas)
        table.append(f"| {corner} | {count} | {cells} | {mean_zero:.2f} | {change:.2f} |")

    seeds_table = ["| corner | seed | " + " | ".join(f"{cm:.2f} V" for cm in COMMON_MODES) + " |",
                   "|" + "---|" * (len(COMMON_MODES) + 2)]
    for corner, seeds in offsets.items():
        for seed, values in seeds.items():
            seeds_table.append(f"| {corner} | {seed} | " + " | ".join(f"{value:.2f}" for value in values) + " |")

    fast_hot = [row for row in rows if row[0] == "fast_hot"]
    verdict = ""
    if fast_hot:
        change = fast_hot[0][3]
        state = "within" if change <= CHANGE_BUDGET_MV else "over"
        verdict = (f"At fast_hot the sigma of the change is {change:.2f} mV, {state} the budget of "
                   f"{CHANGE_BUDGET_MV:.0f} mV.\n\n")

    text = f"""# Comparator offset against common mode

The top-plate common mode falls from 0.75 V at the first decision towards 0 V at the last, so the
comparator offset is measured at four common modes for each mismatch seed. The change between
0.75 V and 0 V reaches the converter as DNL at the major transitions and is budgeted at 1 mV sigma
at fast_hot.

## Method

Each run uses the kit's mismatch sections (tt_mm, ss_mm and ff_mm) with a fixed seed, one
ngspice thread, and the netlist of the comparator schematic. The inputs are driven through
1 kohm with 1.36 pF on each input, and the comparator is clocked at 16 MHz. At each common mode
a binary search of {STEPS} steps over +-{SEARCH_RANGE * 1e3:.0f} mV finds the input difference at which the
decision changes. Each step is a fresh transient from the reset state, so the result carries no
memory of earlier decisions. A search pinned at its window edge, or a decision that does not
resolve within the cycle, fails the run. The offset is positive when inp must exceed inn
for outp to rise.

The same offsets at 0 V are what the C_OF bank must cancel. Its half range is 127.5 steps, which
the cof_offset bench compares with each seed's offset.

## Results

{verdict}{chr(10).join(table)}

Made by:

```
{command}
```

## Offsets of every seed (mV)

{chr(10).join(seeds_table)}
"""
    DOC.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Comparator offset against common mode over mismatch seeds.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--no-doc", action="store_true", help="print the table only")
    args = parser.parse_args()

    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: netlist xschem/comparator.sch first")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")

    work = Path(tempfile.mkdtemp(prefix="offset_cm_"))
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
    rows = summary(offsets)
    for corner, sigmas, mean_zero, change, count in rows:
        print(f"{corner}: sigma " + " ".join(f"{sigma:.2f}" for sigma in sigmas)
              + f" mV, mean at 0 V {mean_zero:.2f} mV, sigma of change {change:.2f} mV")
    if not args.no_doc:
        command = "python3 scripts/offset_cm.py" + ("" if args.corners == list(CORNERS) else " --corners " + " ".join(args.corners))
        if args.seeds != 20:
            command += f" --seeds {args.seeds}"
        write_doc(rows, offsets, command)


if __name__ == "__main__":
    main()
