from types import SimpleNamespace

import numpy as np
import pytest

from dash_thermo.model import converter, network

STEP = 10e-12
SAMPLES = 1000                     # one 10 ns period


def test_steady_current_drops_ir():
    node = network.Network([[0.01]], [[1e-12]])
    voltage = node.periodic_response(np.full((1, SAMPLES), 1e-3), STEP)
    assert voltage == pytest.approx(np.full((1, SAMPLES), -0.1))


def test_charge_pulse_mean_is_charge_rate_times_r():
    node = network.Network([[0.01]], [[1e-12]])
    drawn = np.zeros((1, SAMPLES))
    drawn[0, 0] = 1e-12 / STEP                       # 1 pC a period
    voltage = node.periodic_response(drawn, STEP)
    assert voltage.mean() == pytest.approx(-1e-12 / 10e-9 * 100, rel=1e-6)
    # 1 pC on 1 pF, delivered over one step while it decays with 100 ps
    assert voltage[0, 1] == pytest.approx(-(1 - np.exp(-0.1)) / 0.1, rel=1e-9)


@pytest.mark.parametrize("node", [0, 1])
def test_two_node_divider_in_either_order(node):
    conductance = np.array([[0.02, -0.01], [-0.01, 0.02]])
    ladder = network.Network(conductance, np.diag([1e-12, 1e-12]))
    drawn = np.zeros((2, SAMPLES))
    drawn[node] = 1e-3
    voltage = ladder.periodic_response(drawn, STEP)[:, -1]
    expected = -np.linalg.solve(conductance, drawn[:, 0])
    assert voltage == pytest.approx(expected)
    assert abs(voltage[node]) > abs(voltage[1 - node])


def test_window_mean():
    wave = np.arange(10.0)
    assert network.window_mean(wave, 1.0, 3.0) == pytest.approx(1.0)
    assert network.window_mean(wave, 1.0, 2.5) == pytest.approx(0.8)
    with pytest.raises(network.NetworkError):
        network.window_mean(wave, 1.0, 20.0)


def test_node_without_dc_path_fails():
    with pytest.raises(network.NetworkError):
        network.Network([[0.0]], [[1e-12]])


def block_with_kick(tap_current=0.0, vin_current=0.0):
    """Fifteen taps on a 100 ohm ladder, every slice drawing a steady current."""
    conductance = np.diag(np.full(15, 0.02)) - np.diag(np.full(14, 0.01), 1) - np.diag(np.full(14, 0.01), -1)
    currents = np.zeros((15, 15, 200))
    return SimpleNamespace(conductance=conductance, capacitance=np.eye(15) * 200e-15, vin_capacitance=300e-15,
                           tap_currents=currents + tap_current, vin_currents=currents + vin_current,
                           kick_step=50e-12, windows=np.full(15, 1e-9))


def test_current_drawn_from_taps_lowers_the_thresholds():
    shifts = converter.systematic_offsets(block_with_kick(tap_current=1e-6))
    assert np.all(shifts < 0)
    assert np.argmin(shifts) == 7                    # the middle tap sees the most
    conductance = block_with_kick().conductance
    assert shifts == pytest.approx(-np.linalg.solve(conductance, np.full(15, 1e-6)))


def test_current_drawn_from_vin_raises_the_thresholds():
    shifts = converter.systematic_offsets(block_with_kick(vin_current=1e-6))
    assert shifts == pytest.approx(np.full(15, 15 * 1e-6 * converter.VIN_SOURCE))
