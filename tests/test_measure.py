import numpy as np
import pytest

from tally import measure
from tally.measure import MeasureError


def ramp_pulse(time, start, stop, edge=1e-9, high=1.8):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - stop) / edge, 0, 1)
    return high * (rise - fall)


# EDGES

def test_crossings_interpolate_both_edges():
    time = np.linspace(0, 10e-9, 1001)
    wave = ramp_pulse(time, 2e-9, 6e-9)
    assert measure.crossings(time, wave, 0.9, "rise") == pytest.approx([2.5e-9], abs=1e-12)
    assert measure.crossings(time, wave, 0.9, "fall") == pytest.approx([6.5e-9], abs=1e-12)


def test_crossings_refuse_bad_edge_and_short_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0], [0], 0.5, "rise")


# WORDS

def test_words_read_msb_first():
    time = np.linspace(0, 4e-9, 401)
    high = np.full_like(time, 1.8)
    low = np.zeros_like(time)
    words = measure.words_at(time, [high, low, high, high], [1e-9, 3e-9], 0.9)
    assert list(words) == [11, 11]
    words = measure.words_at(time, [low, high, high, low], [2e-9], 0.9)
    assert list(words) == [6]


def test_strobe_centres_find_each_pulse():
    time = np.linspace(0, 20e-9, 2001)
    strobe = ramp_pulse(time, 2e-9, 4e-9) + ramp_pulse(time, 12e-9, 14e-9)
    assert measure.strobe_centres(time, strobe, 0.9) == pytest.approx([3.5e-9, 13.5e-9], abs=1e-12)


# CONVERTER

def test_convert_figures_known_line_and_outlier():
    vref = 1.5
    inputs = np.linspace(-1.3, 1.3, 8)
    ideal = 512 + inputs * 1024 / (2 * vref)
    codes = np.round(ideal * 1.05 - 0.05 * 512)
    fit_error, gain_error = measure.convert_figures(inputs, codes, vref)
    assert gain_error == pytest.approx(5.0, abs=0.1)
    assert fit_error < 0.7

    bent = codes.copy()
    bent[3] += 6
    fit_error_bent, _ = measure.convert_figures(inputs, bent, vref)
    assert 4.0 < fit_error_bent < 6.0


def test_gain_error_is_a_magnitude_and_catches_factor_two():
    inputs = np.linspace(-1.0, 1.0, 8)
    low = 512 + inputs * 1024 / 3.0 * 0.9
    high = 512 + inputs * 1024 / 3.0 * 1.1
    assert measure.convert_figures(inputs, low, 1.5)[1] == pytest.approx(10.0, abs=1e-6)
    assert measure.convert_figures(inputs, high, 1.5)[1] == pytest.approx(10.0, abs=1e-6)
    doubled = 512 + inputs * 1024 / 3.0 * 2
    assert measure.convert_figures(inputs, doubled, 1.5)[1] == pytest.approx(100.0, abs=1e-6)


def test_convert_refuses_too_few_or_equal_inputs():
    with pytest.raises(MeasureError):
        measure.convert_figures([0.1, 0.2], [1, 2], 1.5)
    with pytest.raises(MeasureError):
        measure.convert_figures([0.1, 0.1, 0.1], [1, 2, 3], 1.5)
    with pytest.raises(MeasureError):
        measure.convert_figures([0.1, 0.2, 0.3], [1, 2, 3], 0.0)


def test_parasitic_ratio_from_msb_step():
    vref = 1.5
    step = vref * 256 / 520 / 1.05
    assert measure.parasitic_ratio(step, vref, 256, 520) == pytest.approx(0.05, rel=1e-9)
    assert measure.parasitic_ratio(vref * 256 / 520, vref, 256, 520) == pytest.approx(0.0, abs=1e-12)

    # a step from a 512-unit array, then a doubled step
    assert measure.parasitic_ratio(vref * 0.5 / 1.05, vref, 256, 520) == pytest.approx(1.05 * 512 / 520 - 1, rel=1e-9)
    assert measure.parasitic_ratio(2 * step, vref, 256, 520) == pytest.approx(0.525 - 1, rel=1e-9)


