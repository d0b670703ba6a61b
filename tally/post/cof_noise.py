import os

from tally import bench, offset
from tally.measure import MeasureError
from tally.waves import read_wrdata

AGREEMENT = 0.05
POINTS_A_DECADE = 20


def main():
    folder = bench.environment("SIGNOFF_DIR")
    step = offset.cof_step(os.path.join(folder, "cof_noise_tran.txt"))
    t_int = offset.integration_time(read_wrdata(os.path.join(folder, "cof_noise_tran.txt")))

    spectrum = read_wrdata(os.path.join(folder, "cof_noise_spectrum.txt"))
    frequency = bench.column(spectrum, "frequency")
    # A sweep of 20 points a decade stops at its last point below the band edge,
    # which leaves the noise low by at most a twentieth of a decade. It is kept
    # so, because more noise would only flatter the step over noise.
    band_edge = 1 / (2 * t_int)
    if not band_edge / 10 ** (1 / POINTS_A_DECADE) < frequency[-1] <= band_edge * 1.001:
        raise MeasureError(f"the noise band ends at {frequency[-1]:g} Hz, the integration time gives {band_edge:g} Hz")
    noise = offset.integrated_noise(frequency, bench.column(spectrum, "inoise_spectrum"))

    # ngspice refers each interval of its own total to the input separately, so
    # the two differ by about 1 %. A larger gap means a spectrum cut short.
    total = offset.read_total(os.path.join(folder, "cof_noise_total.txt"))
    if abs(noise / total - 1) > AGREEMENT:
        raise MeasureError(f"integrated noise {noise:g} V against ngspice's total {total:g} V")

    bench.report("step_uv", step * 1e6)
    bench.report("t_int_ns", t_int * 1e9)
    bench.report("noise_uv", noise * 1e6)
    bench.report("ngspice_noise_uv", total * 1e6)
    bench.report("step_over_noise", abs(step) / noise)


bench.run(main)
