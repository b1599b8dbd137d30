"""The converter model: each comparator's threshold, sampling instant,
decision delay and noise, and the codes that the encoder makes of them."""

from dataclasses import dataclass

import numpy as np

from .encoder import TAPS, code
from .network import Network, periodic_node, window_mean

PERIOD = 10e-9
VIN_SOURCE = 100.0               # ohm, the bench's and the SoC's input source
NOISE_FLOOR_FREQUENCY = 1e5      # Hz, about one over a 1024-sample record


class ModelError(ValueError):
    pass


# SYSTEMATIC OFFSET
def kick_waves(conductance, capacitance, vin_capacitance, tap_currents, vin_currents, tap_voltages, step,
               source=VIN_SOURCE):
    """Disturbance of each transition's tap and of VIN over one period, from clk at the slices.

    For transition k the slices draw the currents they draw with VIN at
    tap k (below it decided high, above it low, slice k at its threshold).
    Those currents drive the ladder and the input node to their periodic
    steady state. The VIN current of fifteen slices also follows VIN
    itself, and the input sags by up to 25 mV, so its slope against VIN,
    taken from the neighbouring transitions, loads the input node. Returns
    two (15, samples) arrays: tap k and VIN for transition k.
    """
    ladder = Network(conductance, capacitance)
    levels = np.asarray(tap_voltages, dtype=float)
    totals = vin_currents.sum(axis=1)
    taps = np.empty(tap_currents.shape[::2])
    inputs = np.empty_like(taps)
    for level in range(TAPS):
        below, above = max(level - 1, 0), min(level + 1, TAPS - 1)
        slope = (totals[above] - totals[below]) / (levels[above] - levels[below])
        taps[level] = ladder.periodic_response(tap_currents[level], step)[level]
        inputs[level] = periodic_node(totals[level], slope, 1 / source, vin_capacitance, step)
    return taps, inputs


def window_offsets(block):
    """The tap's deviation less the input's, averaged over each comparator's
    window. Only a cross-check: the model takes the kick offsets that the
    slices themselves give when the waves are replayed on their inputs."""
    taps, inputs = kick_waves(block.conductance, block.capacitance, block.vin_capacitance,
                              block.tap_currents, block.vin_currents, block.taps[1:16], block.kick_step)
    starts = (block.windows / 2 / block.kick_step).astype(int)
    return np.array([window_mean((taps[level] - inputs[level])[starts[level]:], block.kick_step,
                                 block.windows[level]) for level in range(TAPS)])


# NOISE ESTIMATE
def window_noise(frequency, density, window, low=NOISE_FLOOR_FREQUENCY):
    """rms of input-referred noise averaged over an integration window:
    the density squared times sinc^2(f T), integrated from low upward."""
    chosen = frequency >= low
    if chosen.sum() < 2:
        raise ModelError("the noise spectrum does not reach above the lowest frequency")
    f = frequency[chosen]
    power = density[chosen] ** 2 * np.sinc(f * window) ** 2
    return float(np.sqrt(np.trapezoid(power, f)))


def noise_estimates(block):
    return np.array([window_noise(block.noise_frequency, block.noise_density[index], block.windows[index])
                     for index in range(TAPS)])


# DECISION DELAY
def dead_zone(overdrives, delays, phase=PERIOD / 2):
    """Overdrive below which a decision is not done when clk falls.

    Each sign's delay is fitted as a - tau ln(overdrive) over the three
    smallest overdrives and extrapolated to the phase. An overdrive that
    did not decide in the bench sets the zone at least as wide.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(overdrives)
    zone = 0.0
    for sign in range(delays.shape[-1]):
        values = delays[order, sign]
        failed = overdrives[order][~np.isfinite(values)]
        if failed.size:
            zone = max(zone, float(failed.max()))
        small = np.isfinite(values)
        points = np.log(overdrives[order][small][:3])
        if points.size < 2:
            continue
        slope, intercept = np.polyfit(points, values[small][:3], 1)
        if slope < 0:
            zone = max(zone, float(np.exp((phase - intercept) / slope)))
    return zone


def dead_zones(block):
    return np.array([dead_zone(block.overdrives, block.delays[index]) for index in range(TAPS)])


# COMPARATORS
@dataclass
class Comparators:
    thresholds: np.ndarray       # (15,) V, without random offset
    instants: np.ndarray         # (15,) s after the CLK pin edge
    dead_zones: np.ndarray       # (15,) V
    noise: np.ndarray            # (15,) V rms


def comparators(block):
    """The nominal comparators of the block data, and their kick offsets."""
    return Comparators(block.taps[1:16] + block.trips + block.kick_offsets, block.instants.copy(),
                       dead_zones(block), noise_estimates(block)), block.kick_offsets


def decide(comparators, inputs, offsets=None, generator=None, noisy=False):
    """Thermometer words of a sequence of samples.

    inputs has shape (samples, 15), the input at each comparator's own
    instant. offsets has shape (draws, 15). A decision inside the dead zone
    keeps the previous bit; the first sample decides fully, as the latches
    power up in either state.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[1] != TAPS:
        raise ModelError("inputs need one column a comparator")
    offsets = np.zeros((1, TAPS)) if offsets is None else np.atleast_2d(offsets)
    levels = comparators.thresholds + offsets
    bits = np.empty((levels.shape[0], inputs.shape[0], TAPS), dtype=bool)
    previous = None
    for sample, values in enumerate(inputs):
        margin = values - levels
        if noisy:
            margin = margin - generator.standard_normal(levels.shape) * comparators.noise
        decided = margin > 0
        if previous is not None:
            decided = np.where(np.abs(margin) < comparators.dead_zones, previous, decided)
        bits[:, sample] = decided
        previous = decided
    return bits


def sample_inputs(signal, edges, instants):
    """The input at every comparator's instant after each CLK pin edge."""
    return signal(np.asarray(edges)[:, None] + np.asarray(instants)[None, :])


def codes(comparators, signal, edges, offsets=None, generator=None, noisy=False):
    inputs = sample_inputs(signal, edges, comparators.instants)
    return code(decide(comparators, inputs, offsets, generator, noisy))


def ramp_signal(start, step, first_edge, period=PERIOD):
    """A ramp that reads start at first_edge and rises step a period."""
    return lambda time: start + step * (np.asarray(time) - first_edge) / period


def sine_signal(middle, amplitude, frequency, phase=0.0):
    return lambda time: middle + amplitude * np.sin(2 * np.pi * frequency * np.asarray(time) + phase)


def reached_by(values, share=0.95):
    """The value that at least share of the draws reach or exceed."""
    ordered = np.sort(np.asarray(values, dtype=float))
    if not ordered.size or not np.all(np.isfinite(ordered)):
        raise ModelError("no figure for some draw")
    return float(ordered[int(np.floor((1 - share) * ordered.size + 1e-9))])
