from dataclasses import dataclass

import numpy as np

from tally.measure import MeasureError

STEP_UNITS = (256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1)   # the last is the dummy
DECISIONS = 12
BITS = 10
ARRAY_UNITS = sum(STEP_UNITS)


@dataclass
class Converter:
    """Everything a conversion needs, in volts at the top plates.

    steps_p and steps_n hold each step's fall of its top plate when its bottom
    plates fall from vref to 0, in switching order, and crosses_p and
    crosses_n the fall of the other top plate in the same step (none unless
    given). offset_levels and offsets give the comparator's input offset
    against the top plates' common mode, and noise its rms input noise.
    held_levels and held_errors give the sampling switch's held value minus
    its input against the input level."""
    steps_p: np.ndarray
    steps_n: np.ndarray
    full_scale: float
    offset_levels: np.ndarray
    offsets: np.ndarray
    noise: float
    held_levels: np.ndarray
    held_errors: np.ndarray
    crosses_p: np.ndarray = None
    crosses_n: np.ndarray = None

    def __post_init__(self):
        for name in ("crosses_p", "crosses_n"):
            if getattr(self, name) is None:
                setattr(self, name, np.zeros(len(STEP_UNITS)))
        for name in ("steps_p", "steps_n", "offset_levels", "offsets", "held_levels", "held_errors",
                     "crosses_p", "crosses_n"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        for side, crosses in ((self.steps_p, self.crosses_p), (self.steps_n, self.crosses_n)):
            if side.shape != (len(STEP_UNITS),) or np.any(side <= 0):
                raise MeasureError(f"a side needs {len(STEP_UNITS)} positive steps")
            if crosses.shape != side.shape or np.any(np.abs(crosses) >= side):
                raise MeasureError("the other plate must fall less than the switched plate in every step")
        if self.offset_levels.shape != self.offsets.shape or self.offsets.size < 2:
            raise MeasureError("the offset needs two or more common modes")
        if np.any(np.diff(self.offset_levels) <= 0) or np.any(np.diff(self.held_levels) <= 0):
            raise MeasureError("common modes and input levels must rise")
        if self.held_levels.shape != self.held_errors.shape or self.held_levels.size < 2:
            raise MeasureError("the sampling switch needs two or more levels")
        if not self.noise >= 0 or not self.full_scale > 0:
            raise MeasureError("noise must not be negative and the full scale must be positive")

    def offset_at(self, common_mode):
        low, high = self.offset_levels[0], self.offset_levels[-1]
        if np.any(common_mode < low - 0.02) or np.any(common_mode > high + 0.02):
            raise MeasureError(f"a decision's common mode lies outside {low:g} to {high:g} V")
        return np.interp(common_mode, self.offset_levels, self.offsets)

    def held(self, level):
        low, high = self.held_levels[0], self.held_levels[-1]
        if np.any(level < low) or np.any(level > high):
            raise MeasureError(f"an input lies outside the switch's measured {low:g} to {high:g} V")
        return level + np.interp(level, self.held_levels, self.held_errors)

    def convert(self, vinp, vinn, rng=None):
        """Codes of held inputs: twelve decisions, each step pulled down on
        the side that was higher, code = 512 + sum of s_j k_j + (s_12 - 1)/2."""
        top_p = self.held(np.asarray(vinp, dtype=float))
        top_n = self.held(np.asarray(vinn, dtype=float))
        code = np.full(top_p.shape, 2 ** (BITS - 1), dtype=int)
        for decision in range(DECISIONS):
            difference = top_p - top_n - self.offset_at((top_p + top_n) / 2)
            if rng is not None and self.noise > 0:
                difference = difference + rng.normal(0.0, self.noise, top_p.shape)
            higher_p = difference > 0
            sign = np.where(higher_p, 1, -1)
            if decision < len(STEP_UNITS):
                top_p = top_p - np.where(higher_p, self.steps_p[decision], self.crosses_n[decision])
                top_n = top_n - np.where(higher_p, self.crosses_p[decision], self.steps_n[decision])
                code += sign * STEP_UNITS[decision]
            else:
                code += (sign - 1) // 2
        return np.clip(code, 0, 2 ** BITS - 1)


def step_voltages(line_capacitance, total, vref):
    """Fall of the top plate for each step: vref times its share of all the
    capacitance on the plate."""
    line_capacitance = np.asarray(line_capacitance, dtype=float)
    if not total >= line_capacitance.sum() or np.any(line_capacitance <= 0):
        raise MeasureError("the top plate's total must hold at least the sum of its steps")
    return vref * line_capacitance / total


def cross_steps(steps, msb_cross, coupling, other_total, vref):
    """Fall of the other top plate in each step of a side. The plates'
    coupling to each other is what the MSB step's cross fall leaves once the
    MSB lines' own coupling to the other plate is taken out, and it follows
    each step's fall. Each step's lines then add their own coupling
    (cross_capacitances) times vref over the other plate's total."""
    steps = np.asarray(steps, dtype=float)
    coupling = np.asarray(coupling, dtype=float)
    if not other_total > 0 or steps.shape != coupling.shape or not steps[0] > 0:
        raise MeasureError("cross steps need the other plate's total and a coupling for every step")
    plates = (msb_cross * other_total - vref * coupling[0]) / steps[0]
    return (plates * steps + vref * coupling) / other_total


def full_scale(steps_p, steps_n, crosses_p=0.0, crosses_n=0.0):
    """Differential span from code 0 to code 1024: 2 vref (512/520) Cs/(Cs+Cp),
    the mean of both sides, from each step's fall less the other plate's."""
    differential = np.sum(np.subtract(steps_p, crosses_p)) + np.sum(np.subtract(steps_n, crosses_n))
    return float(differential * 512 / ARRAY_UNITS)


def ideal(vref=1.5, parasitic=0.05, common_mode=0.75):
    """A converter with exact binary steps, no offset, noise or switch error."""
    total = ARRAY_UNITS * (1 + parasitic)
    steps = step_voltages(STEP_UNITS, total, vref)
    return Converter(steps, steps, full_scale(steps, steps), [-0.1, 2 * common_mode], [0.0, 0.0], 0.0,
                     [-1.0, 2 * vref], [0.0, 0.0])


# INPUTS

def sine_inputs(converter, samples, cycles, common_mode, backoff_db=0.5):
    """Coherent differential sine placed against the converter's full scale."""
    amplitude = converter.full_scale / 2 * 10 ** (-backoff_db / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    differential = amplitude * np.sin(phase + 0.1)
    return common_mode + differential / 2, common_mode - differential / 2


def ramp_inputs(converter, samples, common_mode, overrange=1.02):
    differential = np.linspace(-1, 1, samples) * converter.full_scale / 2 * overrange
    return common_mode + differential / 2, common_mode - differential / 2
