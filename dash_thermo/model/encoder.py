"""The encoder's mux equations and Gray-to-binary XORs, bit for bit."""

import numpy as np

TAPS = 15


def thermometer(bits):
    """Bits as a boolean array whose last axis holds T1 to T15."""
    bits = np.asarray(bits).astype(bool)
    if bits.shape[-1] != TAPS:
        raise ValueError(f"a thermometer word has {TAPS} bits, not {bits.shape[-1]}")
    return bits


def gray(bits):
    """G3 to G0 from T1 to T15, as the transmission-gate muxes form them."""
    t = thermometer(bits)

    def bit(k):
        return t[..., k - 1]

    g3 = bit(8)
    g2 = np.where(bit(12), False, bit(4))
    g1 = np.where(bit(6), np.where(bit(14), False, bit(10)), bit(2))
    g0 = np.where(bit(3),
                  np.where(bit(7),
                           np.where(bit(11), np.where(bit(15), False, bit(13)), bit(9)),
                           bit(5)),
                  bit(1))
    return g3, g2, g1, g0


def code(bits):
    """Output code B[3:0] of each thermometer word."""
    g3, g2, g1, g0 = gray(bits)
    b3 = g3
    b2 = g2 ^ b3
    b1 = g1 ^ b2
    b0 = g0 ^ b1
    return 8 * b3.astype(int) + 4 * b2.astype(int) + 2 * b1.astype(int) + b0.astype(int)
