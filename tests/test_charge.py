import numpy as np
import pytest

from tally import charge
from tally.measure import MeasureError


def near(expected):
    return pytest.approx(expected, rel=1e-6, abs=1e-21)

CASES = "tests/cases"
UNIT = 2.5e-15
VREF = 1.5


def ideal_values(unit=UNIT, wire_top=12e-15, wire_node=4e-15):
    """Every capacitor that the bench prints, all units equal."""
    values = {}
    for side in "pn":
        for index in range(charge.MSB_UNITS):
            values[f"xcm{side}{index}"] = unit
        for bit in range(charge.BITS):
            for index in range(2 ** bit):
                values[f"xcb{side}{bit}_{index}"] = unit
                values[f"xco{side}{bit}_{index}"] = unit
            values[f"xce{side}_{bit}"] = unit
        for index in range(charge.BRIDGE):
            values[f"xcr{side}{index}"] = unit
        values[f"xcd{side}"] = unit
        values[f"xcot{side}"] = unit
        values[f"cwire_top_{side}"] = wire_top
        values[f"cwire_br_{side}"] = wire_node
    return values


def small_side(units=(1.0, 3.0), bank=(3.0, 1.0), top=10.0, node=6.0, bridge=2.0):
    bank = list(bank) + [0.0] * (charge.BITS - len(bank))
    return {"units": np.array(units), "bank": np.array(bank), "bridge": bridge,
            "termination": 0.0, "top": top, "node": node}


# READING

def test_printed_capacitances_read_back():
    values = charge.read_capacitances(f"{CASES}/signature_caps_short.txt")
    assert values == {
        "cwire_top_p": near(12e-15),
        "cwire_br_n": near(4e-15),
        "xcmp0": near(2.649777e-15),
        "xcmn0": near(2.668720e-15),
        "xcop7_127": near(2.6413e-15),
    }


@pytest.mark.parametrize("name", ["garbled", "twice", "negative", "text", "empty", "missing"])
def test_bad_capacitance_files_fail(name):
    with pytest.raises(MeasureError):
        charge.read_capacitances(f"{CASES}/signature_caps_{name}.txt")


# TOTALS

def test_ideal_side_totals():
    side = charge.side_capacitances(ideal_values(), "p")
    assert side["units"].size == charge.MSB_UNITS
    assert side["bank"] == near([UNIT * 2 ** bit for bit in range(charge.BITS)])
    assert side["bridge"] == near(15 * UNIT)
    assert side["top"] == near((256 + 255 + 8 + 1 + 15) * UNIT + 12e-15)
    assert side["node"] == near((255 + 1 + 15) * UNIT + 4e-15)


def test_sides_keep_their_own_units():
    values = ideal_values()
    values["xcmn3"] = 2 * UNIT
    assert charge.side_capacitances(values, "n")["units"][3] == near(2 * UNIT)
    assert charge.side_capacitances(values, "p")["units"][3] == near(UNIT)


def test_missing_capacitor_or_side_fails():
    values = ideal_values()
    del values["xcon6_63"]
    with pytest.raises(MeasureError):
        charge.side_capacitances(values, "n")
    charge.side_capacitances(values, "p")
    with pytest.raises(MeasureError):
        charge.side_capacitances(ideal_values(), "q")


# CHARGE SHARING

def test_top_plate_known_answers():
    side = small_side()
    # (unit*node + bridge*bank) / (top*node - bridge^2), with 60 - 4 = 56
    assert charge.top_plate(side, 0, 0, VREF) == near(VREF * 6 / 56)
    assert charge.top_plate(side, 1, 0, VREF) == near(VREF * 18 / 56)
    assert charge.top_plate(side, 0, 1, VREF) == near(VREF * 12 / 56)
    assert charge.top_plate(side, 0, 2, VREF) == near(VREF * 8 / 56)
    assert charge.top_plate(side, 1, 3, VREF) == near(VREF * 26 / 56)


