import pytest

from tally import stress
from tally.measure import MeasureError
from tally.waves import WaveError, read_wrdata

CASES = "tests/cases"


def devices(name):
    with open(f"{CASES}/{name}") as handle:
        return stress.read_subckt(handle.read(), "pair")


def figures(name, waves="stress_waves.txt"):
    ports, found = devices(name)
    return dict(stress.terminal_stress(found, ports, read_wrdata(f"{CASES}/{waves}")))


def test_reads_ports_and_every_device():
    ports, found = devices("stress_netlist.spice")
    assert ports == ["in", "out", "en", "vdd", "vss"]
    assert [(device.name, device.nodes) for device in found] == [
        ("M1", ["out", "en", "in", "vss"]),
        ("M2", ["boost", "en", "vdd", "boost"]),
        ("C1", ["boost", "out"]),
    ]
    assert [device.is_mosfet for device in found] == [True, True, False]


def test_known_waveforms():
    result = figures("stress_netlist.spice")
    assert result["M1"] == pytest.approx({"vgs": 1.7, "vgd": 1.8, "vds": 0.9})
    assert result["M2"] == pytest.approx({"vgs": 1.8, "vgd": 1.8, "vds": 1.5})
    assert result["C1"] == pytest.approx({"v": 1.9})


def test_swapped_drain_and_source_change_the_answer():
    result = figures("stress_netlist_swapped.spice")
    assert result["M1"] == pytest.approx({"vgs": 1.8, "vgd": 1.7, "vds": 0.9})


def test_worst_in_both_orders():
    low = ("A", {"vgs": 1.0, "vds": 0.5})
    high = ("B", {"vgs": 0.2, "vds": 2.0})
    assert stress.worst([low, high]) == (2.0, "B", "vds")
    assert stress.worst([high, low]) == (2.0, "B", "vds")

    ports, found = devices("stress_netlist.spice")
    data = read_wrdata(f"{CASES}/stress_waves.txt")
    for order in (found, found[::-1]):
        assert stress.worst(stress.terminal_stress(order, ports, data)) == pytest.approx((1.9, "C1", "v"))


@pytest.mark.parametrize("name", [
    "stress_netlist_unknown.spice",
    "stress_netlist_three_nodes.spice",
    "stress_netlist_resistor.spice",
    "stress_netlist_no_ends.spice",
])
def test_refuses_a_device_it_cannot_resolve(name):
    with pytest.raises(MeasureError):
        devices(name)


def test_refuses_another_cell_or_an_empty_netlist():
    with open(f"{CASES}/stress_netlist.spice") as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        stress.read_subckt(text, "bootstrap_switch")
    with pytest.raises(MeasureError):
        stress.read_subckt("", "pair")
    with pytest.raises(MeasureError):
        stress.worst([])


def test_refuses_a_node_missing_from_the_data():
    ports, found = devices("stress_netlist.spice")
    data = read_wrdata(f"{CASES}/stress_waves.txt")
    del data["v(xdut.boost)"]
    with pytest.raises(MeasureError):
        stress.terminal_stress(found, ports, data)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt", "missing.txt"])
def test_refuses_garbled_or_missing_data(name):
    with pytest.raises(WaveError):
        figures("stress_netlist.spice", name)
