import numpy as np
import pytest

from conftest import FIRST_EDGE, PERIOD, STEP, clock_wave, write_table
from dash_thermo import power
from dash_thermo.waves import WaveformError


def test_constant_currents_add():
    time = np.linspace(0, 10e-9, 11)
    one_ma = np.full(time.shape, -1e-3)
    parts = power.supply_power_mw(time, [one_ma, 2 * one_ma], 1.2, 0, 10e-9)
    assert parts == pytest.approx([1.2, 2.4])


def test_mean_over_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, 2.0, 2.0])      # area 1 + 0.5*2... = 1 + 1 + 5
    assert power.mean_over(time, values, 0.0, 4.0) == pytest.approx(7.0 / 4.0)
    assert power.mean_over(time, values, 0.5, 1.0) == pytest.approx(1.5)


def test_sinking_source_is_refused():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(WaveformError):
        power.supply_power_mw(time, [np.full(time.shape, 1e-3)], 1.2, 0, 1e-9)


def test_window_outside_run_is_refused():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(WaveformError):
        power.mean_over(time, time, 0, 2e-9)


def test_main_counts_whole_periods(tmp_path, vdd, capsys):
    time = np.arange(0, FIRST_EDGE + 6 * PERIOD, STEP)
    clock = clock_wave(time)
    pulse = np.where(clock > 0.6, -2e-3, 0.0)    # 1 mA on average, only while clk is high
    write_table(tmp_path / "p.dat", time, {"v(clk_pin)": clock, "i(vdd)": pulse,
                                           "i(vrefp)": np.full(time.shape, -0.25e-3)})
    args = [str(tmp_path / "p.dat"), "--supply", "i(vdd)", "--supply", "i(vrefp)",
            "--skip", "1", "--periods", "4"]
    assert power.main(args) == 0
    out = capsys.readouterr().out
    assert "vdd_mw = 1.2" in out
    assert "vrefp_mw = 0.3" in out
    value = float(out.split("power_mw = ")[1].split()[0])
    assert value == pytest.approx(1.5, rel=0.02)


def test_main_needs_enough_edges(tmp_path, vdd):
    time = np.arange(0, FIRST_EDGE + 3 * PERIOD, STEP)
    write_table(tmp_path / "p.dat", time, {"v(clk_pin)": clock_wave(time),
                                           "i(vdd)": np.full(time.shape, -1e-3)})
    assert power.main([str(tmp_path / "p.dat"), "--supply", "i(vdd)", "--periods", "8"]) == 1


def test_main_adds_typed_static_power(tmp_path, vdd, capsys):
    time = np.arange(0, FIRST_EDGE + 6 * PERIOD, STEP)
    write_table(tmp_path / "p.dat", time, {"v(clk_pin)": clock_wave(time),
                                           "i(vdd)": np.full(time.shape, -0.5e-3)})
    args = [str(tmp_path / "p.dat"), "--supply", "i(vdd)", "--periods", "3",
            "--static-uw", "gated_leakage=30"]
    assert power.main(args) == 0
    out = capsys.readouterr().out
    assert "gated_leakage_mw = 0.0300000" in out
    assert "power_mw = 0.63000" in out


@pytest.mark.parametrize("typed", ["gated_leakage", "gated_leakage=", "gated_leakage=0.1uW",
                                   "gated_leakage=-0.1", "=0.1"])
def test_garbled_static_power_fails(tmp_path, vdd, typed):
    time = np.arange(0, FIRST_EDGE + 6 * PERIOD, STEP)
    write_table(tmp_path / "p.dat", time, {"v(clk_pin)": clock_wave(time),
                                           "i(vdd)": np.full(time.shape, -0.5e-3)})
    with pytest.raises(SystemExit) as stop:
        power.main([str(tmp_path / "p.dat"), "--supply", "i(vdd)", "--periods", "3",
                    "--static-uw", typed])
    assert stop.value.code != 0
