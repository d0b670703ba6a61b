"""Reduce the extracted core's couplings between driven lines to what a conversion draws.

Every bottom-plate line of cdac_core is held by a driver during a conversion. Couplings
between MSB lines of one side are removed, because those lines fall and rise together. A
coupling between the two sides of one step (the MSB lines of P and N count as one step)
or to a C_OF line is moved to ground on both of its nets: in a conversion at most one line
of such a pair falls and rises again, so the coupling draws the same charge from vref as a
capacitance to ground, and the lines no longer disturb each other's drivers. Every other
coupling is kept, and so is every coupling that touches a top plate or a bridge node,
because those set the step weights.
"""

import argparse
import re
import sys
from collections import defaultdict

FLOATING = ("top_p", "top_n", "br_p", "br_n")
GROUND = "untied_substrate"
LINE = re.compile(r"(msb|bit|redundant|dum|cof)_([pn])(?:_(\d+))?$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def step_of(net):
    """Step and side of a bottom-plate line, or None for any other net."""
    match = LINE.match(net)
    if match is None:
        return None
    kind, side, index = match.groups()
    if kind in ("bit", "cof") and index is None:
        return None
    step = kind if kind in ("msb", "redundant", "dum") else f"{kind}_{index}"
    return step, side


def reduce_convert(lines, floating=FLOATING, ground=GROUND):
    body = []
    grounded = defaultdict(float)
    order = []
    inside = False
    dropped = moved = kept = floating_kept = 0
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
        elif line.lower().startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            inside = False
            for net in order:
                body.append(f"Cground_{net} {net} {ground} {grounded[net]:.6g}\n")
        elif inside and fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"capacitor line not understood: {line.strip()}")
            first, second, farads = fields[1], fields[2], value(fields[3])
            if farads < 0:
                raise ValueError(f"negative capacitance: {line.strip()}")
            if first in floating or second in floating:
                floating_kept += 1
                body.append(line)
                continue
            one, other = step_of(first), step_of(second)
            if one is not None and other is not None:
                if one == other == ("msb", one[1]):
                    dropped += 1
                    continue
                if one[0].startswith("cof") or other[0].startswith("cof") or (one[0] == other[0] and one[1] != other[1]):
                    for net in (first, second):
                        if net not in grounded:
                            order.append(net)
                        grounded[net] += farads
                    moved += 1
                    continue
            kept += 1
        body.append(line)
    if inside:
        raise ValueError("missing .ends")
    if floating_kept == 0:
        raise ValueError("no coupling to a top plate or bridge node: not an extracted core")
    if dropped == 0 or moved == 0:
        raise ValueError("no coupling between driven lines of one step: not an extracted core")
    return body, dropped, moved, kept


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        lines = handle.readlines()
    body, dropped, moved, kept = reduce_convert(lines)
    with open(args.target, "w") as handle:
        handle.write("* Written by scripts/lump_couplings.py from " + args.source + "\n")
        handle.writelines(body)
    print(f"lump_couplings: {dropped} couplings between MSB lines of one side removed, {moved} between the sides of"
          f" one step or to C_OF lines moved to ground, {kept} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
