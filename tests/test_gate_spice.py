import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("gate_spice", ROOT / "scripts/gate_spice.py")
gate_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_spice)
spec = importlib.util.spec_from_file_location("kit_cells", ROOT / "scripts/kit_cells.py")
kit_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_cells)


def test_wire_load_reads_the_default_table():
    lengths, slope = gate_spice.read_wire_load(CASES / "wire_load.lib")
    assert lengths == {1: 10.0, 2: 30.0, 4: 50.0}
    assert slope == 5.0


def test_wire_capacitance_is_metal1_in_farads_per_um():
    assert gate_spice.read_wire_capacitance(CASES / "wire_rc.tcl") == pytest.approx(2.0e-16)
    assert gate_spice.read_wire_capacitance(CASES / "wire_rc.tcl", "met2") == pytest.approx(5.0e-16)


def test_wire_length_table_between_and_beyond():
    lengths = {1: 10.0, 2: 30.0, 4: 50.0}
    assert gate_spice.wire_length(0, lengths, 5.0) == 0.0
    assert gate_spice.wire_length(1, lengths, 5.0) == 10.0
    assert gate_spice.wire_length(2, lengths, 5.0) == 30.0
    assert gate_spice.wire_length(3, lengths, 5.0) == pytest.approx(40.0)
    assert gate_spice.wire_length(7, lengths, 5.0) == pytest.approx(65.0)


def test_wire_load_without_table_fails(tmp_path):
    library = tmp_path / "bare.lib"
    library.write_text('library ("bare") { default_wire_load : "Short" ; }\n')
    with pytest.raises(gate_spice.MappingError):
        gate_spice.read_wire_load(library)
    with pytest.raises(gate_spice.MappingError):
        gate_spice.read_wire_capacitance(library)


def netlist(cells, ports):
    return {"modules": {"tally_fsm": {"cells": cells, "ports": ports}}}


def test_sinks_count_inputs_and_output_ports():
    cells = {
        "a": {"type": "buf", "connections": {"A": [2], "X": [3]}},
        "b": {"type": "buf", "connections": {"A": [3], "X": [4]}},
        "c": {"type": "buf", "connections": {"A": [3], "X": [5]}},
    }
    ports = {"in": {"direction": "input", "bits": [2]}, "out": {"direction": "output", "bits": [5]}}
    module = netlist(cells, ports)["modules"]["tally_fsm"]
    names = {2: "in", 5: "out"}
    counts = gate_spice.sink_counts(module, names, {"buf": {"X"}})
    assert counts == {"in": 1, "n3": 2, "out": 1}


def test_kit_cells_lists_each_cell_once(tmp_path):
    (tmp_path / "one.spice").write_text(
        "* sky130_fd_sc_hd__commented_1 is not used\n"
        "x1 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\n"
        "x2 a vss vss vdd vdd z sky130_fd_sc_hd__inv_1\n")
    (tmp_path / "two.spice").write_text("x3 a vss vss vdd vdd w sky130_fd_sc_hd__nand2_1\n")
    names = kit_cells.used_cells(tmp_path, ["*.spice"])
    assert names == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    text = kit_cells.toml_text(names)
    assert text.count("[[cell]]") == 2
    assert 'parasitics = "c"' in text


def test_kit_cells_fails_on_a_missing_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_cells.used_cells(tmp_path, ["nowhere/*.spice"])


def test_kit_cell_list_is_current():
    if not (ROOT / "build/logic/tally_fsm.spice").exists():
        pytest.fail("build/logic/tally_fsm.spice missing; run make logic")
    expected = kit_cells.toml_text(kit_cells.used_cells(ROOT))
    assert (ROOT / "signoff/include/kit_cells.toml").read_text() == expected
