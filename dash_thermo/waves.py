"""Reading ngspice wrdata tables and turning analog waves into logic."""

import argparse
import os
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that can't be measured: missing, garbled or too short."""


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"no column {name} in the table") from None

    def at(self, name, instants):
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        if instants.min() < self.time[0] or instants.max() > self.time[-1]:
            raise WaveformError(f"{name} asked for outside the simulated time")
        return np.interp(instants, self.time, self[name])


def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first column is not time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {name: table[:, index] for index, name in enumerate(names) if index}
    return Waves(time, columns)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic(values, vdd, low=0.3, high=0.7):
    """1 above high*vdd, 0 below low*vdd, None in between."""
    values = np.atleast_1d(values)
    levels = []
    for value in values:
        if value >= high * vdd:
            levels.append(1)
        elif value <= low * vdd:
            levels.append(0)
        else:
            levels.append(None)
    return levels


def supply(value=None):
    """Supply voltage from the argument or from the sign-off corner."""
    if value is None:
        value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("no supply voltage given and SIGNOFF_VDD unset")
    vdd = float(value)
    if not 0.5 < vdd < 2.0:
        raise WaveformError(f"supply of {vdd} V is not plausible")
    return vdd


def run_file(name):
    """A file the deck wrote, found in the sign-off run folder when there is one."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path
    return path


def bench_arguments(description):
    """Command line shared by the post scripts: the table, the clock column and VDD."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("table")
    parser.add_argument("--clock", default="v(clk_pin)")
    parser.add_argument("--vdd", type=float)
    return parser


def load_run(args, table=None):
    """Supply, table and rising clock edges of one bench run, args.table
    unless another table is named."""
    vdd = supply(args.vdd)
    waves = read_wrdata(run_file(table or args.table))
    edges = crossings(waves.time, waves[args.clock], vdd / 2, rising=True)
    return vdd, waves, edges
