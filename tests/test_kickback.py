import numpy as np
import pytest

from conftest import FIRST_EDGE, PERIOD, STEP, clock_wave, write_table
from dash_thermo import kickback


def kicked(time, size, settle=0.5e-9, at=FIRST_EDGE + PERIOD):
    """A dip of size volts at one edge, decaying with the settle time constant."""
    after = time >= at
    return np.where(after, -size * np.exp(-(time - at) / settle), 0.0)


def test_tap_peak_against_quiet_value():
    time = np.arange(0, 40e-9, STEP)
    tap = 0.7 + kicked(time, 5e-3)
    tap[:10] += 0.02                          # disturbance before the quiet point is ignored
    assert kickback.tap_peak_mv(time, tap, FIRST_EDGE - 0.2e-9) == pytest.approx(5.0, rel=0.02)


def test_settle_error_seen_at_next_edge():
    time = np.arange(0, 40e-9, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(3)
    slow = 0.7 + kicked(time, 5e-3, settle=5e-9)
    error = kickback.settle_error_mv(time, slow, FIRST_EDGE - 0.2e-9, edges)
    assert error == pytest.approx(5.0 * np.exp(-(PERIOD - 0.2e-9) / 5e-9), rel=0.02)


def test_input_kick_without_slope_lag():
    time = np.arange(0, 40e-9, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(3)
    source = 0.85 + 1e6 * time                # steady slope
    node = source - 10e-3 + kicked(time, 4e-3)
    assert kickback.input_peak_mv(time, node, source, edges) == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize("sizes,worst", [((3e-3, 7e-3), 2), ((7e-3, 3e-3), 1)])
def test_main_names_the_worst_tap(tmp_path, vdd, capsys, sizes, worst):
    time = np.arange(0, FIRST_EDGE + 4 * PERIOD, STEP)
    source = np.full(time.shape, 0.85)
    write_table(tmp_path / "k.dat", time, {
        "v(clk_pin)": clock_wave(time),
        "v(tap1)": 0.675 + kicked(time, sizes[0]),
        "v(tap2)": 0.700 + kicked(time, sizes[1]),
        "v(vin)": source + kicked(time, 2e-3),
        "v(vin_src)": source,
    })
    assert kickback.main([str(tmp_path / "k.dat"), "--taps", "v(tap1),v(tap2)"]) == 0
    out = capsys.readouterr().out
    assert f"worst_tap = {worst}" in out
    assert "peak_mv = 7.0" in out
    assert "vin_peak_mv = 2.0" in out


def test_main_needs_quiet_time(tmp_path, vdd):
    time = np.arange(FIRST_EDGE, FIRST_EDGE + 4 * PERIOD, STEP)
    write_table(tmp_path / "k.dat", time, {"v(clk_pin)": clock_wave(time), "v(tap1)": 0 * time,
                                           "v(vin)": 0 * time, "v(vin_src)": 0 * time})
    assert kickback.main([str(tmp_path / "k.dat"), "--taps", "v(tap1)"]) == 1


@pytest.mark.parametrize("settles", [(0.5e-9, 5e-9), (5e-9, 0.5e-9)])
def test_main_takes_the_slowest_tap(tmp_path, vdd, capsys, settles):
    time = np.arange(0, FIRST_EDGE + 4 * PERIOD, STEP)
    source = np.full(time.shape, 0.85)
    write_table(tmp_path / "k.dat", time, {
        "v(clk_pin)": clock_wave(time),
        "v(tap1)": 0.675 + kicked(time, 5e-3, settle=settles[0]),
        "v(tap2)": 0.700 + kicked(time, 5e-3, settle=settles[1]),
        "v(vin)": source,
        "v(vin_src)": source,
    })
    assert kickback.main([str(tmp_path / "k.dat"), "--taps", "v(tap1),v(tap2)"]) == 0
    out = capsys.readouterr().out
    expected = 5.0 * np.exp(-(PERIOD - 0.2e-9) / 5e-9)
    assert float(out.split("settle_mv = ")[1].split()[0]) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("sizes", [(2e-3, 6e-3), (6e-3, 2e-3)])
def test_input_kick_takes_the_largest_period(sizes):
    time = np.arange(0, 40e-9, STEP)
    edges = FIRST_EDGE + PERIOD * np.arange(3)
    source = np.full(time.shape, 0.85)
    starts = edges + 0.5e-9 - 1e-13                   # just before a time step
    node = (source + kicked(time, sizes[0], settle=1e-9, at=starts[0])
            + kicked(time, sizes[1], settle=1e-9, at=starts[1]))
    assert kickback.input_peak_mv(time, node, source, edges) == pytest.approx(6.0, rel=0.02)
