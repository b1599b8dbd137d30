import numpy as np
import pytest

from dash_thermo.model import mismatch


def true_sigma(taps):
    u = (np.asarray(taps) - 8) / 7
    return 1e-3 * np.exp(0.5 + 0.6 * u + 0.5 * u * u)


def test_fit_finds_a_known_sigma():
    generator = np.random.default_rng(5)
    taps = np.repeat(np.arange(1, 16), 400)
    offsets = generator.standard_normal(taps.size) * true_sigma(taps)
    fit = mismatch.fit_sigma(taps, offsets)
    assert fit(np.array([1, 8, 15])) == pytest.approx(true_sigma([1, 8, 15]), rel=0.08)


@pytest.mark.parametrize("wide_tap", [1, 15])
def test_wider_end_in_either_order(wide_tap):
    generator = np.random.default_rng(7)
    taps = np.repeat(np.arange(1, 16), 200)
    distance = np.abs(taps - (16 - wide_tap)) / 14      # 0 at the narrow end, 1 at the wide one
    sigma = 1.5e-3 * 4 ** distance
    fit = mismatch.fit_sigma(taps, generator.standard_normal(taps.size) * sigma)
    assert fit(wide_tap) == pytest.approx(6e-3, rel=0.1)
    assert fit(16 - wide_tap) == pytest.approx(1.5e-3, rel=0.1)


def test_thirty_slices_give_a_usable_fit():
    generator = np.random.default_rng(11)
    taps = np.tile(np.arange(1, 16), 2)
    fit = mismatch.fit_sigma(taps, generator.standard_normal(30) * 3e-3)
    assert 1.5e-3 < fit(8) < 6e-3


@pytest.mark.parametrize("offsets", [np.zeros(30), np.full(30, np.nan)])
def test_run_without_mismatch_fails(offsets):
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit_sigma(np.tile(np.arange(1, 16), 2), offsets)


def test_two_taps_are_too_few():
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit_sigma(np.array([1, 1, 15, 15]), np.array([1e-3, -1e-3, 2e-3, -2e-3]))


def test_draws_follow_each_taps_sigma():
    sigmas = np.linspace(1e-3, 5e-3, 15)
    draws = mismatch.draw_offsets(sigmas, 20000, np.random.default_rng(2))
    assert draws.shape == (20000, 15)
    assert draws.std(axis=0) == pytest.approx(sigmas, rel=0.03)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw_offsets(sigmas[:14], 10, np.random.default_rng(2))
