import numpy as np
import pytest

from tally import blocks, offset
from tally.measure import MeasureError
from tests import runs

CASES = "tests/cases"
UNIT = 2.6e-15


def core(name="model_core.spice"):
    with open(f"{CASES}/{name}") as handle:
        return blocks.read_core(handle.read())


# CORE NETLIST

def test_core_ports_units_and_wiring():
    ports, units, wiring = core()
    assert ports[:4] == ["top_p", "top_n", "br_p", "br_n"] and ports[-1] == "vss" and len(ports) == 31
    assert units["xup0"] == ("top_p", "msb_p_0")
    assert len(units) == 28
    assert (("top_p", "bit_p_7", pytest.approx(1.5e-15))) in [(a, b, pytest.approx(v)) for a, b, v in wiring]


def test_steps_of_each_side():
    assert blocks.step_of("msb_p_17", "p") == 0
    assert blocks.step_of("msb_p_17", "n") is None
    assert blocks.step_of("bit_n_7", "n") == 1
    assert blocks.step_of("bit_p_3", "p") == 5
    assert blocks.step_of("redundant_p", "p") == 6
    assert blocks.step_of("bit_p_2", "p") == 7
    assert blocks.step_of("dum_n", "n") == 10
    assert blocks.step_of("cof_p_0", "p") is None
    assert blocks.step_of("br_p", "p") is None


def test_line_capacitances_hold_units_and_parallel_wiring():
    _, units, wiring = core()
    printed = blocks.read_printed(f"{CASES}/model_caps.txt")
    side_p = blocks.line_capacitances(units, printed, wiring, "p")
    side_n = blocks.line_capacitances(units, printed, wiring, "n")
    # the MSB step holds both MSB units, bit 7 its unit and 1.5 fF of wiring
    assert side_p[0] == pytest.approx(UNIT + UNIT + 1e-17)
    assert side_p[1] == pytest.approx(UNIT + 2e-17 + 1.5e-15)
    assert side_p[10] == pytest.approx(UNIT + 11e-17)
    assert side_n[0] == pytest.approx(2 * UNIT + 2 * 2e-17 + 1e-17 + 0.25e-15)
    assert side_n[1] == pytest.approx(UNIT + 2e-17 + 2e-17)


def test_cross_capacitances_reach_the_other_plate():
    _, units, wiring = core()
    printed = blocks.read_printed(f"{CASES}/model_caps.txt")
    side_p = blocks.cross_capacitances(units, printed, wiring, "p")
    side_n = blocks.cross_capacitances(units, printed, wiring, "n")
    assert side_p[0] == pytest.approx(2e-15) and side_p[1:].sum() == 0
    assert side_n[1] == pytest.approx(0.5e-15) and side_n.sum() == pytest.approx(0.5e-15)


def test_unprinted_units_and_plate_resistors_fail():
    _, units, wiring = core()
    with pytest.raises(MeasureError):
        blocks.line_capacitances(units, blocks.read_printed(f"{CASES}/model_caps_short.txt"), wiring, "p")
    with pytest.raises(MeasureError):
        core("model_core_resistor.spice")
    with pytest.raises(MeasureError):
        blocks.read_printed(f"{CASES}/model_caps_garbled.txt")
    with pytest.raises(MeasureError):
        blocks.read_printed(f"{CASES}/missing.txt")
    with pytest.raises(MeasureError):
        blocks.read_core(".subckt other a b\nC1 a b 1f\n.ends other\n")