def test_top_plate_refuses_bad_unit_code_and_bridge():
    with pytest.raises(MeasureError):
        charge.top_plate(small_side(), 2, 0, VREF)
    with pytest.raises(MeasureError):
        charge.top_plate(small_side(), 0, 256, VREF)
    with pytest.raises(MeasureError):
        charge.top_plate(small_side(), 0, -1, VREF)
    with pytest.raises(MeasureError):
        charge.top_plate(small_side(bridge=10.0), 0, 0, VREF)


def test_cof_step_of_ideal_side():
    side = charge.side_capacitances(ideal_values(), "n")
    determinant = side["top"] * side["node"] - side["bridge"] ** 2
    expected = VREF * side["bridge"] * UNIT / determinant
    assert charge.cof_step(side, 29, VREF) == pytest.approx(expected, rel=1e-9)
    assert 140e-6 < expected < 170e-6


# DECISIONS

def test_window_codes_on_either_side():
    on_n = charge.window_codes(29, True)
    assert on_n == [(0, 28), (0, 29), (0, 30), (0, 31), (0, 31), (1, 31), (2, 31), (3, 31)]
    on_p = charge.window_codes(29, False)
    assert on_p == [(28, 0), (29, 0), (30, 0), (31, 0), (31, 0), (31, 1), (31, 2), (31, 3)]


def test_window_codes_are_clamped_to_the_bank():
    assert [code for _, code in charge.window_codes(0, True)] == [0, 0, 1, 2, 2, 2, 2, 2]
    assert [code for code, _ in charge.window_codes(254, False)] == [253, 254, 255, 255, 255, 255, 255, 255]
    with pytest.raises(MeasureError):
        charge.window_codes(256, True)


def test_predicted_differences_follow_codes_and_units():
    values = ideal_values()
    values["xcmp2"] = UNIT * 1.01
    side_p = charge.side_capacitances(values, "p")
    side_n = charge.side_capacitances(values, "n")
    step = charge.cof_step(side_n, 10, VREF)
    step_p = charge.cof_step(side_p, 10, VREF)
    levels = charge.predicted_differences(side_p, side_n, range(4), 10, True, VREF).reshape(4, 8)

    # N code rises through window A, P code through window B
    assert np.diff(levels[0, :4]) == pytest.approx([-step] * 3, rel=1e-6)
    assert np.diff(levels[0, 4:]) == pytest.approx([step_p] * 3, rel=1e-6)
    assert levels[0, 0] == pytest.approx(-9 * step, rel=1e-4)

    # a larger P unit raises its pair only
    determinant = side_p["top"] * side_p["node"] - side_p["bridge"] ** 2
    lift = VREF * 0.01 * UNIT * side_p["node"] / determinant
    assert levels[2] - levels[0] == pytest.approx([lift] * 8, rel=1e-3)
    assert levels[1] == pytest.approx(levels[0], abs=1e-12)


# AGAINST THE RUN

def test_departures_remove_only_the_common_term():
    predicted = np.array([-4.0e-3, -4.2e-3, 1.0e-3, 1.1e-3])
    aligned, error = charge.departures(predicted, predicted + 35e-6)
    assert aligned == pytest.approx(predicted + 35e-6, abs=1e-12)
    assert error == pytest.approx(np.zeros(4), abs=1e-12)

    simulated = predicted + 35e-6 + np.array([8e-6, 0, 0, 0])
    _, error = charge.departures(predicted, simulated)
    assert error == pytest.approx([6e-6, -2e-6, -2e-6, -2e-6], abs=1e-12)


def test_largest_departure_in_either_order():
    assert charge.largest_departure([3e-6, -5e-6]) == near(5e-6)
    assert charge.largest_departure([-5e-6, 3e-6]) == near(5e-6)
    assert charge.largest_departure([5e-6, -3e-6]) == near(5e-6)
    assert charge.largest_departure([-3e-6, 5e-6]) == near(5e-6)


def test_departures_refuse_bad_input():
    with pytest.raises(MeasureError):
        charge.departures([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        charge.departures([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError):
        charge.largest_departure([])
