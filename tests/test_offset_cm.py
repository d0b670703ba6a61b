import importlib.util
import statistics
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("offset_cm", Path(__file__).resolve().parent.parent / "scripts" / "offset_cm.py")
offset_cm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_cm)


def log(values):
    return "\n".join(f"offset_{index} = {value}" for index, value in enumerate(values)) + "\n"


RISING = [3.2, -1.5, 0.25, -7.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_parse_keeps_order_and_sign():
    assert len(RISING) == len(offset_cm.COMMON_MODES)
    assert offset_cm.parse_offsets(log(RISING)) == RISING
    assert offset_cm.parse_offsets(log(RISING[::-1])) == RISING[::-1]


@pytest.mark.parametrize("text", [
    log(RISING[:-1]),
    log(RISING[:-1] + [99.99]),
    log(RISING) + "undecided\n",
    "",
])
def test_parse_refuses_missing_pinned_or_undecided(text):
    with pytest.raises(ValueError):
        offset_cm.parse_offsets(text)


def test_summary_sigmas_and_mean_at_zero():
    offsets = {"typical": {1: [2.0] + [0.0] * 7 + [1.0], 2: [4.0] + [0.0] * 7 + [0.0], 3: [-1.0] + [0.0] * 7 + [2.0]}}
    corner, count, sigmas, mean_zero = offset_cm.summary(offsets)[0]
    assert corner == "typical" and count == 3
    assert sigmas[0] == pytest.approx(statistics.stdev([2.0, 4.0, -1.0]))
    assert sigmas[-1] == pytest.approx(1.0)
    assert mean_zero == pytest.approx(1.0)


# DECISIONS AGAINST THE REDUNDANCY

def test_decision_common_modes():
    assert offset_cm.decision_common_modes((2, 1, 1), parasitic=0.0) == pytest.approx([0.75, 0.375, 0.1875, 0.0])
    levels = offset_cm.decision_common_modes()
    assert len(levels) == 12
    assert levels[0] == pytest.approx(0.75)
    assert levels[1] == pytest.approx(0.75 - 0.75 * 256 / 546)
    assert levels[-1] == pytest.approx(0.75 * 0.05 / 1.05)


def test_lsb_at_the_comparator():
    assert offset_cm.lsb_mv() == pytest.approx(1500 / 512 / 1.05)
    assert offset_cm.lsb_mv(parasitic=0.0) == pytest.approx(1500 / 512)


MODES = (1.0, 0.5, 0.0)
LEVELS = [1.0, 0.75, 0.25]


@pytest.mark.parametrize("seeds, expected", [
    ({1: [4.0, 2.0, 0.0], 2: [-1.0, 1.0, -5.0]}, (3.0, 1, 1)),
    ({2: [-1.0, 1.0, -5.0], 1: [4.0, 2.0, 0.0]}, (3.0, 1, 1)),
    ({1: [4.0, 2.0, 0.0], 2: [-1.0, 1.0, -9.0]}, (4.0, 2, 2)),
    ({2: [-1.0, 1.0, -9.0], 1: [4.0, 2.0, 0.0]}, (4.0, 2, 2)),
])
def test_worst_change_between_early_and_last_decisions(seeds, expected):
    change, seed, decision = offset_cm.worst_change(seeds, LEVELS, early=2, common_modes=MODES)
    assert (change, seed, decision) == (pytest.approx(expected[0]), expected[1], expected[2])


def test_redundancy_needs_twice_the_change():
    lsb = offset_cm.lsb_mv()
    table = {"typical": {1: [4.5 * lsb, 0.0, 0.0], 2: [lsb, 0.0, 0.0]},
             "fast_hot": {1: [0.0, 0.0, 0.0], 2: [0.0, 0.0, -4.6 * lsb]}}
    rows = offset_cm.redundancy_rows(table, [1.0, 0.0], common_modes=MODES, early=1)
    assert rows[0][0] == "typical" and rows[0][2] == pytest.approx(4.5) and rows[0][5]
    assert rows[1][0] == "fast_hot" and rows[1][2] == pytest.approx(4.6) and not rows[1][5]


@pytest.mark.parametrize("table", [
    {},
    {"typical": {}},
    {"typical": {1: [1.0, 2.0]}},
    {"typical": {1: [1.0, float("nan"), 2.0]}},
    {"typical": {1: [1.0, "2.0", 3.0]}},
])
def test_redundancy_refuses_missing_or_garbled_table(table):
    with pytest.raises(ValueError):
        offset_cm.redundancy_rows(table, LEVELS, common_modes=MODES)


def test_interpolation_refuses_a_level_outside_the_record():
    with pytest.raises(ValueError):
        offset_cm.offset_at([1.0, 2.0, 3.0], 1.2, MODES)
