import numpy as np
import pytest

from tally import model, spectrum
from tally.measure import MeasureError

VREF = 1.5
CM = 0.75


def codes_of(converter, differential, rng=None):
    differential = np.asarray(differential, dtype=float)
    return converter.convert(CM + differential / 2, CM - differential / 2, rng)


def test_ideal_converter_is_an_ideal_quantizer():
    converter = model.ideal(VREF, 0.05)
    lsb = converter.full_scale / 1024
    centres = (np.arange(1024) + 0.5 - 512) * lsb
    assert list(codes_of(converter, centres)) == list(range(1024))
    # just above and below an edge
    assert list(codes_of(converter, [0.01 * lsb, -0.01 * lsb, 3.99 * lsb, 4.01 * lsb])) == [512, 511, 515, 516]


def test_full_scale_is_set_by_the_parasitic():
    for parasitic in (0.0, 0.05, 0.1):
        converter = model.ideal(VREF, parasitic)
        assert converter.full_scale == pytest.approx(2 * VREF * 512 / 520 / (1 + parasitic))


def test_code_follows_the_decisions_exactly():
    converter = model.ideal(VREF, 0.0)
    lsb = converter.full_scale / 1024
    # above every step: all decisions high, 512 + 518 clipped
    assert codes_of(converter, [0.6 * converter.full_scale])[0] == 1023
    assert codes_of(converter, [-0.6 * converter.full_scale])[0] == 0
    # 0b1000000110 = 518 and 0b0111111001 = 505
    assert codes_of(converter, [6.5 * lsb, -6.5 * lsb]).tolist() == [518, 505]


def test_offset_moves_the_codes_by_its_sign():
    base = model.ideal(VREF, 0.05)
    lsb = base.full_scale / 1024
    for offset, shift in ((3 * lsb, -3), (-3 * lsb, 3)):
        converter = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 1.5], [offset, offset],
                                    0.0, [-1.0, 3.0], [0.0, 0.0])
        assert codes_of(converter, [100.5 * lsb])[0] == 612 + shift


def test_offset_against_common_mode_is_taken_at_each_decision():
    base = model.ideal(VREF, 0.05)
    lsb = base.full_scale / 1024
    # an offset that appears only below 0.5 V moves no code decided above it
    converter = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 0.5, 0.51, 1.5],
                                [20 * lsb, 20 * lsb, 0.0, 0.0], 0.0, [-1.0, 3.0], [0.0, 0.0])
    assert codes_of(converter, [0.3 * lsb])[0] != 512
    assert converter.offset_at(np.array([0.75]))[0] == 0.0
    with pytest.raises(MeasureError):
        converter.offset_at(np.array([2.0]))


def test_held_error_shifts_each_side():
    base = model.ideal(VREF, 0.05)
    lsb = base.full_scale / 1024
    converter = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 1.5], [0.0, 0.0], 0.0,
                                [0.0, 1.5], [2 * lsb, 2 * lsb])
    # the same error on both sides cancels
    assert codes_of(converter, [10.5 * lsb])[0] == 522
    tilted = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 1.5], [0.0, 0.0], 0.0,
                             [0.0, 1.5], [0.0, 4 * lsb * 1.5])
    # 4 LSB of error a volt of input: a gain of one part in 1 / (4 lsb)
    assert codes_of(tilted, [100.5 * lsb])[0] == 612 + int(100.5 * 4 * lsb)
    with pytest.raises(MeasureError):
        converter.held(np.array([1.6]))


def test_redundant_step_corrects_an_early_wrong_decision():
    base = model.ideal(VREF, 0.05)
    lsb = base.full_scale / 1024
    # an offset of 5 LSB only at the first decision's common mode
    converter = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 0.74, 0.745, 1.5],
                                [0.0, 0.0, -5 * lsb, -5 * lsb], 0.0, [-1.0, 3.0], [0.0, 0.0])
    assert codes_of(converter, [-2.5 * lsb])[0] == 509


def test_noise_is_seeded():
    base = model.ideal(VREF, 0.05)
    converter = model.Converter(base.steps_p, base.steps_n, base.full_scale, [-0.1, 1.5], [0.0, 0.0],
                                1e-3, [-1.0, 3.0], [0.0, 0.0])
    inputs = np.linspace(-0.5, 0.5, 1000)
    first = codes_of(converter, inputs, np.random.default_rng(4))
    again = codes_of(converter, inputs, np.random.default_rng(4))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, codes_of(converter, inputs))


