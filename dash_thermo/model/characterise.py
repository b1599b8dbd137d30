"""The characterisation runs of one corner. Each ngspice run is one thread;
the model bench runs the mismatch deck beside the nominal slices (bench)."""

import re
from pathlib import Path

import numpy as np

from . import converter, decks, mismatch, ngspice
from .blocks import (KICK_STEP, BlockData, BlockError, block_probes, clock_edges, edge_of_cycle, load_table,
                     read_delays, read_instants, read_kicks, read_ladder, read_noise, read_resistors,
                     read_stage_levels, read_trips, tap_voltages_of)

REPLAY_STRIDE = 2                # the replayed waves step every 10 ps


def temperature_of(header):
    match = re.search(r"^\.temp\s+([0-9.eE+-]+)", header, re.MULTILINE)
    if not match:
        raise BlockError("the header sets no temperature")
    return float(match.group(1))


def segment_of(root):
    cells = decks.subcircuits((Path(root) / "spice" / "slice.spice").read_text())
    if "segment" not in cells:
        raise BlockError("spice/slice.spice holds no segment")
    return "\n".join(cells["segment"]) + "\n"


def ladder(folder, header, netlist, root, report=print):
    """The ladder in reset from a nominal header: its taps, its current and
    its RC network as read_ladder returns them."""
    netlist = Path(netlist).resolve()
    deck = decks.ladder_deck(decks.supply_of(header), segment_of(root), vin_level=0.85)
    text = ngspice.run(folder, "ladder", decks.assemble("dash-thermo ladder in reset", header, netlist, deck))
    data = read_ladder(text)
    _, ladder_current, _, capacitance, vin_capacitance = data
    report(f"ladder: {ladder_current * 1e6:.1f} uA, tap capacitance {np.mean(np.diag(capacitance)) * 1e15:.1f} fF, "
           f"input capacitance {vin_capacitance * 1e15:.1f} fF")
    return data


def characterise(folder, corner, header, netlist, root, report=print, ladder_data=None):
    """Block data at one corner from a nominal header: the ladder (run here
    unless ladder_data gives it), the fifteen slices on stiff sources, the
    resistors' noise and the input stage's noise."""
    folder = Path(folder)
    netlist = Path(netlist).resolve()
    netlist_text = netlist.read_text()
    vdd = decks.supply_of(header)
    temperature = temperature_of(header)

    # LADDER
    if ladder_data is None:
        ladder_data = ladder(folder, header, netlist, root, report)
    taps, ladder_current, conductance, capacitance, vin_capacitance = ladder_data
    tap_voltages = tap_voltages_of(taps)

    # SLICES
    schedule = decks.block_schedule()
    count = len(decks.TAPS)
    deck = decks.slice_deck(decks.Layout(), schedule, tap_voltages, vdd, "slices.dat", block_probes(count))
    ngspice.run(folder, "slices", decks.assemble("dash-thermo slices on stiff sources", header, netlist, deck),
                outputs=["slices.dat"])
    waves = load_table(folder / "slices.dat")
    edges = clock_edges(waves, vdd)
    trips = read_trips(waves, count, schedule, vdd)
    clock_delay = edge_of_cycle(edges, 0) - decks.edge(0)
    instants = read_instants(waves, count, schedule)
    if np.any(instants <= clock_delay):
        raise BlockError("an effective sampling instant lies before clk reaches the slices")
    delays = read_delays(waves, count, schedule, edges, vdd)
    tap_currents, vin_currents = read_kicks(waves, count, schedule, edges)
    stage_levels = read_stage_levels(waves, count, schedule, edges, instants, clock_delay)
    report(f"slices: trip {trips[0] * 1e3:.2f} / {trips[-1] * 1e3:.2f} mV and sampling instant "
           f"{instants[0] * 1e9:.3f} / {instants[-1] * 1e9:.3f} ns at taps 1 / 15")

    # KICK REPLAY
    # The comparator weighs its input unevenly over the integration, and the
    # kick moves by tens of millivolts within it, so no fixed window reads it
    # well. Each slice gets its own transition's tap and VIN waves instead,
    # and the shift of its trip point is the kick offset.
    tap_waves, vin_waves = converter.kick_waves(conductance, capacitance, vin_capacitance,
                                                tap_currents, vin_currents, taps[1:16], KICK_STEP)
    replay = (tap_waves[:, ::REPLAY_STRIDE], vin_waves[:, ::REPLAY_STRIDE], KICK_STEP * REPLAY_STRIDE,
              decks.FIRST_EDGE + clock_delay)
    schedule = decks.trip_schedule()
    deck = decks.slice_deck(decks.Layout(), schedule, tap_voltages, vdd, "replay.dat", replay=replay)
    ngspice.run(folder, "replay", decks.assemble("dash-thermo slices with the kick replayed", header, netlist, deck),
                outputs=["replay.dat"])
    kick_offsets = read_trips(load_table(folder / "replay.dat"), count, schedule, vdd) - trips
    report(f"kick: offsets {kick_offsets[0] * 1e3:.2f} / {kick_offsets[7] * 1e3:.2f} / "
           f"{kick_offsets[-1] * 1e3:.2f} mV at taps 1 / 8 / 15")

    # RESISTOR NOISE
    sizes = decks.resistor_sizes(netlist_text)
    text = ngspice.run(folder, "resistors", decks.assemble("dash-thermo rppd noise", header, netlist,
                                                           decks.resistor_noise_deck(sizes)))
    resistor_noise = read_resistors(text, sizes, temperature)

    # INPUT STAGE NOISE
    points = {tap: (tap_voltages[tap], float(stage_levels[tap - 1])) for tap in decks.TAPS}
    deck = decks.noise_deck(vdd, decks.open_slice(netlist_text), points, "noise_tap")
    ngspice.run(folder, "noise", decks.assemble("dash-thermo input stage noise", header, netlist, deck),
                outputs=[f"noise_tap{tap}.dat" for tap in decks.TAPS])
    spectra = [read_noise(folder / f"noise_tap{tap}.dat") for tap in decks.TAPS]
    frequency = spectra[0][0]
    if any(not np.array_equal(other, frequency) for other, _ in spectra):
        raise BlockError("the noise tables do not share one frequency grid")

    return BlockData(corner=corner, vdd=vdd, temperature=temperature, taps=taps,
                     ladder_current=ladder_current, conductance=conductance, capacitance=capacitance,
                     vin_capacitance=vin_capacitance, trips=trips, clock_delay=clock_delay,
                     instants=instants, overdrives=np.array(decks.OVERDRIVES), delays=delays,
                     kick_step=KICK_STEP, tap_currents=tap_currents, vin_currents=vin_currents,
                     kick_offsets=kick_offsets,
                     stage_levels=stage_levels, noise_frequency=frequency,
                     noise_density=np.array([density for _, density in spectra]),
                     resistor_noise=resistor_noise)


