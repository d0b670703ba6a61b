import re

import numpy as np

from tally.measure import MeasureError

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_m\d_\d$")


class Device:
    def __init__(self, name, model, nodes):
        self.name = name
        self.model = model
        self.nodes = nodes

    @property
    def is_mosfet(self):
        return bool(MOSFET.match(self.model))


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line comes before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(text, cell):
    """Ports and devices of one subcircuit in a flat netlist. Every statement inside it must be
    a transistor or MIM capacitor of the kit, so that no device escapes the check."""
    ports = None
    devices = []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
                ports = [field.lower() for field in fields[2:] if "=" not in field]
            continue
        if keyword == ".ends":
            if not devices:
                raise MeasureError(f"subcircuit {cell} holds no devices")
            return ports, devices
        if keyword.startswith("."):
            raise MeasureError(f"unexpected statement inside {cell}: {line}")
        if not keyword.startswith("x"):
            raise MeasureError(f"cannot resolve device {fields[0]}: not a kit subcircuit instance")
        positional = []
        for field in re.sub(r"'[^']*'|\{[^}]*\}", "''", line).split()[1:]:
            if "=" in field:
                break
            positional.append(field)
        if not positional:
            raise MeasureError(f"cannot resolve device {fields[0]}: no model")
        model = positional[-1].lower()
        nodes = [node.lower() for node in positional[:-1]]
        if MOSFET.match(model):
            count = 4
        elif CAPACITOR.match(model):
            count = 2
        else:
            raise MeasureError(f"cannot resolve device {fields[0]}: unknown model {model}")
        if len(nodes) != count:
            raise MeasureError(f"cannot resolve device {fields[0]}: {len(nodes)} nodes for {model}")
        devices.append(Device(fields[0][1:], model, nodes))
    if ports is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    raise MeasureError(f"subcircuit {cell} has no .ends")


# TERMINAL VOLTAGES

def node_column(node, ports, instance):
    """Ports are wired to bench nets of the same name, inner nodes are probed through the instance."""
    if node in ports:
        return f"v({node})"
    return f"v({instance}.{node})"


def terminal_stress(devices, ports, data, instance="xdut"):
    """Largest magnitude over the run of each device's terminal differences: Vgs, Vgd and Vds for
    a transistor (terminals d g s b), the voltage across a capacitor."""
    def wave(device, node):
        column = node_column(node, ports, instance)
        if column not in data:
            raise MeasureError(f"cannot resolve device {device.name}: no vector {column} in the run's data")
        return np.asarray(data[column], dtype=float)

    results = []
    for device in devices:
        if device.is_mosfet:
            drain, gate, source = (wave(device, node) for node in device.nodes[:3])
            figures = {
                "vgs": float(np.max(np.abs(gate - source))),
                "vgd": float(np.max(np.abs(gate - drain))),
                "vds": float(np.max(np.abs(drain - source))),
            }
        else:
            top, bottom = (wave(device, node) for node in device.nodes)
            figures = {"v": float(np.max(np.abs(top - bottom)))}
        results.append((device.name, figures))
    return results


def worst(results):
    if not results:
        raise MeasureError("no devices to judge")
    return max(((value, name, key) for name, figures in results for key, value in figures.items()))
