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
                           taps=0.65 + 0.025 * np.arange(17), kick_step=50e-12, windows=np.full(15, 1e-9))


def waves_of(block):
    return converter.kick_waves(block.conductance, block.capacitance, block.vin_capacitance,
                                block.tap_currents, block.vin_currents, block.taps[1:16], block.kick_step)


def test_current_drawn_from_taps_pulls_them_down():
    block = block_with_kick(tap_current=1e-6)
    taps, inputs = waves_of(block)
    assert np.all(taps < 0)
    assert inputs == pytest.approx(np.zeros_like(inputs))
    assert np.argmin(taps[:, 0]) == 7                # the middle tap sees the most
    assert taps[:, 0] == pytest.approx(-np.linalg.solve(block.conductance, np.full(15, 1e-6)))


def test_current_drawn_from_vin_pulls_it_down():
    taps, inputs = waves_of(block_with_kick(vin_current=1e-6))
    assert inputs == pytest.approx(np.full(inputs.shape, -15 * 1e-6 * converter.VIN_SOURCE))


def test_input_current_that_follows_vin_loads_the_node():
    # 15 uA at every level plus 1 mS against VIN: the drop is 1.5 mV over 100 ohm in parallel with 1 kohm
    block = block_with_kick(vin_current=1e-6)
    block.vin_currents = block.vin_currents + (block.taps[1:16, None, None] - 0.85) * (1e-3 / 15)
    taps, inputs = waves_of(block)
    level = 7                                          # tap 8 sits at 0.85 V
    assert inputs[level] == pytest.approx(np.full(200, -15e-6 / (0.01 + 1e-3)), rel=1e-6)


def test_periodic_node_without_feedback():
    drawn = np.full(100, 1e-3)
    voltage = network.periodic_node(drawn, np.zeros(100), 0.01, 1e-12, 1e-11)
    assert voltage == pytest.approx(np.full(100, -0.1))
    with pytest.raises(network.NetworkError):
        network.periodic_node(drawn, np.zeros(99), 0.01, 1e-12, 1e-11)


@pytest.mark.parametrize("tap_current, vin_current, sign", [(1e-6, 0.0, -1), (0.0, 1e-6, 1)])
def test_window_reading_of_the_kick(tap_current, vin_current, sign):
    # a lower tap lowers the threshold, a lower VIN raises it
    shifts = converter.window_offsets(block_with_kick(tap_current, vin_current))
    assert np.all(np.sign(shifts) == sign)
