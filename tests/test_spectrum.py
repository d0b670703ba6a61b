import numpy as np
import pytest

from tally import spectrum
from tally.measure import MeasureError

SAMPLES = 4096


def quantize(values, bits=10):
    return np.clip(np.floor(values), 0, 2 ** bits - 1).astype(int)


def tone(cycles, amplitude, samples=SAMPLES, phase=0.3):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


# TONE

def test_coherent_cycles_are_odd_and_below_nyquist():
    assert spectrum.coherent_cycles(4096, 2047.9) == 2047
    assert spectrum.coherent_cycles(4096, 2046.5) == 2045
    with pytest.raises(MeasureError):
        spectrum.coherent_cycles(4000, 1999)
    with pytest.raises(MeasureError):
        spectrum.coherent_cycles(4096, 2049)


def test_ideal_ten_bit_quantizer_reads_its_textbook_sndr():
    cycles = spectrum.coherent_cycles(SAMPLES, 2047)
    codes = quantize(512 + tone(cycles, 511.99))
    figures = spectrum.tone_figures(codes, cycles)
    assert figures["sndr_db"] == pytest.approx(spectrum.ideal_sndr_db(10), abs=0.3)
    assert figures["sfdr_db"] > 70


def test_sndr_follows_the_amplitude_not_a_factor_of_two():
    cycles = spectrum.coherent_cycles(SAMPLES, 1001)
    full = spectrum.tone_figures(quantize(512 + tone(cycles, 511.99)), cycles)["sndr_db"]
    half = spectrum.tone_figures(quantize(512 + tone(cycles, 256)), cycles)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.4)


def test_known_harmonic_sets_sfdr_and_sndr():
    cycles = 101
    record = 512 + tone(cycles, 400) + tone(3 * cycles, 4, phase=1.1)
    figures = spectrum.tone_figures(record, cycles)
    # 400 against 4: 40 dB, and the harmonic is nearly all the rest
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == 3 * cycles
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_largest_spur_is_picked_in_either_order():
    cycles = 101
    small_first = 512 + tone(cycles, 400) + tone(200, 1) + tone(700, 2)
    large_first = 512 + tone(cycles, 400) + tone(200, 2) + tone(700, 1)
    assert spectrum.tone_figures(small_first, cycles)["spur_bin"] == 700
    assert spectrum.tone_figures(large_first, cycles)["spur_bin"] == 200
    for record in (small_first, large_first):
        figures = spectrum.tone_figures(record, cycles)
        assert figures["sfdr_db"] == pytest.approx(20 * np.log10(200), abs=1e-6)
        assert figures["sndr_db"] == pytest.approx(10 * np.log10(400 ** 2 / 5), abs=1e-6)


def test_garbled_or_toneless_records_fail():
    with pytest.raises(MeasureError):
        spectrum.tone_figures(np.full(SAMPLES, np.nan), 101)
    with pytest.raises(MeasureError):
        spectrum.tone_figures(512 + tone(300, 1) + tone(101, 0.1), 101)
    with pytest.raises(MeasureError):
        spectrum.tone_figures(np.arange(8), 1)
    with pytest.raises(MeasureError):
        spectrum.tone_figures(512 + tone(101, 400), 2048)
    with pytest.raises(MeasureError):
        spectrum.tone_figures(np.full(SAMPLES, 512.0), 101)


# CODE HISTOGRAM

def ramp(transitions, samples=2 ** 18):
    """Codes of a linear ramp through a transfer given by its transition levels."""
    levels = np.linspace(transitions[0] - 3, transitions[-1] + 3, samples)
    return np.searchsorted(transitions, levels, side="right")


def test_ideal_ramp_has_no_dnl():
    figures = spectrum.ramp_linearity(ramp(np.arange(1, 1024, dtype=float)))
    assert figures["dnl_lsb"] < 0.01
    assert figures["inl_lsb"] < 0.01
    assert figures["missing"] == 0


def test_one_wide_and_one_missing_code():
    transitions = np.arange(1, 1024, dtype=float)
    transitions[300] += 0.5      # code 300 wide by half an LSB, code 301 narrow by as much
    transitions[700] = transitions[701]   # code 700 two LSB wide, code 701 missing
    figures = spectrum.ramp_linearity(ramp(transitions))
    dnl = figures["dnl"]
    assert dnl[300 - 1] == pytest.approx(0.5, abs=0.02)
    assert dnl[301 - 1] == pytest.approx(-0.5, abs=0.02)
    assert dnl[700 - 1] == pytest.approx(1.0, abs=0.02)
    assert dnl[701 - 1] == pytest.approx(-1.0, abs=1e-9)
    assert figures["missing"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=0.02)


def test_worst_dnl_is_found_in_either_order():
    for wide, narrow in ((200, 800), (800, 200)):
        transitions = np.arange(1, 1024, dtype=float)
        transitions[wide] += 0.7
        transitions[narrow] += 0.2
        figures = spectrum.ramp_linearity(ramp(transitions))
        assert figures["dnl_lsb"] == pytest.approx(0.7, abs=0.02)
        assert np.argmax(np.abs(figures["dnl"])) in (wide - 1, wide)


def test_inl_of_a_bowed_transfer():
    codes = np.arange(1, 1024, dtype=float)
    transitions = codes + 2.0 * np.sin(np.pi * (codes - 1) / 1022)
    figures = spectrum.ramp_linearity(ramp(transitions))
    assert figures["inl_lsb"] == pytest.approx(2.0, abs=0.05)


def test_bad_histograms_fail():
    good = ramp(np.arange(1, 1024, dtype=float))
    with pytest.raises(MeasureError):
        spectrum.ramp_linearity(good[:1000])
    with pytest.raises(MeasureError):
        spectrum.ramp_linearity(np.clip(good, 5, 1023))
    with pytest.raises(MeasureError):
        spectrum.ramp_linearity(good.astype(float))
    with pytest.raises(MeasureError):
        spectrum.ramp_linearity(np.where(good == 512, 1024, good))
