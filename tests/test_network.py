# ------------------------------------------------------------------
# test_network.py   Ratios of the radix-16 network
# ------------------------------------------------------------------

from fractions import Fraction

import pytest

from coeda import network

FIGURES = network.figures()


def test_unit_count():
    assert FIGURES["units"] == 41


def test_lsb_ladder_divides_by_seventeen():
    assert FIGURES["lsb_ladder_weight"] == pytest.approx(float(Fraction(1, 17)), rel=1e-9)
    assert FIGURES["msb_ladder_weight"] == pytest.approx(float(Fraction(16, 17)), rel=1e-9)


def test_output_resistance():
    assert FIGURES["output_resistance_r"] == pytest.approx(float(Fraction(16, 17)), rel=1e-9)


def test_full_scale():
    assert FIGURES["full_scale"] == pytest.approx(float(Fraction(255, 272)), rel=1e-9)


@pytest.mark.parametrize("code", [1, 2, 4, 8, 16, 32, 64, 128, 85, 170, 254])
def test_binary_weights(code):
    assert network.solve(code) == pytest.approx(code / 272, rel=1e-9)
