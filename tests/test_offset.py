import numpy as np
import pytest

from tally import offset
from tally.measure import MeasureError
from tests import runs

CASES = "tests/cases"
VDD = 1.8
RESOLUTION = 0.2 / 2 ** 14


# OFFSET SEARCH

@pytest.mark.parametrize("name, expected", [("positive", 2.0385e-3), ("negative", -7.4321e-3)])
def test_search_finds_an_offset_of_either_sign(name, expected):
    value = offset.offset(offset.read_search(f"{CASES}/cof_search_{name}.txt"), VDD)
    assert value == pytest.approx(expected, abs=RESOLUTION)


@pytest.mark.parametrize("name", ["pinned", "pinned_low", "stopped", "unresolved", "short", "inconsistent", "garbled", "missing"])
def test_search_that_found_nothing_fails(name):
    with pytest.raises(MeasureError):
        offset.offset(offset.read_search(f"{CASES}/cof_search_{name}.txt"), VDD)


def test_half_range_scaling():
    step = 150e-6
    assert offset.over_range(253 * step, step) == pytest.approx(1.0)
    assert offset.over_range(-0.5 * 253 * step, step) == pytest.approx(-0.5)
    assert offset.over_range(2.0385e-3, 153.3e-6) == pytest.approx(2.0385e-3 / (253 * 153.3e-6))
    with pytest.raises(MeasureError):
        offset.over_range(1e-3, 0.0)
    with pytest.raises(MeasureError):
        offset.over_range(1e-3, -150e-6)


# C_OF STEP AND INTEGRATION TIME

def step_run(tmp_path, step, integration=3e-9, drop=()):
    time = np.arange(0, 240e-9, 0.1e-9)
    rising = np.clip((time - 100e-9) / 1e-9, 0, 1) * step
    clock = runs.pulse(time, 200e-9, 231e-9)
    # latch nodes rise together from 0 V to 1.8 V over 2 * integration after the clock's midpoint
    start = 200e-9 + 0.5e-9
    common = np.clip(1.8 * (time - start) / (2 * integration), 0, 1.8)
    columns = {
        "time": time,
        "v(top_p)": 0.1 + rising / 2,
        "v(top_n)": 0.1 - rising / 2,
        "v(xcmp.latp)": common,
        "v(xcmp.latn)": common,
        "v(clk)": clock,
        "v(vdd)": np.full_like(time, 1.8),
    }
    for name in drop:
        del columns[name]
    path = tmp_path / "tran.txt"
    runs.write_wrdata(path, columns)
    return path


@pytest.mark.parametrize("step", [150e-6, -75e-6])
def test_cof_step_of_either_sign(tmp_path, step):
    assert offset.cof_step(step_run(tmp_path, step)) == pytest.approx(step, rel=1e-6)


def test_cof_step_needs_both_plates_and_the_whole_run(tmp_path):
    with pytest.raises(MeasureError):
        offset.cof_step(step_run(tmp_path, 150e-6, drop=["v(top_n)"]))
    with pytest.raises(MeasureError):
        offset.cof_step(step_run(tmp_path, 150e-6), after=300e-9)


def test_integration_time_from_the_latch_common_mode(tmp_path):
    from tally.waves import read_wrdata
    data = read_wrdata(step_run(tmp_path, 150e-6, integration=3e-9))
    # the sum of both latch nodes rises through 0.8 V where each is at 0.4 V
    expected = 2 * 3e-9 * 0.4 / 1.8
    assert offset.integration_time(data) == pytest.approx(expected, abs=0.05e-9)
    del data["v(xcmp.latn)"]
    with pytest.raises(MeasureError):
        offset.integration_time(data)


# NOISE INTEGRAL

def test_flat_noise_integrates_to_density_times_root_band():
    frequency = np.logspace(6, 8, 41)
    density = np.full_like(frequency, 10e-9)
    assert offset.integrated_noise(frequency, density) == pytest.approx(10e-9 * np.sqrt(99e6), rel=1e-9)


def test_power_law_noise_is_integrated_exactly():
    frequency = np.logspace(6, 8, 5)
    # power falling as 1/f: the integral is A ln(f2/f1)
    density = np.sqrt(1e-9 / frequency)
    assert offset.integrated_noise(frequency, density) == pytest.approx(np.sqrt(1e-9 * np.log(100)), rel=1e-9)
    # power rising as f: the integral is (f2^2 - f1^2) / 2
    density = np.sqrt(1e-24 * frequency)
    assert offset.integrated_noise(frequency, density) == pytest.approx(np.sqrt(1e-24 * (1e16 - 1e12) / 2), rel=1e-9)


def test_noise_integral_refuses_bad_spectra():
    frequency = np.logspace(6, 8, 5)
    with pytest.raises(MeasureError):
        offset.integrated_noise(frequency[::-1], np.ones(5))
    with pytest.raises(MeasureError):
        offset.integrated_noise(frequency, np.array([1, 1, 0, 1, 1.0]))
    with pytest.raises(MeasureError):
        offset.integrated_noise(frequency, np.ones(4))
    with pytest.raises(MeasureError):
        offset.integrated_noise(frequency[:1], np.ones(1))


# NOISE SCRIPT

def noise_run(tmp_path, last_frequency=None, total_scale=1.0, step=150e-6):
    step_run(tmp_path, step, integration=3e-9).rename(tmp_path / "cof_noise_tran.txt")
    edge = 1 / (2 * (2 * 3e-9 * 0.4 / 1.8))
    exponent = np.floor(20 * np.log10(edge)) / 20
    frequency = np.logspace(6, exponent, int(round((exponent - 6) * 20)) + 1)
    if last_frequency:
        frequency = np.append(frequency[frequency < last_frequency], last_frequency)
    density = np.full_like(frequency, 20e-9)
    runs.write_wrdata(tmp_path / "cof_noise_spectrum.txt", {"frequency": frequency, "inoise_spectrum": density})
    noise = offset.integrated_noise(frequency, density)
    (tmp_path / "cof_noise_total.txt").write_text(f"inoise_total {noise * total_scale:.6e}\n")
    return noise


def test_noise_script_divides_step_by_noise(tmp_path):
    noise = noise_run(tmp_path)
    status, figures, output = runs.run_post("tally.post.cof_noise", tmp_path)
    assert status == 0, output
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=1e-5)
    assert figures["step_over_noise"] == pytest.approx(150e-6 / noise, rel=1e-4)
    assert figures["step_uv"] == pytest.approx(150, rel=1e-4)


@pytest.mark.parametrize("last_frequency, total_scale", [(1e8, 1.0), (1e9, 1.0), (None, 1.2)])
def test_noise_script_fails_on_a_band_or_total_that_disagrees(tmp_path, last_frequency, total_scale):
    noise_run(tmp_path, last_frequency, total_scale)
    status, figures, _ = runs.run_post("tally.post.cof_noise", tmp_path)
    assert status != 0 and "step_over_noise" not in figures
