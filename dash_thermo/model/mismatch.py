"""Random comparator offset: each tap's sigma from a mismatch run with many
draws at the top of the ladder, and draws of whole converters from it."""

import numpy as np
from scipy.optimize import minimize

from .encoder import TAPS

# DRAWS OF THE MISMATCH RUN
# The spread is flat up to about tap 10 and climbs over the last five taps
# at the slow corner, so each top tap gets its own twenty draws or more. The
# end taps get thirty, which the sigma_ratio row reads.
DRAWS_PER_TAP = {1: 30, **{tap: 2 for tap in range(2, 11)}, 11: 20, 12: 20, 13: 20, 14: 20, 15: 30}
FLAT_TAPS = range(1, 11)         # one log-linear sigma over these
END_TAPS = (1, 15)


class MismatchError(ValueError):
    pass


def mismatch_taps():
    return [tap for tap, count in DRAWS_PER_TAP.items() for _ in range(count)]


def residuals(taps, offsets):
    """Each tap's offsets less their mean, scaled by sqrt(n / (n - 1)) so that
    their mean square is an unbiased variance: a tap's mean holds its
    systematic part, which the block data give."""
    taps = np.asarray(taps)
    offsets = np.asarray(offsets, dtype=float)
    if taps.shape != offsets.shape or taps.ndim != 1:
        raise MismatchError("one tap per offset")
    if not np.all(np.isfinite(offsets)):
        raise MismatchError("an offset is not a number")
    result = np.empty_like(offsets)
    for tap in np.unique(taps):
        chosen = taps == tap
        count = int(np.sum(chosen))
        if count < 2:
            raise MismatchError(f"tap {tap} has {count} draw, and a spread needs two")
        values = offsets[chosen]
        result[chosen] = (values - values.mean()) * np.sqrt(count / (count - 1))
    if np.max(np.abs(result)) < 1e-9:
        raise MismatchError("every trip point equals its tap's mean, so the run carried no mismatch")
    return result


def sample_sigma(taps, offsets, tap):
    """Standard deviation of one tap's draws."""
    values = np.asarray(offsets, dtype=float)[np.asarray(taps) == tap]
    if values.size < 2:
        raise MismatchError(f"tap {tap} has {values.size} draws")
    return float(np.std(values, ddof=1))


def flat_fit(taps, scaled):
    """Maximum-likelihood log sigma = a + b (k - 1) over the flat taps."""
    taps = np.asarray(taps, dtype=float)
    scaled = np.asarray(scaled, dtype=float)

    def cost(parameters):
        a, b = parameters
        log_sigma = a + b * (taps - 1)
        return np.sum(log_sigma + 0.5 * scaled ** 2 * np.exp(-2 * log_sigma))

    start = (np.log(np.sqrt(np.mean(scaled ** 2))), 0.0)
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 20000})
    if not result.success:
        raise MismatchError(f"the sigma fit did not converge: {result.message}")
    a, b = result.x
    return lambda tap: float(np.exp(a + b * (tap - 1)))


def tap_sigmas(taps, offsets):
    """Sigma of each of the fifteen comparators in V: a log-linear fit over
    taps 1 to 10 and each tap's own sample sigma above."""
    taps = np.asarray(taps)
    missing = [tap for tap in range(1, TAPS + 1) if not np.any(taps == tap)]
    if missing:
        raise MismatchError(f"no draws at taps {missing}")
    scaled = residuals(taps, offsets)
    flat = np.isin(taps, list(FLAT_TAPS))
    line = flat_fit(taps[flat], scaled[flat])
    return np.array([line(tap) if tap in FLAT_TAPS else sample_sigma(taps, offsets, tap)
                     for tap in range(1, TAPS + 1)])


def draw_offsets(sigmas, draws, generator):
    """Independent offsets of the fifteen comparators of each converter drawn."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != (TAPS,) or np.any(sigmas < 0):
        raise MismatchError(f"{TAPS} sigmas, none negative, are needed")
    return generator.standard_normal((draws, TAPS)) * sigmas
