"""Block data of one corner, read from the characterisation runs."""

import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import decks
from ..waves import WaveformError, crossings, read_wrdata

BOLTZMANN = 1.380649e-23
KICK_STEP = 5e-12
PRINTED = re.compile(r"^(?P<name>\S+) = (?P<value>\S+)\s*$")


def tap_voltages_of(taps):
    """Ladder levels as the decks take them: {index: volts}, index 0 the
    bottom of the ladder."""
    return {index: float(value) for index, value in enumerate(taps)}


class BlockError(ValueError):
    """Simulation output that the model can't take its data from."""


@dataclass
class BlockData:
    corner: str
    vdd: float
    temperature: float
    taps: np.ndarray             # (17,) DC volts at refn, tap1 to tap15 and refp
    ladder_current: float        # A from REFP
    conductance: np.ndarray      # (15, 15) S between the taps and to the references
    capacitance: np.ndarray      # (15, 15) F
    vin_capacitance: float       # F, fifteen slices in reset
    trips: np.ndarray            # (15,) V, trip point less tap, stiff sources
    clock_delay: float           # s, CLK pin edge to clk at the slices
    instants: np.ndarray         # (15,) s, effective sampling instant after the CLK pin edge
    overdrives: np.ndarray       # (N,) V
    delays: np.ndarray           # (15, N, 2) s after clk at the slices, rising then falling; NaN: none
    kick_step: float             # s
    tap_currents: np.ndarray     # (15 levels, 15 slices, samples) A drawn from each tap
    vin_currents: np.ndarray     # (15 levels, 15 slices, samples) A drawn from VIN
    kick_offsets: np.ndarray     # (15,) V, trip shift with each transition's disturbance replayed
    stage_levels: np.ndarray     # (15,) V on fn and fp at the effective instant
    noise_frequency: np.ndarray  # (F,) Hz
    noise_density: np.ndarray    # (15, F) V per root Hz, input-referred
    resistor_noise: np.ndarray   # (sizes,) .noise density over that of 4kTR

    def save(self, path):
        np.savez_compressed(path, **{item.name: getattr(self, item.name) for item in fields(self)})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise BlockError(f"{path}: no such file")
        with np.load(path) as stored:
            missing = [item.name for item in fields(cls) if item.name not in stored]
            if missing:
                raise BlockError(f"{path}: no {', '.join(missing)}")
            values = {}
            for item in fields(cls):
                value = stored[item.name]
                values[item.name] = value.item() if value.ndim == 0 else value
        return cls(**values)

    @property
    def tap_voltages(self):
        return tap_voltages_of(self.taps)

    @property
    def windows(self):
        """Length of each comparator's integration window, centred on its
        effective instant. A pulse on VIN moved the trip point only from
        about half that instant to one and a half times it after clk (model
        notes), so the window is as long as the instant itself."""
        return self.instants - self.clock_delay


# PRINTED VALUES
def printed_sections(text, markers):
    """Values printed as 'name = value' after each marker line, in order."""
    sections = []
    for line in text.splitlines():
        stripped = line.strip()
        if any(stripped.startswith(marker) for marker in markers):
            sections.append((stripped, []))
            continue
        match = PRINTED.match(stripped)
        if match and sections:
            try:
                value = float(match["value"])
            except ValueError:
                raise BlockError(f"not a number: {stripped}") from None
            sections[-1][1].append((match["name"], value))
    return sections