def test_parasitic_ratio_follows_the_units_switched():
    vref = 1.5
    step = vref * 128 / 520 / 1.04
    assert measure.parasitic_ratio(step, vref, 128, 520) == pytest.approx(0.04, rel=1e-9)
    assert measure.parasitic_ratio(step, vref, 256, 520) == pytest.approx(2 * 1.04 - 1, rel=1e-9)


def test_parasitic_ratio_refuses_bad_input():
    vref = 1.5
    with pytest.raises(MeasureError):
        measure.parasitic_ratio(-0.7, vref, 256, 520)
    with pytest.raises(MeasureError):
        measure.parasitic_ratio(0.0, vref, 256, 520)
    with pytest.raises(MeasureError):
        measure.parasitic_ratio(0.7, 0.0, 256, 520)
    with pytest.raises(MeasureError):
        measure.parasitic_ratio(0.7, vref, 521, 520)
    with pytest.raises(MeasureError):
        measure.parasitic_ratio(0.7, vref, 0, 520)


# WAKE

def test_wake_delay_uses_release_and_sampling_fall():
    time = np.linspace(0, 2e-6, 20001)
    pd = 1.8 - ramp_pulse(time, 100e-9, 5e-6)
    sample = ramp_pulse(time, 40e-9, 60e-9) + ramp_pulse(time, 400e-9, 587e-9)
    delay = measure.wake_delay(time, pd, sample, 0.9)
    assert delay == pytest.approx(487.5e-9, abs=1e-9)


def test_wake_delay_fails_without_release_or_sampling():
    time = np.linspace(0, 1e-6, 1001)
    high = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        measure.wake_delay(time, high, high, 0.9)
    pd = 1.8 - ramp_pulse(time, 100e-9, 5e-6)
    with pytest.raises(MeasureError):
        measure.wake_delay(time, pd, np.zeros_like(time), 0.9)


def test_wake_error_both_signs_and_bad_prediction():
    assert measure.wake_error(700, 700.5) == pytest.approx(0)
    assert measure.wake_error(700, 703.0) == pytest.approx(2.5)
    assert measure.wake_error(703, 700.0) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        measure.wake_error(700, float("nan"))


def test_ideal_code_against_the_actual_full_scale():
    full_scale = 2 * 1.5 * (512 / 520) / 1.05
    assert measure.ideal_code(0.0, 1.5, 0.05) == pytest.approx(512)
    assert measure.ideal_code(full_scale / 4, 1.5, 0.05) == pytest.approx(768)
    assert measure.ideal_code(-full_scale / 2, 1.5, 0.05) == pytest.approx(0)
    assert measure.ideal_code(full_scale / 4, 1.5, 0.0) == pytest.approx(512 + 256 / 1.05)
    with pytest.raises(MeasureError):
        measure.ideal_code(0.1, 1.5, -0.1)


