#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gen_cdac_core import port_names  # noqa: E402
from tally import cdac  # noqa: E402

EDGE = 0.5e-9
DECOUPLING = 10                     # 30 x 30 um MIM capacitors, 18 pF


def driver_width(line):
    """NMOS width in um for the units a line carries; the PMOS is twice as wide."""
    if line.startswith("msb_") or line.startswith("dum_") or line.startswith("cof_"):
        return 0.42
    bit = line.rsplit("_", 1)[1]
    units = 8 if line.startswith("redundant_") else 2 ** int(bit)
    return 0.42 if units <= 8 else 1.0 if units <= 32 else 4.0


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck():
    order = cdac.slots()
    stop = cdac.slot(len(order)) + 10e-9
    out = [
        "teak-tally cdac_steps: each binary step of the drawn core pulled from vref to 0 in turn",
        "* Written by scripts/gen_cdac_steps.py, so edit the script and rerun it rather than this deck.",
        "",
        "* SUPPLIES",
        "* vref keeps the harness's 50 ohm source and the converter's own 18 pF of decoupling, so the",
        "* charge that a step draws moves vref as it does in a conversion.",
        "vsupply vdd 0 {vdd}",
        "vreference vref_source 0 {vref}",
        "rreference vref_source vrefs 50",
    ]
    out += [f"xdecouple{index} vrefs 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for index in range(DECOUPLING)]
    out += [
        "vcommon vcm 0 {vref/2}",
        "",
        "* TOP-PLATE AND BRIDGE RESETS",
        "* The top plates start at the sampled common mode and the bridge nodes at ground, as in a conversion.",
        "vreset rst 0 pwl 0 {vdd} 100n {vdd} 100.2n 0",
        f"xresetp top_p rst vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 {junctions(0.84)}",
        f"xresetn top_n rst vcm 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 {junctions(0.84)}",
        f"xresetbp br_p rst 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 {junctions(0.84)}",
        f"xresetbn br_n rst 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 {junctions(0.84)}",
        "",
        "* COMPARATOR INPUTS",
        "* The input pair's devices load the top plates, biased on as in evaluation.",
        f"xloadp vdd top_p vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 {junctions(4)}",
        f"xloadn vdd top_n vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 {junctions(4)}",
        "",
        "* CORE",
    ]
    ports = port_names()
    out.append("xcore " + " ".join(ports[:16]))
    for first in range(16, len(ports), 16):
        out.append("+ " + " ".join(ports[first:first + 16]))
    out.append("+ cdac_core")
    out += ["", "* LINE DRIVERS", "* Inverters from vref, sized to the units each line carries, one input for each slot."]
    for index, (name, lines) in enumerate(order):
        fall = cdac.slot(index)
        rise = fall + cdac.PERIOD / 2
        times = [f"{value * 1e9:.3f}n" for value in (fall, fall + EDGE, rise, rise + EDGE)]
        out.append(f"vin_{name} in_{name} 0 pwl 0 0 {times[0]} 0 {times[1]} {{vdd}} {times[2]} {{vdd}} {times[3]} 0")
        for line in lines:
            if line not in ports:
                raise SystemExit(f"{line} is not a port of cdac_core")
            width = driver_width(line)
            out.append(f"xdn_{line} {line} in_{name} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={width} {junctions(width)}")
            out.append(f"xup_{line} {line} in_{name} vrefs vrefs sky130_fd_pr__pfet_01v8 l=0.15 w={2 * width} {junctions(2 * width)}")
    out += [
        "vground vss 0 0",
        "",
        ".options method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14",
        f".tran 1n {stop * 1e9:.1f}n 0 5n",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(top_p) v(top_n)",
        "run",
        "wrdata cdac_steps.txt v(top_p) v(top_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the cdac_steps bench.")
    parser.add_argument("output", nargs="?", type=Path, default=ROOT / "benches" / "cdac_steps.sp")
    args = parser.parse_args()
    args.output.write_text(deck())


if __name__ == "__main__":
    main()
