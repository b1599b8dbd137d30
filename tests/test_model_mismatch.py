import numpy as np
import pytest

from dash_thermo.model import characterise, decks, mismatch


def run_with(sigma_of_tap, seed, means=None, repeat=1):
    """A mismatch run of the bench's shape, repeated, with known sigmas."""
    generator = np.random.default_rng(seed)
    taps = np.array(mismatch.mismatch_taps() * repeat)
    means = means if means is not None else (lambda tap: -2e-3 * tap)
    trips = np.array([means(tap) for tap in taps]) + generator.standard_normal(taps.size) * sigma_of_tap(taps)
    return taps, trips


def rising_at_top(taps):
    taps = np.asarray(taps, dtype=float)
    return np.where(taps <= 10, 3e-3, 3e-3 * 1.35 ** (taps - 10))


def test_every_top_tap_has_twenty_draws_and_the_ends_thirty():
    counts = mismatch.DRAWS_PER_TAP
    assert all(counts[tap] >= 20 for tap in range(11, 16))
    assert counts[1] >= 30 and counts[15] >= 30
    assert sorted(counts) == list(range(1, 16))


def test_a_top_tap_keeps_its_own_spread():
    taps, trips = run_with(rising_at_top, 3, repeat=20)
    sigmas = mismatch.tap_sigmas(taps, trips)
    assert sigmas[10:] == pytest.approx(rising_at_top(np.arange(11, 16)), rel=0.08)
    assert sigmas[:10] == pytest.approx(np.full(10, 3e-3), rel=0.08)


def test_a_spread_that_doubles_over_the_last_taps_is_not_smoothed_away():
    taps, trips = run_with(rising_at_top, 5)
    sigmas = mismatch.tap_sigmas(taps, trips)
    assert sigmas[-1] > 2 * sigmas[0]
    assert sigmas[-1] / mismatch.sample_sigma(taps, trips, 15) == pytest.approx(1)


def test_each_taps_mean_is_removed():
    taps, trips = run_with(lambda taps: np.full(np.shape(taps), 1e-3), 9,
                           means=lambda tap: 0.02 if tap % 2 else -0.02, repeat=10)
    assert mismatch.tap_sigmas(taps, trips) == pytest.approx(np.full(15, 1e-3), rel=0.12)


def test_two_draws_a_tap_give_an_unbiased_variance():
    generator = np.random.default_rng(1)
    taps = np.repeat(np.arange(1, 3), 2 * 20000)
    offsets = generator.standard_normal(taps.size) * 2e-3
    scaled = mismatch.residuals(np.repeat(np.arange(40000), 2), offsets)
    assert np.sqrt(np.mean(scaled ** 2)) == pytest.approx(2e-3, rel=0.02)


@pytest.mark.parametrize("trips", [np.full(158, 0.004), np.full(158, np.nan)])
def test_run_without_mismatch_fails(trips):
    with pytest.raises(mismatch.MismatchError):
        mismatch.tap_sigmas(np.array(mismatch.mismatch_taps()), trips)


def test_a_tap_without_draws_fails():
    taps = np.array([tap for tap in mismatch.mismatch_taps() if tap != 7])
    with pytest.raises(mismatch.MismatchError):
        mismatch.tap_sigmas(taps, np.random.default_rng(2).standard_normal(taps.size) * 1e-3)


def test_draws_follow_each_taps_sigma():
    sigmas = np.linspace(1e-3, 5e-3, 15)
    draws = mismatch.draw_offsets(sigmas, 20000, np.random.default_rng(2))
    assert draws.shape == (20000, 15)
    assert draws.std(axis=0) == pytest.approx(sigmas, rel=0.03)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw_offsets(sigmas[:14], 10, np.random.default_rng(2))


def test_arrays_carry_about_fifteen_slices_each():
    taps = mismatch.mismatch_taps()
    layout = characterise.mismatch_layout(taps)
    sizes = [len(array) for array in layout.arrays]
    assert sorted(layout.taps) == sorted(taps)
    assert max(sizes) <= 15 and min(sizes) >= 14


def test_every_trial_follows_a_conversion_below_every_trip_point():
    schedule = decks.mismatch_schedule()
    trials = decks.phase_cycles(schedule, "static")
    assert len(trials) == decks.MISMATCH_STEPS
    assert all(schedule[number - 1].phase == "preset" for number in trials)
    assert all(schedule[number - 1].offset < -decks.SEARCH_SPAN for number in trials)


def test_the_deck_puts_each_slice_behind_its_sources():
    layout = decks.Layout(arrays=[[1, 15]])
    taps = {index: 0.65 + 0.025 * index for index in range(17)}
    text = decks.slice_deck(layout, decks.mismatch_schedule(), taps, 1.08, "m.dat",
                            sources=({1: 125.0, 15: 130.0}, decks.VIN_SHARE))
    assert "rtap1 tap_src1 tap1 125.000" in text
    assert "rtap2 tap_src2 tap2 130.000" in text
    assert "rvin2 vin_src2 vin2 1500.000" in text
    assert "vstap" not in text and "vsvin" not in text


def test_thevenin_of_a_plain_ladder():
    segment, end = 100.0, 10.0
    conductance = np.zeros((15, 15))
    for node in range(15):
        conductance[node, node] = 2 / segment
        if node:
            conductance[node, node - 1] = conductance[node - 1, node] = -1 / segment
    for node in (0, 14):
        conductance[node, node] = 1 / segment + 1 / (segment + end)
    resistance = characterise.thevenin(conductance)
    below, above = segment + end, 15 * segment + end
    assert resistance[1] == pytest.approx(below * above / (below + above))


def test_each_deck_of_the_run_draws_on_its_own_seed():
    header = "* ss sample 3\n.lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.option seed=3 \n.temp -40\n"
    seeds = [decks.SEED_LINE.search(decks.reseeded(header, part)).group(1) for part in (1, 2, 3)]
    assert seeds == ["3", "1003", "2003"]
    assert decks.reseeded(header, 2).count("seed") == 1
    with pytest.raises(decks.DeckError):
        decks.reseeded("* no seed\n.temp 27\n", 1)
