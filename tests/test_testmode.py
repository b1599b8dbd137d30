import numpy as np
import pytest

from conftest import FIRST_EDGE, PERIOD, STEP, clock_wave, sampled_wave, step_wave, write_table
from dash_thermo import testmode
from dash_thermo.waves import WaveformError


def word(code):
    return (1 << code) - 1


def edge(index, offset=0.0):
    return FIRST_EDGE + index * PERIOD + offset


def test_reference_passes_a_clean_ramp():
    codes = [0, 0] + [index // 2 for index in range(32)] + [15, 15]
    result = testmode.reference_check(codes, [word(code) for code in codes])
    assert result.passed and result.word == word(15)


def test_reference_captures_the_first_failure():
    codes = [0, 1, 2, 3, 1, 0, 5]
    result = testmode.reference_check(codes, [word(code) for code in codes])
    assert not result.passed and result.word == word(1)


def test_reference_catches_a_skip_and_a_missing_code():
    codes = [0, 1, 3, 4]
    assert testmode.reference_check(codes, [word(c) for c in codes]).word == word(3)
    codes = list(range(15))
    result = testmode.reference_check(codes, [word(c) for c in codes])
    assert not result.passed and result.word == word(14)


def test_first_sample_only_loads():
    codes = [9] + list(range(16))
    result = testmode.reference_check(codes, [word(c) for c in codes])
    assert not result.passed and result.word == word(0)
    codes = list(range(16))
    assert testmode.reference_check(codes, [word(c) for c in codes]).passed


def test_shifted_word_is_t15_first():
    assert testmode.word_from_bits([1] + [0] * 14) == 1 << 14
    assert testmode.word_from_bits([0] * 14 + [1]) == 1
    with pytest.raises(WaveformError):
        testmode.word_from_bits([1] * 14)
    with pytest.raises(WaveformError):
        testmode.word_from_bits([1] * 14 + [None])


def session(sout_words=(word(15), word(3)), verdicts=((1, 0), (0, 1)), valid_cycles=15,
            replaced=()):
    """Two windows as the bench drives them, with the logic's answers given."""
    codes = [0] * 11 + [index // 4 for index in range(64)] + [15] * 30
    codes += [0] * 8 + [index // 4 for index in range(24)] + [3] * 4 + [15] * 30
    for index, code in replaced:
        codes[index] = code
    last = len(codes)
    time = np.arange(0, edge(last), STEP)
    columns = {"v(clk_pin)": clock_wave(time)}
    columns["v(test)"] = step_wave(time, [(edge(2, 3e-9), 1), (edge(82, 3e-9), 0),
                                          (edge(105, 3e-9), 1), (edge(149, 3e-9), 0)])
    for bit in range(4):
        columns[f"v(b{bit})"] = sampled_wave(time, [(c >> bit) & 1 for c in codes], 2.5e-9)
    for tap in range(1, 16):
        columns[f"v(t{tap})"] = sampled_wave(time, [int(c >= tap) for c in codes], 1.5e-9)

    sout, valid, passed, missed = [], [], [], []
    for start, shifted, (pass_level, miss_level) in zip((86, 153), sout_words, verdicts):
        for index in range(valid_cycles):
            bit = (shifted >> (14 - index)) & 1
            sout.append((edge(start + index, 0.5e-9), bit))
            valid.append((edge(start + index, 0.5e-9), 1))
        valid.append((edge(start + valid_cycles, 0.5e-9), 0))
        passed.append((edge(start - 1, 0.5e-9), pass_level))
        missed.append((edge(start - 1, 0.5e-9), miss_level))
    passed.insert(1, (edge(108, 0.5e-9), 0))
    missed.insert(1, (edge(108, 0.5e-9), 0))
    columns["v(sout)"] = step_wave(time, sout)
    columns["v(sout_valid)"] = step_wave(time, valid)
    columns["v(pass)"] = step_wave(time, passed)
    columns["v(miss)"] = step_wave(time, missed)
    return time, columns


def run(tmp_path, capsys, **changes):
    write_table(tmp_path / "t.dat", *session(**changes))
    status = testmode.main([str(tmp_path / "t.dat")])
    return status, capsys.readouterr().out


def test_good_session_gives_verdict_one(tmp_path, vdd, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert "window2_expected_word = 7" in out
    assert "verdict = 1" in out


@pytest.mark.parametrize("changes", [
    {"sout_words": (word(15) ^ 1, word(3))},
    {"sout_words": (word(15), word(3) << 12)},
    {"verdicts": ((0, 1), (0, 1))},
    {"verdicts": ((1, 0), (1, 0))},
])
def test_wrong_answers_give_verdict_zero(tmp_path, vdd, capsys, changes):
    status, out = run(tmp_path, capsys, **changes)
    assert status == 0
    assert "verdict = 0" in out


def test_short_shift_out_fails(tmp_path, vdd, capsys):
    status, _ = run(tmp_path, capsys, valid_cycles=14)
    assert status == 1


def test_missing_column_fails(tmp_path, vdd, capsys):
    time, columns = session()
    del columns["v(sout)"]
    write_table(tmp_path / "t.dat", time, columns)
    assert testmode.main([str(tmp_path / "t.dat")]) == 1


# COMPARISON OF TWO RUNS
def compare(tmp_path, capsys, other, *extra):
    write_table(tmp_path / "a.dat", *session())
    write_table(tmp_path / "b.dat", *session(**other))
    status = testmode.main([str(tmp_path / "a.dat"), "--compare", str(tmp_path / "b.dat"), *extra])
    return status, capsys.readouterr().out


def test_same_runs_compare_equal(tmp_path, vdd, capsys):
    status, out = compare(tmp_path, capsys, {})
    assert status == 0
    assert "window1_samples = 72" in out
    assert "window2_samples = 36" in out
    assert "differences = 0" in out


def test_one_differing_sample_is_reported(tmp_path, vdd, capsys):
    status, out = compare(tmp_path, capsys, {"replaced": [(40, 6)]})
    assert status == 1
    assert "window 1 sample 33 at 409.55 ns: B 7 against 6, T 127 against 63" in out
    assert "differences = 1" in out


def test_differing_shifted_word_is_reported(tmp_path, vdd, capsys):
    status, out = compare(tmp_path, capsys, {"sout_words": (word(15), word(2))})
    assert status == 1
    assert "window 2: word 7 against 3" in out
    assert "differences = 1" in out


def test_missing_or_garbled_other_run_fails(tmp_path, vdd, capsys):
    write_table(tmp_path / "a.dat", *session())
    (tmp_path / "garbled.dat").write_text("time v(clk_pin)\n0 0\n1e-9 oops\n")
    for other in ("absent.dat", "garbled.dat"):
        assert testmode.main([str(tmp_path / "a.dat"), "--compare", str(tmp_path / other)]) == 1
        assert "testmode:" in capsys.readouterr().err
