"""Coherent sine test of the converter."""

import math

import numpy as np

RECORD = 1024
CYCLES = 509                     # prime, so every sample falls on its own phase


class SpectrumError(ValueError):
    pass


def sine_frequency(rate, record=RECORD, cycles=CYCLES):
    return rate * cycles / record


def sndr_db(values, cycles=CYCLES):
    """Signal to noise and distortion of a coherently sampled record (last
    axis), taking the signal from its own bin and everything else but DC as
    noise and distortion."""
    values = np.asarray(values, dtype=float)
    record = values.shape[-1]
    if not 0 < cycles < record / 2:
        raise SpectrumError(f"bin {cycles} is not inside a record of {record}")
    if math.gcd(cycles, record) != 1:
        raise SpectrumError(f"bin {cycles} and record {record} share a factor, so the sampling repeats")
    centred = values - values.mean(axis=-1, keepdims=True)
    spectrum = np.fft.rfft(centred, axis=-1)
    signal = 2 * np.abs(spectrum[..., cycles]) ** 2 / record ** 2
    total = np.mean(centred ** 2, axis=-1)
    rest = total - signal
    with np.errstate(divide="ignore"):
        return 10 * np.log10(signal / rest)
