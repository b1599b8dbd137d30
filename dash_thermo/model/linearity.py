"""Transition levels, DNL and INL against the terminal-based line (IEEE 1241)."""

from dataclasses import dataclass

import numpy as np

from .encoder import TAPS, code

LIMIT_LSB = 0.75


class LinearityError(ValueError):
    """Input from which no transition level can be read."""


def levels_from_thresholds(thresholds):
    """Transition levels of static comparators: the input at which the code
    first reaches k, for k = 1 to 15, scanning upward. NaN where a code is
    never reached. thresholds has shape (..., 15)."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape[-1] != TAPS:
        raise LinearityError(f"{thresholds.shape[-1]} thresholds, {TAPS} expected")
    flat = thresholds.reshape(-1, TAPS)
    levels = np.full(flat.shape, np.nan)
    for row, values in enumerate(flat):
        bounds = np.sort(values)

        # One input inside every interval between neighbouring thresholds
        inside = np.concatenate([[bounds[0] - 1.0], (bounds[:-1] + bounds[1:]) / 2, [bounds[-1] + 1.0]])
        codes = code(inside[:, None] > values[None, :])
        for level in range(1, TAPS + 1):
            reached = np.nonzero(codes[1:] >= level)[0]
            if reached.size and codes[0] < level:
                levels[row, level - 1] = bounds[reached[0]]
    return levels.reshape(thresholds.shape)


def levels_from_ramp(inputs, codes):
    """Transition levels read from a rising ramp: halfway between the last
    sample below code k and the first sample that reaches it."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.ndim != 1 or inputs.size < 2:
        raise LinearityError("a ramp needs as many inputs as codes, at least two")
    if np.any(np.diff(inputs) <= 0):
        raise LinearityError("the ramp does not rise")
    levels = np.full(TAPS, np.nan)
    for level in range(1, TAPS + 1):
        reached = np.nonzero(codes >= level)[0]
        if not reached.size:
            continue
        first = reached[0]
        if first == 0:
            raise LinearityError(f"the ramp starts at or above code {level}")
        levels[level - 1] = (inputs[first - 1] + inputs[first]) / 2
    return levels


@dataclass
class Linearity:
    dnl: np.ndarray        # (..., 14), codes 1 to 14, LSB
    inl: np.ndarray        # (..., 15), transitions 1 to 15, LSB
    lsb: np.ndarray        # (...,), V
    offset: np.ndarray     # (...,), first transition less its ideal, V

    @property
    def worst_dnl(self):
        return signed_worst(self.dnl)

    @property
    def worst_inl(self):
        return signed_worst(self.inl)

    @property
    def passed(self):
        """Every DNL and INL within the limit and every code present."""
        complete = np.all(np.isfinite(self.inl), axis=-1)
        with np.errstate(invalid="ignore"):
            inside = ((np.nanmax(np.abs(self.dnl), axis=-1) <= LIMIT_LSB)
                      & (np.nanmax(np.abs(self.inl), axis=-1) <= LIMIT_LSB))
        return complete & inside


def signed_worst(values):
    """The value of largest magnitude along the last axis, with its sign; NaN
    wherever a value is missing."""
    values = np.asarray(values, dtype=float)
    missing = np.any(~np.isfinite(values), axis=-1)
    index = np.argmax(np.abs(np.nan_to_num(values, nan=0.0)), axis=-1)
    worst = np.take_along_axis(values, index[..., None], axis=-1)[..., 0]
    return np.where(missing, np.nan, worst)


def linearity(levels, ideal_first):
    """DNL and INL of transition levels (..., 15) against the straight line
    through the first and last, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] != TAPS:
        raise LinearityError(f"{levels.shape[-1]} transition levels, {TAPS} expected")
    first = levels[..., 0]
    lsb = (levels[..., -1] - first) / (TAPS - 1)
    with np.errstate(invalid="ignore", divide="ignore"):
        if np.any(lsb[np.isfinite(lsb)] <= 0):
            raise LinearityError("the last transition does not lie above the first")
        line = first[..., None] + lsb[..., None] * np.arange(TAPS)
        inl = (levels - line) / lsb[..., None]
        dnl = np.diff(levels, axis=-1) / lsb[..., None] - 1
    return Linearity(dnl, inl, lsb, first - ideal_first)
