"""Trip point of one slice inside the converter, from a fine ramp across its tap."""

import os
import sys

from .ramp import first_edges
from .waves import WaveformError, bench_arguments, load_run, logic


def trip_offset_mv(levels, start_mv, step_mv):
    """Input, relative to the ideal tap, at which the bit first rises and stays.

    Counted sample i sits at start_mv + i * step_mv; the trip point is taken
    half a step below the first sample of the final run of ones.
    """
    if any(level is None for level in levels):
        raise WaveformError("a sample is undecided")
    if not levels or levels[-1] != 1:
        raise WaveformError("the bit never ends high, so the tap was not crossed")
    if levels[0] != 0:
        raise WaveformError("the bit starts high, so the ramp began above the trip point")
    first_of_last_run = len(levels) - levels[::-1].index(0)
    return start_mv + (first_of_last_run - 0.5) * step_mv


def bit_of_run():
    text = os.environ.get("SIGNOFF_TAP")
    try:
        tap = float(text)
    except (TypeError, ValueError):
        tap = None
    if tap is None or tap != int(tap) or not 1 <= tap <= 15:
        raise WaveformError(f"no --bit given and SIGNOFF_TAP is {text!r}")
    return f"v(t{int(tap)})"


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--bit", help="T column of the slice (default: the run's tap, v(tN))")
    parser.add_argument("--lead", type=int, default=4)
    parser.add_argument("--counted", type=int, default=80)
    parser.add_argument("--start-mv", type=float, default=-19.75)
    parser.add_argument("--step-mv", type=float, default=0.5)
    parser.add_argument("--read-ns", type=float, default=4.5, help="read T this long after the edge")
    args = parser.parse_args(argv)

    try:
        bit = args.bit or bit_of_run()
        vdd, waves, edges = load_run(args)
        edges = first_edges(edges, args.lead + args.counted)[args.lead:]
        levels = logic(waves.at(bit, edges + args.read_ns * 1e-9), vdd)
        trip = trip_offset_mv(levels, args.start_mv, args.step_mv)
        flips = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
    except WaveformError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1

    print(f"trip_mv = {trip:.3f}")
    print(f"flips = {flips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