def mismatch_layout(taps, size=len(decks.TAPS)):
    """The draws dealt in turn over arrays of at most fifteen slices, each
    behind its own clock buffer, so that every buffer carries about the
    converter's load."""
    count = -(-len(taps) // size)
    return decks.Layout(arrays=[list(taps[start::count]) for start in range(count)])


def thevenin(conductance):
    """Each tap's resistance to the ladder's ends, from its conductance matrix."""
    resistance = np.linalg.inv(conductance)
    return {tap: float(resistance[tap - 1, tap - 1]) for tap in decks.TAPS}


def mismatch_part(folder, header, netlist, tap_voltages, sources, part):
    vdd = decks.supply_of(header)
    schedule = decks.mismatch_schedule()
    deck = decks.slice_deck(part, schedule, tap_voltages, vdd, "mismatch.dat", sources=sources)
    ngspice.run(folder, "mismatch", decks.assemble("dash-thermo slices with mismatch", header,
                                                   Path(netlist).resolve(), deck),
                outputs=["mismatch.dat"])
    waves = load_table(Path(folder) / "mismatch.dat")
    return read_trips(waves, len(part.taps), schedule, vdd, decks.MISMATCH_STEPS)


def mismatch_run(folder, header, netlist, tap_voltages, conductance, pool, arrays_per_deck=2):
    """Trip points of the mismatch run's slices, each on its tap through the
    ladder's Thevenin resistance and on VIN through its share of the source:
    the taps and the trips.

    Every slice decides at its own moment and one transient steps through
    all of those moments, so the run is cut into decks of two arrays, which
    the pool's workers take in turn, each deck on its own seed."""
    layout = mismatch_layout(mismatch.mismatch_taps())
    sources = (thevenin(conductance), decks.VIN_SHARE)
    parts = [decks.Layout(arrays=layout.arrays[start:start + arrays_per_deck])
             for start in range(0, len(layout.arrays), arrays_per_deck)]
    jobs = [pool.submit(mismatch_part, Path(folder) / f"part{number}", decks.reseeded(header, number), netlist,
                        tap_voltages, sources, part)
            for number, part in enumerate(parts, start=1)]
    taps = [tap for part in parts for tap in part.taps]
    return np.array(taps), np.concatenate([job.result() for job in jobs])
