import numpy as np
import pytest

from dash_thermo.model import converter, spectrum

RECORD = spectrum.RECORD
CYCLES = spectrum.CYCLES


def sine(amplitude=0.2, cycles=CYCLES):
    return 0.85 + amplitude * np.sin(2 * np.pi * cycles * np.arange(RECORD) / RECORD + 0.3)


def test_ideal_four_bit_quantiser():
    codes = np.clip(np.floor((sine() - 0.65) / 0.025), 0, 15)
    # 6.02 N + 1.76 gives 25.8 dB; the exact figure for a full-scale sine at 4 bits is 25.6 dB
    assert spectrum.sndr_db(codes) == pytest.approx(25.6, abs=0.2)


def test_known_noise_sets_the_figure():
    generator = np.random.default_rng(1)
    amplitude, sigma = 0.2, 0.002
    values = sine(amplitude) + generator.standard_normal(RECORD) * sigma
    expected = 10 * np.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert spectrum.sndr_db(values) == pytest.approx(expected, abs=0.5)


def test_harmonic_counts_as_distortion():
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    values = np.sin(phase) + 0.1 * np.sin(3 * phase)
    assert spectrum.sndr_db(values) == pytest.approx(20.0, abs=0.01)


def test_frequency_of_the_bin():
    assert spectrum.sine_frequency(100e6) == pytest.approx(49.70703125e6)


@pytest.mark.parametrize("cycles", [0, 512, 256])
def test_bad_bin_fails(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(sine(), cycles)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_value_reached_by_95_percent(order):
    values = np.arange(200.0)
    if order == "falling":
        values = values[::-1]
    if order == "shuffled":
        values = np.random.default_rng(3).permutation(values)
    assert converter.reached_by(values) == 10.0     # 190 of 200 draws reach it


def test_missing_draw_figure_fails():
    with pytest.raises(converter.ModelError):
        converter.reached_by(np.array([25.0, np.nan, 24.0]))
