from tally import bench, supply

START = 3e-6
STOP = 4e-6


def main():
    data = bench.load("powerdown.txt")
    currents = supply.delivered_currents(data, START, STOP)
    bench.report("vdd_ua", currents[supply.SUPPLY] * 1e6)
    bench.report("vref_ua", currents[supply.REFERENCE] * 1e6)
    bench.report("idd_ua", supply.total_drawn(currents) * 1e6)
    bench.report("vddl_v", supply.mean_between(data["time"], bench.column(data, "v(xdut.vddl)"), START, STOP))


bench.run(main)
