import numpy as np
import pytest

from dash_thermo.model import converter, linearity

TAPS = 0.65 + 0.025 * np.arange(1, 16)


def ideal(instants=0.0, zone=0.0, noise=0.0):
    return converter.Comparators(TAPS.copy(), np.full(15, instants), np.full(15, zone), np.full(15, noise))


def test_slow_ramp_gives_every_code_in_order():
    signal = converter.ramp_signal(0.651, 0.002, 0.0)
    codes = converter.codes(ideal(), signal, 10e-9 * np.arange(200))[0]
    assert np.all(np.diff(codes) >= 0)
    assert set(codes) == set(range(16))


def test_later_instant_moves_transitions_down_on_a_rising_ramp():
    inputs = 0.651 + 0.0001 * np.arange(4000)
    edges = 10e-9 * np.arange(4000)
    signal = converter.ramp_signal(0.651, 0.0001, 0.0)
    early = linearity.levels_from_ramp(inputs, converter.codes(ideal(0.0), signal, edges)[0])
    late = linearity.levels_from_ramp(inputs, converter.codes(ideal(5e-9), signal, edges)[0])
    # 5 ns at 0.1 mV a 10 ns sample is 0.05 mV
    assert (late - early) == pytest.approx(np.full(15, -0.05e-3), abs=0.051e-3)
    assert np.all(late <= early)


def test_decision_inside_dead_zone_keeps_previous_bit():
    comparators = ideal(zone=1e-3)
    inputs = np.array([[0.7] * 15, [TAPS[0] + 0.5e-3] * 15, [TAPS[0] + 2e-3] * 15])
    bits = converter.decide(comparators, inputs)[0]
    assert bits[:, 0].tolist() == [True, True, True]
    inputs = np.array([[0.6] * 15, [TAPS[0] + 0.5e-3] * 15, [TAPS[0] + 2e-3] * 15])
    bits = converter.decide(comparators, inputs)[0]
    assert bits[:, 0].tolist() == [False, False, True]


def test_offsets_per_draw():
    offsets = np.zeros((2, 15))
    offsets[1, 0] = 10e-3
    bits = converter.decide(ideal(), np.array([[TAPS[0] + 5e-3] * 15]), offsets)
    assert bits[:, 0, 0].tolist() == [True, False]


def test_wrong_input_width_fails():
    with pytest.raises(converter.ModelError):
        converter.decide(ideal(), np.zeros((3, 14)))


# DECISION DELAY
def delays_from(intercept, tau, overdrives):
    return intercept - tau * np.log(overdrives)


@pytest.mark.parametrize("order", [1, -1])
def test_dead_zone_from_the_delay_fit(order):
    overdrives = np.array([30e-3, 10e-3, 3e-3, 1e-3, 0.3e-3, 0.1e-3])[::order]
    rising = delays_from(1e-9, 0.2e-9, overdrives)
    falling = delays_from(1.2e-9, 0.2e-9, overdrives)     # the slower sign sets the zone
    zone = converter.dead_zone(overdrives, np.column_stack([rising, falling]))
    assert zone == pytest.approx(np.exp((1.2e-9 - 5e-9) / 0.2e-9), rel=1e-6)


def test_undecided_overdrive_widens_the_zone():
    overdrives = np.array([30e-3, 10e-3, 3e-3, 1e-3, 0.3e-3, 0.1e-3])
    delays = np.column_stack([delays_from(1e-9, 0.2e-9, overdrives)] * 2)
    delays[4, 1] = np.nan
    delays[5, 1] = np.nan
    assert converter.dead_zone(overdrives, delays) == pytest.approx(0.3e-3)


# NOISE ESTIMATE
def test_white_noise_over_a_window():
    frequency = np.logspace(4, 12, 4000)
    density = np.full(frequency.size, 10e-9)
    window = 1e-9
    # sinc^2 integrates to 1 / (2 T), so 10 nV/rtHz over 1 ns gives 0.224 mV
    assert converter.window_noise(frequency, density, window) == pytest.approx(10e-9 / np.sqrt(2e-9), rel=0.02)
    assert converter.window_noise(frequency, density, 2 * window) == pytest.approx(
        10e-9 / np.sqrt(4e-9), rel=0.02)
