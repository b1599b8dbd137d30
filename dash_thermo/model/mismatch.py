"""Random comparator offset: a smooth sigma over the taps, fitted to a
mismatch run, and draws of whole converters from it."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from .encoder import TAPS

MIDDLE = 8
HALF_SPAN = 7


class MismatchError(ValueError):
    pass


@dataclass
class SigmaFit:
    """log sigma(k) = a + b u + c u^2, with u = (k - 8) / 7 running from -1 at
    tap 1 to +1 at tap 15. Sigma in V."""
    coefficients: tuple
    count: int

    def __call__(self, taps):
        u = (np.asarray(taps, dtype=float) - MIDDLE) / HALF_SPAN
        a, b, c = self.coefficients
        return np.exp(a + b * u + c * u * u)


def fit_sigma(taps, offsets):
    """Maximum-likelihood fit of a zero-mean normal whose log sigma is
    quadratic in the tap. The offsets are random parts only, each measured
    against the nominal slice at its tap."""
    taps = np.asarray(taps, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if taps.shape != offsets.shape or taps.ndim != 1:
        raise MismatchError("one tap per offset")
    if not np.all(np.isfinite(offsets)):
        raise MismatchError("an offset is not a number")
    if np.unique(taps).size < 3:
        raise MismatchError("a quadratic over the taps needs offsets at three taps at least")
    if np.all(offsets == 0):
        raise MismatchError("every offset is zero, so the run carried no mismatch")
    u = (taps - MIDDLE) / HALF_SPAN

    def cost(parameters):
        a, b, c = parameters
        log_sigma = a + b * u + c * u * u
        return np.sum(log_sigma + 0.5 * offsets ** 2 * np.exp(-2 * log_sigma))

    start = (np.log(np.sqrt(np.mean(offsets ** 2))), 0.0, 0.0)
    result = minimize(cost, start, method="Nelder-Mead",
                      options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 20000})
    if not result.success:
        raise MismatchError(f"the sigma fit did not converge: {result.message}")
    return SigmaFit(tuple(float(value) for value in result.x), offsets.size)


def draw_offsets(sigmas, draws, generator):
    """Independent offsets of the fifteen comparators of each converter drawn."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != (TAPS,) or np.any(sigmas < 0):
        raise MismatchError(f"{TAPS} sigmas, none negative, are needed")
    return generator.standard_normal((draws, TAPS)) * sigmas
