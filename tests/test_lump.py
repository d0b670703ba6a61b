import re
from pathlib import Path

import pytest

from scripts.lump_couplings import main, reduce_convert, step_of, value


def near(x):
    return pytest.approx(x, rel=1e-9, abs=1e-21)

CASES = Path(__file__).parent / "cases"


def capacitors(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            found[fields[0]] = (fields[1], fields[2], value(fields[3]))
    return found


def total(caps, net):
    return sum(farads for first, second, farads in caps.values() if net in (first, second))


def test_units():
    assert value("1.5f") == near(1.5e-15)
    assert value("100a") == near(1e-16)
    assert value("3e-16") == near(3e-16)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])


# REDUCTION
def test_convert_sorts_every_driven_coupling():
    lines = (CASES / "convert_core.spice").read_text().splitlines(keepends=True)
    body, dropped, moved, kept = reduce_convert(lines)
    caps = capacitors(body)
    assert (dropped, moved) == (1, 4)
    assert "Cw0" not in caps
    for name in ("Cw1", "Cw2", "Cw5", "Cw6"):
        assert name not in caps
    for name in ("Cw3", "Cw4", "Cw7", "Cw8", "Cw9", "Cw10"):
        assert name in caps


def test_convert_grounds_one_step_and_offset_couplings_on_both_nets():
    lines = (CASES / "convert_core.spice").read_text().splitlines(keepends=True)
    body, _, _, _ = reduce_convert(lines)
    caps = capacitors(body)
    assert caps["Cground_msb_p_0"] == ("msb_p_0", "untied_substrate", near(5.6e-15))
    assert caps["Cground_msb_n_0"] == ("msb_n_0", "untied_substrate", near(6.3e-15))
    assert caps["Cground_cof_n_3"] == ("cof_n_3", "untied_substrate", near(0.7e-15))
    assert caps["Cground_bit_p_7"] == ("bit_p_7", "untied_substrate", near(2e-15))
    assert caps["Cground_bit_n_7"] == ("bit_n_7", "untied_substrate", near(2e-15))
    assert caps["Cground_redundant_p"] == ("redundant_p", "untied_substrate", near(0.5e-15))
    assert "Cground_bit_p_6" not in caps and "Cground_msb_p_1" not in caps


def test_convert_keeps_each_line_total_but_the_dropped_one():
    lines = (CASES / "convert_core.spice").read_text().splitlines(keepends=True)
    before = capacitors(lines)
    after = capacitors(reduce_convert(lines)[0])
    for net in ("top_p", "br_p", "bit_p_7", "bit_n_7", "bit_p_6", "msb_n_0", "cof_n_3", "redundant_n"):
        assert total(after, net) == near(total(before, net))
    assert total(after, "msb_p_0") == near(total(before, "msb_p_0") - 3e-16)
    assert total(after, "msb_p_1") == near(1.2e-15)


def test_convert_ground_lines_before_ends():
    lines = (CASES / "convert_core.spice").read_text().splitlines(keepends=True)
    body, _, _, _ = reduce_convert(lines)
    names = [line.split()[0] for line in body if line.strip() and not line.startswith("*")]
    assert names[0] == ".subckt" and names[-1] == ".ends"
    assert names.index("Rsubstrate") < names.index("Cground_msb_p_0") < names.index(".ends")


def test_step_names():
    assert step_of("msb_p_200") == ("msb", "p")
    assert step_of("bit_n_7") == ("bit_7", "n")
    assert step_of("bit_p_6") == ("bit_6", "p")
    assert step_of("redundant_n") == ("redundant", "n")
    assert step_of("cof_p_0") == ("cof_0", "p")
    for net in ("top_p", "br_n", "vss", "bit_p", "untied_substrate", "msb_q_1"):
        assert step_of(net) is None


@pytest.mark.parametrize("case, message", [
    ("lump_core_garbled.spice", "not understood"),
    ("lump_core_no_ends.spice", "missing .ends"),
    ("lump_core_no_top.spice", "not an extracted core"),
    ("lump_core.spice", "not an extracted core"),
])
def test_convert_bad_netlists_fail(case, message):
    lines = (CASES / case).read_text().splitlines(keepends=True)
    with pytest.raises(ValueError, match=re.escape(message)):
        reduce_convert(lines)


def test_convert_command_writes_netlist(tmp_path):
    target = tmp_path / "core.spice"
    assert main([str(CASES / "convert_core.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* Written by scripts/lump_couplings.py")
    assert "Cground_msb_n_0" in text and "Cw0 " not in text
