from pathlib import Path

import numpy as np

from tally import bench, entry, stress

NETLIST = Path("build/xschem/reset_switch.spice")

# reset_switch instances: the plate each one holds and its reset line
SWITCHES = {
    "xrst_top_p": ("v(xdut.top_p)", "v(xdut.c_tp_rst)"),
    "xrst_top_n": ("v(xdut.top_n)", "v(xdut.c_tp_rst)"),
    "xrst_br_p": ("v(xdut.br_p)", "v(xdut.c_br_rst)"),
    "xrst_br_n": ("v(xdut.br_n)", "v(xdut.c_br_rst)"),
}


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    data = bench.load("entry.txt")
    time = data["time"]
    threshold = vdd / 2

    start, stop = entry.entry_window(time, bench.column(data, "v(xdut.c_sample)"),
                                     bench.column(data, "v(xdut.c_tp_rst)"),
                                     bench.column(data, "v(xdut.c_cmp_clk)"), threshold, bench.CYCLE)
    print(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns")

    # PLATES
    levels = {}
    for node in ("top_p", "top_n", "br_p", "br_n"):
        levels[node] = entry.lowest(time, bench.column(data, f"v(xdut.{node})"), start, stop)
        print(f"lowest {node}: {levels[node]:.3f} V")
    for pin in ("vinp", "vinn"):
        print(f"lowest {pin}: {entry.lowest(time, bench.column(data, f'v({pin})'), start, stop):.3f} V")
    bench.report("lowest_plate_v", min(levels.values()))

    # RESET SWITCHES
    try:
        text = NETLIST.read_text()
    except OSError as error:
        raise stress.MeasureError(f"cannot read {NETLIST}: {error}") from error
    ports, devices = stress.read_subckt(text, "reset_switch")
    if ports != ["node", "rst", "vss"]:
        raise stress.MeasureError(f"reset_switch ports are {ports}, expected node rst vss")
    results = []
    for instance, (node, line) in SWITCHES.items():
        waves = {"node": bench.column(data, node), "rst": bench.column(data, line), "vss": np.zeros_like(time)}
        for name, figures in entry.switch_stress(devices, ports, waves, time, start, stop):
            results.append((f"{instance}.{name}", figures))
            print(f"{instance}.{name:4s} " + "  ".join(f"|{key}| {value:.3f} V" for key, value in figures.items()))
    value, name, key = stress.worst(results)
    print(f"largest: {name} {key}")
    bench.report("reset_max_terminal_v", value)


bench.run(main)
