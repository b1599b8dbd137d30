"""Draws the datasheet plots from the tables of a sign-off run.

Usage: python3 doc/plots/make_plots.py RUN_FOLDER
RUN_FOLDER is a signoff output folder such as build/signoff/dash_thermo.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dash_thermo.ramp import codes_at, first_edges  # noqa: E402
from dash_thermo.waves import crossings, read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
VDD = 1.2
LEAD = 4
COUNTED = 64


def ramp_plot(table, out):
    waves = read_wrdata(table)
    edges = crossings(waves.time, waves["v(clk_pin)"], VDD / 2, rising=True)
    edges = first_edges(edges, LEAD + COUNTED)
    codes = codes_at(waves, [f"v(b{bit})" for bit in range(4)], edges + 4.5e-9, VDD)
    index = np.arange(COUNTED)
    vin = 0.65 + (index + 0.5) * 0.025 / 4
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.step(vin * 1e3, codes[LEAD:], where="mid", label="B at 4.5 ns")
    axis.step(vin * 1e3, index // 4, "k:", where="mid", label="ideal")
    axis.set_xlabel("VIN at the sampling edge (mV)")
    axis.set_ylabel("code")
    axis.set_yticks(range(0, 16, 3))
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    run = Path(sys.argv[1])
    ramp_plot(run / "spec/adc_ramp/tt_1v20_27/adc_ramp.dat", HERE / "ramp_tt.png")


if __name__ == "__main__":
    main()
