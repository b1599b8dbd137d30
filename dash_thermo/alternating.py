"""Ladder-tap error at the sampling edges with the input alternating full scale."""

import sys

import numpy as np

from .kickback import QUIET_MARGIN
from .waves import WaveformError, bench_arguments, load_run


def edge_errors_mv(time, values, quiet_at, edges):
    """Distance of the tap from its quiet value at each edge, in mV."""
    reference = np.interp(quiet_at, time, values)
    return np.abs(np.interp(edges, time, values) - reference) * 1e3


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--taps", required=True, help="comma-separated tap columns, tap 1 first")
    parser.add_argument("--lead", type=int, default=2, help="edges left out while the latches settle")
    parser.add_argument("--samples", type=int, required=True, help="edges expected in the run")
    args = parser.parse_args(argv)

    try:
        _, waves, edges = load_run(args)
        if edges.size != args.samples:
            raise WaveformError(f"{edges.size} clock edges, {args.samples} expected")
        if args.lead + 1 >= edges.size:
            raise WaveformError("no edge left after the settling edges")
        quiet_at = edges[0] - QUIET_MARGIN
        if quiet_at <= waves.time[0]:
            raise WaveformError("no quiet time before the first clock edge")
        taps = args.taps.split(",")
        errors = [edge_errors_mv(waves.time, waves[name], quiet_at, edges[args.lead:]).max()
                  for name in taps]
    except WaveformError as error:
        print(f"alternating: {error}", file=sys.stderr)
        return 1

    for index, error in enumerate(errors, start=1):
        print(f"tap{index}_error_mv = {error:.4f}")
    for error in errors:
        print(f"tap_error_mv = {error:.4f}")
    print(f"worst_tap = {int(np.argmax(errors)) + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
