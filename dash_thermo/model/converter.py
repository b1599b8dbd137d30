"""The converter model: each comparator's threshold, sampling instant,
decision delay and noise, and the codes that the encoder makes of them."""

from dataclasses import dataclass

import numpy as np

from .encoder import TAPS, code
from .network import Network, window_mean

PERIOD = 10e-9
VIN_SOURCE = 100.0               # ohm, the bench's and the SoC's input source
NOISE_FLOOR_FREQUENCY = 1e5      # Hz, about one over a 1024-sample record


class ModelError(ValueError):
    pass


# SYSTEMATIC OFFSET
def systematic_offsets(block, source=VIN_SOURCE):
    """Threshold shift of every transition from the slices' own kick.

    For transition k the slices are on the currents they draw with VIN at
    tap k (below it decided high, above it low, slice k at its threshold).
    Those currents drive the ladder and the input node to their periodic
    steady state, and the comparator sees the tap's deviation less the
    input's, averaged over its integration window.
    """
    ladder = Network(block.conductance, block.capacitance)
    node = Network([[1 / source]], [[block.vin_capacitance]])
    shifts = np.empty(TAPS)
    for level in range(TAPS):
        tap_wave = ladder.periodic_response(block.tap_currents[level], block.kick_step)[level]
        vin_wave = node.periodic_response(block.vin_currents[level].sum(axis=0)[None, :], block.kick_step)[0]
        shifts[level] = window_mean(tap_wave - vin_wave, block.kick_step, block.windows[level])
    return shifts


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
    systematic = systematic_offsets(block)
    return Comparators(block.taps[1:16] + block.trips + systematic, block.instants.copy(),
                       dead_zones(block), noise_estimates(block)), systematic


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
