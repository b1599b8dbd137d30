"""Ladder-tap and input disturbance caused by the comparators' clocking."""

import sys

import numpy as np

from .waves import WaveformError, bench_arguments, load_run

QUIET_MARGIN = 0.2e-9


def tap_peak_mv(time, values, quiet_at):
    """Largest excursion from the tap's quiet value once clocking starts."""
    reference = np.interp(quiet_at, time, values)
    active = time >= quiet_at
    return float(np.max(np.abs(values[active] - reference))) * 1e3


def settle_error_mv(time, values, quiet_at, edges):
    """Error left on the tap just before each later rising edge."""
    reference = np.interp(quiet_at, time, values)
    before = np.interp(edges[1:] - QUIET_MARGIN, time, values)
    return float(np.max(np.abs(before - reference))) * 1e3


def input_peak_mv(time, node, source, edges):
    """Kick on the input: the drop across the source resistance, less what
    it was just before each edge (the slope-driven lag), peak over periods."""
    drop = node - source
    worst = 0.0
    bounds = np.append(edges, time[-1])
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        if not inside.any():
            continue
        base = np.interp(start - QUIET_MARGIN, time, drop)
        worst = max(worst, float(np.max(np.abs(drop[inside] - base))))
    return worst * 1e3


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--taps", required=True, help="comma-separated tap columns")
    parser.add_argument("--vin", default="v(vin)")
    parser.add_argument("--source", default="v(vin_src)")
    args = parser.parse_args(argv)

    try:
        _, waves, edges = load_run(args)
        if edges.size < 2:
            raise WaveformError("fewer than two clock edges")
        quiet_at = edges[0] - QUIET_MARGIN
        if quiet_at <= waves.time[0]:
            raise WaveformError("no quiet time before the first clock edge")
        taps = args.taps.split(",")
        peaks = [tap_peak_mv(waves.time, waves[name], quiet_at) for name in taps]
        settles = [settle_error_mv(waves.time, waves[name], quiet_at, edges) for name in taps]
        vin_peak = input_peak_mv(waves.time, waves[args.vin], waves[args.source], edges)
    except WaveformError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1

    worst = int(np.argmax(peaks))
    print(f"peak_mv = {peaks[worst]:.4f}")
    print(f"worst_tap = {worst + 1}")
    print(f"settle_mv = {max(settles):.4f}")
    print(f"vin_peak_mv = {vin_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
