"""Linear RC networks driven by periodic currents: the ladder and the input node."""

import numpy as np
from scipy.linalg import expm


class NetworkError(ValueError):
    pass


class Network:
    """Node voltages of C dv/dt = -G v - i, where i is the current drawn
    from each node by the slices, as deviations from the quiet DC point."""

    def __init__(self, conductance, capacitance):
        conductance = np.atleast_2d(np.asarray(conductance, dtype=float))
        capacitance = np.atleast_2d(np.asarray(capacitance, dtype=float))
        if conductance.shape != capacitance.shape or conductance.shape[0] != conductance.shape[1]:
            raise NetworkError("conductance and capacitance must be square and of one size")
        if np.any(np.diag(capacitance) <= 0):
            raise NetworkError("every node needs a positive capacitance")
        if np.any(np.linalg.eigvals(conductance).real <= 0):
            raise NetworkError("the conductance matrix has no DC path for some node")
        self.conductance = conductance
        self.capacitance = capacitance

    @property
    def size(self):
        return self.conductance.shape[0]

    def periodic_response(self, drawn, step):
        """Voltage deviation of every node over one period of the periodic
        steady state. drawn has shape (nodes, samples), one period sampled
        every step seconds, each value held for its step."""
        drawn = np.atleast_2d(np.asarray(drawn, dtype=float))
        if drawn.shape[0] != self.size:
            raise NetworkError(f"{drawn.shape[0]} current rows for {self.size} nodes")
        system = -np.linalg.solve(self.capacitance, self.conductance)
        transition = expm(system * step)
        drive = np.linalg.solve(system, transition - np.eye(self.size)) @ np.linalg.inv(self.capacitance)

        # The state after one period from rest, then the start that repeats itself
        inputs = drive @ -drawn
        state = np.zeros(self.size)
        for column in inputs.T:
            state = transition @ state + column
        period_map = np.linalg.matrix_power(transition, drawn.shape[1])
        start = np.linalg.solve(np.eye(self.size) - period_map, state)

        voltages = np.empty_like(drawn)
        state = start
        for index, column in enumerate(inputs.T):
            voltages[:, index] = state
            state = transition @ state + column
        return voltages


def periodic_node(drawn, slope, conductance, capacitance, step):
    """Voltage deviation of one node over a period of its periodic steady
    state, where the current drawn from it also follows its own voltage:
    C dv/dt = -G v - i(t) - g(t) v, each sample held for its step."""
    drawn = np.asarray(drawn, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if drawn.shape != slope.shape or drawn.ndim != 1:
        raise NetworkError("one current and one slope a sample")
    total = conductance + slope
    rate = total * step / capacitance
    decay = np.exp(-rate)
    tiny = np.abs(rate) < 1e-12
    gain = np.where(tiny, step / capacitance, -np.expm1(-rate) / np.where(tiny, 1.0, total))
    pushes = -drawn * gain

    # The state after one period from rest, then the start that repeats itself
    state = 0.0
    for factor, push in zip(decay, pushes):
        state = factor * state + push
    loop = np.prod(decay)
    if loop >= 1:
        raise NetworkError("the node has no periodic steady state")
    state = state / (1 - loop)
    voltages = np.empty_like(drawn)
    for index, (factor, push) in enumerate(zip(decay, pushes)):
        voltages[index] = state
        state = factor * state + push
    return voltages


def window_mean(wave, step, length):
    """Mean of a sampled wave over [0, length), the comparator's integration window."""
    count = length / step
    if not 1 <= count <= wave.shape[-1]:
        raise NetworkError(f"a window of {length * 1e9:.3f} ns does not fit the record")
    whole = int(np.floor(count))
    total = wave[..., :whole].sum(axis=-1) * step
    if whole < wave.shape[-1]:
        total = total + wave[..., whole] * (length - whole * step)
    return total / length
