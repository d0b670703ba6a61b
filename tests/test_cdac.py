import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tally import cdac
from tally.measure import MeasureError
from tally.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases"
IDEAL = np.array([units for _, units in cdac.STEPS], dtype=float)

sys.path.insert(0, str(ROOT / "scripts"))
import gen_cdac_core  # noqa: E402
import gen_cdac_steps  # noqa: E402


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


# SLOTS

def test_each_side_has_its_steps_then_its_offset_bank():
    names = cdac.slot_names()
    assert len(names) == 2 * (len(cdac.STEPS) + cdac.COF_BITS)
    assert names[:3] == ["msb_p", "bit_p_7", "bit_p_6"]
    assert names[10:12] == ["dum_p", "cof_p_7"]
    assert names[19] == "msb_n"
    assert names[-1] == "cof_n_0"


def test_msb_lines_share_one_slot_and_every_line_has_one():
    order = dict(cdac.slots())
    assert order["msb_n"] == tuple(f"msb_n_{i}" for i in range(256))
    assert order["redundant_p"] == ("redundant_p",)
    lines = [line for _, members in cdac.slots() for line in members]
    ports = [name for name in gen_cdac_core.port_names() if name not in ("top_p", "top_n", "br_p", "br_n", "vss")]
    assert sorted(lines) == sorted(ports)


# SIDES AND RATIOS

def test_side_weights_follow_the_binary_order():
    names = cdac.slot_names()
    steps = np.arange(len(names), dtype=float) + 1
    assert list(cdac.side_weights(steps, names, "p")) == list(range(1, 12))
    assert list(cdac.side_weights(steps, names, "n")) == list(range(20, 31))


def test_missing_step_fails():
    names = [name for name in cdac.slot_names() if name != "redundant_p"]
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
    names = cdac.slot_names()
    steps = np.zeros(len(names))
    for bit in range(cdac.COF_BITS):
        steps[names.index(f"cof_p_{bit}")] = 2 ** bit * 1e-4
    assert cdac.cof_step(steps, names, "p") == pytest.approx(1e-4)


def test_sides_of_slots_and_lines():
    names = ("msb_p", "msb_n_3", "bit_n_0", "redundant_n", "dum_p", "cof_n_7", "cof_p_0")
    assert [cdac.side_of(name) for name in names] == list("pnnnpnp")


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


# DECK

def test_deck_is_the_generator_output():
    assert (ROOT / "benches" / "cdac_steps.sp").read_text() == gen_cdac_steps.deck()


def test_each_slot_input_falls_at_its_own_slot():
    deck = gen_cdac_steps.deck()
    for index, (name, lines) in enumerate(cdac.slots()):
        source = re.search(rf"^vin_{name} in_{name} 0 pwl 0 0 ([0-9.]+)n 0 ([0-9.]+)n", deck, re.M)
        assert source, name
        assert float(source.group(1)) * 1e-9 == pytest.approx(cdac.slot(index))
        driven = re.findall(rf"^xdn_(\S+) (\S+) in_{name} ", deck, re.M)
        assert sorted(line for line, _ in driven) == sorted(lines)


def test_drivers_take_vref_through_its_source_resistance():
    deck = gen_cdac_steps.deck()
    assert re.search(r"^rreference vref_source vrefs 50$", deck, re.M)
    pulls = re.findall(r"^xup_\S+ \S+ \S+ (\S+) ", deck, re.M)
    assert len(pulls) == sum(len(lines) for _, lines in cdac.slots()) == 548
    assert set(pulls) == {"vrefs"}


# WHOLE POST

