from pathlib import Path

import pytest

from tally import logic_power

CASES = Path(__file__).resolve().parent / "cases"


def load():
    cells = logic_power.read_cells((CASES / "logic_power_netlist.v").read_text())
    watts = logic_power.read_instances((CASES / "logic_power_instances.rpt").read_text())
    return cells, watts


def test_netlist_names_and_clock_pins():
    cells, _ = load()
    assert set(cells) == {"gate_early.icg", "_10_", "_11_", "_12_"}
    assert cells["_11_"][1]["CLK"] == "clk_bank_0"


def test_groups_by_clock_net():
    table = logic_power.groups(*load())
    assert table["cycle counter"] == [1, pytest.approx(2.0e-6)]
    assert table["bottom-plate lines"] == [1, pytest.approx(5.0e-7)]
    assert table["clock gates"] == [1, pytest.approx(3.0e-7)]
    assert table["combinational cells"] == [1, pytest.approx(7.0e-8)]


def test_report_total_in_microwatts(capsys):
    assert logic_power.main([str(CASES / "logic_power_netlist.v"), str(CASES / "logic_power_instances.rpt")]) == 0
    assert "logic_uw = 2.870" in capsys.readouterr().out


def test_instance_missing_from_the_report_fails():
    cells, watts = load()
    del watts["_12_"]
    with pytest.raises(logic_power.PowerError):
        logic_power.groups(cells, watts)


def test_register_on_an_unknown_clock_fails():
    cells, watts = load()
    kind, pins = cells["_11_"]
    cells["_11_"] = (kind, pins | {"CLK": "clk_other"})
    with pytest.raises(logic_power.PowerError):
        logic_power.groups(cells, watts)


@pytest.mark.parametrize("text", ["", "Total 1.0 2.0 3.0 x\n", "   1.0e-6 garbled 1.0 2.0 _10_\n"])
def test_garbled_report_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.read_instances(text)


def test_missing_file_fails(tmp_path):
    assert logic_power.main([str(tmp_path / "none.v"), str(CASES / "logic_power_instances.rpt")]) == 1
