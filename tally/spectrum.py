import numpy as np

from tally.measure import MeasureError


# TONE

def coherent_cycles(samples, near):
    """Odd whole number of cycles nearest below near, so that the tone visits
    every phase once over the record."""
    if samples < 16 or samples & (samples - 1):
        raise MeasureError(f"{samples} samples is not a power of two of 16 or more")
    cycles = int(near)
    if cycles % 2 == 0:
        cycles -= 1
    if not 0 < cycles < samples // 2:
        raise MeasureError(f"{cycles} cycles do not fit below Nyquist in {samples} samples")
    return cycles


# SPECTRUM

def spectrum(codes):
    """Power of each bin from DC to Nyquist, one-sided, with no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasureError("need a record of 16 or more codes")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not finite")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    return power


def tone_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent tone of cycles periods in the record.
    Every bin but DC and the tone's counts as noise and distortion."""
    power = spectrum(codes)
    if not 0 < cycles < power.size - 1:
        raise MeasureError(f"tone bin {cycles} outside the spectrum")
    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0
    rest[cycles] = 0
    if signal <= 0 or signal < rest.max():
        raise MeasureError("the tone is not the largest bin of the spectrum")
    if rest.sum() <= 0:
        raise MeasureError("the record holds no noise or distortion at all")
    spur = int(np.argmax(rest))
    return {
        "sndr_db": float(10 * np.log10(signal / rest.sum())),
        "sfdr_db": float(10 * np.log10(signal / rest[spur])),
        "spur_bin": spur,
    }


def ideal_sndr_db(bits):
    return 6.02 * bits + 1.76


# CODE HISTOGRAM

def ramp_linearity(codes, bits=10):
    """DNL and INL in LSB of each inner code from a histogram of a slow linear
    ramp that runs past both ends. The end codes hold the overrange and are
    left out. INL is the running sum of DNL with the line through its ends removed."""
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size < 2 ** (bits + 4):
        raise MeasureError(f"need {2 ** (bits + 4)} or more codes for a histogram")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasureError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > top:
        raise MeasureError(f"a code lies outside 0 to {top}")
    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    inner = counts[1:top].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return {
        "dnl": dnl,
        "inl": inl,
        "missing": int(np.sum(inner == 0)),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
    }