def test_ideal_model_reads_textbook_figures():
    converter = model.ideal(VREF, 0.05)
    cycles = spectrum.coherent_cycles(4096, 2047)
    vinp, vinn = model.sine_inputs(converter, 4096, cycles, CM)
    figures = spectrum.tone_figures(converter.convert(vinp, vinn), cycles)
    assert figures["sndr_db"] == pytest.approx(spectrum.ideal_sndr_db(10) - 0.5, abs=0.3)
    vinp, vinn = model.ramp_inputs(converter, 2 ** 18, CM)
    linearity = spectrum.ramp_linearity(converter.convert(vinp, vinn))
    assert linearity["dnl_lsb"] < 0.05 and linearity["missing"] == 0


def test_a_wrong_msb_step_shows_in_the_dnl():
    base = model.ideal(VREF, 0.05)
    steps = base.steps_p.copy()
    steps[0] *= 1.01     # the MSB step 2.56 LSB too large on the P side only
    converter = model.Converter(steps, base.steps_n, base.full_scale, [-0.1, 1.5], [0.0, 0.0], 0.0,
                                [-1.0, 3.0], [0.0, 0.0])
    vinp, vinn = model.ramp_inputs(converter, 2 ** 18, CM)
    linearity = spectrum.ramp_linearity(converter.convert(vinp, vinn))
    assert linearity["dnl_lsb"] > 0.9


def test_cross_steps_split_plate_and_line_coupling():
    steps = np.array([0.8, 0.4] + [0.01] * 9)
    coupling = np.array([2e-15, 0.5e-15] + [0.0] * 9)
    # 3.5 mV at the MSB step over 2 pF: 3 fF of it the MSB lines' own, so 5 fF between the plates
    crosses = model.cross_steps(steps, 3.5e-3, coupling, 2e-12, VREF)
    assert crosses[0] == pytest.approx(3.5e-3)
    assert crosses[1] == pytest.approx((5e-15 * 0.4 + VREF * 0.5e-15) / 2e-12)
    assert crosses[2] == pytest.approx(5e-15 * 0.01 / 2e-12)
    with pytest.raises(MeasureError):
        model.cross_steps(steps, 3.5e-3, coupling[:10], 2e-12, VREF)


def test_other_plate_narrows_the_full_scale():
    base = model.ideal(VREF, 0.05)
    crosses = 0.005 * base.steps_p
    assert model.full_scale(base.steps_p, base.steps_n, crosses, crosses) == pytest.approx(0.995 * base.full_scale)
    assert model.full_scale(base.steps_p, base.steps_n) == pytest.approx(base.full_scale)


def test_other_plate_follows_each_step():
    base = model.ideal(VREF, 0.0)
    crosses = 0.005 * base.steps_p
    narrow = model.full_scale(base.steps_p, base.steps_n, crosses, crosses)
    converter = model.Converter(base.steps_p, base.steps_n, narrow, [-0.1, 1.5], [0.0, 0.0], 0.0,
                                [-1.0, 3.0], [0.0, 0.0], crosses, crosses)
    lsb = narrow / 1024
    centres = (np.arange(0, 1024, 37) + 0.5 - 512) * lsb
    assert list(codes_of(converter, centres)) == list(range(0, 1024, 37))
    # without the other plate's fall the same input reads a larger code
    assert codes_of(base, [0.4 * narrow])[0] < codes_of(converter, [0.4 * narrow])[0]


def test_bad_converters_fail():
    base = model.ideal(VREF, 0.05)
    with pytest.raises(MeasureError):
        model.Converter(base.steps_p[:10], base.steps_n, 1.0, [0, 1], [0, 0], 0, [0, 1], [0, 0])
    with pytest.raises(MeasureError):
        model.Converter(base.steps_p, base.steps_n, 1.0, [1, 0], [0, 0], 0, [0, 1], [0, 0])
    with pytest.raises(MeasureError):
        model.Converter(base.steps_p, base.steps_n, 1.0, [0, 1], [0, 0], -1e-3, [0, 1], [0, 0])
    with pytest.raises(MeasureError):
        model.Converter(base.steps_p, base.steps_n, 1.0, [0, 1], [0, 0], 0, [0, 1], [0, 0], base.steps_p, None)
    with pytest.raises(MeasureError):
        model.step_voltages([256, 128], 300, VREF)