def test_plate_loads_follow_the_top_level(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("\n".join([
        ".subckt teak_tally vinp vinn vref vdd vss",
        "xboot_p vinp top_p c_sample vdd vss bootstrap_switch",
        "xcore top_p top_n br_p br_n msb_p_0",
        "+ vss cdac_core",
        "cwire_top_p top_p vss 12f",
        "xcmp top_p top_n c_cmp_clk cmp_p cmp_n vdd vss comparator",
        "xrst_br_n br_n c_br_rst vss reset_switch",
        "xrst_top_n top_n c_tp_rst vss reset_switch",
        "xdecap vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        ".ends teak_tally",
        ".subckt other top_p vss",
        "cother top_p vss 1p",
        ".ends other"]) + "\n")
    assert blocks.plate_loads(top) == [
        "xboot_p cm top_p smp vdd 0 bootstrap_switch",
        "cwire_top_p top_p 0 12f",
        "xcmp top_p top_n 0 outp outn vdd 0 comparator",
        "xrst_br_n br_n smp 0 reset_switch",
        "xrst_top_n top_n 0 0 reset_switch"]
    top.write_text(".subckt teak_tally vss\nxspare top_p spare_net vss spare_cell\n.ends teak_tally\n")
    with pytest.raises(MeasureError):
        blocks.plate_loads(top)
    top.write_text(".subckt teak_tally vss\nm1 top_p g vss vss nfet\n.ends teak_tally\n")
    with pytest.raises(MeasureError):
        blocks.plate_loads(top)


def test_plate_loads_of_the_design():
    loads = blocks.plate_loads()
    names = sorted(load.split()[0] for load in loads)
    assert names == sorted(["xboot_p", "xboot_n", "xcmp", "xrst_top_p", "xrst_top_n", "xrst_br_p", "xrst_br_n"])


def test_array_deck_places_every_port():
    ports, units, _ = core()
    text = blocks.array_deck("header.spice", "cells.spice", ports, units, ["cwire_top_p top_p 0 12f"])
    call = " ".join(line[1:] if line.startswith("+") else line for line in text.splitlines()
                    if line.startswith("xcore") or line.startswith("+"))
    nodes = call.split()[1:-1]
    assert nodes[:4] == ["top_p", "top_n", "br_p", "br_n"]
    assert nodes[4:6] == ["msbp", "msbp"] and nodes[16:18] == ["msbn", "msbn"]
    assert " vref" not in call and nodes[-1] == "0"
    assert text.count("print @c.xcore.") == len(units)
    with pytest.raises(MeasureError):
        blocks.array_deck("h", "n", ports + ["spare"], units, [])


# ARRAY STEPS

def array_run(tmp_path, fall_p, fall_n, end=500e-9, cross_p=0.0, cross_n=0.0):
    time = np.arange(0, end, 0.5e-9)
    step_p = np.clip((time - 400e-9) / 1e-9, 0, 1)
    step_n = np.clip((time - 450e-9) / 1e-9, 0, 1)
    top_p = 0.74 - fall_p * step_p - cross_n * step_n
    top_n = 0.74 - fall_n * step_n - cross_p * step_p
    runs.write_wrdata(tmp_path / "array.txt", {"time": time, "v(top_p)": top_p, "v(top_n)": top_n})
    return tmp_path / "array.txt"


def test_msb_falls_of_each_side(tmp_path):
    assert np.ravel(blocks.msb_falls(array_run(tmp_path, 0.70, 0.71))) == pytest.approx([0.70, 0.0, 0.71, 0.0])
    assert np.ravel(blocks.msb_falls(array_run(tmp_path, 0.71, 0.70))) == pytest.approx([0.71, 0.0, 0.70, 0.0])


def test_msb_falls_read_the_other_plate(tmp_path):
    found = blocks.msb_falls(array_run(tmp_path, 0.69, 0.70, cross_p=3.5e-3, cross_n=-1e-3))
    assert np.ravel(found) == pytest.approx([0.69, 3.5e-3, 0.70, -1e-3], abs=1e-9)


def test_msb_falls_refuse_a_short_run_or_a_rise(tmp_path):
    with pytest.raises(MeasureError):
        blocks.msb_falls(array_run(tmp_path, 0.7, 0.7, end=450e-9))
    with pytest.raises(MeasureError):
        blocks.msb_falls(array_run(tmp_path, -0.1, 0.7))
    with pytest.raises(MeasureError):
        blocks.msb_falls(array_run(tmp_path, 0.7, 0.7, cross_p=0.7))


# COMPARATOR OFFSETS

def test_offsets_at_each_common_mode(tmp_path):
    lines = ["level step middle outp outn end"]
    for level in range(2):
        rows = offset.read_search(f"{CASES}/cof_search_{'positive' if level == 0 else 'negative'}.txt")
        lines += [f"{level} " + " ".join(f"{value:.6g}" for value in row) for row in rows]
    (tmp_path / "offsets.txt").write_text("\n".join(lines) + "\n")
    values = blocks.read_offsets(tmp_path / "offsets.txt", 1.8, common_modes=(0.0, 0.75))
    assert values == pytest.approx([2.0385e-3, -7.4321e-3], abs=2e-5)
    with pytest.raises(MeasureError):
        blocks.read_offsets(tmp_path / "offsets.txt", 1.8, common_modes=(0.0, 0.4, 0.75))
    (tmp_path / "offsets.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        blocks.read_offsets(tmp_path / "offsets.txt", 1.8, common_modes=(0.0, 0.75))


# SAMPLING SWITCH

def switch_run(tmp_path, errors, levels, phases=None):
    frame = blocks.FRAME
    time = np.arange(0, len(levels) * frame + frame / 4, 0.5e-9)
    source = np.full_like(time, levels[0])
    out = np.zeros_like(time)
    sample = np.zeros_like(time)
    for index, (level, error) in enumerate(zip(levels, errors)):
        source[time >= index * frame + frame / 4] = level
        start, end = (index + 1) * frame - blocks.SAMPLE, (index + 1) * frame
        if phases is None or index < phases:
            sample += runs.pulse(time, start, end)
        out[time >= end] = level + error
    runs.write_wrdata(tmp_path / "switch.txt", {"time": time, "v(src)": source, "v(out)": out, "v(smp)": sample})
    return tmp_path / "switch.txt"


def test_noise_deck_is_the_bench_with_gear_integration():
    deck = blocks.noise_deck("header.spice", "cells.spice").splitlines()
    bench = blocks.NOISE_BENCH.read_text().splitlines()[1:]
    assert deck[1:4] == [".include header.spice", ".include cells.spice", ".options method=gear"]
    assert deck[4:] == bench


def test_held_error_of_each_level(tmp_path):
    levels = (0.2, 0.7, 1.2)
    errors = (-0.011, -0.009, 0.004)
    found = blocks.held_errors(switch_run(tmp_path, errors, levels), 1.8, levels)
    assert found == pytest.approx(errors, abs=1e-9)


def test_held_error_refuses_a_missing_phase_or_level(tmp_path):
    levels = (0.2, 0.7, 1.2)
    with pytest.raises(MeasureError):
        blocks.held_errors(switch_run(tmp_path, (0, 0, 0), levels, phases=2), 1.8, levels)
    with pytest.raises(MeasureError):
        blocks.held_errors(switch_run(tmp_path, (0, 0, 0), levels), 1.8, (0.2, 0.8, 1.2))


# WHOLE CIRCUIT

def test_convert_deck_reads_in_its_includes(tmp_path):
    lines = blocks.inline(blocks.CONVERT_BENCH)
    assert lines[0].startswith("teak-tally convert")
    assert not any(line.split()[:1] == [".include"] for line in lines)
    assert any("teak_tally" in line and line.startswith(".subckt") for line in lines)
    assert not any("$ROOT" in line for line in lines)


def test_standard_cells_come_from_the_library(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt cell_a A Y\nX0 A Y n\n.ends\n.subckt cell_b A Y\n.ends\n")
    assert blocks.standard_cells({"cell_a"}, library) == [".subckt cell_a A Y", "X0 A Y n", ".ends"]
    with pytest.raises(MeasureError):
        blocks.standard_cells({"cell_c"}, library)
