import importlib.util
import statistics
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("offset_cm", Path(__file__).resolve().parent.parent / "scripts" / "offset_cm.py")
offset_cm = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_cm)


def log(values):
    return "\n".join(f"offset_{index} = {value}" for index, value in enumerate(values)) + "\n"


def test_parse_keeps_order_and_sign():
    assert offset_cm.parse_offsets(log([3.2, -1.5, 0.25, -7.0])) == [3.2, -1.5, 0.25, -7.0]
    assert offset_cm.parse_offsets(log([-7.0, 0.25, -1.5, 3.2])) == [-7.0, 0.25, -1.5, 3.2]


@pytest.mark.parametrize("text", [
    log([3.2, -1.5, 0.25]),
    log([3.2, -1.5, 0.25, 99.99]),
    log([3.2, -1.5, 0.25, -7.0]) + "undecided\n",
    "",
])
def test_parse_refuses_missing_pinned_or_undecided(text):
    with pytest.raises(ValueError):
        offset_cm.parse_offsets(text)


def test_summary_change_is_first_minus_last_common_mode():
    offsets = {"typical": {1: [2.0, 0, 0, 1.0], 2: [4.0, 0, 0, 0.0], 3: [-1.0, 0, 0, 2.0]}}
    corner, sigmas, mean_last, change_sigma, count = offset_cm.summary(offsets)[0]
    assert corner == "typical" and count == 3
    assert sigmas[0] == pytest.approx(statistics.stdev([2.0, 4.0, -1.0]))
    assert mean_last == pytest.approx(1.0)
    assert change_sigma == pytest.approx(statistics.stdev([1.0, 4.0, -3.0]))
