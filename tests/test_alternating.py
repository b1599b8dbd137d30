import numpy as np
import pytest

from conftest import FIRST_EDGE, PERIOD, STEP, clock_wave, write_table
from dash_thermo import alternating

EDGES = 6


def tap_wave(time, errors):
    """Quiet at 0.7 V, then errors[n] volts off at edge n, with the kick in between."""
    wave = np.full(time.shape, 0.7)
    for index, error in enumerate(errors):
        edge = FIRST_EDGE + index * PERIOD
        during = (time > edge + 0.3e-9) & (time < edge + PERIOD - 0.5e-9)
        wave[during] += 0.05                       # a large kick inside the period
        settled = (time >= edge + PERIOD - 0.5e-9) & (time < edge + PERIOD + 0.3e-9)
        if index + 1 < len(errors):
            wave[settled] += errors[index + 1]
    return wave


def table(path, first, second):
    time = np.arange(0, FIRST_EDGE + EDGES * PERIOD - 1e-9, STEP)
    errors_1 = [0.0] * 3 + list(first)
    errors_2 = [0.0] * 3 + list(second)
    write_table(path, time, {"v(clk_pin)": clock_wave(time),
                             "v(tap1)": tap_wave(time, errors_1),
                             "v(tap2)": tap_wave(time, errors_2)})


def run(path, samples=EDGES):
    return alternating.main([str(path), "--taps", "v(tap1),v(tap2)", "--samples", str(samples)])


def test_edge_error_ignores_the_kick_between_edges(tmp_path, vdd, capsys):
    table(tmp_path / "a.dat", [0, 0, 0], [0, 0, 0])
    assert run(tmp_path / "a.dat") == 0
    assert "tap_error_mv = 0.0000" in capsys.readouterr().out


@pytest.mark.parametrize("first,second,worst", [
    ((0.4e-3, 2e-3, -0.5e-3), (0, 0.1e-3, 0), 1),
    ((0, 0.1e-3, 0), (-0.5e-3, 2e-3, 0.4e-3), 2),
])
def test_each_tap_prints_its_largest_error(tmp_path, vdd, capsys, first, second, worst):
    table(tmp_path / "a.dat", first, second)
    assert run(tmp_path / "a.dat") == 0
    out = capsys.readouterr().out
    assert f"tap{worst}_error_mv = 2.0000" in out
    assert f"tap{3 - worst}_error_mv = 0.1000" in out
    assert out.count("tap_error_mv =") == 2
    assert f"worst_tap = {worst}" in out


def test_wrong_edge_count_fails(tmp_path, vdd):
    table(tmp_path / "a.dat", [0, 0, 0], [0, 0, 0])
    assert run(tmp_path / "a.dat", samples=EDGES + 1) == 1


def test_missing_tap_column_fails(tmp_path, vdd):
    table(tmp_path / "a.dat", [0, 0, 0], [0, 0, 0])
    assert alternating.main([str(tmp_path / "a.dat"), "--taps", "v(tap3)", "--samples", "6"]) == 1


def test_missing_table_fails(tmp_path, vdd):
    assert run(tmp_path / "none.dat") == 1
