import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

VDD = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
STEP = 0.1e-9


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, moment in enumerate(time):
        values = [moment] + [columns[name][index] for name in columns]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


def clock_wave(time):
    """Rising edges at FIRST_EDGE + n PERIOD, 50% duty, 100 ps edges."""
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    rise = np.clip(phase / 0.1e-9, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 0.1e-9, 0, 1)
    return VDD * np.where(time < FIRST_EDGE, 0.0, rise - fall)


def step_wave(time, changes, initial=0):
    """Logic wave from (moment, level) pairs with 50 ps edges."""
    wave = np.full(time.shape, float(initial))
    for moment, level in changes:
        ramp = np.clip((time - moment) / 50e-12, 0, 1)
        wave = np.where(time >= moment, wave + (level - wave) * ramp, wave)
    return VDD * wave


def sampled_wave(time, levels, delay):
    """Wave that takes levels[n] at edge n plus delay."""
    changes = [(FIRST_EDGE + n * PERIOD + delay, level) for n, level in enumerate(levels)]
    return step_wave(time, changes, initial=levels[0])


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return VDD