def write_run(path, weights_p, weights_n, coupling=0.0, cof=1e-4):
    """Both plates over every slot: each side's steps as given, its offset bank
    binary in cof, and a share of each dip coupled onto the other plate."""
    order = cdac.slot_names()
    dips = {"p": np.zeros(len(order)), "n": np.zeros(len(order))}
    for side, weights in (("p", weights_p), ("n", weights_n)):
        for (step, _), weight in zip(cdac.STEPS, weights):
            dips[side][order.index(cdac.step_name(step, side))] = weight
        for bit in range(cdac.COF_BITS):
            dips[side][order.index(f"cof_{side}_{bit}")] = cof * 2 ** bit
    own_p, own_n = staircase(dips["p"]), staircase(dips["n"])
    time = own_p[0]
    top_p = own_p[1] + coupling * (own_n[1] - 0.75)
    top_n = own_n[1] + coupling * (own_p[1] - 0.75)
    rows = [" time v(top_p) v(top_n)"] + [f" {t:.9e} {p:.9e} {n:.9e}" for t, p, n in zip(time, top_p, top_n)]
    (path / "cdac_steps.txt").write_text("\n".join(rows) + "\n")


def run_post(path):
    environment = dict(os.environ, SIGNOFF_DIR=str(path), SIGNOFF_VREF="1.5", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "tally.post.cdac_steps"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_post_reads_an_ideal_array(tmp_path):
    unit = 1.5 / 560                             # 40 units of parasitic against 520
    write_run(tmp_path, IDEAL * unit, IDEAL * unit)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["cp_cs_pct"] == pytest.approx(100 * 40 / 520, rel=1e-4)
    assert figures["cof_step_uv"] == pytest.approx(100, rel=1e-4)


def test_post_finds_the_worse_side_in_either_order(tmp_path):
    unit = 1.5 / 560
    heavy = IDEAL.copy()
    heavy[0] += 2                                # MSB two units high
    light = IDEAL.copy()
    light[1] -= 1                                # bit 7 a unit low
    write_run(tmp_path, heavy * unit, light * unit)
    code, first = run_post(tmp_path)
    write_run(tmp_path, light * unit, heavy * unit)
    code_swapped, second = run_post(tmp_path)
    assert code == code_swapped == 0
    assert first["dnl_p_lsb"] == pytest.approx(second["dnl_n_lsb"])
    assert first["dnl_n_lsb"] == pytest.approx(second["dnl_p_lsb"])
    # The MSB's error is matched by the opposite sum over the later steps, so its DNL is twice it.
    assert first["dnl_p_lsb"] == pytest.approx(2 * (258 * 520 / 522 - 256), rel=1e-3)
    assert first["dnl_lsb"] == second["dnl_lsb"] == pytest.approx(abs(first["dnl_p_lsb"]))
    assert abs(first["dnl_n_lsb"]) < first["dnl_lsb"]


@pytest.mark.parametrize("units_p, units_n", [(560, 590), (590, 560)])
def test_post_reports_the_larger_parasitic_ratio(tmp_path, units_p, units_n):
    write_run(tmp_path, IDEAL * 1.5 / units_p, IDEAL * 1.5 / units_n)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["cp_cs_pct"] == pytest.approx(100 * 70 / 520, rel=1e-4)
    assert min(figures["cp_cs_p_pct"], figures["cp_cs_n_pct"]) == pytest.approx(100 * 40 / 520, rel=1e-4)


def test_post_takes_the_difference_between_the_plates(tmp_path):
    unit = 1.5 / 600
    write_run(tmp_path, IDEAL * unit, IDEAL * unit, coupling=0.1)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["cp_cs_pct"] == pytest.approx(100 * (600 / (520 * 0.9) - 1), rel=1e-4)


def test_post_fails_when_a_side_steps_the_wrong_way(tmp_path):
    unit = 1.5 / 560
    swapped = IDEAL.copy()
    swapped[4] = -swapped[4]
    write_run(tmp_path, IDEAL * unit, swapped * unit)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "dnl_lsb" not in figures


@pytest.mark.parametrize("name", ["cdac_steps_garbled.txt", "cdac_steps_short.txt", None])
def test_post_fails_on_a_garbled_short_or_missing_run(tmp_path, name):
    if name:
        (tmp_path / "cdac_steps.txt").write_text((ROOT / CASES / name).read_text())
    code, figures = run_post(tmp_path)
    assert code != 0
    assert not figures
