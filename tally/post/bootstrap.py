from pathlib import Path

from tally import bench, stress

NETLIST = Path("build/xschem/bootstrap_switch.spice")


def main():
    try:
        text = NETLIST.read_text()
    except OSError as error:
        raise stress.MeasureError(f"cannot read {NETLIST}: {error}") from error
    ports, devices = stress.read_subckt(text, "bootstrap_switch")
    data = bench.load("bootstrap.txt")
    results = stress.terminal_stress(devices, ports, data)

    for name, figures in results:
        print(f"{name:8s} " + "  ".join(f"|{key}| {value:.3f} V" for key, value in figures.items()))
    value, name, key = stress.worst(results)
    print(f"largest: {name} {key}")
    bench.report("max_terminal_v", value)


bench.run(main)