def test_msb_step_ratio_from_either_side():
    time = np.linspace(0, 400e-9, 4001)
    step = 1.5 * 256 / 520 / 1.07
    falling = np.where(time > 162.5e-9, step, 0.0)
    still = np.full_like(time, 0.75)
    for top_p, top_n in ((still - falling, still), (still, still - falling)):
        assert measure.msb_step_ratio(time, top_p, top_n, 100e-9, 1.5, 62.5e-9) == pytest.approx(0.07, abs=1e-9)
    # the other side's small coupling step counts against the switched one
    coupled = np.where(time > 162.5e-9, 0.01, 0.0)
    ratio = measure.msb_step_ratio(time, still - falling, still - coupled, 100e-9, 1.5, 62.5e-9)
    assert ratio == pytest.approx(1.5 * 256 / 520 / (step - 0.01) - 1, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.msb_step_ratio(time, still, still, 100e-9, 1.5, 62.5e-9)
    with pytest.raises(MeasureError):
        measure.msb_step_ratio(time, still - falling, still, 350e-9, 1.5, 62.5e-9)


# SIGNATURE

def test_signature_counts_flips_in_both_windows():
    window_a = [[1, 1, 1, 0], [1, 1, 0, 0], [1, 1, 1, 1], [1, 0, 0, 0]]
    window_b = [[0, 0, 1, 1], [0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 0]]
    errors, both = measure.signature_figures(window_a, window_b, raise_n=True)
    assert errors == 0
    assert both == 2


def test_signature_order_direction_follows_side():
    window_a = [[0, 0, 1, 1]]
    window_b = [[1, 1, 0, 0]]
    assert measure.signature_figures(window_a, window_b, raise_n=False) == (0, 1)
    assert measure.signature_figures(window_a, window_b, raise_n=True) == (2, 1)


def test_signature_counts_non_monotonic_sequences():
    window_a = [[1, 0, 1, 0]]
    window_b = [[0, 1, 0, 1]]
    errors, both = measure.signature_figures(window_a, window_b, raise_n=True)
    assert errors == 2
    assert both == 1


def test_signature_refuses_garbled_windows():
    with pytest.raises(MeasureError):
        measure.signature_figures([[1, 1, 0]], [[0, 0, 1, 1]], raise_n=True)
    with pytest.raises(MeasureError):
        measure.signature_figures([[1, 1, 0, 2]], [[0, 0, 1, 1]], raise_n=True)
    with pytest.raises(MeasureError):
        measure.signature_figures([], [], raise_n=True)


# TOP PLATES AT EACH DECISION

def decision_trace():
    # comparator clock high from 10 to 20 ns and from 40 to 50 ns; the plate
    # difference steps from 5 uV to -3 uV at 30 ns and to 9 uV at 45 ns
    time = np.linspace(0, 80e-9, 8001)
    clock = np.where(((time > 10e-9) & (time < 20e-9)) | ((time > 40e-9) & (time < 50e-9)), 1.8, 0.0)
    value = np.where(time < 30e-9, 5e-6, np.where(time < 45e-9, -3e-6, 9e-6))
    return time, clock, value


def test_level_taken_before_the_last_rising_edge():
    time, clock, value = decision_trace()
    levels = measure.levels_before_decisions(time, clock, value, [25e-9, 70e-9], 0.9, 1e-9)
    assert levels == pytest.approx([5e-6, -3e-6], abs=1e-9)


def test_level_after_the_falling_edge_is_not_taken():
    # Taken at the falling edge, the second result would read 9 uV.
    time, clock, value = decision_trace()
    levels = measure.levels_before_decisions(time, clock, value, [70e-9, 25e-9], 0.9, 1e-9)
    assert levels == pytest.approx([-3e-6, 5e-6], abs=1e-9)


def test_level_refuses_a_result_with_no_edge_before_it():
    time, clock, value = decision_trace()
    with pytest.raises(measure.MeasureError):
        measure.levels_before_decisions(time, clock, value, [5e-9], 0.9, 1e-9)


def test_level_refuses_bad_lead_and_unequal_arrays():
    time, clock, value = decision_trace()
    with pytest.raises(measure.MeasureError):
        measure.levels_before_decisions(time, clock, value, [25e-9], 0.9, 0)
    with pytest.raises(measure.MeasureError):
        measure.levels_before_decisions(time, clock, value[:-1], [25e-9], 0.9, 1e-9)


# CODES IN A WINDOW

def test_codes_in_window_take_the_last_sampling_end_before_each_strobe():
    ends = [0.5, 1.5, 2.5, 3.5]
    strobes = [1.2, 2.2, 3.2, 4.2]
    codes, levels = measure.codes_in_window([10, 20, 30, 40], [0.1, 0.2, 0.3, 0.4], strobes, ends, 1.5, 3.5, 2)
    assert list(codes) == [20, 30]
    assert list(levels) == [0.2, 0.3]
    # the same window one frame later, and strobes given out of order
    codes, _ = measure.codes_in_window([40, 30], [0.4, 0.3], [4.2, 3.2], ends, 2.5, 4.5, 2)
    assert list(codes) == [40, 30]


def test_codes_in_window_refuse_a_wrong_count_or_window():
    ends = [0.5, 1.5, 2.5]
    with pytest.raises(measure.MeasureError):
        measure.codes_in_window([1, 2], [0.1, 0.2], [1.2, 2.2], ends, 0.5, 2.5, 3)
    with pytest.raises(measure.MeasureError):
        measure.codes_in_window([1, 2], [0.1, 0.2], [1.2, 2.2], ends, 2.5, 0.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.codes_in_window([1, 2], [0.1], [1.2, 2.2], ends, 0.5, 2.5, 2)
    # a strobe before any sampling end belongs to no conversion
    with pytest.raises(measure.MeasureError):
        measure.codes_in_window([1, 2], [0.1, 0.2], [0.2, 1.2], ends, 0.0, 1.0, 2)
