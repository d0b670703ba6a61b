import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/logic/tally_fsm.json"
CASES = Path(__file__).resolve().parent / "cases"

# Every line to the analog blocks but cmp_clk, which leaves one gate that clk reaches directly.
ANALOG_LINES = ["sample", "dn_p", "dn_n", "row", "col", "cofdn_p", "cofdn_n", "tp_rst", "br_rst"]
FLIP_FLOP = re.compile(r"^sky130_fd_sc_hd__(dfrtp|dfrtn|dfstp|dfsbp|dfrbp|dfbbp|dfbbn|dfxtp|dfxbp|edfxtp|edfxbp|sdf\w+)_\d+$")
FLIP_FLOP_OUTPUTS = {"Q", "Q_N"}


class NetlistError(ValueError):
    pass


def port_drivers(netlist, top="tally_fsm"):
    """Cells and pins that drive each bit of the module's output ports, by port bit name."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"no module {top}")
    drivers = {}
    for name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions")
        if directions is None:
            raise NetlistError(f"cell {name} has no pin directions")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) != "output":
                continue
            for bit in bits:
                drivers.setdefault(bit, []).append((cell["type"], pin))
    lines = {}
    for port, entry in module.get("ports", {}).items():
        if entry["direction"] != "output":
            continue
        for index, bit in enumerate(entry["bits"]):
            label = port if len(entry["bits"]) == 1 else f"{port}[{index}]"
            lines[label] = (port, drivers.get(bit, []))
    return lines


def base_name(port):
    """Yosys splits vector ports into NAME_INDEX."""
    match = re.fullmatch(r"(.+)_(\d+)", port)
    return match.group(1) if match else port


def lines_not_from_flip_flops(netlist, names=ANALOG_LINES):
    lines = port_drivers(netlist)
    found = {base_name(port) for port, _ in lines.values()}
    missing = sorted(set(names) - found)
    if missing:
        raise NetlistError(f"output ports missing: {missing}")
    bad = []
    for label, (port, drivers) in sorted(lines.items()):
        if base_name(port) not in names:
            continue
        if len(drivers) != 1:
            bad.append(f"{label}: {len(drivers)} drivers")
            continue
        kind, pin = drivers[0]
        if not FLIP_FLOP.match(kind) or pin not in FLIP_FLOP_OUTPUTS:
            bad.append(f"{label}: {kind} pin {pin}")
    return bad


def test_synthesized_lines_come_from_flip_flops():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} missing; run make logic")
    netlist = json.loads(NETLIST.read_text())
    assert lines_not_from_flip_flops(netlist) == []
    # the count of lines checked is the whole set
    lines = port_drivers(netlist)
    checked = [label for label, (port, _) in lines.items() if base_name(port) in ANALOG_LINES]
    assert len(checked) == 1 + 11 + 11 + 16 + 16 + 8 + 8 + 1 + 1


def compare_clock_gate(netlist, top="tally_fsm"):
    """The one cell that drives cmp_clk, and whether clk reaches one of its inputs directly."""
    module = netlist["modules"][top]
    clock = module["ports"]["clk"]["bits"]
    ((kind, pin),) = port_drivers(netlist, top)["cmp_clk"][1] or [(None, None)]
    for cell in module["cells"].values():
        if cell["type"] == kind and cell["connections"].get(pin) == module["ports"]["cmp_clk"]["bits"]:
            inputs = [bits for name, bits in cell["connections"].items()
                      if cell["port_directions"].get(name) == "input"]
            return kind, clock in inputs
    return kind, False


def test_comparator_clock_leaves_a_gate_on_clk():
    # clk low and the enable high, in one nor2, so that the enable, which moves
    # just after a rising edge, cannot reach cmp_clk while clk is high
    netlist = json.loads(NETLIST.read_text())
    assert compare_clock_gate(netlist) == ("sky130_fd_sc_hd__nor2_1", True)


def test_line_through_a_gate_is_reported():
    netlist = json.loads((CASES / "logic_lines_gated.json").read_text())
    assert lines_not_from_flip_flops(netlist, ["sample", "tp_rst", "br_rst"]) == [
        "br_rst: sky130_fd_sc_hd__or2_0 pin X",
        "tp_rst: sky130_fd_sc_hd__dfrtp_1 pin D",
    ]


def test_undriven_and_missing_lines_fail():
    netlist = json.loads((CASES / "logic_lines_gated.json").read_text())
    with pytest.raises(NetlistError):
        lines_not_from_flip_flops(netlist, ["sample", "row"])
    netlist["modules"]["tally_fsm"]["cells"].pop("flop_sample")
    assert lines_not_from_flip_flops(netlist, ["sample"]) == ["sample: 0 drivers"]


def test_cell_without_directions_fails():
    netlist = json.loads((CASES / "logic_lines_gated.json").read_text())
    del netlist["modules"]["tally_fsm"]["cells"]["gate_bridge"]["port_directions"]
    with pytest.raises(NetlistError):
        lines_not_from_flip_flops(netlist, ["sample"])
    with pytest.raises(NetlistError):
        port_drivers({"modules": {}})
