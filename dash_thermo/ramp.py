"""Scoring the full-span ramp: codes, falls, missing codes and output timing."""

import sys
from dataclasses import dataclass

import numpy as np

from .waves import WaveformError, bench_arguments, crossings, load_run, logic

LEVELS = 16


@dataclass
class RampScore:
    ramp_faults: int
    off_by_more: int
    falls: int
    missing_codes: int
    worst_code_error: int


def codes_from_bits(bits):
    """Codes from rows of bits, least significant first; None where a bit is undecided."""
    codes = []
    for row in bits:
        if any(bit is None for bit in row):
            codes.append(None)
        else:
            codes.append(sum(bit << position for position, bit in enumerate(row)))
    return codes


def codes_at(waves, bit_names, instants, vdd):
    """Codes read from the bit columns (least significant first) at the instants."""
    columns = [logic(waves.at(name, instants), vdd) for name in bit_names]
    return codes_from_bits(list(zip(*columns)))


def score_ramp(codes, lead, per_code=4):
    """Counted sample i has ideal code i // per_code.

    An undecided code counts as more than one code off and as no code seen.
    """
    counted = list(codes[lead:])
    if len(counted) != LEVELS * per_code:
        raise WaveformError(f"{len(counted)} counted samples, {LEVELS * per_code} expected")

    off_by_more = 0
    worst = 0
    falls = 0
    previous = None
    for index, code in enumerate(counted):
        ideal = index // per_code
        if code is None:
            off_by_more += 1
            worst = max(worst, LEVELS)
            continue
        error = abs(code - ideal)
        worst = max(worst, error)
        if error > 1:
            off_by_more += 1
        if previous is not None and code < previous:
            falls += 1
        previous = code

    missing = LEVELS - len({code for code in counted if code is not None})
    return RampScore(off_by_more + falls + missing, off_by_more, falls, missing, worst)


def transition_error(codes, lead, per_code=4):
    """Largest distance, in samples, of a transition from its ideal sample.

    Transition k is the first counted sample whose code reaches k; its ideal
    sample is k * per_code. A code never reached counts as the whole ramp.
    """
    counted = list(codes[lead:])
    worst = 0
    for level in range(1, LEVELS):
        reached = [index for index, code in enumerate(counted) if code is not None and code >= level]
        distance = abs(reached[0] - level * per_code) if reached else len(counted)
        worst = max(worst, distance)
    return worst


def change_window(time, values, edges, vdd):
    """Earliest and latest mid-supply crossing of a signal after each edge, in s.

    Crossings are taken between one edge and the next (the last edge's
    window runs to the end of the table). Returns (None, None) when the
    signal never moves.
    """
    moments = np.sort(np.concatenate([
        crossings(time, values, vdd / 2, rising=True),
        crossings(time, values, vdd / 2, rising=False),
    ]))
    bounds = np.append(edges, time[-1])
    earliest, latest = None, None
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = moments[(moments >= start) & (moments < stop)] - start
        if inside.size:
            earliest = inside.min() if earliest is None else min(earliest, inside.min())
            latest = inside.max() if latest is None else max(latest, inside.max())
    return earliest, latest


def first_edges(edges, count):
    if edges.size < count:
        raise WaveformError(f"{edges.size} clock edges, {count} needed")
    return edges[:count]


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--bits", default="v(b0),v(b1),v(b2),v(b3)")
    parser.add_argument("--thermometer", default="", help="T columns, for output timing only")
    parser.add_argument("--lead", type=int, default=4)
    parser.add_argument("--per-code", type=int, default=4)
    parser.add_argument("--valid-ns", type=float, default=4.5, help="read B this long after the edge")
    args = parser.parse_args(argv)

    try:
        vdd, waves, edges = load_run(args)
        bit_names = args.bits.split(",")
        edges = first_edges(edges, args.lead + LEVELS * args.per_code)
        codes = codes_at(waves, bit_names, edges + args.valid_ns * 1e-9, vdd)
        score = score_ramp(codes, args.lead, args.per_code)
        distance = transition_error(codes, args.lead, args.per_code)
    except WaveformError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    print("codes:", " ".join("x" if code is None else str(code) for code in codes))
    print(f"ramp_faults = {score.ramp_faults}")
    print(f"missing_codes = {score.missing_codes}")
    print(f"falls = {score.falls}")
    print(f"off_by_more = {score.off_by_more}")
    print(f"worst_code_error = {score.worst_code_error}")
    print(f"transition_error_samples = {distance}")

    # The SR latches leave their power-up state at the first edges, so output
    # timing is taken from the counted samples' edges only.
    counted_edges = edges[args.lead:]
    groups = [("b", bit_names)]
    if args.thermometer:
        groups.append(("t", args.thermometer.split(",")))
    for label, names in groups:
        earliest, latest = None, None
        for name in names:
            first, last = change_window(waves.time, waves[name], counted_edges, vdd)
            if first is not None:
                earliest = first if earliest is None else min(earliest, first)
                latest = last if latest is None else max(latest, last)
        if earliest is not None:
            print(f"{label}_change_min_ns = {earliest * 1e9:.4f}")
            print(f"{label}_settle_max_ns = {latest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
