import csv

import pytest

from dash_thermo import mc

CORNER = "ss_1v08_m40"


def write_run(folder, tap, sample, text, corner=CORNER):
    run = folder / f"{corner}_tap_{tap}.0_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run / "run.log"


def run_log(offset, hysteresis=None):
    lines = ["No. of Data Rows : 814", "level_t             =  2.788360e-01", f"offset_mv = {offset}"]
    if hysteresis is not None:
        lines.append(f"hysteresis_mv = {hysteresis}")
    lines.append("bracket_mv = 50")
    return "\n".join(lines) + "\n"


def write_runs(folder, offsets, hysteresis=None):
    for tap, values in offsets.items():
        for sample, value in enumerate(values, start=1):
            extra = None if hysteresis is None else hysteresis[tap][sample - 1]
            write_run(folder, tap, sample, run_log(value, extra))


# KNOWN VALUES
def test_statistics_of_known_offsets(tmp_path):
    write_runs(tmp_path, {1: [-2.0, 0.0, 2.0], 15: [10.0, 14.0, 12.0]})
    table = mc.summarise(mc.collect(tmp_path, CORNER, [1, 15], 3))
    first, last = table
    assert (first["tap"], first["count"]) == (1, 3)
    assert first["mean"] == pytest.approx(0.0)
    assert first["sigma"] == pytest.approx(2.0)            # sample sigma, not 1.63
    assert last["mean"] == pytest.approx(12.0)
    assert last["sigma"] == pytest.approx(2.0)
    assert (last["min"], last["max"]) == (10.0, 14.0)


def test_csv_holds_every_run(tmp_path):
    write_runs(tmp_path / "runs", {1: [1.5, -0.5], 15: [3.25, 4.0]},
               hysteresis={1: [0.2, 0.4], 15: [-1.0, 0.5]})
    rows = mc.collect(tmp_path / "runs", CORNER, [1, 15], 2)
    mc.write_csv(tmp_path / "mc" / "offsets.csv", rows)
    with (tmp_path / "mc" / "offsets.csv").open() as handle:
        table = list(csv.DictReader(handle))
    assert list(table[0]) == ["corner", "tap", "sample", "offset_mv", "hysteresis_mv", "decided"]
    assert [(row["tap"], row["sample"], float(row["offset_mv"])) for row in table] == [
        ("1", "1", 1.5), ("1", "2", -0.5), ("15", "1", 3.25), ("15", "2", 4.0)]
    assert mc.summarise(rows)[1]["hysteresis_max"] == pytest.approx(1.0)


def test_runs_of_other_corners_are_left_out(tmp_path):
    write_runs(tmp_path, {1: [1.0, 3.0]})
    write_run(tmp_path, 1, 3, run_log(100.0), corner="tt_1v20_27")
    table = mc.summarise(mc.collect(tmp_path, CORNER, [1], 2))
    assert table[0]["max"] == 3.0


# WORST VALUES IN BOTH ORDERS
@pytest.mark.parametrize("values", [[-7.0, 1.0, 9.0], [9.0, 1.0, -7.0], [1.0, 9.0, -7.0]])
def test_least_and_greatest_in_any_order(tmp_path, values):
    write_runs(tmp_path, {8: values})
    entry = mc.summarise(mc.collect(tmp_path, CORNER, [8], 3))[0]
    assert (entry["min"], entry["max"]) == (-7.0, 9.0)


@pytest.mark.parametrize("wide_tap", [1, 15])
def test_widest_tap_in_either_order(tmp_path, wide_tap):
    narrow_tap = 16 - wide_tap
    write_runs(tmp_path, {wide_tap: [-10.0, 10.0], narrow_tap: [-1.0, 1.0]})
    table = mc.summarise(mc.collect(tmp_path, CORNER, [1, 15], 2))
    assert mc.widest(table)["tap"] == wide_tap


def test_largest_hysteresis_by_magnitude(tmp_path):
    write_runs(tmp_path, {1: [0.0, 0.0, 0.0]}, hysteresis={1: [0.5, -3.0, 2.0]})
    entry = mc.summarise(mc.collect(tmp_path, CORNER, [1], 3))[0]
    assert entry["hysteresis_max"] == pytest.approx(3.0)


