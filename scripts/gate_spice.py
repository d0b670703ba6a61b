#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "tally_fsm"

SUPPLY_PINS = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}


def port_order():
    order = ["clk", "rst_n", "mode", "reps_1", "reps_0", "cmp_p", "cmp_n", "sample", "cmp_clk"]
    order += [f"dn_p_{i}" for i in range(10, -1, -1)]
    order += [f"dn_n_{i}" for i in range(10, -1, -1)]
    order += [f"row_{i}" for i in range(15, -1, -1)]
    order += [f"col_{i}" for i in range(15, -1, -1)]
    order += [f"cofdn_p_{i}" for i in range(7, -1, -1)]
    order += [f"cofdn_n_{i}" for i in range(7, -1, -1)]
    order += ["tp_rst", "br_rst"]
    order += [f"dout_{i}" for i in range(14, -1, -1)]
    order += ["valid"]
    return order


class MappingError(Exception):
    pass


def read_kit_pins(path):
    pins = {}
    current = None
    with open(path) as kit:
        for line in kit:
            if line.startswith("+") and current is not None:
                pins[current] += line[1:].split()
                continue
            current = None
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = fields[1]
                pins[current] = fields[2:]
    if not pins:
        raise MappingError(f"no .subckt found in {path}")
    return pins


def read_liberty_outputs(path):
    outputs = {}
    cell = None
    pin = None
    with open(path) as liberty:
        for line in liberty:
            text = line.strip()
            if text.startswith("cell ("):
                cell = text.split('"')[1]
                outputs[cell] = set()
            elif text.startswith("pin (") and cell is not None:
                pin = text.split('"')[1]
            elif text.startswith("direction") and cell is not None and pin is not None:
                if "output" in text:
                    outputs[cell].add(pin)
                pin = None
    if not outputs:
        raise MappingError(f"no cell found in {path}")
    return outputs


def read_wire_load(path):
    """The default wire-load table of a Liberty file: {fanout: length in um} and the slope beyond it."""
    text = Path(path).read_text()
    default = re.search(r'default_wire_load\s*:\s*"([^"]+)"', text)
    if not default:
        raise MappingError(f"no default_wire_load in {path}")
    group = re.search(r'wire_load\("' + re.escape(default[1]) + r'"\)\s*\{(.*?)\}', text, re.S)
    if not group:
        raise MappingError(f"no wire_load group {default[1]} in {path}")
    lengths = {int(fanout): float(length)
               for fanout, length in re.findall(r"fanout_length\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", group[1])}
    slope = re.search(r"slope\s*:\s*([\d.eE+-]+)", group[1])
    if not lengths or not slope:
        raise MappingError(f"wire_load {default[1]} in {path} has no fanout_length or slope")
    return lengths, float(slope[1])


def read_wire_capacitance(path, layer="met1"):
    """Farads a micrometre of signal wire on one layer, from the flow's set_layer_rc (pF/um)."""
    found = re.search(rf"set_layer_rc\s+-layer\s+{layer}\s+-capacitance\s+([\d.eE+-]+)", Path(path).read_text())
    if not found:
        raise MappingError(f"no capacitance of {layer} in {path}")
    return float(found[1]) * 1e-12


def wire_length(fanout, lengths, slope):
    """Liberty's wire-load rule: the table's length, and past its last fanout a straight line of the slope."""
    if fanout < 1:
        return 0.0
    if fanout in lengths:
        return lengths[fanout]
    last = max(lengths)
    if fanout > last:
        return lengths[last] + slope * (fanout - last)
    below = max(key for key in lengths if key < fanout)
    above = min(key for key in lengths if key > fanout)
    return lengths[below] + (lengths[above] - lengths[below]) * (fanout - below) / (above - below)


def scalar_ports(module):
    """Map each port bit to its scalar SPICE name and check the fixed order."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            scalar = name if len(bits) == 1 else f"{name}_{index}"
            if isinstance(bit, str):
                raise MappingError(f"port {scalar} is tied to constant {bit}")
            if bit in names:
                raise MappingError(f"ports {names[bit]} and {scalar} share one net")
            names[bit] = scalar
    expected = port_order()
    if sorted(names.values()) != sorted(expected):
        missing = sorted(set(expected) - set(names.values()))
        extra = sorted(set(names.values()) - set(expected))
        raise MappingError(f"port mismatch, missing {missing}, unexpected {extra}")
    return names


def net_name(bit, ports):
    if isinstance(bit, str):
        raise MappingError(f"constant {bit!r} on a cell pin; run hilomap before writing")
    return ports.get(bit, f"n{bit}")


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def sink_counts(module, ports, kit_outputs):
    """Cell inputs on each net, and one more for each output port, which a wire leaves the block by."""
    sinks = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if pin in kit_outputs.get(cell["type"], set()):
                continue
            for bit in bits:
                if not isinstance(bit, str):
                    sinks[bit] = sinks.get(bit, 0) + 1
    for port in module["ports"].values():
        if port["direction"] == "output":
            for bit in port["bits"]:
                if not isinstance(bit, str):
                    sinks[bit] = sinks.get(bit, 0) + 1
    return {net_name(bit, ports): count for bit, count in sinks.items()}


def write_spice(netlist, kit_pins, kit_outputs, out, wire=None):
    module = netlist["modules"].get(TOP)
    if module is None:
        raise MappingError(f"module {TOP} not in the netlist")
    ports = scalar_ports(module)

    lines = [wrap([".subckt", TOP] + port_order() + ["vddl", "vss"]), ""]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise MappingError(f"cell {name} has type {kind}, which the kit SPICE does not define")
        connections = cell["connections"]
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections or not connections[pin]:
                if pin not in kit_outputs.get(kind, set()):
                    raise MappingError(f"cell {name} ({kind}) leaves input pin {pin} unconnected")
                nodes.append(f"open_{index}_{pin.lower()}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise MappingError(f"cell {name} ({kind}) pin {pin} has {len(bits)} bits")
            nodes.append(net_name(bits[0], ports))
        unused = set(connections) - set(kit_pins[kind])
        if unused:
            raise MappingError(f"cell {name} ({kind}) has pins {sorted(unused)} unknown to the kit")
        lines.append(wrap([f"x{index}"] + nodes + [kind]))

    # WIRE LOAD
    if wire is not None:
        lengths, slope, farads_per_um = wire
        lines.append("")
        for number, (net, count) in enumerate(sorted(sink_counts(module, ports, kit_outputs).items())):
            farads = wire_length(count, lengths, slope) * farads_per_um
            lines.append(f"cw{number} {net} vss {farads:.4g}")
    lines += ["", f".ends {TOP}", ""]
    out.write_text("\n".join(lines))
    return len(module["cells"])


def main():
    root = Path(__file__).resolve().parent.parent
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Write the synthesized logic as kit cell instances.")
    parser.add_argument("--json", type=Path, default=root / "build/logic/tally_fsm.json")
    parser.add_argument("--kit", type=Path,
                        default=Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--liberty", type=Path,
                        default=Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    parser.add_argument("--rc", type=Path,
                        default=Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hd/setRC.tcl")
    parser.add_argument("--out", type=Path, default=root / "build/logic/tally_fsm.spice")
    args = parser.parse_args()

    try:
        netlist = json.loads(args.json.read_text())
        kit_pins = read_kit_pins(args.kit)
        kit_outputs = read_liberty_outputs(args.liberty)
        wire = (*read_wire_load(args.liberty), read_wire_capacitance(args.rc))
        count = write_spice(netlist, kit_pins, kit_outputs, args.out, wire)
    except (OSError, ValueError, MappingError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    print(f"gate_spice: {count} cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
