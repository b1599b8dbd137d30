import numpy as np
import pytest

from conftest import FIRST_EDGE, PERIOD, STEP, VDD, clock_wave, sampled_wave, step_wave, write_table
from dash_thermo import ramp
from dash_thermo.waves import WaveformError

IDEAL = [0] * 4 + [index // 4 for index in range(64)]


def test_ideal_ramp_has_no_fault():
    score = ramp.score_ramp(IDEAL, lead=4)
    assert (score.ramp_faults, score.worst_code_error) == (0, 0)


def test_one_code_off_is_allowed():
    codes = list(IDEAL)
    codes[4 + 7] = 2                       # ideal 1, read early
    codes[4 + 8] = 1                       # ideal 2, read late
    score = ramp.score_ramp(codes, lead=4)
    assert score.worst_code_error == 1
    assert score.off_by_more == 0
    assert score.falls == 1                # 2 then 1 is still a fall
    assert score.ramp_faults == 1


def test_two_codes_off_counts():
    codes = list(IDEAL)
    codes[4 + 20] = 7                      # ideal 5
    score = ramp.score_ramp(codes, lead=4)
    assert score.off_by_more == 1
    assert score.worst_code_error == 2


def test_missing_code_without_falls():
    codes = list(IDEAL)
    codes[4 + 28:4 + 30] = [6, 6]
    codes[4 + 30:4 + 32] = [8, 8]          # code 7 never appears
    score = ramp.score_ramp(codes, lead=4)
    assert (score.missing_codes, score.falls, score.off_by_more) == (1, 0, 0)
    assert score.ramp_faults == 1


def test_lead_in_is_not_counted():
    codes = [9, 3, 15, 0] + IDEAL[4:]
    assert ramp.score_ramp(codes, lead=4).ramp_faults == 0


def test_undecided_sample_is_a_fault():
    codes = list(IDEAL)
    codes[4 + 40] = None
    score = ramp.score_ramp(codes, lead=4)
    assert score.off_by_more == 1
    assert score.worst_code_error == 16


def test_wrong_sample_count_fails():
    with pytest.raises(WaveformError):
        ramp.score_ramp(IDEAL[:-1], lead=4)


def test_bit_order_is_lsb_first():
    assert ramp.codes_from_bits([(1, 0, 0, 0), (0, 0, 0, 1), (1, None, 0, 0)]) == [1, 8, None]


def test_change_window_both_orders():
    time = np.arange(0, 40e-9, STEP)
    edges = np.array([5e-9, 15e-9, 25e-9])
    early_first = np.where((time > 6e-9) & (time < 18e-9), VDD, 0.0)
    earliest, latest = ramp.change_window(time, early_first, edges, VDD)
    assert earliest * 1e9 == pytest.approx(1.0, abs=0.06)
    assert latest * 1e9 == pytest.approx(3.0, abs=0.06)
    late_first = np.where((time > 8e-9) & (time < 16e-9), VDD, 0.0)
    earliest, latest = ramp.change_window(time, late_first, edges, VDD)
    assert earliest * 1e9 == pytest.approx(1.0, abs=0.06)
    assert latest * 1e9 == pytest.approx(3.0, abs=0.06)


def converter_table(path, codes, delay=2e-9):
    time = np.arange(0, FIRST_EDGE + len(codes) * PERIOD + 2e-9, STEP)
    columns = {"v(clk_pin)": clock_wave(time)}
    for bit in range(4):
        columns[f"v(b{bit})"] = sampled_wave(time, [(code >> bit) & 1 for code in codes], delay)
    write_table(path, time, columns)


def test_main_on_ideal_converter(tmp_path, vdd, capsys):
    converter_table(tmp_path / "ramp.dat", IDEAL)
    assert ramp.main([str(tmp_path / "ramp.dat")]) == 0
    out = capsys.readouterr().out
    assert "ramp_faults = 0" in out
    assert "b_settle_max_ns = 2.0" in out


def test_main_sees_swapped_bits(tmp_path, vdd, capsys):
    converter_table(tmp_path / "ramp.dat", IDEAL)
    assert ramp.main([str(tmp_path / "ramp.dat"), "--bits", "v(b1),v(b0),v(b2),v(b3)"]) == 0
    assert "ramp_faults = 0" not in capsys.readouterr().out


def test_main_reads_at_the_valid_time(tmp_path, vdd, capsys):
    codes = [15] * 4 + IDEAL[4:]
    converter_table(tmp_path / "ramp.dat", codes, delay=4.0e-9)
    assert ramp.main([str(tmp_path / "ramp.dat")]) == 0
    assert "ramp_faults = 0" in capsys.readouterr().out
    converter_table(tmp_path / "ramp.dat", codes, delay=5.0e-9)  # B too late for 4.5 ns
    assert ramp.main([str(tmp_path / "ramp.dat")]) == 0
    assert "ramp_faults = 0" not in capsys.readouterr().out


def test_main_fails_on_short_run(tmp_path, vdd):
    converter_table(tmp_path / "ramp.dat", IDEAL[:40])
    assert ramp.main([str(tmp_path / "ramp.dat")]) == 1


def test_ideal_ramp_transitions_on_their_samples():
    assert ramp.transition_error(IDEAL, lead=4) == 0


@pytest.mark.parametrize("early,late", [(1, 3), (3, 1)])
def test_transition_error_takes_the_farther(early, late):
    codes = list(IDEAL)
    for index in range(4 + 20 - early, 4 + 20):   # transition 5 early
        codes[index] = 5
    for index in range(4 + 40, 4 + 40 + late):    # transition 10 late
        codes[index] = 9
    assert ramp.transition_error(codes, lead=4) == max(early, late)


def test_transition_never_reached_counts_the_whole_ramp():
    codes = [min(code, 14) for code in IDEAL]
    assert ramp.transition_error(codes, lead=4) == 64


def test_undecided_sample_does_not_make_a_transition():
    codes = list(IDEAL)
    codes[4 + 8] = None                           # first sample of code 2
    assert ramp.transition_error(codes, lead=4) == 1


@pytest.mark.parametrize("delays", [(1.5e-9, 3.0e-9), (3.0e-9, 1.5e-9)])
def test_main_takes_earliest_and_latest_over_the_thermometer(tmp_path, vdd, capsys, delays):
    codes = IDEAL
    time = np.arange(0, FIRST_EDGE + len(codes) * PERIOD + 2e-9, STEP)
    columns = {"v(clk_pin)": clock_wave(time)}
    for bit in range(4):
        columns[f"v(b{bit})"] = sampled_wave(time, [(code >> bit) & 1 for code in codes], 2e-9)
    toggling = [index % 2 for index in range(len(codes))]
    columns["v(t1)"] = sampled_wave(time, toggling, delays[0])
    columns["v(t2)"] = sampled_wave(time, toggling, delays[1])
    write_table(tmp_path / "ramp.dat", time, columns)
    assert ramp.main([str(tmp_path / "ramp.dat"), "--thermometer", "v(t1),v(t2)"]) == 0
    out = capsys.readouterr().out
    assert "t_change_min_ns = 1.5" in out
    assert "t_settle_max_ns = 3.0" in out


def test_main_times_only_the_counted_edges(tmp_path, vdd, capsys):
    codes = IDEAL
    time = np.arange(0, FIRST_EDGE + len(codes) * PERIOD + 2e-9, STEP)
    columns = {"v(clk_pin)": clock_wave(time)}
    for bit in range(4):
        columns[f"v(b{bit})"] = sampled_wave(time, [(code >> bit) & 1 for code in codes], 2e-9)
    # T1 leaves its power-up level 0.2 ns after the first lead-in edge, then
    # toggles 2.4 ns after every counted edge
    changes = [(FIRST_EDGE + 0.2e-9, 1)]
    changes += [(FIRST_EDGE + n * PERIOD + 2.4e-9, n % 2) for n in range(4, len(codes))]
    columns["v(t1)"] = step_wave(time, changes)
    write_table(tmp_path / "ramp.dat", time, columns)
    assert ramp.main([str(tmp_path / "ramp.dat"), "--thermometer", "v(t1)"]) == 0
    out = capsys.readouterr().out
    assert "t_change_min_ns = 2.4" in out
    assert "t_settle_max_ns = 2.4" in out
