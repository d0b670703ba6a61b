import os
import subprocess
import sys

import numpy as np
import pytest

from tally import entry, stress
from tally.measure import MeasureError

CYCLE = 62.5e-9
CASES = "tests/cases"


def square(time, rises, falls, high=1.8):
    """A line that is high from each rise to the next fall."""
    value = np.zeros_like(time)
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        stop = later[0] if later else np.inf
        value[(time >= rise) & (time < stop)] = high
    return value


def entry_waves():
    """Sample high to 100 ns, again from 400 ns (the tracking cycle) to 520 ns;
    the top-plate reset closed from 580 to 700 ns; firings at 250 ns and 790 ns."""
    time = np.arange(0, 1000e-9, 0.5e-9)
    sample = square(time, [0.0, 400e-9], [100e-9, 520e-9])
    reset = square(time, [580e-9], [700e-9])
    clock = square(time, [250e-9, 790e-9], [280e-9, 820e-9])
    return time, sample, reset, clock


# WINDOW

def test_window_runs_from_the_tracking_cycle_to_a_cycle_after_the_firing():
    time, sample, reset, clock = entry_waves()
    start, stop = entry.entry_window(time, sample, reset, clock, 0.9, CYCLE)
    assert start == pytest.approx(400e-9, abs=1e-9)
    assert stop == pytest.approx(790e-9 + CYCLE, abs=1e-9)


def test_window_refuses_a_reset_that_never_closes_or_a_short_run():
    time, sample, reset, clock = entry_waves()
    with pytest.raises(MeasureError):
        entry.entry_window(time, sample, np.zeros_like(time), clock, 0.9, CYCLE)
    # no firing after the reset opens
    with pytest.raises(MeasureError):
        entry.entry_window(time, sample, reset, square(time, [250e-9], [280e-9]), 0.9, CYCLE)
    # the run ends before a cycle after the firing
    with pytest.raises(MeasureError):
        entry.entry_window(time, sample, reset, clock, 0.9, 300e-9)
    # sample never rises before the reset
    with pytest.raises(MeasureError):
        entry.entry_window(time, square(time, [800e-9], [900e-9]), reset, clock, 0.9, CYCLE)


# LOWEST LEVEL

def test_lowest_inside_the_window_only():
    time = np.linspace(0, 10, 11)
    value = np.array([-5.0, 1, 2, -0.3, 4, 5, -0.1, 7, 8, 9, -9])
    assert entry.lowest(time, value, 1.5, 8.5) == pytest.approx(-0.3)
    assert entry.lowest(time, value[::-1], 1.5, 8.5) == pytest.approx(-0.3)
    # edges are interpolated: halfway between 2 and -0.3
    assert entry.lowest(time, value, 2.5, 2.5 + 1e-9) == pytest.approx(0.85, abs=1e-6)


def test_lowest_refuses_bad_input():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        entry.lowest(time, np.zeros(10), 1, 2)
    with pytest.raises(MeasureError):
        entry.lowest(time, np.zeros(11), 3, 2)


# SWITCH STRESS

NETLIST = """.subckt reset_switch node rst vss
XM1 node rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
.ends
"""


def test_switch_stress_of_a_plate_below_ground():
    ports, devices = stress.read_subckt(NETLIST, "reset_switch")
    time = np.linspace(0, 10, 11)
    node = np.array([0.7, 0.7, 0.7, -0.6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.5])
    gate = np.array([0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0, 0.0, 0.0])
    waves = {"node": node, "rst": gate, "vss": np.zeros_like(time)}
    (name, figures), = entry.switch_stress(devices, ports, waves, time, 1, 9)
    assert name == "M1"
    assert figures["vgd"] == pytest.approx(2.4)
    assert figures["vgs"] == pytest.approx(1.8)
    assert figures["vds"] == pytest.approx(0.7)
    # the 1.5 V at the end lies outside the window
    (_, whole), = entry.switch_stress(devices, ports, waves, time, 0, 10)
    assert whole["vds"] == pytest.approx(1.5)


def test_switch_stress_refuses_a_missing_wave():
    ports, devices = stress.read_subckt(NETLIST, "reset_switch")
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        entry.switch_stress(devices, ports, {"node": time, "rst": time}, time, 1, 9)
    with pytest.raises(MeasureError):
        entry.switch_stress(devices, ports, {"node": time, "rst": time, "vss": time}, time, 20, 30)


# POST SCRIPT

def write_run(folder, drop=None):
    """The window of entry_waves with top_n dipping to -0.35 V at 450 ns and
    br_p to -0.15 V at 600 ns, vinn to -0.05 V, and both outside the window
    (-1 V at 50 ns). With the reset line at 1.8 V from 580 to 700 ns, the
    largest switch voltage is 1.8 + 0.15 = 1.95 V gate to drain on br_p."""
    time, sample, reset, clock = entry_waves()
    dip = np.where(np.abs(time - 450e-9) < 1e-9, -0.35, 0.2)
    bridge = np.where(np.abs(time - 600e-9) < 1e-9, -0.15, 0.0)
    early = np.where(np.abs(time - 50e-9) < 1e-9, -1.0, 0.0)
    columns = {
        "time": time,
        "v(vinp)": np.full_like(time, 1.5),
        "v(vinn)": np.where(np.abs(time - 450e-9) < 1e-9, -0.05, 0.0) + early,
        "v(xdut.top_p)": np.full_like(time, 0.3) + early,
        "v(xdut.top_n)": dip + early,
        "v(xdut.br_p)": bridge + early,
        "v(xdut.br_n)": np.zeros_like(time),
        "v(xdut.c_tp_rst)": reset,
        "v(xdut.c_br_rst)": reset,
        "v(xdut.c_sample)": sample,
        "v(xdut.c_cmp_clk)": clock,
    }
    if drop:
        del columns[drop]
    with open(os.path.join(folder, "entry.txt"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.5")
    return subprocess.run([sys.executable, "-m", "tally.post.entry"], env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def switch_netlist():
    if not os.path.exists("build/xschem/reset_switch.spice"):
        pytest.fail("build/xschem/reset_switch.spice missing; run make netlist")


def test_post_prints_the_lowest_plate_and_switch_voltage(tmp_path, switch_netlist):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["lowest_plate_v"]) == pytest.approx(-0.35)
    assert float(figures["reset_max_terminal_v"]) == pytest.approx(1.95)
    assert "lowest vinn: -0.050 V" in result.stdout
    assert "largest: xrst_br_p.M1 vgd" in result.stdout


def test_post_fails_on_a_missing_vector(tmp_path, switch_netlist):
    write_run(tmp_path, drop="v(xdut.br_n)")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no vector v(xdut.br_n)" in result.stderr
