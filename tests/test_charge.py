import numpy as np
import pytest

from tally import charge
from tally.measure import MeasureError


def near(expected):
    return pytest.approx(expected, rel=1e-6, abs=1e-21)

CASES = "tests/cases"
UNIT = 2.5e-15
VREF = 1.5
BRIDGE = 15


def ideal_capacitors(unit=UNIT, wire_top=12e-15, wire_node=4e-15, overlap=0.0):
    """Every capacitor of a core with all units equal, as read_capacitances
    gives them, and optional wiring beside each MSB unit."""
    capacitors = []
    for side in "pn":
        top, node = f"top_{side}", f"br_{side}"
        for index in range(charge.MSB_UNITS):
            capacitors.append(("unit", top, f"msb_{side}_{index}", unit))
            if overlap:
                capacitors.append(("wire", top, f"msb_{side}_{index}", overlap))
        for bit in range(charge.BITS):
            for _ in range(2 ** bit):
                capacitors.append(("unit", top, f"bit_{side}_{bit}", unit))
                capacitors.append(("unit", node, f"cof_{side}_{bit}", unit))
        capacitors += [("unit", top, f"redundant_{side}", unit)] * 8
        capacitors += [("unit", top, f"dum_{side}", unit), ("unit", node, "vss", unit)]
        capacitors += [("unit", top, node, unit)] * BRIDGE
        capacitors += [("wire", top, "vss", wire_top), ("wire", node, "vss", wire_node)]
    return capacitors


def small_side(units=(1.0, 3.0), bank=(3.0, 1.0), top=10.0, node=6.0, bridge=2.0):
    bank = list(bank) + [0.0] * (charge.BITS - len(bank))
    return {"units": np.array(units), "bank": np.array(bank), "bridge": bridge,
            "termination": 0.0, "top": top, "node": node}


# READING

def test_printed_capacitances_read_back():
    values = charge.read_printed(f"{CASES}/signature_caps_short.txt")
    assert values == {
        "x0": near(2.649777e-15),
        "x1": near(2.668720e-15),
        "x2": near(2.6413e-15),
    }


@pytest.mark.parametrize("name", ["garbled", "twice", "negative", "text", "empty", "missing"])
def test_bad_capacitance_files_fail(name):
    with pytest.raises(MeasureError):
        charge.read_printed(f"{CASES}/signature_caps_{name}.txt")


def test_core_netlist_read_back():
    units, wiring = charge.read_core(f"{CASES}/signature_core_short.spice")
    assert units == {"x0": ("top_p", "msb_p_0"), "x1": ("top_n", "msb_n_0"),
                     "x2": ("br_p", "cof_p_7"), "x3": ("vss", "vss")}
    assert wiring == [("top_p", "vss", near(12e-15)), ("top_p", "msb_p_0", near(1.5e-15))]


@pytest.mark.parametrize("name", ["signature_core_resistor.spice", "signature_caps_short.txt", "no_such_file.spice"])
def test_bad_core_netlists_fail(name):
    with pytest.raises(MeasureError):
        charge.read_core(f"{CASES}/{name}")


def test_printed_units_join_the_wiring():
    capacitors = charge.read_capacitances(f"{CASES}/signature_caps_short.txt",
                                          f"{CASES}/signature_core_short.spice")
    assert capacitors == [
        ("unit", "top_p", "msb_p_0", near(2.649777e-15)),
        ("unit", "top_n", "msb_n_0", near(2.668720e-15)),
        ("unit", "br_p", "cof_p_7", near(2.6413e-15)),
        ("wire", "top_p", "vss", near(12e-15)),
        ("wire", "top_p", "msb_p_0", near(1.5e-15)),
    ]


def test_unprinted_or_unknown_units_fail(tmp_path):
    printed = tmp_path / "caps.txt"
    printed.write_text("@c.xdut.xcore.x0.c1[capacitance] = 2.6e-15\n")
    with pytest.raises(MeasureError):
        charge.read_capacitances(str(printed), f"{CASES}/signature_core_short.spice")
    printed.write_text(open(f"{CASES}/signature_caps_short.txt").read()
                       + "@c.xdut.xcore.x9.c1[capacitance] = 2.6e-15\n")
    with pytest.raises(MeasureError):
        charge.read_capacitances(str(printed), f"{CASES}/signature_core_short.spice")


# TOTALS

def test_ideal_side_totals():
    side = charge.side_capacitances(ideal_capacitors(), "p")
    assert side["units"].size == charge.MSB_UNITS
    assert side["bank"] == near([UNIT * 2 ** bit for bit in range(charge.BITS)])
    assert side["bridge"] == near(BRIDGE * UNIT)
    assert side["termination"] == near(UNIT)
    assert side["top"] == near((256 + 255 + 8 + 1 + BRIDGE) * UNIT + 12e-15)
    assert side["node"] == near((255 + 1 + BRIDGE) * UNIT + 4e-15)


def test_wiring_beside_a_unit_counts_with_it():
    side = charge.side_capacitances(ideal_capacitors(overlap=1e-15), "n")
    assert side["units"] == near([UNIT + 1e-15] * charge.MSB_UNITS)
    assert side["top"] == near((256 + 255 + 8 + 1 + BRIDGE) * UNIT + 256e-15 + 12e-15)


def test_sides_keep_their_own_units():
    capacitors = ideal_capacitors()
    capacitors.append(("wire", "top_n", "msb_n_3", UNIT))
    assert charge.side_capacitances(capacitors, "n")["units"][3] == near(2 * UNIT)
    assert charge.side_capacitances(capacitors, "p")["units"][3] == near(UNIT)


def test_missing_unit_or_side_fails():
    capacitors = [item for item in ideal_capacitors() if item[1:3] != ("br_n", "cof_n_6")]
    with pytest.raises(MeasureError):
        charge.side_capacitances(capacitors, "n")
    charge.side_capacitances(capacitors, "p")
    with pytest.raises(MeasureError):
        charge.side_capacitances(ideal_capacitors(), "q")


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
    side = charge.side_capacitances(ideal_capacitors(), "n")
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
    capacitors = ideal_capacitors()
    capacitors.append(("wire", "top_p", "msb_p_2", UNIT * 0.01))
    side_p = charge.side_capacitances(capacitors, "p")
    side_n = charge.side_capacitances(capacitors, "n")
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


def test_wiring_across_the_bridge_moves_the_plate():
    side = small_side()
    side["units_to_node"] = np.array([0.0, 1.0])
    side["bank_to_top"] = np.array([0.5] + [0.0] * (charge.BITS - 1))
    # onto the top plate 1 + 0.5, onto the node 3 + 0: (1.5*6 + 2*3) / 56
    assert charge.top_plate(side, 0, 1, VREF) == near(VREF * 15 / 56)
    # onto the top plate 3, onto the node 0 + 1: (3*6 + 2*1) / 56
    assert charge.top_plate(side, 1, 0, VREF) == near(VREF * 20 / 56)
