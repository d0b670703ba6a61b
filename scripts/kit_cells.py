#!/usr/bin/env python3
"""Write signoff/include/kit_cells.toml, which has signoff simulate every kit standard cell from its extracted layout."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["build/logic/tally_fsm.spice", "spice/*.spice", "build/xschem/*.spice",
           "benches/*.sp", "benches/lib/*.spice", "benches/block/*.sp"]
CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
HEAD = """\
# Written by scripts/kit_cells.py from the netlists and benches; do not edit.
# Every kit standard cell that a bench reaches is simulated from Magic's
# extraction of the kit's own layout, with its junction areas and in-cell
# capacitance, in place of the kit's plain netlist.
"""


def used_cells(root, patterns=SOURCES):
    found = set()
    for pattern in patterns:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise FileNotFoundError(f"nothing matches {pattern} under {root}")
        for path in paths:
            for line in path.read_text().splitlines():
                if line.lstrip().startswith("*"):
                    continue
                found.update(CELL.findall(line))
    return sorted(found)


def toml_text(names):
    entries = [f'[[cell]]\nname = "{name}"\nschematic = ""\nparasitics = "c"\n' for name in names]
    return HEAD + "\n" + "\n".join(entries)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "signoff/include/kit_cells.toml")
    parser.add_argument("--check", action="store_true", help="fail if the file is not what would be written")
    args = parser.parse_args()
    try:
        text = toml_text(used_cells(ROOT))
    except (OSError, FileNotFoundError) as error:
        print(f"kit_cells: {error}", file=sys.stderr)
        return 1
    if args.check:
        if not args.out.exists() or args.out.read_text() != text:
            print(f"kit_cells: {args.out} is out of date; run scripts/kit_cells.py", file=sys.stderr)
            return 1
        return 0
    args.out.write_text(text)
    print(f"kit_cells: {text.count('[[cell]]')} cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
