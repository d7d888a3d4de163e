# ------------------------------------------------------------------
# test_network.py   Ratios of the radix-16 network
# ------------------------------------------------------------------

from fractions import Fraction

import numpy
import pytest

from coeda import lin, network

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


def test_unit_factors_match_solve():
    levels = network.transfer(numpy.ones(41), ron=0.01, source_ohms=0.0)[0]
    for code in (0, 1, 127, 128, 200, 255):
        assert levels[code] == pytest.approx(network.solve(code, ron=0.01), rel=1e-9)


def test_ideal_network_is_linear():
    dnl, inl = network.mismatch(0.0, samples=2, source_ohms=0.0)
    assert numpy.abs(dnl).max() == pytest.approx(0, abs=1e-9)
    assert numpy.abs(inl).max() == pytest.approx(0, abs=1e-9)


def test_bit7_leg_moves_major_carry():
    resistors, _ = network.read_ladder()
    factors = numpy.ones(len(resistors))
    factors[[(a, b) for a, b, _ in resistors].index(("M3H", "B7"))] += 0.01
    _, _, dnl = lin.curves(network.transfer(factors, source_ohms=0.0)[0].tolist())

    # VLAD sees the bit 7 leg against 2R to the rest of the MSB ladder and 16R to the LSB ladder
    leg = 1 / 2.01
    assert dnl[128] == pytest.approx(255 * (leg - 127 / 256) / (leg + 127 / 256) - 1, rel=1e-6)


def test_reference_resistance_at_code_128():
    level = network.transfer(numpy.ones(41), source_ohms=20.0, unit_ohms=13.67e3)[0][128]

    # the bit 7 leg alone draws from VREFH, through 2R + 2R || 16R = 34R/9
    source = 20.0 / 13.67e3
    current = 1 / (34 / 9 + 2 * source)
    assert level == pytest.approx(source * current + (1 - 2 * source * current) * 8 / 17, rel=1e-9)


def test_reference_current_at_code_128():
    current = network.reference_current(numpy.ones(41), source_ohms=20.0, unit_ohms=13.67e3)[0]

    # the bit 7 leg alone draws from VREFH, through 2R + 2R || 16R = 34R/9
    assert current[0] == pytest.approx(0, abs=1e-15)
    assert current[128] == pytest.approx(0.6 / (13.67e3 * 34 / 9 + 40.0), rel=1e-9)


def test_reference_current_largest_at_alternating_bits():
    current = network.reference_current(numpy.ones(41), source_ohms=20.0, unit_ohms=13.67e3)[0]
    assert current.argmax() == 91
    assert current.max() == pytest.approx(48.55e-6, rel=1e-3)
    assert current.max() > 2 * current[128]


def test_reference_current_prints(capsys):
    network.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reference_ua_max"]) == pytest.approx(48.55, rel=1e-3)
    assert printed["reference_ua_max_code"] == "91"


def test_seed_repeats():
    first = network.mismatch(0.001, samples=20, seed=3)
    assert numpy.array_equal(first, network.mismatch(0.001, samples=20, seed=3))
    assert not numpy.array_equal(first, network.mismatch(0.001, samples=20, seed=4))


def test_dnl_scales_with_sigma():
    single, _ = network.mismatch(0.001, samples=200, source_ohms=0.0)
    double, _ = network.mismatch(0.002, samples=200, source_ohms=0.0)
    assert numpy.median(double) / numpy.median(single) == pytest.approx(2, rel=0.05)


def test_sigma_given_in_percent(capsys):
    network.main(["--sigma", "0.1", "--samples", "50"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = network.spread(*network.mismatch(0.001, samples=50))
    assert float(printed["dnl_median_lsb"]) == pytest.approx(expected["dnl_median_lsb"], rel=1e-3)


@pytest.mark.parametrize("sigma, samples", [(-0.001, 10), (0.001, 0)])
def test_bad_arguments(sigma, samples):
    with pytest.raises(ValueError):
        network.mismatch(sigma, samples)
    with pytest.raises(SystemExit):
        network.main(["--sigma", str(sigma * 100), "--samples", str(samples)])
