"""Draws the datasheet plots from the tables of a sign-off run.

Usage: python3 doc/plots/make_plots.py RUN_FOLDER
RUN_FOLDER is a signoff output folder such as build/signoff/dash_thermo.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dash_thermo.model import bench, converter, mismatch, spectrum  # noqa: E402
from dash_thermo.model.blocks import BlockData  # noqa: E402
from dash_thermo.model.encoder import TAPS  # noqa: E402
from dash_thermo.model.linearity import LIMIT_LSB  # noqa: E402
from dash_thermo.ramp import codes_at, first_edges  # noqa: E402
from dash_thermo.waves import crossings, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 1.2
LEAD = 4
COUNTED = 64
VREFN, VREFP = 0.65, 1.05
MODEL_RUN = "spec/model/ss_1v08_m40_sample_1"
MODEL_SEED = 1
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def printed(log):
    """Figures that a command bench printed, by name."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


# TRANSISTOR RAMP
def ramp_plot(table, out):
    waves = read_wrdata(table)
    edges = crossings(waves.time, waves["v(clk_pin)"], VDD / 2, rising=True)
    edges = first_edges(edges, LEAD + COUNTED)
    codes = codes_at(waves, [f"v(b{bit})" for bit in range(4)], edges + 4.5e-9, VDD)
    index = np.arange(COUNTED)
    vin = VREFN + (index + 0.5) * 0.025 / 4
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.step(vin * 1e3, codes[LEAD:], where="mid", label="B at 4.5 ns")
    axis.step(vin * 1e3, index // 4, "k:", where="mid", label="ideal")
    axis.set_xlabel("VIN at the sampling edge (mV)")
    axis.set_ylabel("code")
    axis.set_yticks(range(0, 16, 3))
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    save(fig, out)


# MODEL AGAINST TRANSISTORS
def transitions_plot(log, out):
    values = printed(log)
    taps = np.arange(1, TAPS + 1)
    transistor = [values[f"transition{tap}_transistor_mv"] for tap in taps]
    model = [values[f"transition{tap}_model_mv"] for tap in taps]
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(taps, transistor, "o-", label="transistors")
    axis.plot(taps, model, "s--", label="model")
    axis.set_xlabel("transition level")
    axis.set_ylabel("distance from ideal (mV)")
    axis.set_xticks(taps)
    axis.grid(alpha=0.3)
    axis.legend()
    save(fig, out)


# MODEL AT THE SLOW CORNER
def model_draws(folder):
    """The bench's own 200 draws of its first sample, rebuilt from its files."""
    block = BlockData.load(folder / "blocks.npz")
    model, _ = converter.comparators(block)
    table = np.loadtxt(folder / "mismatch_trips.csv", delimiter=",", skiprows=1)
    taps, trips = table[:, 0].astype(int), table[:, 1] * 1e-3
    sigmas = mismatch.tap_sigmas(taps, trips)
    draws = mismatch.draw_offsets(sigmas, bench.DRAWS, bench.generator_for(MODEL_SEED, 1))
    return block, model, (taps, trips, sigmas), draws


def linearity_plot(model, draws, out):
    nominal = bench.nominal_linearity(model, VREFN, VREFP)
    result = bench.draw_linearity(model, draws, VREFN, VREFP)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    codes = np.arange(1, TAPS)
    levels = np.arange(1, TAPS + 1)
    top.fill_between(codes, np.nanmin(result.dnl, axis=0), np.nanmax(result.dnl, axis=0),
                     alpha=0.25, label="range of 200 draws")
    top.plot(codes, nominal.dnl, "o-", label="no mismatch")
    top.set_ylabel("DNL (LSB)")
    bottom.fill_between(levels, np.nanmin(result.inl, axis=0), np.nanmax(result.inl, axis=0), alpha=0.25)
    bottom.plot(levels, nominal.inl, "o-")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code (DNL) or transition (INL)")
    for axis in (top, bottom):
        axis.axhline(LIMIT_LSB, color="r", lw=0.8)
        axis.axhline(-LIMIT_LSB, color="r", lw=0.8)
        axis.grid(alpha=0.3)
    top.legend(loc="upper right", fontsize=8)
    save(fig, out)


def histogram_plot(run, model, draws, out):
    taps, trips, sigmas = run
    result = bench.draw_linearity(model, draws, VREFN, VREFP)
    worst = np.maximum(np.nanmax(np.abs(result.dnl), axis=-1), np.nanmax(np.abs(result.inl), axis=-1))
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    means = {tap: trips[taps == tap].mean() for tap in np.unique(taps)}
    offsets = trips - np.array([means[tap] for tap in taps])
    left.plot(taps, offsets * 1e3, ".", ms=3, alpha=0.5)
    every = np.arange(1, TAPS + 1)
    left.plot(every, sigmas * 1e3, "r-", lw=0.8)
    left.plot(every, -sigmas * 1e3, "r-", lw=0.8)
    left.set_xlabel("tap")
    left.set_ylabel("trip less tap mean (mV)")
    right.hist(worst, bins=20)
    right.axvline(LIMIT_LSB, color="r", lw=0.8)
    right.set_xlabel("worst DNL or INL of a draw (LSB)")
    right.set_ylabel("draws")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(fig, out)


def spectrum_plot(model, out):
    signal = converter.sine_signal((VREFP + VREFN) / 2, (VREFP - VREFN) / 2,
                                   spectrum.sine_frequency(1 / converter.PERIOD), phase=0.3)
    edges = np.arange(spectrum.RECORD) * converter.PERIOD
    codes = converter.codes(model, signal, edges, generator=np.random.default_rng(MODEL_SEED), noisy=True)
    codes = np.asarray(codes, dtype=float).ravel()
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / spectrum.RECORD * 100
    sndr = float(spectrum.sndr_db(codes))
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[1:], power_db[1:], lw=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the sine")
    axis.set_ylim(-90, 5)
    axis.set_title(f"{spectrum.sine_frequency(100, spectrum.RECORD):.2f} MHz sine, no mismatch, "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(fig, out)


def delay_plot(block, out):
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for tap in (1, 8, 15):
        delays = block.delays[tap - 1]
        axis.semilogx(block.overdrives * 1e3, np.nanmax(delays, axis=-1) * 1e9, "o-", label=f"tap {tap}")
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("clk to T, later sign (ns)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    save(fig, out)


def main():
    run = Path(sys.argv[1])
    ramp_plot(run / "spec/adc_ramp/tt_1v20_27/adc_ramp.dat", HERE / "ramp_tt.png")
    transitions_plot(run / "spec/agreement/tt_1v20_27/command.log", HERE / "transitions_tt.png")
    block, model, mismatch_run, draws = model_draws(run / MODEL_RUN)
    linearity_plot(model, draws, HERE / "linearity_ss.png")
    histogram_plot(mismatch_run, model, draws, HERE / "histograms_ss.png")
    spectrum_plot(model, HERE / "spectrum_ss.png")
    delay_plot(block, HERE / "decision_ss.png")


if __name__ == "__main__":
    main()
