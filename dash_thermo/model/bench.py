"""Sign-off command benches of the behavioural model."""

import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, converter, decks, linearity, mismatch, ngspice, spectrum
from .blocks import BlockError, tap_voltages_of
from .encoder import TAPS
from ..waves import WaveformError, crossings, logic, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DRAWS = 200
SWEEP_DRAWS = 2000
SIGMA_SCALES = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0)
SWEEP_BINS = (3, 51, 101, 201, 301, 401, 451, 509)
SEED_BASE = 20240    # keeps the draws apart from other users of the same sample number

# Agreement ramp, as benches/agreement.sp sets it
RAMP_LEAD = 4
RAMP_SAMPLES = 200
RAMP_STEP = 2e-3
READ_AFTER = 9e-9    # B is read just before the next edge, where it has settled


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, BlockError, ngspice.SimulationError, decks.DeckError, WaveformError,
            linearity.LinearityError, mismatch.MismatchError, converter.ModelError,
            spectrum.SpectrumError)


# ENVIRONMENT
def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def run_folder():
    folder = Path(setting("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_text():
    path = Path(setting("SIGNOFF_HEADER"))
    if not path.is_file():
        raise BenchError(f"{path}: no such header")
    return path.read_text()


def references():
    return float(setting("SIGNOFF_VREFN")), float(setting("SIGNOFF_VREFP"))


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


# BLOCK DATA
def report(text):
    print(text, flush=True)


def block_data(folder, header, corner, ladder_data=None):
    """Characterise the corner from a nominal header and keep the data beside the run."""
    block = characterise.characterise(folder / "blocks", corner, header, setting("SIGNOFF_NETLIST"), ROOT,
                                      report=report, ladder_data=ladder_data)
    block.save(folder / "blocks.npz")
    return block


def describe(block, model, systematic):
    """The supporting figures of the block data."""
    intrinsic = block.trips + systematic
    windows = block.windows
    noise = model.noise
    show("trip_tap1_mv", block.trips[0] * 1e3)
    show("trip_tap15_mv", block.trips[-1] * 1e3)
    show("systematic_worst_mv", float(np.max(np.abs(intrinsic))) * 1e3)
    show("kick_shift_worst_mv", float(np.max(np.abs(systematic))) * 1e3)
    show("kick_window_check_mv", float(np.max(np.abs(converter.window_offsets(block) - systematic))) * 1e3)
    show("sampling_instant_tap1_ns", block.instants[0] * 1e9)
    show("sampling_instant_tap15_ns", block.instants[-1] * 1e9)
    show("integration_window_min_ns", float(windows.min()) * 1e9)
    show("clock_delay_ns", block.clock_delay * 1e9)
    show("dead_zone_max_uv", float(model.dead_zones.max()) * 1e6, 6)
    finite = block.delays[np.isfinite(block.delays)]
    show("decision_delay_max_ns", float(finite.max()) * 1e9 if finite.size else float("nan"))
    show("undecided_overdrives", int(np.sum(~np.isfinite(block.delays))))
    show("noise_estimate_tap1_mv", noise[0] * 1e3)
    show("noise_estimate_tap15_mv", noise[-1] * 1e3)
    show("noise_estimate_max_mv", float(noise.max()) * 1e3)
    show("rppd_noise_ratio_min", float(block.resistor_noise.min()))


def check_resistor_noise(block):
    """The kit's rppd must make its own thermal noise in .noise, or the input
    stage's noise would miss RISO's share."""
    if np.any(block.resistor_noise < 0.9) or np.any(block.resistor_noise > 1.1):
        raise BenchError(f"rppd noise is {block.resistor_noise} of 4kTR; the noise estimate would need "
                         "RISO's share added by hand")


def nominal_linearity(model, vrefn, vrefp):
    levels = linearity.levels_from_thresholds(model.thresholds)
    ideal_first = vrefn + (vrefp - vrefn) / 16
    return linearity.linearity(levels, ideal_first)


# DRAWS
def draw_linearity(model, offsets, vrefn, vrefp):
    levels = linearity.levels_from_thresholds(model.thresholds + offsets)
    return linearity.linearity(levels, vrefn + (vrefp - vrefn) / 16)


def draw_sndr(model, offsets, generator, vrefn, vrefp, cycles=spectrum.CYCLES):
    """SNDR of each draw on a full-scale coherent sine, with noise."""
    signal = converter.sine_signal((vrefp + vrefn) / 2, (vrefp - vrefn) / 2,
                                   spectrum.sine_frequency(1 / converter.PERIOD, spectrum.RECORD, cycles),
                                   phase=0.3)
    edges = np.arange(spectrum.RECORD) * converter.PERIOD
    codes = converter.codes(model, signal, edges, offsets, generator, noisy=True)
    return spectrum.sndr_db(codes, cycles)


def generator_for(seed, purpose):
    return np.random.default_rng([SEED_BASE, seed, purpose])


# MODEL BENCH
def with_mismatch():
    """Block data from the nominal header, then the mismatch run with the
    header as given and each tap's sigma taken from it."""
    folder = run_folder()
    corner = setting("SIGNOFF_CORNER")
    header = header_text()

    # The header carries this sample's mismatch sections. The block data
    # take the same corner's plain sections, and the run fails if there is
    # no mismatch section to swap.
    nominal = decks.nominal_header(header, required=True)
    netlist = setting("SIGNOFF_NETLIST")

    # One worker takes the block data and then the mismatch run's decks, each
    # in its own folder, so that the bench holds one core as signoff counts
    # it. Two workers starved the other benches of CI past their time-outs.
    ladder_data = characterise.ladder(folder / "blocks", nominal, netlist, ROOT, report)
    tap_voltages = tap_voltages_of(ladder_data[0])
    with ThreadPoolExecutor(max_workers=1) as pool:
        block_job = pool.submit(block_data, folder, nominal, corner, ladder_data)
        taps, trips = characterise.mismatch_run(folder / "mismatch", header, netlist, tap_voltages,
                                                ladder_data[2], pool)
        block = block_job.result()
    check_resistor_noise(block)
    model, systematic = converter.comparators(block)
    sigmas = mismatch.tap_sigmas(taps, trips)
    np.savetxt(folder / "mismatch_trips.csv", np.column_stack([taps, trips * 1e3]), delimiter=",",
               header="tap,trip_mv", comments="", fmt=["%d", "%.4f"])
    return folder, block, model, systematic, (taps, trips), sigmas


def show_mismatch(run, sigmas):
    """The mismatch run, each tap's sigma, and the model's sigma at the end
    taps against the sample sigma of their own thirty draws."""
    taps, trips = run
    show("mismatch_slices", int(taps.size))
    for tap in range(1, TAPS + 1):
        show(f"offset_sigma_tap{tap}_mv", float(sigmas[tap - 1]) * 1e3)
    for tap in mismatch.END_TAPS:
        direct = mismatch.sample_sigma(taps, trips, tap)
        show(f"draws_tap{tap}", int(np.sum(taps == tap)))
        show(f"direct_sigma_tap{tap}_mv", direct * 1e3)
        show("sigma_ratio", float(sigmas[tap - 1]) / direct)


def model_bench():
    seed = int(setting("SIGNOFF_SEED"))
    vrefn, vrefp = references()
    _, block, model, systematic, run, sigmas = with_mismatch()

    draws = mismatch.draw_offsets(sigmas, DRAWS, generator_for(seed, 1))
    result = draw_linearity(model, draws, vrefn, vrefp)
    sndr = draw_sndr(model, draws, generator_for(seed, 2), vrefn, vrefp)
    nominal = nominal_linearity(model, vrefn, vrefp)

    describe(block, model, systematic)
    show("nominal_dnl_lsb", float(nominal.worst_dnl))
    show("nominal_inl_lsb", float(nominal.worst_inl))
    show("offset_error_mv", float(nominal.offset) * 1e3)
    show_mismatch(run, sigmas)
    show("draws", DRAWS)
    show("dnl_worst_lsb", float(np.nanmax(np.abs(result.dnl))))
    show("inl_worst_lsb", float(np.nanmax(np.abs(result.inl))))
    show("sndr_median_db", float(np.median(sndr)))
    show("dnl_inl_yield", float(np.mean(result.passed)))
    show("sndr_db", converter.reached_by(sndr))
    return 0


# AGREEMENT BENCH
def converter_run(folder, header):
    """The whole transistor converter on the agreement ramp; its fifteen transition levels."""
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    defined = set(decks.subcircuits(netlist.read_text()))
    deck_path = ROOT / "benches" / "agreement.sp"
    text = decks.inline_deck(deck_path, ROOT, defined)
    title, body = text.split("\n", 1)
    ngspice.run(folder, "converter", decks.assemble(title, header, netlist, body), outputs=["agreement.dat"])

    waves = read_wrdata(folder / "agreement.dat")
    vdd = decks.supply_of(header)
    edges = crossings(waves.time, waves["v(clk_pin)"], vdd / 2, rising=True)
    if edges.size < RAMP_LEAD + RAMP_SAMPLES:
        raise BenchError(f"{edges.size} clock edges, {RAMP_LEAD + RAMP_SAMPLES} needed")
    instants = edges[RAMP_LEAD:RAMP_LEAD + RAMP_SAMPLES] + READ_AFTER
    bits = [logic(waves.at(f"v(b{bit})", instants), vdd) for bit in range(4)]
    codes = []
    for number, row in enumerate(zip(*bits)):
        if any(bit is None for bit in row):
            raise BenchError(f"counted sample {number}: B between the rails when read")
        codes.append(sum(bit << position for position, bit in enumerate(row)))
    return np.array(codes)


def ramp_inputs(vrefn):
    return vrefn + RAMP_STEP / 2 + RAMP_STEP * np.arange(RAMP_SAMPLES)


def model_ramp_codes(model, vrefn):
    first = decks.FIRST_EDGE + RAMP_LEAD * converter.PERIOD
    signal = converter.ramp_signal(vrefn + RAMP_STEP / 2, RAMP_STEP, first)
    edges = first + converter.PERIOD * np.arange(RAMP_SAMPLES)
    return converter.codes(model, signal, edges)[0]


def transition_errors(transistor_levels, model_levels):
    """Differences of the fifteen transition levels, model less transistors;
    a level missing on either side fails."""
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    model_levels = np.asarray(model_levels, dtype=float)
    for name, levels in (("transistor converter", transistor_levels), ("model", model_levels)):
        missing = [str(index + 1) for index in np.nonzero(~np.isfinite(levels))[0]]
        if missing:
            raise BenchError(f"the {name} never reaches code {', '.join(missing)} on the ramp")
    return model_levels - transistor_levels


def agreement_bench():
    folder = run_folder()
    corner = setting("SIGNOFF_CORNER")
    vrefn, vrefp = references()

    # Both sides are nominal: the model carries no mismatch, so neither does the converter.
    header = decks.nominal_header(header_text(), required=False)
    codes = converter_run(folder / "converter", header)
    transistor_levels = linearity.levels_from_ramp(ramp_inputs(vrefn), codes)

    # The model takes only its own block data, never the ramp above.
    block = block_data(folder, header, corner)
    model, systematic = converter.comparators(block)
    model_levels = linearity.levels_from_ramp(ramp_inputs(vrefn), model_ramp_codes(model, vrefn))
    errors = transition_errors(transistor_levels, model_levels)
    exact = linearity.levels_from_thresholds(model.thresholds) - transistor_levels

    describe(block, model, systematic)
    print("transistor_codes:", " ".join(str(value) for value in codes))
    for index in range(TAPS):
        show(f"transition{index + 1}_transistor_mv", float(transistor_levels[index] - block.taps[index + 1]) * 1e3)
        show(f"transition{index + 1}_model_mv", float(model_levels[index] - block.taps[index + 1]) * 1e3)
    worst = int(np.argmax(np.abs(errors)))
    show("worst_transition", worst + 1)
    show("exact_threshold_error_mv", float(np.max(np.abs(exact))) * 1e3)
    show("transition_error_mv", float(abs(errors[worst])) * 1e3)
    return 0


# OFFSETS OF MAKE MC
MC_COLUMNS = ["corner", "tap", "sample", "offset_mv", "hysteresis_mv", "decided"]


def read_mc_offsets(path, corner):
    """Offsets of make mc as (samples, 15) in V, each tap's mean removed.

    They come from a lone slice behind 1.5 kohm whose own kick sets the
    mean, so only the spread is the comparator's random part. A sample
    holds the same seed at every tap.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; make model runs make mc first when it is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or [name for name in MC_COLUMNS if name not in reader.fieldnames]:
            raise BenchError(f"{path}: columns {reader.fieldnames}, expected {MC_COLUMNS}")
        rows = [row for row in reader if row["corner"] == corner]
    if not rows:
        raise BenchError(f"{path}: no offsets at {corner}")
    table = {}
    for number, row in enumerate(rows, start=2):
        if row["decided"] != "yes":
            raise BenchError(f"{path}: tap {row['tap']} sample {row['sample']} never decided")
        try:
            key = (int(row["tap"]), int(row["sample"]))
            value = float(row["offset_mv"]) * 1e-3
        except (TypeError, ValueError):
            raise BenchError(f"{path}:{number}: garbled row") from None
        if not np.isfinite(value) or key in table:
            raise BenchError(f"{path}:{number}: an offset that is not a number or is repeated")
        table[key] = value
    samples = sorted({sample for _, sample in table})
    missing = [f"tap {tap} sample {sample}" for sample in samples for tap in range(1, TAPS + 1)
               if (tap, sample) not in table]
    if missing:
        raise BenchError(f"{path}: no offset for {', '.join(missing[:3])}")
    if len(samples) < 2:
        raise BenchError(f"{path}: one sample a tap, and a spread needs two")
    offsets = np.array([[table[(tap, sample)] for tap in range(1, TAPS + 1)] for sample in samples])
    return samples, offsets - offsets.mean(axis=0)


def offsets_bench():
    folder = run_folder()
    corner = setting("SIGNOFF_CORNER")
    vrefn, vrefp = references()
    samples, offsets = read_mc_offsets(ROOT / "build" / "mc" / f"offsets_{corner}.csv", corner)

    block = block_data(folder, decks.nominal_header(header_text(), required=False), corner)
    model, systematic = converter.comparators(block)
    result = draw_linearity(model, offsets, vrefn, vrefp)
    sndr = draw_sndr(model, offsets, generator_for(0, 3), vrefn, vrefp)
    nominal = nominal_linearity(model, vrefn, vrefp)

    describe(block, model, systematic)
    show("nominal_dnl_lsb", float(nominal.worst_dnl))
    show("nominal_inl_lsb", float(nominal.worst_inl))
    show("nominal_sndr_db", float(draw_sndr(model, np.zeros((1, TAPS)), generator_for(0, 4), vrefn, vrefp)[0]))
    for index, sample in enumerate(samples):
        show(f"sample{sample}_dnl_lsb", float(result.worst_dnl[index]))
        show(f"sample{sample}_inl_lsb", float(result.worst_inl[index]))
        show(f"sample{sample}_sndr_db", float(sndr[index]))
    show("samples", len(samples))
    show("dnl_worst_lsb", float(np.nanmax(np.abs(result.dnl))))
    show("inl_worst_lsb", float(np.nanmax(np.abs(result.inl))))
    show("sndr_min_db", float(np.min(sndr)))
    show("linearity_passed", int(np.sum(result.passed)))
    return 0


# LONG SWEEPS
def sweep_bench():
    seed = int(setting("SIGNOFF_SEED"))
    corner = setting("SIGNOFF_CORNER")
    vrefn, vrefp = references()
    folder, block, model, systematic, _, sigmas = with_mismatch()

    rows = []
    for scale in SIGMA_SCALES:
        draws = mismatch.draw_offsets(sigmas * scale, SWEEP_DRAWS, generator_for(seed, 10))
        result = draw_linearity(model, draws, vrefn, vrefp)
        rows.append(("yield_vs_sigma_scale", scale, float(np.mean(result.passed))))
    draws = mismatch.draw_offsets(sigmas, SWEEP_DRAWS, generator_for(seed, 11))
    for cycles in SWEEP_BINS:
        sndr = draw_sndr(model, draws, generator_for(seed, 12), vrefn, vrefp, cycles)
        frequency = spectrum.sine_frequency(1 / converter.PERIOD, spectrum.RECORD, cycles)
        rows.append(("sndr_db_vs_input_mhz", round(frequency / 1e6, 4), converter.reached_by(sndr)))
    rows.append(("offset_sigma_mv_vs_tap", 1, float(sigmas[0]) * 1e3))
    rows.append(("offset_sigma_mv_vs_tap", 15, float(sigmas[-1]) * 1e3))

    with (folder / "sweep.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "seed", "sweep", "x", "value"])
        for sweep, x, value in rows:
            writer.writerow([corner, seed, sweep, x, f"{value:.4f}"])
    describe(block, model, systematic)
    show("sweep_rows", len(rows))
    show("yield_2000", next(value for sweep, x, value in rows if sweep == "yield_vs_sigma_scale" and x == 1.0))
    return 0


def show_cpu():
    """CPU time of the command and its ngspice runs."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    show("cpu_minutes", used / 60, 2)


BENCHES = {"model": model_bench, "agreement": agreement_bench, "offsets": offsets_bench, "sweep": sweep_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        status = BENCHES[args.bench]()
        show_cpu()
        return status
    except FAILURES as error:
        print(f"model {args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
