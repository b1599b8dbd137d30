"""Figures of the test logic's OpenROAD flow: routing, slack and gated leakage."""

import json
import re
import sys
from collections import Counter
from pathlib import Path

LOGS = Path("orfs/logs/ihp-sg13g2/test_logic/base")
CORNERS = ("slow", "fast")

# The power bench simulates exactly these cells of the ungated clock as
# transistors, so the flow's leakage of every other cell is added to it.
BENCH_CELLS = Counter({"sg13g2_dfrbpq_1": 2, "sg13g2_lgcp_1": 1})

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A flow report that is missing, garbled or says something unexpected."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text()


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{len(matches)} lines of {what}, 1 expected")
    return matches[0]


def route_violations(metrics):
    """Detailed-routing DRC errors plus antenna-violating nets from the route step's metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = data.get(key) if isinstance(data, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: {key} missing or not a count")
        total += value
    return total


def worst_slacks(report):
    """Setup and hold worst slack, in ns, of one corner's timing report."""
    only_match(r"^\s*time 1ns$", report, "time unit 1ns")
    setup = float(only_match(rf"^worst slack max ({NUMBER})$", report, "worst setup slack"))
    hold = float(only_match(rf"^worst slack min ({NUMBER})$", report, "worst hold slack"))
    return setup, hold


def gated_leakage_uw(report):
    """Leakage of the design less that of the cells on the ungated clock, in uW."""
    headers = len(re.findall(r"Power \(Watts\)$", report, re.MULTILINE))
    if headers != 2:
        raise ReportError(f"{headers} power tables in Watts, 2 expected")
    ungated = re.findall(r"^ungated (\S+) (\S+)$", report, re.MULTILINE)
    masters = Counter(master for _, master in ungated)
    if masters != BENCH_CELLS:
        found = ", ".join(f"{count} {master}" for master, count in sorted(masters.items()))
        raise ReportError(f"ungated clock reaches {found or 'nothing'}, "
                          "not the cells that the power bench simulates")

    total = only_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}\s+\d+(?:\.\d+)?%$",
                       report, "design total")
    leakage = float(total)
    for name, _ in ungated:
        row = only_match(rf"^\s*{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}\s+{re.escape(name)}$",
                         report, f"power of {name}")
        leakage -= float(row)
    if leakage <= 0:
        raise ReportError("gated leakage is not positive")
    return leakage * 1e6


def figures(folder):
    folder = Path(folder)
    violations = route_violations(read_text(folder / LOGS / "5_2_route.json"))
    slacks = {corner: worst_slacks(read_text(folder / f"timing_{corner}.rpt")) for corner in CORNERS}
    leakage = gated_leakage_uw(read_text(folder / "power_typ.rpt"))
    return violations, slacks, leakage


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dash_thermo.flow_report RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        violations, slacks, leakage = figures(argv[0])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"gated_leakage_uw = {leakage:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
