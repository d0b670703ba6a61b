import pytest

from tally.waves import WaveError, read_wrdata

CASES = "tests/cases"


def test_reads_named_columns():
    data = read_wrdata(f"{CASES}/wrdata_good.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(-0.25)
    assert data["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_no_names.txt", "wrdata_text.txt", "missing.txt"])
def test_refuses_garbled_or_missing(name):
    with pytest.raises(WaveError):
        read_wrdata(f"{CASES}/{name}")
