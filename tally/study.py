import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from tally import bench, blocks, measure, model, spectrum
from tally.bench import environment, report
from tally.measure import MeasureError
from tally.waves import read_wrdata

SAMPLES = 4096
HISTOGRAM = 2 ** 18
SAMPLE_RATE = 1e6


def fit(folder, header, netlist, vdd, vref):
    """Runs the block decks of this corner and seed and builds the converter."""
    ports, units, wiring = blocks.read_core(Path(netlist).read_text())

    # ARRAY
    blocks.run_ngspice(folder, "array", blocks.array_deck(header, netlist, ports, units, blocks.plate_loads()))
    printed = blocks.read_printed(folder / "caps.txt")
    falls = dict(zip("pn", blocks.msb_falls(folder / "array.txt")))
    sides = {}
    for side, (fall, _) in falls.items():
        lines = blocks.line_capacitances(units, printed, wiring, side)
        total = vref * lines[0] / fall
        sides[side] = (model.step_voltages(lines, total, vref), lines.sum(), total)
    ratio = max(total / array - 1 for _, array, total in sides.values())

    # The held plate follows the switched one through the couplings between the sides, so a
    # step's differential fall is its own fall less the other plate's.
    crosses = {}
    for side, other in (("p", "n"), ("n", "p")):
        coupling = blocks.cross_capacitances(units, printed, wiring, side)
        crosses[side] = model.cross_steps(sides[side][0], falls[side][1], coupling, sides[other][2], vref)
    step_ratio = max(measure.parasitic_ratio(fall - cross, vref, model.STEP_UNITS[0], model.ARRAY_UNITS)
                     for fall, cross in falls.values())

    # COMPARATOR
    blocks.run_ngspice(folder, "offset", blocks.offset_deck(header, netlist, vdd))
    offsets = blocks.read_offsets(folder / "offsets.txt", vdd)
    blocks.run_ngspice(folder / "noise", "noise", blocks.noise_deck(header, netlist))
    noise = blocks.read_noise(folder / "noise")

    # SAMPLING SWITCH
    load = np.mean([total for _, _, total in sides.values()])
    blocks.run_ngspice(folder, "switch", blocks.switch_deck(header, netlist, load))
    errors = blocks.held_errors(folder / "switch.txt", vdd)

    steps_p, steps_n = sides["p"][0], sides["n"][0]
    converter = model.Converter(steps_p, steps_n, model.full_scale(steps_p, steps_n, crosses["p"], crosses["n"]),
                                blocks.OFFSET_COMMON_MODES, offsets, noise, blocks.SWITCH_LEVELS, errors,
                                crosses["p"], crosses["n"])
    return converter, {"cp_over_cs": ratio, "step_cp_over_cs": step_ratio, "offset_mv": offsets * 1e3,
                       "noise_uv": noise * 1e6, "held_error_mv": errors * 1e3}


def describe(converter, blocks_figures):
    lsb = converter.full_scale / 1024
    print("steps P (LSB):", " ".join(f"{value / lsb:.3f}" for value in converter.steps_p))
    print("steps N (LSB):", " ".join(f"{value / lsb:.3f}" for value in converter.steps_n))
    print("other plate P (LSB):", " ".join(f"{value / lsb:.3f}" for value in converter.crosses_p))
    print("other plate N (LSB):", " ".join(f"{value / lsb:.3f}" for value in converter.crosses_n))
    print("offset (mV) at common modes", " ".join(f"{level:g}" for level in blocks.OFFSET_COMMON_MODES), "V:",
          " ".join(f"{value:+.3f}" for value in blocks_figures["offset_mv"]))
    print("held error (mV) at levels", " ".join(f"{level:g}" for level in blocks.SWITCH_LEVELS), "V:",
          " ".join(f"{value:+.3f}" for value in blocks_figures["held_error_mv"]))
    report("full_scale_v", converter.full_scale)
    report("lsb_mv", lsb * 1e3)
    report("cp_over_cs", blocks_figures["cp_over_cs"])
    report("step_cp_over_cs", blocks_figures["step_cp_over_cs"])
    report("noise_uv", blocks_figures["noise_uv"])


def adc(folder, header, netlist, vdd, vref, seed):
    converter, figures = fit(folder, header, netlist, vdd, vref)
    describe(converter, figures)
    rng = np.random.default_rng(seed)
    common_mode = vref / 2

    # SINE
    cycles = spectrum.coherent_cycles(SAMPLES, SAMPLES / 2 - 1)
    vinp, vinn = model.sine_inputs(converter, SAMPLES, cycles, common_mode)
    tone = spectrum.tone_figures(converter.convert(vinp, vinn, rng), cycles)
    report("input_khz", cycles / SAMPLES * SAMPLE_RATE / 1e3)
    report("sndr_db", tone["sndr_db"])
    report("sfdr_db", tone["sfdr_db"])

    # RAMP HISTOGRAM
    vinp, vinn = model.ramp_inputs(converter, HISTOGRAM, common_mode)
    linearity = spectrum.ramp_linearity(converter.convert(vinp, vinn, rng))
    report("dnl_lsb", linearity["dnl_lsb"])
    report("inl_lsb", linearity["inl_lsb"])
    report("missing_codes", linearity["missing"])


def match(folder, header, netlist, vdd, vref):
    """The eight levels of the convert deck through the transistors and
    through the model fitted at the same corner, code against code."""
    blocks.run_ngspice(folder / "convert", "convert", blocks.convert_deck(header, netlist), blocks.WHOLE_CIRCUIT_TIMEOUT)
    codes, levels, _ = bench.conversions(read_wrdata(folder / "convert" / "convert.txt"), vdd)
    if len(codes) < 8:
        raise MeasureError(f"{len(codes)} codes from the transistors, expected 8")
    codes, levels = np.asarray(codes[:8]), levels[:8]

    converter, figures = fit(folder / "model", header, netlist, vdd, vref)
    describe(converter, figures)
    common_mode = vref / 2
    predicted = converter.convert(common_mode + levels / 2, common_mode - levels / 2)
    for level, code, model_code in zip(levels, codes, predicted):
        print(f"level {level * 1e3:9.3f} mV: transistors {code}, model {model_code}")
    report("code_error_lsb", int(np.max(np.abs(predicted - codes))))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["adc", "match"])
    args = parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd, vref = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VREF"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        if args.study == "adc":
            adc(folder, header, netlist, vdd, vref, seed)
        else:
            match(folder, header, netlist, vdd, vref)
    except (MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice CPU time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
