import os
import re
import sys

import numpy as np
import pytest

from dash_thermo.model import bench, blocks, decks, ngspice, report
from dash_thermo.waves import Waves

HEADER = """* ss_1v08_m40 sample 1
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp -40
.param vdd=1.08
"""


# SIMULATION LOGS
@pytest.mark.parametrize("line", ["Error: no such vector v(t16)", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation(s) aborted"])
def test_failed_simulation_is_refused(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(f"Circuit: x\n{line}\nNo. of Data Rows : 4\n", "run.log")


def test_clean_log_passes():
    ngspice.check_log("Circuit: x\nNote: Dynamic gmin stepping completed\nv(tap1) = 6.7e-01\n", "run.log")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "deck", "title\n.end\n")


def fake_simulator(folder, seconds, status=0):
    """An ngspice stand-in that spends seconds of its own CPU and exits with status."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport time, sys\nwhile time.process_time() < {seconds}:\n"
                      f"    pass\nprint('No. of Data Rows : 1')\nsys.exit({status})\n")
    script.chmod(0o755)
    return str(folder)


def cpu_printed(output, name):
    match = re.search(rf"^{name}: ([0-9.]+) s of ngspice CPU$", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("order", [("busy", "idle"), ("idle", "busy")])
def test_each_run_prints_its_own_cpu(tmp_path, monkeypatch, capsys, order):
    spent = {"busy": 0.5, "idle": 0.0}
    path = os.environ["PATH"]
    for name in order:
        monkeypatch.setenv("PATH", fake_simulator(tmp_path / name, spent[name]) + os.pathsep + path)
        ngspice.run(tmp_path / f"run_{name}", name, "title\n.end\n")
    output = capsys.readouterr().out
    assert 0.5 <= cpu_printed(output, "busy") < 2.0
    assert cpu_printed(output, "idle") < 0.4


def test_failed_run_still_fails_after_its_cpu(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_simulator(tmp_path / "broken", 0.0, status=3) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ngspice.SimulationError, match="exited with 3"):
        ngspice.run(tmp_path / "run", "slices", "title\n.end\n")
    assert cpu_printed(capsys.readouterr().out, "slices") < 0.4


# HEADERS AND NETLISTS
def test_mismatch_sections_swapped_for_plain_ones():
    text = decks.nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text
    assert ".option seed=1" in text


def test_header_without_mismatch_fails_where_required():
    plain = decks.nominal_header(HEADER)
    with pytest.raises(decks.DeckError):
        decks.nominal_header(plain, required=True)
    assert decks.nominal_header(plain, required=False) == plain


def test_header_without_supply_fails():
    with pytest.raises(decks.DeckError):
        decks.supply_of(HEADER.replace(".param vdd=1.08", ""))


def test_inlined_deck_drops_cells_of_the_netlist(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cells.spice").write_text(
        ".subckt segment a b VSS\nxr a b VSS rppd\n.ends\n.subckt slice a b\nx1 a b c\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/cells.spice\nxdut 1 2 slice\n.end\n")
    text = decks.inline_deck(deck, tmp_path, {"slice"})
    assert ".subckt segment" in text
    assert ".subckt slice" not in text
    assert "xdut 1 2 slice" in text


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/none.spice\n.end\n")
    with pytest.raises(decks.DeckError):
        decks.inline_deck(deck, tmp_path, set())


def test_open_slice_needs_its_nodes():
    netlist = ".subckt slice vin tap\nX0 xcomparator_fn vin xcomparator_sn VSS nmos\n.ends\n"
    with pytest.raises(decks.DeckError):
        decks.open_slice(netlist)
    netlist = netlist.replace("xcomparator_sn", "xcomparator_fp")
    assert decks.open_slice(netlist).startswith(".subckt slice_open vin tap xcomparator_fn xcomparator_fp")


# LADDER LOG
def ladder_log(conductance, capacitance, taps, current, vin_capacitance):
    omega = 2 * np.pi * decks.AC_FREQUENCY
    impedance = np.linalg.inv(conductance + 1j * omega * capacitance)
    lines = ["ladder_dc"]
    nodes = ["refn"] + [f"tap{tap}" for tap in range(1, 16)] + ["refp"]
    lines += [f"v({node}) = {value:.10e}" for node, value in zip(nodes, taps)]
    lines.append(f"i(vrefp) = {-current:.10e}")
    for column in range(15):
        lines.append(f"ladder_column {column + 1}")
        for row in range(15):
            lines += [f"real(v(tap{row + 1})) = {impedance[row, column].real:.10e}",
                      f"imag(v(tap{row + 1})) = {impedance[row, column].imag:.10e}"]
    lines += ["input_admittance", "real(i(vvin)) = -1e-06", f"imag(i(vvin)) = {-omega * vin_capacitance:.10e}"]
    return "\n".join(lines) + "\n"


def known_ladder():
    segment = 1 / 100.0
    ends = 1 / 110.0
    conductance = (np.diag(np.full(15, 2 * segment)) - np.diag(np.full(14, segment), 1)
                   - np.diag(np.full(14, segment), -1))
    conductance[0, 0] = conductance[-1, -1] = segment + ends
    capacitance = np.eye(15) * 250e-15
    taps = 0.65 + 0.025 * np.arange(17)
    return conductance, capacitance, taps


def test_ladder_log_gives_back_the_network():
    conductance, capacitance, taps = known_ladder()
    text = ladder_log(conductance, capacitance, taps, 250e-6, 350e-15)
    read_taps, current, read_g, read_c, vin_c = blocks.read_ladder(text)
    assert read_taps == pytest.approx(taps)
    assert current == pytest.approx(250e-6)
    assert read_g == pytest.approx(conductance, abs=1e-9)
    assert read_c == pytest.approx(capacitance, abs=1e-18)
    assert vin_c == pytest.approx(350e-15)


def test_garbled_ladder_log_fails():
    conductance, capacitance, taps = known_ladder()
    text = ladder_log(conductance, capacitance, taps, 250e-6, 350e-15)
    with pytest.raises(blocks.BlockError):
        blocks.read_ladder(text.replace("v(tap3) = ", "v(tap3) = x"))
    with pytest.raises(blocks.BlockError):
        blocks.read_ladder(text.replace("ladder_column 7\n", ""))
    with pytest.raises(blocks.BlockError):
        blocks.read_ladder(text.split("input_admittance")[0])


def test_falling_taps_fail():
    conductance, capacitance, taps = known_ladder()
    with pytest.raises(blocks.BlockError):
        blocks.read_ladder(ladder_log(conductance, capacitance, taps[::-1], 250e-6, 350e-15))


# RESISTOR AND NOISE TABLES
def test_resistor_noise_ratio():
    kelvin = 300.0
    density = np.sqrt(4 * blocks.BOLTZMANN * kelvin * 1500)
    text = f"resistor_dc\nv(top0) = 1.5e-03\nresistor_noise 0\nonoise_spectrum = {density / 2:.10e}\n"
    assert blocks.read_resistors(text, [("0.5u", "2.6u")], kelvin - 273.15) == pytest.approx([0.5])


def test_missing_resistor_noise_fails():
    with pytest.raises(blocks.BlockError):
        blocks.read_resistors("resistor_dc\nv(top0) = 1.5e-03\n", [("0.5u", "2.6u")], 27)


def test_garbled_noise_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(tmp_path / "none.dat")
    path = tmp_path / "noise.dat"
    path.write_text("1e4 1e-8\n1e5 oops\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(path)


# SEARCHES
def flat_waves(columns, stop):
    time = np.array([0.0, stop])
    return Waves(time, {name.lower(): np.array([value, value]) for name, value in columns.items()})


def test_sampling_instant_from_the_slewing_searches():
    schedule = decks.block_schedule()
    instant = 1.2e-9
    waves = flat_waves({"v(xb1)": -decks.SLOPE * instant + 0.4e-3, "v(xc1)": decks.SLOPE * instant + 0.4e-3},
                       decks.stop_time(schedule))
    assert blocks.read_instants(waves, 1, schedule) == pytest.approx([instant])


def test_slewing_search_at_its_bracket_fails():
    schedule = decks.block_schedule()
    waves = flat_waves({"v(xb1)": -decks.SLOPE_SPAN, "v(xc1)": 0.0}, decks.stop_time(schedule))
    with pytest.raises(blocks.BlockError):
        blocks.read_instants(waves, 1, schedule)


def test_trip_points_of_each_slice():
    schedule = decks.trip_schedule()
    waves = flat_waves({"v(t1)": 1.08, "v(xa1)": -8.1e-3, "v(t2)": 0.0, "v(xa2)": -21.2e-3},
                       decks.stop_time(schedule))
    assert blocks.read_trips(waves, 2, schedule, 1.08) == pytest.approx([-8.1e-3, -21.2e-3])


@pytest.mark.parametrize("level, sign", [(1.08, -1), (0.0, 1)])
def test_slice_that_never_flips_has_no_trip(level, sign):
    schedule = decks.trip_schedule()
    end = sign * decks.SEARCH_SPAN * (1 - 2.0 ** -decks.SEARCH_STEPS)
    waves = flat_waves({"v(t1)": level, "v(xa1)": end}, decks.stop_time(schedule))
    with pytest.raises(blocks.BlockError, match="no trip point"):
        blocks.read_trips(waves, 1, schedule, 1.08)


def test_trip_search_with_t_between_the_rails_fails():
    schedule = decks.trip_schedule()
    waves = flat_waves({"v(t1)": 0.54, "v(xa1)": -8.1e-3}, decks.stop_time(schedule))
    with pytest.raises(blocks.BlockError, match="between the rails"):
        blocks.read_trips(waves, 1, schedule, 1.08)


def t_between_the_rails_in_one_cycle(schedule, number):
    read = decks.edge(number) + decks.READ_AT
    time = np.array([0.0, read - 1e-12, read, read + 1e-12, decks.stop_time(schedule)])
    return Waves(time, {"v(t1)": np.array([1.08, 1.08, 0.54, 1.08, 1.08]),
                        "v(xa1)": np.full(5, -8.1e-3)})


def test_delay_cycle_still_resolving_when_read_is_accepted():
    schedule = decks.block_schedule()
    number = decks.phase_cycles(schedule, "delay")[-1]
    waves = t_between_the_rails_in_one_cycle(schedule, number)
    assert blocks.read_trips(waves, 1, schedule, 1.08) == pytest.approx([-8.1e-3])


def test_search_cycle_between_the_rails_in_the_block_schedule_fails():
    schedule = decks.block_schedule()
    number = decks.phase_cycles(schedule, "static")[-1]
    waves = t_between_the_rails_in_one_cycle(schedule, number)
    with pytest.raises(blocks.BlockError, match="between the rails"):
        blocks.read_trips(waves, 1, schedule, 1.08)


def test_decks_save_only_what_is_read():
    taps = {index: 0.65 + 0.025 * index for index in range(17)}
    schedule = decks.trip_schedule()
    plain = decks.slice_deck(decks.Layout(), schedule, taps, 1.08, "trips.dat")
    saved = plain.split(".control")[1]
    assert "v(t15)" in saved and "v(xa15)" in saved
    assert "i(vsvin" not in saved and "v(xb" not in saved and "v(clk" not in saved
    full = decks.slice_deck(decks.Layout(), decks.block_schedule(), taps, 1.08, "slices.dat",
                            blocks.block_probes(15))
    for vector in ("v(clk0)", "v(xc15)", "i(vstap15)", "v(xs15.xcomparator_fp)"):
        assert vector in full


def test_block_data_file_must_exist(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.BlockData.load(tmp_path / "blocks.npz")
    np.savez(tmp_path / "partial.npz", corner="tt")
    with pytest.raises(blocks.BlockError):
        blocks.BlockData.load(tmp_path / "partial.npz")


# OFFSETS OF MAKE MC
def write_mc(path, rows):
    lines = ["corner,tap,sample,offset_mv,hysteresis_mv,decided"]
    lines += [",".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def mc_rows(corner="ss_1v08_m40"):
    return [(corner, tap, sample, tap + 2.0 * sample, 0.1, "yes") for tap in range(1, 16) for sample in (1, 2, 3)]


def test_mc_offsets_keep_only_the_spread(tmp_path):
    write_mc(tmp_path / "mc.csv", mc_rows())
    samples, offsets = bench.read_mc_offsets(tmp_path / "mc.csv", "ss_1v08_m40")
    assert samples == [1, 2, 3]
    assert offsets[:, 0] == pytest.approx([-2e-3, 0.0, 2e-3])
    assert offsets[:, 14] == pytest.approx([-2e-3, 0.0, 2e-3])


def test_missing_mc_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_mc_offsets(tmp_path / "none.csv", "ss_1v08_m40")


@pytest.mark.parametrize("change", ["undecided", "garbled", "missing_tap", "other_corner", "columns"])
def test_bad_mc_file_fails(tmp_path, change):
    rows = mc_rows()
    if change == "undecided":
        rows[4] = rows[4][:5] + ("no",)
    if change == "garbled":
        rows[7] = rows[7][:3] + ("1.2.3",) + rows[7][4:]
    if change == "missing_tap":
        rows = [row for row in rows if row[1] != 9]
    if change == "other_corner":
        rows = mc_rows("tt_1v20_27")
    write_mc(tmp_path / "mc.csv", rows)
    if change == "columns":
        (tmp_path / "mc.csv").write_text("tap,offset\n1,2\n")
    with pytest.raises(bench.BenchError):
        bench.read_mc_offsets(tmp_path / "mc.csv", "ss_1v08_m40")


# AGREEMENT
@pytest.mark.parametrize("first, second", [(3e-3, -4e-3), (-4e-3, 3e-3)])
def test_largest_transition_error_in_either_order(first, second):
    reference = 0.65 + 0.025 * np.arange(1, 16)
    model = reference.copy()
    model[2] += first
    model[12] += second
    errors = bench.transition_errors(reference, model)
    assert np.max(np.abs(errors)) == pytest.approx(4e-3)
    assert errors[12 if abs(second) > abs(first) else 2] == pytest.approx(-4e-3)


def test_missing_transition_fails_the_agreement():
    reference = 0.65 + 0.025 * np.arange(1, 16)
    model = reference.copy()
    model[14] = np.nan
    with pytest.raises(bench.BenchError):
        bench.transition_errors(reference, model)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["agreement"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# SWEEP REPORT
def test_run_without_results_is_listed_as_failed(tmp_path):
    good = tmp_path / "tt_1v20_27" / "spec" / "model_sweep" / "tt_1v20_27_sample_1"
    good.mkdir(parents=True)
    (good / "sweep.csv").write_text("corner,seed,sweep,x,value\ntt_1v20_27,1,yield_vs_sigma_scale,1.0,0.9000\n")
    bad = tmp_path / "tt_1v20_27" / "spec" / "model_sweep" / "tt_1v20_27_sample_2"
    bad.mkdir(parents=True)
    (bad / "command.log").write_text("ladder: 228 uA\nmodel sweep: slice 3 decides 1 at -60 mV\n")
    rows, failures = report.collect(tmp_path, ["tt_1v20_27", "ff_1v32_85"])
    assert len(rows) == 1
    assert failures[0] == ("tt_1v20_27", "2", "model sweep: slice 3 decides 1 at -60 mV")
    assert failures[1][0] == "ff_1v32_85"
    assert report.verdict(rows[0]) == "below 0.95"
