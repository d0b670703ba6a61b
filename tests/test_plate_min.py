import numpy as np
import pytest

from tally import bench, measure
from tally.post.convert import plate_min


def plates(low_p, low_n):
    time = np.linspace(0, 100e-9, 101)
    top_p = np.full(time.size, 0.75)
    top_n = np.full(time.size, 0.75)
    top_p[40] = low_p
    top_n[60] = low_n
    return time, {"v(xdut.top_p)": top_p, "v(xdut.top_n)": top_n}


def test_lowest_plate_found_on_either_side():
    time, waves = plates(-0.12, 0.05)
    assert plate_min(time, waves, 0.0) == (pytest.approx(-0.12), "v(xdut.top_p)", pytest.approx(40e-9))
    time, waves = plates(0.05, -0.12)
    assert plate_min(time, waves, 0.0) == (pytest.approx(-0.12), "v(xdut.top_n)", pytest.approx(60e-9))


def test_lowest_of_two_dips_with_sign_kept():
    time, waves = plates(-0.25, -0.12)
    assert plate_min(time, waves, 0.0)[0] == pytest.approx(-0.25)
    time, waves = plates(-0.12, -0.25)
    assert plate_min(time, waves, 0.0)[0] == pytest.approx(-0.25)
    time, waves = plates(0.3, 0.2)
    assert plate_min(time, waves, 0.0)[0] == pytest.approx(0.2)


def test_points_before_the_start_are_left_out():
    time, waves = plates(-0.5, 0.1)
    lowest, plate, instant = plate_min(time, waves, 50e-9)
    assert lowest == pytest.approx(0.1) and plate == "v(xdut.top_n)" and instant == pytest.approx(60e-9)


def test_start_after_the_run_fails():
    time, waves = plates(0.1, 0.1)
    with pytest.raises(measure.MeasureError, match="no time point"):
        plate_min(time, waves, 1e-6)


def test_non_finite_plate_fails():
    time, waves = plates(0.1, 0.1)
    waves["v(xdut.top_n)"][70] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        plate_min(time, waves, 0.0)


def test_no_plate_fails():
    time, _ = plates(0.1, 0.1)
    with pytest.raises(measure.MeasureError, match="no top plate"):
        plate_min(time, {}, 0.0)


def test_missing_plate_vector_fails():
    with pytest.raises(measure.MeasureError, match="no vector"):
        bench.column({"time": np.zeros(3)}, "v(xdut.top_p)")
