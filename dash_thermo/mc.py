"""Comparator offsets from the mismatch runs of the offset bench."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("offset_mv", "hysteresis_mv")
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_tap_(?P<tap>[0-9.]+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^(?P<name>\w+) = (?P<value>.*?)\s*$")
UNDECIDED_LINE = re.compile(r"^offset: the slice decides alike at .* no figure\s*$")


class RunError(ValueError):
    """A run that gave no usable figure: missing, failed or garbled."""


def read_run(log):
    """Figures printed by one run, read from its ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    figures = {}
    undecided = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        # ngspice goes on after an error, and the search then prints a
        # figure from a bracket it never tried, so any error voids the run.
        if line.startswith("Error"):
            raise RunError(f"{path}:{number}: {line.strip()}")
        if UNDECIDED_LINE.match(line):
            undecided = True
            continue
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in FIGURES:
            continue
        name = match["name"]
        if name in figures:
            raise RunError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise RunError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is not finite")
        figures[name] = value
    # A slice that decides alike at both ends of its widest bracket has no
    # offset. It is kept as an undecided draw, which fails the run later.
    if undecided and not figures:
        return {"undecided": True}
    if undecided or "offset_mv" not in figures:
        raise RunError(f"{path}: no offset_mv")
    return figures


def collect(folder, corner, taps, samples):
    """One row per run, for every tap and sample asked for.

    Every (tap, sample) pair must have exactly one run folder, and
    hysteresis must be printed by every run or by none.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder")
    found = {}
    for run in folder.iterdir():
        match = RUN_FOLDER.match(run.name)
        if not match or match["corner"] != corner:
            continue
        tap = float(match["tap"])
        if tap != int(tap):
            raise RunError(f"{run}: tap {match['tap']} is not a whole number")
        found[(int(tap), int(match["sample"]))] = run

    rows = []
    missing = []
    for tap in taps:
        for sample in range(1, samples + 1):
            run = found.get((tap, sample))
            if run is None:
                missing.append(f"tap {tap} sample {sample}")
                continue
            rows.append({"corner": corner, "tap": tap, "sample": sample, **read_run(run / "run.log")})
    if missing:
        raise RunError(f"{folder}: no run for {', '.join(missing[:5])}"
                       + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))

    decided = [row for row in rows if not row.get("undecided")]
    with_hysteresis = sum("hysteresis_mv" in row for row in decided)
    if 0 < with_hysteresis < len(decided):
        raise RunError(f"{folder}: hysteresis_mv printed by {with_hysteresis} of {len(decided)} runs")
    return rows


def summarise(rows):
    """Mean, sigma, least and greatest offset and run count for each tap."""
    by_tap = {}
    for row in rows:
        by_tap.setdefault(row["tap"], []).append(row)
    table = []
    for tap in sorted(by_tap):
        decided = [row for row in by_tap[tap] if not row.get("undecided")]
        offsets = [row["offset_mv"] for row in decided]
        if len(offsets) < 2:
            raise RunError(f"tap {tap}: {len(offsets)} decided run, a sigma needs two")
        entry = {"tap": tap, "mean": statistics.mean(offsets), "sigma": statistics.stdev(offsets),
                 "min": min(offsets), "max": max(offsets), "count": len(offsets),
                 "undecided": len(by_tap[tap]) - len(decided)}
        if "hysteresis_mv" in decided[0]:
            entry["hysteresis_max"] = max(abs(row["hysteresis_mv"]) for row in decided)
        table.append(entry)
    return table


def widest(table):
    """The tap with the largest sigma."""
    return max(table, key=lambda entry: entry["sigma"])


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["corner", "tap", "sample", "offset_mv"]
    if any("hysteresis_mv" in row for row in rows):
        columns.append("hysteresis_mv")
    columns.append("decided")
    rows = [{**row, "decided": "no" if row.get("undecided") else "yes"} for row in rows]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def format_table(corner, table):
    hysteresis = "hysteresis_max" in table[0]
    lines = [f"offset at {corner} (mV)",
             " tap     mean    sigma      min      max  count  undecided" + ("  hyst_max" if hysteresis else "")]
    for entry in table:
        line = (f"{entry['tap']:4d} {entry['mean']:8.2f} {entry['sigma']:8.2f} {entry['min']:8.2f}"
                f" {entry['max']:8.2f} {entry['count']:6d} {entry['undecided']:10d}")
        if hysteresis:
            line += f" {entry['hysteresis_max']:9.2f}"
        lines.append(line)
    worst = widest(table)
    lines.append(f"largest sigma: {worst['sigma']:.2f} mV at tap {worst['tap']}")
    return "\n".join(lines)


def tap_list(text):
    taps = [int(field) for field in text.split(",") if field.strip()]
    if not taps or any(not 1 <= tap <= 15 for tap in taps):
        raise argparse.ArgumentTypeError(f"taps must lie from 1 to 15: {text}")
    return taps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds one folder per offset run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--taps", type=tap_list, required=True, help="comma-separated, e.g. 1,15")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)

    try:
        rows = collect(args.runs, args.corner, args.taps, args.samples)
        table = summarise(rows)
    except RunError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    write_csv(args.csv, rows)
    print(format_table(args.corner, table))
    print(f"offsets written to {args.csv}")
    undecided = [row for row in rows if row.get("undecided")]
    if undecided:
        where = ", ".join(f"tap {row['tap']} sample {row['sample']}" for row in undecided)
        print(f"mc: {len(undecided)} draws never decided ({where}), so these taps have no full set of offsets",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