# RUNS THAT MUST FAIL
def test_missing_log_fails(tmp_path):
    with pytest.raises(mc.RunError, match="no such file"):
        mc.read_run(tmp_path / "run.log")


def test_missing_run_folder_fails(tmp_path):
    write_runs(tmp_path, {1: [1.0, 2.0], 15: [1.0]})
    with pytest.raises(mc.RunError, match="tap 15 sample 2"):
        mc.collect(tmp_path, CORNER, [1, 15], 2)


def test_run_without_figure_fails(tmp_path):
    log = write_run(tmp_path, 1, 1, "No. of Data Rows : 814\nbracket_mv = 50\n")
    with pytest.raises(mc.RunError, match="no offset_mv"):
        mc.read_run(log)


def test_undecided_slice_is_kept_as_such(tmp_path):
    text = "offset: the slice decides alike at -0.4 and +0.4 V after three widenings, no figure\n"
    assert mc.read_run(write_run(tmp_path, 1, 1, text)) == {"undecided": True}


def test_undecided_line_beside_a_figure_fails(tmp_path):
    text = "offset_mv = 1.0\noffset: the slice decides alike at -0.4 and +0.4 V after three widenings, no figure\n"
    with pytest.raises(mc.RunError, match="no offset_mv"):
        mc.read_run(write_run(tmp_path, 1, 1, text))


def test_main_prints_the_table_and_fails_on_undecided_draws(tmp_path, capsys):
    write_runs(tmp_path / "runs", {1: [1.0, 3.0], 15: [-4.0, 4.0, 0.0]})
    write_run(tmp_path / "runs", 1, 3, "offset: the slice decides alike at -0.4 and +0.4 V after three widenings, no figure\n")
    assert mc.main([str(tmp_path / "runs"), "--corner", CORNER, "--taps", "1,15",
                    "--samples", "3", "--csv", str(tmp_path / "o.csv")]) == 1
    captured = capsys.readouterr()
    assert "tap 1 sample 3" in captured.err
    lines = captured.out.splitlines()
    assert lines[2].split()[-1] == "1" and lines[3].split()[-1] == "0"   # undecided per tap
    rows = list(csv.DictReader((tmp_path / "o.csv").open()))
    assert [row["decided"] for row in rows].count("no") == 1


@pytest.mark.parametrize("text", ["offset_mv = 1.2.3\n", "offset_mv = nan\n", "offset_mv = \n",
                                  "offset_mv = 1.0\noffset_mv = 2.0\n"])
def test_garbled_figure_fails(tmp_path, text):
    log = write_run(tmp_path, 1, 1, text)
    with pytest.raises(mc.RunError):
        mc.read_run(log)


def test_ngspice_error_voids_a_printed_figure(tmp_path):
    log = write_run(tmp_path, 3, 1, 'Error: RHS "v(tap)" invalid\noffset_mv = 49.9756\n')
    with pytest.raises(mc.RunError, match="Error"):
        mc.read_run(log)


def test_hysteresis_from_some_runs_only_fails(tmp_path):
    write_run(tmp_path, 1, 1, run_log(1.0, 0.5))
    write_run(tmp_path, 1, 2, run_log(2.0))
    with pytest.raises(mc.RunError, match="hysteresis_mv printed by 1 of 2"):
        mc.collect(tmp_path, CORNER, [1], 2)


def test_main_fails_without_runs(tmp_path, capsys):
    assert mc.main([str(tmp_path / "none"), "--corner", CORNER, "--taps", "1",
                    "--samples", "2", "--csv", str(tmp_path / "o.csv")]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not (tmp_path / "o.csv").exists()


def test_main_prints_the_table(tmp_path, capsys):
    write_runs(tmp_path / "runs", {1: [1.0, 3.0], 15: [-4.0, 4.0]})
    assert mc.main([str(tmp_path / "runs"), "--corner", CORNER, "--taps", "1,15",
                    "--samples", "2", "--csv", str(tmp_path / "o.csv")]) == 0
    out = capsys.readouterr().out
    assert "largest sigma: 5.66 mV at tap 15" in out
    assert (tmp_path / "o.csv").read_text().count("\n") == 5