def read_ladder(text):
    """DC taps, ladder current, admittance matrix and input capacitance."""
    sections = printed_sections(text, ("ladder_dc", "ladder_column", "input_admittance"))
    names = [name for name, _ in sections]
    expected = ["ladder_dc"] + [f"ladder_column {tap}" for tap in decks.TAPS] + ["input_admittance"]
    if names != expected:
        raise BlockError(f"ladder log sections {names[:3]}..., expected {expected[:3]}...")

    dc = sections[0][1]
    nodes = ["refn"] + [f"tap{tap}" for tap in decks.TAPS] + ["refp"]
    if [name for name, _ in dc] != [f"v({node})" for node in nodes] + ["i(vrefp)"]:
        raise BlockError("ladder DC section is garbled")
    taps = np.array([value for _, value in dc[:-1]])
    if np.any(np.diff(taps) <= 0):
        raise BlockError("the ladder's DC taps do not rise from REFN to REFP")

    impedance = np.zeros((15, 15), dtype=complex)
    for column, (_, values) in enumerate(sections[1:16]):
        if len(values) != 30:
            raise BlockError(f"ladder column {column + 1} has {len(values)} values, 30 expected")
        impedance[:, column] = [values[2 * row][1] + 1j * values[2 * row + 1][1] for row in range(15)]
    admittance = np.linalg.inv(impedance)
    omega = 2 * np.pi * decks.AC_FREQUENCY
    conductance = (admittance.real + admittance.real.T) / 2
    capacitance = (admittance.imag + admittance.imag.T) / 2 / omega

    entry = sections[16][1]
    if len(entry) != 2:
        raise BlockError("input admittance section is garbled")
    # ngspice's source current flows into its positive node, so the circuit draws its negative.
    vin_capacitance = -entry[1][1] / omega
    if vin_capacitance <= 0:
        raise BlockError(f"input capacitance of {vin_capacitance:.3e} F is not positive")
    return taps, -dc[-1][1], conductance, capacitance, vin_capacitance


def read_resistors(text, sizes, temperature):
    """Ratio of each rppd size's .noise density to sqrt(4kTR) at its own R."""
    sections = printed_sections(text, ("resistor_dc", "resistor_noise"))
    if len(sections) != len(sizes) + 1:
        raise BlockError(f"resistor log has {len(sections)} sections, {len(sizes) + 1} expected")
    drops = [value for _, value in sections[0][1]]
    if len(drops) != len(sizes):
        raise BlockError("resistor DC section is garbled")
    ratios = []
    kelvin = temperature + 273.15
    for drop, (_, values) in zip(drops, sections[1:]):
        if len(values) != 1 or values[0][0] != "onoise_spectrum":
            raise BlockError("resistor noise section is garbled")
        resistance = drop / 1e-6
        ratios.append(values[0][1] / np.sqrt(4 * BOLTZMANN * kelvin * resistance))
    return np.array(ratios)


def read_noise(path):
    """Frequency and input-referred density of one noise table."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise BlockError(f"{path}: a table of frequency and density is expected")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise BlockError(f"{path}: a density that is not a positive number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError(f"{path}: frequency does not rise")
    return table[:, 0], table[:, 1]


# TRANSIENT OF THE SLICES
def decisions(waves, count, schedule, vdd):
    """T of every slice at the read instant of every cycle, 1 or 0."""
    instants = np.array([decks.edge(number) + decks.READ_AT for number in range(len(schedule))])
    # A delay cycle at 0.1 or 0.3 mV may still be resolving when T is read.
    # read_delays takes those cycles, so only the others must be settled.
    settled = np.array([cycle.phase != "delay" for cycle in schedule], dtype=bool)
    bits = np.empty((count, len(schedule)), dtype=int)
    for index in range(count):
        values = waves.at(f"v(t{index + 1})", instants)
        if np.any((values > 0.3 * vdd) & (values < 0.7 * vdd) & settled):
            raise BlockError(f"slice {index + 1}: T between the rails when read")
        bits[index] = values > vdd / 2
    return bits


def integrator_after(waves, index, name, schedule, phase):
    """An integrator's value after the last update of a phase."""
    last = decks.phase_cycles(schedule, phase)[-1]
    moment = decks.edge(last) + decks.UPDATE_AT + decks.UPDATE_WIDTH + 0.2e-9
    return float(waves.at(f"v(x{name}{index})", [moment])[0])


def read_trips(waves, count, schedule, vdd, steps=decks.SEARCH_STEPS):
    """Static trip point of each slice, less its tap. A search that ended
    at an end of its bracket decided one way throughout and has none."""
    decisions(waves, count, schedule, vdd)
    limit = decks.search_limit(decks.SEARCH_SPAN, steps)
    trips = np.empty(count)
    for index in range(count):
        trips[index] = integrator_after(waves, index + 1, "a", schedule, "static")
        if abs(trips[index]) >= limit:
            raise BlockError(f"slice {index + 1}: the trip search ended at {trips[index] * 1e3:+.2f} mV, "
                             f"so it has no trip point within +-{decks.SEARCH_SPAN * 1e3:g} mV")
    return trips


