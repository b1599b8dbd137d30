import numpy as np
import pytest

from dash_thermo.model import encoder, linearity

LSB = 0.025
TAPS = 0.65 + LSB * np.arange(1, 16)


# IDEAL CONVERTER
def test_ideal_thresholds_are_the_transitions():
    levels = linearity.levels_from_thresholds(TAPS)
    assert levels == pytest.approx(TAPS)
    result = linearity.linearity(levels, TAPS[0])
    assert np.abs(result.dnl).max() == pytest.approx(0, abs=1e-12)
    assert np.abs(result.inl).max() == pytest.approx(0, abs=1e-12)
    assert result.lsb == pytest.approx(LSB)
    assert bool(result.passed)


def test_ideal_ramp_reads_each_transition_within_half_a_step():
    inputs = 0.651 + 0.002 * np.arange(200)
    codes = np.clip(np.floor((inputs - 0.65) / LSB), 0, 15).astype(int)
    levels = linearity.levels_from_ramp(inputs, codes)
    assert np.abs(levels - TAPS).max() <= 0.001 + 1e-12


def test_uniform_shift_is_offset_only():
    result = linearity.linearity(linearity.levels_from_thresholds(TAPS + 3e-3), TAPS[0])
    assert np.abs(result.inl).max() == pytest.approx(0, abs=1e-9)
    assert result.offset == pytest.approx(3e-3)


# KNOWN ERRORS
def test_half_lsb_step_reads_half_an_lsb():
    thresholds = TAPS.copy()
    thresholds[7] += LSB / 2                        # transition 8 late by half an LSB
    result = linearity.linearity(linearity.levels_from_thresholds(thresholds), TAPS[0])
    assert result.inl[7] == pytest.approx(0.5)
    assert result.dnl[6] == pytest.approx(0.5)      # code 7 is wider
    assert result.dnl[7] == pytest.approx(-0.5)     # code 8 is narrower
    assert bool(result.passed)


def test_swapped_transitions_skip_through_the_encoder():
    thresholds = TAPS.copy()
    thresholds[4], thresholds[5] = TAPS[5], TAPS[4]
    levels = linearity.levels_from_thresholds(thresholds)
    # between the taps T6 is set without T5, which the encoder reads as code 7
    assert levels[4:7] == pytest.approx([TAPS[4]] * 3)
    assert levels[7] == pytest.approx(TAPS[7])
    result = linearity.linearity(levels, TAPS[0])
    assert result.dnl[4:7] == pytest.approx([-1, -1, 2])
    assert not bool(result.passed)


def test_swapped_transitions_on_a_ramp():
    thresholds = TAPS + 0.5e-3
    thresholds[4], thresholds[5] = thresholds[5], thresholds[4]
    inputs = 0.651 + 0.002 * np.arange(200)
    codes = encoder.code(inputs[:, None] > thresholds[None, :])
    levels = linearity.levels_from_ramp(inputs, codes)
    assert levels[4] == pytest.approx(levels[6])
    assert levels[4] == pytest.approx(0.776)
    assert levels[7] == pytest.approx(0.850)


def test_far_threshold_fails_the_draw():
    thresholds = TAPS.copy()
    thresholds[14] = 2.0
    result = linearity.linearity(linearity.levels_from_thresholds(thresholds), TAPS[0])
    assert not bool(result.passed)


def test_missing_transition_fails_the_draw():
    levels = TAPS.copy()
    levels[9] = np.nan
    result = linearity.linearity(levels, TAPS[0])
    assert not bool(result.passed)
    assert np.isnan(result.worst_inl)


# WORST VALUES IN BOTH ORDERS
@pytest.mark.parametrize("values, worst", [([0.5, -0.8, 0.1], -0.8), ([-0.8, 0.5, 0.1], -0.8),
                                           ([0.1, 0.8, -0.5], 0.8), ([-0.5, 0.1, 0.8], 0.8)])
def test_signed_worst_in_any_order(values, worst):
    assert linearity.signed_worst(np.array(values)) == pytest.approx(worst)


@pytest.mark.parametrize("tap", [2, 14])
def test_worst_inl_at_either_end(tap):
    thresholds = TAPS.copy()
    thresholds[tap - 1] -= 0.6 * LSB
    thresholds[15 - tap] += 0.2 * LSB
    result = linearity.linearity(linearity.levels_from_thresholds(thresholds), TAPS[0])
    assert result.worst_inl == pytest.approx(-0.6, abs=1e-9)


def test_many_draws_at_once():
    draws = np.vstack([TAPS, TAPS + np.where(np.arange(15) == 7, 0.9 * LSB, 0)])
    result = linearity.linearity(linearity.levels_from_thresholds(draws), TAPS[0])
    assert list(result.passed) == [True, False]


# GARBLED INPUT
def test_wrong_count_of_thresholds_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.levels_from_thresholds(TAPS[:14])


def test_falling_ramp_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.levels_from_ramp(np.array([0.9, 0.8, 0.7]), np.array([3, 2, 1]))


def test_ramp_that_starts_high_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.levels_from_ramp(np.array([0.7, 0.8]), np.array([2, 6]))


def test_inverted_line_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(TAPS[::-1], TAPS[0])
