import os
import subprocess
import sys

import numpy as np
import pytest

from tally import supply
from tally.measure import MeasureError
from tally.waves import read_wrdata

CASES = "tests/cases"
HEADER = supply.HEADER


# WINDOW AVERAGE

def test_mean_of_constant_and_ramp():
    time = np.linspace(0, 4e-6, 9)
    assert supply.mean_between(time, np.full_like(time, 3.0), 0.5e-6, 3.5e-6) == pytest.approx(3.0)
    assert supply.mean_between(time, time, 1e-6, 3e-6) == pytest.approx(2e-6)


def test_mean_interpolates_window_edges():
    # a 1 V pulse from 2 us to 4 us, with 1 ns edges, sampled coarsely around the window edges
    time = np.array([0, 2e-6, 2.001e-6, 4e-6, 4.001e-6, 6e-6])
    value = np.array([0, 0, 1, 1, 0, 0])
    assert supply.mean_between(time, value, 3e-6, 5e-6) == pytest.approx(0.5, abs=1e-3)
    assert supply.mean_between(time, value, 1e-6, 3e-6) == pytest.approx(0.5, abs=1e-3)
    assert supply.mean_between(time, value, 2.5e-6, 3.5e-6) == pytest.approx(1.0)


def test_mean_refuses_reversed_empty_or_outside_window():
    time = np.linspace(0, 1e-6, 11)
    value = np.ones_like(time)
    for start, stop in ((0.6e-6, 0.4e-6), (0.5e-6, 0.5e-6), (-1e-9, 0.5e-6), (0.5e-6, 1.1e-6)):
        with pytest.raises(MeasureError):
            supply.mean_between(time, value, start, stop)
    with pytest.raises(MeasureError):
        supply.mean_between(time, value[:-1], 0.1e-6, 0.5e-6)


# FRAMES

def test_frames_skip_the_first_and_span_four():
    ends = [0.47e-6, 1.47e-6, 2.47e-6, 3.47e-6, 4.47e-6, 5.47e-6]
    assert supply.frames(ends) == pytest.approx((1.47e-6, 5.47e-6))
    assert supply.frames(ends, skip=0) == pytest.approx((0.47e-6, 4.47e-6))


def test_frames_refuse_too_few_phases():
    with pytest.raises(MeasureError):
        supply.frames([0.47e-6, 1.47e-6, 2.47e-6, 3.47e-6, 4.47e-6])


# SPLIT

def test_split_of_known_currents():
    data = read_wrdata(f"{CASES}/power_steps.txt")
    power = supply.split(data, 1.8, 1.5, 1e-6, 3e-6)
    assert power["logic"] == pytest.approx(7.2e-6)
    assert power["rest_vdd"] == pytest.approx(28.8e-6, rel=1e-4)
    assert power["vref"] == pytest.approx(3.0e-6)
    assert power["total"] == pytest.approx(39.0e-6, rel=1e-4)


def test_split_follows_the_window():
    data = read_wrdata(f"{CASES}/power_steps.txt")
    early = supply.split(data, 1.8, 1.5, 0.5e-6, 1.5e-6)
    late = supply.split(data, 1.8, 1.5, 2.5e-6, 3.5e-6)
    assert early["rest_vdd"] == pytest.approx(18e-6 - 7.2e-6)
    assert late["rest_vdd"] == pytest.approx(54e-6 - 7.2e-6)


def test_split_refuses_missing_header():
    data = read_wrdata(f"{CASES}/power_no_header.txt")
    with pytest.raises(MeasureError, match="no vector"):
        supply.split(data, 1.8, 1.5, 1e-6, 3e-6)


@pytest.mark.parametrize("name", [supply.SUPPLY, supply.REFERENCE, HEADER])
def test_split_refuses_a_swapped_sign(name):
    data = read_wrdata(f"{CASES}/power_steps.txt")
    data[name] = -data[name]
    with pytest.raises(MeasureError):
        supply.split(data, 1.8, 1.5, 1e-6, 3e-6)


def test_split_refuses_logic_above_supply():
    data = read_wrdata(f"{CASES}/power_steps.txt")
    data[HEADER] = -2 * data[supply.SUPPLY]
    with pytest.raises(MeasureError):
        supply.split(data, 1.8, 1.5, 1e-6, 3e-6)


# POST SCRIPT

# Held levels of the five conversions and their codes. The last four lie on
# x = 3, -1, 1, -3 (times 0.3 V) and leave the line by +2, -2, -2, +2 LSB, a
# pattern that the fitted line cannot take up, so the fit error is 2 LSB. The
# first conversion is outside the window and off the line.
LEVELS = [-0.6, 0.9, -0.3, 0.3, -0.9]
CODES = [1023, 820, 408, 612, 208]


