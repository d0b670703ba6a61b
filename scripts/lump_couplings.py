"""Lump the extracted core's couplings between driven lines to ground.

Every bottom-plate line of cdac_core is held by a driver during a conversion, so a
coupling between two of them only loads those drivers. Each such coupling is moved to
ground on both of its nets, which keeps every net's total capacitance. Couplings that
touch a top plate or a bridge node are kept as drawn, because they set the step weights.
"""

import argparse
import sys
from collections import defaultdict

FLOATING = ("top_p", "top_n", "br_p", "br_n")
GROUND = "untied_substrate"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def lump(lines, floating=FLOATING, ground=GROUND):
    body = []
    grounded = defaultdict(float)
    order = []
    inside = False
    moved = kept = 0
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            body.append(line)
            continue
        if line.lower().startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            for net in order:
                body.append(f"Clump_{net} {net} {ground} {grounded[net]:.6g}\n")
            body.append(line)
            inside = False
            continue
        if inside and fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"capacitor line not understood: {line.strip()}")
            first, second, farads = fields[1], fields[2], value(fields[3])
            if farads < 0:
                raise ValueError(f"negative capacitance: {line.strip()}")
            if first in floating or second in floating:
                body.append(line)
                kept += 1
                continue
            for net in (first, second):
                if net in (ground, "0"):
                    continue
                if net not in grounded:
                    order.append(net)
                grounded[net] += farads
            moved += 1
            continue
        body.append(line)
    if inside:
        raise ValueError("missing .ends")
    if kept == 0:
        raise ValueError("no coupling to a top plate or bridge node: not an extracted core")
    return body, moved, kept


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.readlines()
    body, moved, kept = lump(lines)
    with open(args.target, "w") as handle:
        handle.write("* Written by scripts/lump_couplings.py from " + args.source + "\n")
        handle.writelines(body)
    print(f"lump_couplings: {moved} couplings between driven lines lumped to ground, {kept} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
