import numpy as np
import pytest

from conftest import write_table
from dash_thermo.waves import WaveformError, crossings, logic, read_wrdata, supply


def test_reads_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_table(tmp_path / "a.dat", time, {"v(a)": time * 2, "i(vdd)": -time})
    waves = read_wrdata(tmp_path / "a.dat")
    assert waves["V(A)"][-1] == pytest.approx(2e-9)
    assert waves.at("v(a)", 0.5e-9)[0] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 0\n",
    "v(a) time\n0 0\n1 1\n",
    "time v(a)\n0 0\n1e-9 zero\n",
    "time v(a)\n0 0\n1e-9\n",
    "time v(a)\n1e-9 0\n0 1\n",
    "time v(a)\n0 nan\n1e-9 1\n",
])
def test_refuses_garbled_tables(tmp_path, text):
    (tmp_path / "bad.dat").write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "bad.dat")


def test_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.dat")
    time = np.linspace(0, 1e-9, 3)
    write_table(tmp_path / "a.dat", time, {"v(a)": time})
    waves = read_wrdata(tmp_path / "a.dat")
    with pytest.raises(WaveformError):
        waves["v(b)"]
    with pytest.raises(WaveformError):
        waves.at("v(a)", 2e-9)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_logic_levels_and_undecided():
    assert logic([0.2, 1.0, 0.6], 1.2) == [0, 1, None]


def test_supply_needs_a_value(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(WaveformError):
        supply()
    assert supply(1.08) == 1.08
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert supply() == 1.32