def write_run(folder, header=True, codes=True):
    """Six sampling phases ending at 0.47 us + k us, 20 uA from vdd of which
    5 uA reach the logic, and 3 uA from vref, except a 100 uA burst from vdd
    in the first frame, which the window must leave out. Each input level
    steps at 0.9 us + k us, and each code strobes at 1.2 us + k us."""
    time = np.arange(0, 5.6e-6, 1e-9)
    phase = (time - 0.28e-6) % 1e-6
    sample = np.where(phase < 0.19e-6, 1.8, 0.0)
    idd = np.where((time > 0.6e-6) & (time < 0.9e-6), -100e-6, -20e-6)
    names = ["time", "v(xdut.c_sample)", "i(vdd)", "i(vref_src)"]
    columns = [time, sample, idd, np.full_like(time, -3e-6)]
    if header:
        names.append(HEADER)
        columns.append(np.full_like(time, 5e-6))
    if codes:
        frame = np.clip(np.floor((time - 0.9e-6) / 1e-6).astype(int) + 1, 0, 4)
        level = np.array(LEVELS)[frame]
        strobe = np.floor((time - 1.2e-6) / 1e-6).astype(int)
        valid = np.where((strobe >= 0) & ((time - 1.2e-6) % 1e-6 < 60e-9), 1.8, 0.0)
        word = np.array(CODES)[np.clip(strobe, 0, 4)]
        names += ["v(inp_src)", "v(inn_src)", "v(valid)"]
        columns += [0.75 + level / 2, 0.75 - level / 2, valid]
        for bit in range(9, -1, -1):
            names.append(f"v(dout_{bit})")
            columns.append(1.8 * ((word >> bit) & 1))
    with open(os.path.join(folder, "power.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.5")
    return subprocess.run([sys.executable, "-m", "tally.post.power"], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_the_split(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["window_us"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["logic_uw"]) == pytest.approx(9.0, rel=1e-3)
    assert float(figures["rest_vdd_uw"]) == pytest.approx(27.0, rel=1e-3)
    assert float(figures["vref_uw"]) == pytest.approx(4.5, rel=1e-3)
    assert float(figures["total_uw"]) == pytest.approx(40.5, rel=1e-3)
    assert float(figures["code_fit_lsb"]) == pytest.approx(2.0, abs=1e-6)
    for index, code in enumerate(CODES[1:], start=1):
        assert f"level {index}: " in result.stdout and f"code {code}" in result.stdout
    assert "code 1023" not in result.stdout


def test_post_fails_without_the_header_current(tmp_path):
    write_run(tmp_path, header=False)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no vector" in result.stderr


# POWER-DOWN CURRENTS

def standby(vdd_current, vref_current, drop=()):
    time = np.linspace(0, 4e-6, 401)
    data = {
        "time": time,
        supply.SUPPLY: np.full_like(time, -vdd_current),
        supply.REFERENCE: np.full_like(time, -vref_current),
        "v(xdut.vddl)": np.full_like(time, 0.05),
    }
    for name in drop:
        del data[name]
    return data


@pytest.mark.parametrize("vdd_current, vref_current", [(1.0e-6, -0.4e-6), (-0.4e-6, 1.0e-6), (0.3e-6, 0.2e-6)])
def test_each_source_is_printed_apart_and_added_by_magnitude(vdd_current, vref_current):
    currents = supply.delivered_currents(standby(vdd_current, vref_current), 3e-6, 4e-6)
    assert currents[supply.SUPPLY] == pytest.approx(vdd_current)
    assert currents[supply.REFERENCE] == pytest.approx(vref_current)
    assert supply.total_drawn(currents) == pytest.approx(abs(vdd_current) + abs(vref_current))


def test_current_back_into_vref_never_hides_vdd_current():
    currents = supply.delivered_currents(standby(1.0e-6, -1.0e-6), 3e-6, 4e-6)
    assert supply.total_drawn(currents) == pytest.approx(2.0e-6)


def test_standby_currents_need_both_sources_and_the_window():
    with pytest.raises(MeasureError):
        supply.delivered_currents(standby(1e-6, 1e-6, drop=[supply.REFERENCE]), 3e-6, 4e-6)
    with pytest.raises(MeasureError):
        supply.delivered_currents(standby(1e-6, 1e-6), 3e-6, 5e-6)
    with pytest.raises(MeasureError):
        supply.total_drawn({})


def test_powerdown_script_prints_each_source(tmp_path):
    from tests import runs
    runs.write_wrdata(tmp_path / "powerdown.txt", standby(0.25e-6, -0.05e-6))
    status, figures, output = runs.run_post("tally.post.powerdown", tmp_path)
    assert status == 0, output
    assert figures == pytest.approx({"vdd_ua": 0.25, "vref_ua": -0.05, "idd_ua": 0.30, "vddl_v": 0.05})
    (tmp_path / "powerdown.txt").unlink()
    status, figures, _ = runs.run_post("tally.post.powerdown", tmp_path)
    assert status != 0 and "idd_ua" not in figures


def test_post_fails_without_the_codes(tmp_path):
    write_run(tmp_path, codes=False)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no vector v(valid)" in result.stderr
