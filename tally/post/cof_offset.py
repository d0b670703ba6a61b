import os

from tally import bench, offset


def main():
    vdd = float(bench.environment("SIGNOFF_VDD"))
    folder = bench.environment("SIGNOFF_DIR")
    step = offset.cof_step(os.path.join(folder, "cof_step.txt"))
    value = offset.offset(offset.read_search(os.path.join(folder, "cof_search.txt")), vdd)
    bench.report("step_uv", step * 1e6)
    bench.report("offset_mv", value * 1e3)
    bench.report("offset_over_range", offset.over_range(value, step))


bench.run(main)
