import argparse
import re
import sys
from pathlib import Path

# Register groups by the net on their clock pin
CLOCK_GROUPS = {
    "clk": "cycle counter",
    "clk_bank_0": "bottom-plate lines",
    "clk_bank_1": "bottom-plate lines",
    "clk_bank_2": "bottom-plate lines",
    "clk_track": "sample and br_rst",
    "clk_out": "output register and mode_next",
    "clk_valid": "valid",
    "clk_auth": "authenticate registers, synchronizer, count bits",
    "clk_sync": "authenticate registers, synchronizer, count bits",
    "clk_high": "authenticate registers, synchronizer, count bits",
}
CLOCK_PINS = ("CLK", "GATE", "CLK_N")
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+$")
REGISTER = re.compile(r"sky130_fd_sc_hd__(df|dl|edf|sdf)\w*_\d+$")


class PowerError(ValueError):
    pass


def plain(name):
    """Yosys escapes names that hold dots; OpenSTA prints them bare."""
    return name.lstrip("\\").strip()


def read_cells(text):
    """{instance: (cell type, {pin: net})} from a Yosys Verilog netlist."""
    cells = {}
    for kind, name, body in re.findall(r"\n\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", text, re.S):
        pins = {pin: plain(net) for pin, net in re.findall(r"\.(\w+)\(\s*([^)]*?)\s*\)", body)}
        cells[plain(name)] = (kind, pins)
    if not cells:
        raise PowerError("no kit cell in the netlist")
    return cells


def read_instances(text):
    """{instance: total watts} from OpenSTA's report_power -instances."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 5:
            continue
        try:
            values = [float(field) for field in fields[:4]]
        except ValueError:
            continue
        found[plain(fields[4])] = values[3]
    if not found:
        raise PowerError("no instance line in the power report")
    return found


def group_of(kind, pins):
    if CLOCK_GATE.match(kind):
        return "clock gates"
    if REGISTER.match(kind):
        clock = next((pins[pin] for pin in CLOCK_PINS if pin in pins), None)
        if clock not in CLOCK_GROUPS:
            raise PowerError(f"register of type {kind} on clock {clock}, which no group names")
        return CLOCK_GROUPS[clock]
    return "combinational cells"


def groups(cells, watts):
    """{group: [cells, watts]}. Every instance of the report must be in the netlist and the reverse."""
    missing = sorted(set(cells) - set(watts))
    unknown = sorted(set(watts) - set(cells))
    if missing or unknown:
        raise PowerError(f"report and netlist differ: {missing[:3]} not reported, {unknown[:3]} not in the netlist")
    table = {}
    for name, (kind, pins) in cells.items():
        entry = table.setdefault(group_of(kind, pins), [0, 0.0])
        entry[0] += 1
        entry[1] += watts[name]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Group OpenSTA's instance power of tally_fsm by register group.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("report", type=Path)
    args = parser.parse_args(argv)
    try:
        table = groups(read_cells(args.netlist.read_text()), read_instances(args.report.read_text()))
    except (OSError, PowerError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print("| Group | Cells | Power (uW) |")
    print("|---|---|---|")
    for name, (count, watts) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {count} | {watts * 1e6:.2f} |")
    total = sum(watts for _, watts in table.values())
    print(f"| whole logic | {sum(count for count, _ in table.values())} | {total * 1e6:.2f} |")
    print(f"logic_uw = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