def clock_edges(waves, vdd, column="v(clk0)"):
    return crossings(waves.time, waves[column], vdd / 2, rising=True)


def edge_of_cycle(edges, number):
    """The slices' clk edge that belongs to a cycle of the schedule."""
    nominal = decks.edge(number)
    later = edges[(edges >= nominal) & (edges < nominal + decks.PERIOD / 2)]
    if not later.size:
        raise BlockError(f"no clk edge at the slices in cycle {number}")
    return float(later[0])


def read_instants(waves, count, schedule):
    """Effective sampling instant after the CLK pin edge, from the searches
    at +SLOPE and -SLOPE: t = (v0(-s) - v0(+s)) / (2 s)."""
    limit = decks.search_limit(decks.SLOPE_SPAN, decks.SLOPE_STEPS)
    instants = np.empty(count)
    for index in range(count):
        rising = integrator_after(waves, index + 1, "b", schedule, "rising")
        falling = integrator_after(waves, index + 1, "c", schedule, "falling")
        if max(abs(rising), abs(falling)) >= limit:
            raise BlockError(f"slice {index + 1}: a slewing search ended at its bracket")
        instants[index] = (falling - rising) / (2 * decks.SLOPE)
    return instants


def read_delays(waves, count, schedule, edges, vdd):
    """Clk at the slices to T, for each overdrive and sign; NaN where T did
    not end at the input's side or did not move."""
    cycles = decks.phase_cycles(schedule, "delay")
    if len(cycles) != 2 * len(decks.OVERDRIVES):
        raise BlockError("the schedule's delay cycles do not match the overdrives")
    delays = np.full((count, len(decks.OVERDRIVES), 2), np.nan)
    for index in range(count):
        name = f"v(t{index + 1})"
        moments = np.sort(np.concatenate([crossings(waves.time, waves[name], vdd / 2, rising=True),
                                          crossings(waves.time, waves[name], vdd / 2, rising=False)]))
        for position, number in enumerate(cycles):
            start = edge_of_cycle(edges, number)
            wanted = int(schedule[number].offset > 0)
            final = int(waves.at(name, [decks.edge(number) + decks.READ_AT])[0] > vdd / 2)
            inside = moments[(moments > start) & (moments < decks.edge(number) + decks.READ_AT)]
            if final == wanted and inside.size:
                delays[index, position // 2, position % 2] = inside[0] - start
    return delays


def read_kicks(waves, count, schedule, edges):
    """Currents drawn from each tap and from VIN over one period of every kick level."""
    cycles = decks.phase_cycles(schedule, "kick")
    grid = np.arange(0, decks.PERIOD, KICK_STEP)
    taps = np.empty((len(cycles), count, grid.size))
    inputs = np.empty_like(taps)
    for level, number in enumerate(cycles):
        moments = edge_of_cycle(edges, number) + grid
        for index in range(count):
            taps[level, index] = waves.at(f"i(vstap{index + 1})", moments)
            inputs[level, index] = waves.at(f"i(vsvin{index + 1})", moments)
    return taps, inputs


def read_stage_levels(waves, count, schedule, edges, instants, clock_delay):
    """Mean of fn and fp at the effective instant in the last static search cycle."""
    number = decks.phase_cycles(schedule, "static")[-1]
    start = edge_of_cycle(edges, number)
    levels = np.empty(count)
    for index in range(count):
        moment = [start + instants[index] - clock_delay]
        levels[index] = (waves.at(f"v(xs{index + 1}.xcomparator_fn)", moment)[0]
                         + waves.at(f"v(xs{index + 1}.xcomparator_fp)", moment)[0]) / 2
    return levels


def block_probes(count):
    """What the block data read beyond T and the static search: the slices'
    clk, the slewing searches, the kick currents and the input stage."""
    slices = range(1, count + 1)
    probes = ["v(clk0)"]
    probes += [f"v(x{name}{index})" for index in slices for name in ("b", "c")]
    probes += [f"i({source}{index})" for index in slices for source in ("vsvin", "vstap")]
    probes += [f"v(xs{index}.xcomparator_{node})" for node in ("fn", "fp") for index in slices]
    return probes


def load_table(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise BlockError(str(error)) from None
