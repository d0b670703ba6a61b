import numpy as np
import pytest

from tally import cdac
from tally.measure import MeasureError
from tally.waves import WaveError, read_wrdata

CASES = "tests/cases"
IDEAL = np.array([units for _, units in cdac.STEPS], dtype=float)


def staircase(dips, points=40):
    """Top plate at 0.75 V with a dip of the given size in each slot."""
    time = np.linspace(0, cdac.slot(len(dips)) + 5e-9, points * (len(dips) + 6))
    value = np.full_like(time, 0.75)
    for index, dip in enumerate(dips):
        start = cdac.slot(index)
        value[(time > start) & (time <= start + cdac.PERIOD / 2)] -= dip
    return time, value


# STEP SIZES

def test_steps_read_back():
    dips = [1e-3, 5e-3, 2.5e-4]
    time, value = staircase(dips)
    assert cdac.line_steps(time, value, 3) == pytest.approx(dips, rel=1e-9)


def test_steady_drift_is_removed():
    dips = [1e-3, 2e-3, 3e-3]
    time, value = staircase(dips)
    value = value + 1e4 * time                   # 10 mV/us of leakage
    assert cdac.line_steps(time, value, 3) == pytest.approx(dips, rel=1e-6)


def test_a_rising_top_plate_reads_negative():
    time, value = staircase([-1e-3])
    assert cdac.line_steps(time, value, 1)[0] == pytest.approx(-1e-3)


def test_short_run_fails():
    time, value = staircase([1e-3, 1e-3])
    with pytest.raises(MeasureError):
        cdac.line_steps(time, value, 3)


# DNL AT THE STEPS

def test_ideal_weights_have_no_dnl():
    assert cdac.dnl_at_steps(IDEAL * 2.6e-3) == pytest.approx(np.zeros(len(IDEAL)), abs=1e-12)


def test_msb_twice_its_weight():
    weights = IDEAL.copy()
    weights[0] *= 2
    # LSB grows to 776/520, so the MSB reads 512 * 520/776 - 256 = 87.1 LSB high and the rest low by the same sum.
    lsb = weights.sum() / cdac.ARRAY_UNITS
    error = weights / lsb - IDEAL
    dnl = cdac.dnl_at_steps(weights)
    assert dnl[0] == pytest.approx(2 * error[0])
    assert dnl[0] == pytest.approx(2 * (512 * 520 / 776 - 256))


def test_one_lsb_step_half_a_unit_high():
    weights = IDEAL.copy()
    weights[9] += 0.5
    dnl = cdac.dnl_at_steps(weights)
    lsb = weights.sum() / cdac.ARRAY_UNITS
    assert dnl[9] == pytest.approx(1.5 / lsb - 1 - (1 / lsb - 1))
    assert dnl[10] == pytest.approx(1 / lsb - 1)


def test_a_rising_step_fails():
    weights = IDEAL.copy()
    weights[3] = -weights[3]
    with pytest.raises(MeasureError):
        cdac.dnl_at_steps(weights)


def test_wrong_number_of_steps_fails():
    with pytest.raises(MeasureError):
        cdac.dnl_at_steps(IDEAL[:-1])


@pytest.mark.parametrize("values, expected", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5), ([0.6, -0.3], 0.6), ([-0.3, 0.6], 0.6)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert cdac.worst(values) == expected


# SIDES AND RATIOS

def test_side_weights_sum_the_msb_lines():
    names = cdac.lines()
    steps = np.ones(len(names))
    for number, name in enumerate(names):
        if name.startswith("bit_n_7"):
            steps[number] = 128
    weights = cdac.side_weights(steps, names, "n")
    assert weights[0] == 256
    assert weights[1] == 128
    assert cdac.side_weights(steps, names, "p")[1] == 1


def test_missing_line_fails():
    names = [name for name in cdac.lines() if name != "redundant_p"]
    with pytest.raises(MeasureError):
        cdac.side_weights(np.ones(len(names)), names, "p")


def test_parasitic_ratio():
    # 520 units of 1 against 40 units of parasitic: the array moves the top plate by vref 520/560.
    weights = IDEAL * 1.5 / 560
    assert cdac.parasitic_ratio(weights, 1.5) == pytest.approx(40 / 520)


def test_parasitic_ratio_beyond_vref_fails():
    with pytest.raises(MeasureError):
        cdac.parasitic_ratio(IDEAL, 1.5)


def test_cof_step_is_the_bank_mean():
    names = cdac.lines()
    steps = np.zeros(len(names))
    for bit in range(cdac.COF_BITS):
        steps[names.index(f"cof_p_{bit}")] = 2 ** bit * 1e-4
    assert cdac.cof_step(steps, names, "p") == pytest.approx(1e-4)


def test_sides_of_lines():
    assert [cdac.side_of(name) for name in ("msb_p_3", "bit_n_0", "redundant_n", "dum_p", "cof_n_7")] == list("pnnpn")


# RUN DATA

def test_run_data_reads_both_plates():
    data = read_wrdata(f"{CASES}/cdac_steps_short.txt")
    steps = cdac.line_steps(data["time"], data["v(top_p)"], 2)
    assert steps == pytest.approx([2.5e-3, 1.25e-3])
    assert cdac.line_steps(data["time"], data["v(top_n)"], 2) == pytest.approx([0, 0], abs=1e-12)


@pytest.mark.parametrize("name", ["cdac_steps_garbled.txt", "cdac_steps_missing.txt"])
def test_garbled_or_missing_run_data_fails(name):
    with pytest.raises(WaveError):
        read_wrdata(f"{CASES}/{name}")


def test_differential_steps_take_own_side_less_other():
    names = ["msb_p_0", "msb_n_0"]
    steps = cdac.differential_steps([3e-3, 0.2e-3], [0.1e-3, 2e-3], names)
    assert steps == pytest.approx([2.9e-3, 1.8e-3])


def test_differential_steps_need_one_step_a_line():
    with pytest.raises(MeasureError):
        cdac.differential_steps([1e-3], [1e-3, 1e-3], ["msb_p_0", "msb_n_0"])
