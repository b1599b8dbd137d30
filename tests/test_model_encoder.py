import numpy as np
import pytest

from dash_thermo.model import encoder


def word(*ones):
    bits = np.zeros(15, dtype=int)
    for tap in ones:
        bits[tap - 1] = 1
    return bits


def test_every_thermometer_word_gives_its_count():
    words = np.array([word(*range(1, count + 1)) for count in range(16)])
    assert list(encoder.code(words)) == list(range(16))


def test_first_order_bubble_gives_zero():
    assert encoder.code(word(1, 3)) == 0


def test_lone_t8_gives_fifteen():
    assert encoder.code(word(8)) == 15


def test_bubble_below_t7_lands_two_codes_off():
    # six ones with T6 missing: G2 = 1, G1 = 0, G0 = 0, so B = 0100
    assert encoder.code(word(1, 2, 3, 4, 5, 7)) == 4


def test_gray_bits_of_code_nine():
    g3, g2, g1, g0 = encoder.gray(word(*range(1, 10)))
    assert (bool(g3), bool(g2), bool(g1), bool(g0)) == (True, True, False, True)


def test_wrong_width_fails():
    with pytest.raises(ValueError):
        encoder.code(np.zeros(14, dtype=int))
