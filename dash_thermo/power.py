"""Average power from supply currents over whole clock periods."""

import argparse
import re
import sys

import numpy as np

from .waves import WaveformError, bench_arguments, load_run


def mean_over(time, values, start, stop):
    """Time average of a piecewise-linear wave between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging window lies outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]])
    return np.trapezoid(v, t) / (stop - start)


def supply_power_mw(time, currents, vdd, start, stop):
    """Power drawn at vdd by the currents of sourcing voltage sources.

    ngspice gives a source that delivers current a negative branch
    current, so each mean is negated. A net inflow means a wrong node or
    sign and is refused.
    """
    parts = []
    for values in currents:
        drawn = -mean_over(time, values, start, stop)
        if drawn <= 0:
            raise WaveformError("a supply source sinks current on average")
        parts.append(drawn * vdd * 1e3)
    return parts


def typed_power(text):
    """NAME=VALUE of a typed static power in uW, returned as (NAME, mW)."""
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    try:
        microwatts = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{value!r} is not a number") from None
    if not 0 <= microwatts < 1e3:
        raise argparse.ArgumentTypeError(f"{microwatts} uW is not a plausible static power")
    return name, microwatts * 1e-3


def main(argv=None):
    parser = bench_arguments(__doc__)
    parser.add_argument("--supply", action="append", required=True,
                        help="branch current of a source counted at VDD, e.g. i(vdd)")
    parser.add_argument("--skip", type=int, default=2, help="clock edges before the window")
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--static-uw", action="append", default=[], type=typed_power,
                        help="typed static power added to the total, NAME=VALUE in uW")
    args = parser.parse_args(argv)

    try:
        vdd, waves, edges = load_run(args)
        if edges.size < args.skip + args.periods + 1:
            raise WaveformError(f"{edges.size} clock edges, {args.skip + args.periods + 1} needed")
        start, stop = edges[args.skip], edges[args.skip + args.periods]
        parts = supply_power_mw(waves.time, [waves[name] for name in args.supply], vdd, start, stop)
    except WaveformError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    for name, value in zip(args.supply, parts):
        label = re.sub(r"\W+", "_", re.sub(r"^i\((.*)\)$", r"\1", name)).strip("_")
        print(f"{label}_mw = {value:.5f}")
    for name, value in args.static_uw:
        print(f"{name}_mw = {value:.7f}")
    print(f"power_mw = {sum(parts) + sum(value for _, value in args.static_uw):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
