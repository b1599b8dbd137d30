import json

import pytest

from dash_thermo import flow_report
from dash_thermo.flow_report import ReportError


def timing_report(setup, hold):
    return "\n".join([
        " time 1ns",
        " capacitance 1pF",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "Startpoint: t[13] (input port clocked by clk)",
        "            5.009   slack (MET)",
    ]) + "\n"


def power_report(total_leakage=1.4e-7, cells=None):
    cells = cells or [("test_meta$_DFF_PN0_", "sg13g2_dfrbpq_1", 5e-10),
                      ("test_sync$_DFF_PN0_", "sg13g2_dfrbpq_1", 5e-10),
                      ("gate.gate", "sg13g2_lgcp_1", 4e-10)]
    lines = [f"ungated {name} {master}" for name, master, _ in cells]
    lines += [
        "Group                    Internal    Switching      Leakage        Total",
        "                            Power        Power        Power        Power (Watts)",
        "Sequential           7.385926e-04 2.101085e-05 6.056932e-08 7.596641e-04  48.8%",
        f"Total                1.307797e-03 2.474871e-04 {total_leakage:e} 1.555425e-03 100.0%",
        "                            84.1%        15.9%         0.0%",
        "     Internal    Switching      Leakage        Total",
        "        Power        Power        Power        Power (Watts)",
    ]
    lines += [f" 5.370242e-06 6.030766e-08 {leakage:e} 5.431060e-06 {name}" for name, _, leakage in cells]
    return "\n".join(lines) + "\n"


def write_run(folder, slow=(5.0, 0.25), fast=(4.8, 0.1), drc=0, antenna=0):
    logs = folder / flow_report.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    (folder / "timing_slow.rpt").write_text(timing_report(*slow))
    (folder / "timing_fast.rpt").write_text(timing_report(*fast))
    (folder / "power_typ.rpt").write_text(power_report())


def test_route_violations_add_drc_and_antenna():
    text = json.dumps({"detailedroute__route__drc_errors": 2,
                       "detailedroute__antenna__violating__nets": 1})
    assert flow_report.route_violations(text) == 3


@pytest.mark.parametrize("text", [
    "{}",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": true, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}',
    '{"detailedroute__route__drc_errors": 0,',
])
def test_route_metrics_garbled(text):
    with pytest.raises(ReportError):
        flow_report.route_violations(text)


def test_worst_slacks_read_both_checks():
    assert flow_report.worst_slacks(timing_report(5.0092, -0.0312)) == (5.0092, -0.0312)


@pytest.mark.parametrize("text", [
    timing_report(5.0, 0.1).replace(" time 1ns", " time 1ps"),
    timing_report(5.0, 0.1).replace("worst slack min 0.1", "worst slack min INF"),
    timing_report(5.0, 0.1).replace("worst slack max 5.0\n", ""),
    timing_report(5.0, 0.1) + "worst slack max 4.0\n",
])
def test_worst_slacks_garbled(text):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(text)


def test_gated_leakage_leaves_out_the_ungated_cells():
    assert flow_report.gated_leakage_uw(power_report()) == pytest.approx(0.1386)


def test_gated_leakage_refuses_other_ungated_cells():
    cells = [("test_meta$_DFF_PN0_", "sg13g2_dfrbpq_1", 5e-10),
             ("test_sync$_DFF_PN0_", "sg13g2_dfrbpq_1", 5e-10),
             ("clkbuf_0_clk", "sg13g2_buf_8", 3e-9),
             ("gate.gate", "sg13g2_lgcp_1", 4e-10)]
    with pytest.raises(ReportError):
        flow_report.gated_leakage_uw(power_report(cells=cells))


@pytest.mark.parametrize("text", [
    power_report().replace("Total   ", "Sum     "),
    power_report().replace("gate.gate\n", "gate.gate_x\n"),
    power_report().replace("(Watts)", "(mW)"),
    power_report(total_leakage=1.0e-9),
])
def test_gated_leakage_garbled(text):
    with pytest.raises(ReportError):
        flow_report.gated_leakage_uw(text)


@pytest.mark.parametrize("slow,fast", [((5.0, 0.25), (4.8, 0.1)), ((4.8, 0.1), (5.0, 0.25))])
def test_main_takes_the_worst_corner(tmp_path, capsys, slow, fast):
    write_run(tmp_path, slow=slow, fast=fast, drc=1)
    assert flow_report.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "route_violations = 1\n" in out
    assert "setup_slack_ns = 4.8000\n" in out
    assert "hold_slack_ns = 0.1000\n" in out
    assert "gated_leakage_uw = 0.13860\n" in out


def test_main_prints_nothing_without_a_report(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    assert flow_report.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
