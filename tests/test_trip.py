import pytest

from dash_thermo import trip
from dash_thermo.waves import WaveformError


def test_clean_step_gives_the_midpoint():
    levels = [0] * 40 + [1] * 40
    assert trip.trip_offset_mv(levels, -19.75, 0.5) == pytest.approx(0.0)


def test_trip_follows_the_step():
    levels = [0] * 10 + [1] * 70                   # first high at -14.75 mV
    assert trip.trip_offset_mv(levels, -19.75, 0.5) == pytest.approx(-15.0)


def test_chatter_counts_the_last_rise():
    levels = [0] * 38 + [1, 0, 1, 0] + [1] * 38     # last rise at sample 42
    assert trip.trip_offset_mv(levels, -19.75, 0.5) == pytest.approx(1.0)


@pytest.mark.parametrize("levels", [[0] * 80, [1] * 80, [0] * 40 + [None] + [1] * 39, []])
def test_no_crossing_or_undecided_fails(levels):
    with pytest.raises(WaveformError):
        trip.trip_offset_mv(levels, -19.75, 0.5)


@pytest.mark.parametrize("tap", [None, "0", "16", "x", "8.5"])
def test_bit_needs_a_tap(monkeypatch, tap):
    if tap is None:
        monkeypatch.delenv("SIGNOFF_TAP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TAP", tap)
    with pytest.raises(WaveformError):
        trip.bit_of_run()


@pytest.mark.parametrize("text", ["8", "8.0"])
def test_bit_follows_the_tap(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TAP", text)
    assert trip.bit_of_run() == "v(t8)"
