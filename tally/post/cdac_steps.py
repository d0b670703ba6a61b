import numpy as np

from tally import bench, cdac


def main():
    vref = float(bench.environment("SIGNOFF_VREF"))
    data = bench.load("cdac_steps.txt")
    names = cdac.slot_names()
    time = bench.column(data, "time")
    top = {side: cdac.line_steps(time, bench.column(data, f"v(top_{side})"), len(names)) for side in "pn"}
    steps = cdac.differential_steps(top["p"], top["n"], names)

    worst_dnl = []
    ratios = []
    for side in "pn":
        weights = cdac.side_weights(steps, names, side)
        dnl = cdac.dnl_at_steps(weights)
        lsb = weights.sum() / cdac.ARRAY_UNITS
        print(f"side {side}: LSB {lsb * 1e3:.4f} mV, DNL at the steps (LSB):", " ".join(f"{value:+.3f}" for value in dnl))
        bench.report(f"dnl_{side}_lsb", cdac.worst(dnl))
        bench.report(f"cof_step_{side}_uv", cdac.cof_step(steps, names, side) * 1e6)
        worst_dnl.append(cdac.worst(dnl))
        ratios.append(cdac.parasitic_ratio(weights, vref))
        bench.report(f"cp_cs_{side}_pct", ratios[-1] * 100)

    bench.report("dnl_lsb", abs(cdac.worst(worst_dnl)))
    bench.report("cp_cs_pct", max(ratios) * 100)
    bench.report("cof_step_uv", np.mean([cdac.cof_step(steps, names, side) for side in "pn"]) * 1e6)


bench.run(main)
