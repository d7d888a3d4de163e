# ------------------------------------------------------------------
# test_network12.py   Ratios of the 12-bit radix-16 network
# ------------------------------------------------------------------

import importlib.util
from fractions import Fraction
from pathlib import Path

import numpy
import pytest

from coeda import lin, network

ROOT = Path(__file__).resolve().parent.parent
FIGURES = network.figures(network.LADDER12)
UNITS = len(network.read_ladder(network.LADDER12)[0])


def generator():
    spec = importlib.util.spec_from_file_location("ladder_netlist", ROOT / "scripts" / "ladder_netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def whole_units_rs2(tmp_path, units):
    """The netlist with Rs2 typed out as whole units in series."""
    module = generator()
    module.RS2_SERIES_UNITS, module.RS2_SHUNTED_UNITS, module.RS2_SHUNT_UNITS = units, 0, 0
    path = tmp_path / f"rs2_{units}.spice"
    path.write_text(module.build12())
    return path


def ideal_dnl(path):
    factors = numpy.ones((1, len(network.read_ladder(path)[0])))
    return network.linearity12(factors, "tt", 0.0, path, scale=0)[0][0]


# ------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------

def test_resistor_count():
    # 13 units of H as 5 x 5 arrays, 13 of M and of L, Rs1 15, Rs2 24
    assert FIGURES["resistors"] == 13 * 25 + 13 + 13 + 15 + 24


def test_rs2_sets_radix_16():
    # R / (16R/17 + Rs2) = 17/256 with Rs2 = 240R/17
    rs2 = Fraction(14) + 1 / (Fraction(1, 2) + 8)
    assert rs2 == Fraction(240, 17)
    assert 1 / (Fraction(16, 17) + rs2) == Fraction(17, 256)
    assert FIGURES["middle_ladder_weight"] == pytest.approx(float(Fraction(256, 4368)), rel=1e-9)


def test_ladder_weights():
    assert FIGURES["lsb_ladder_weight"] == pytest.approx(float(Fraction(16, 4368)), rel=1e-9)
    assert FIGURES["msb_ladder_weight"] == pytest.approx(float(Fraction(4096, 4368)), rel=1e-9)


def test_output_resistance():
    assert FIGURES["output_resistance_r"] == pytest.approx(float(Fraction(256, 273)), rel=1e-9)


def test_full_scale_is_fifteen_sixteenths():
    assert FIGURES["full_scale"] == pytest.approx(float(Fraction(15, 16)), rel=1e-9)
    assert lin.IDEAL_STEPS[12] == 4096 + 256 + 16


@pytest.mark.parametrize("code", [1, 8, 16, 128, 256, 2048, 2047, 1365, 2730, 4094])
def test_binary_weights(code):
    assert network.solve(code, path=network.LADDER12) == pytest.approx(code / 4368, rel=1e-9)


def test_levels_match_solve():
    factors = numpy.ones((1, UNITS))
    levels = network.levels(factors, source_ohms=0.0, scale=0)[0]
    for code in (0, 1, 255, 256, 2047, 2048, 4095):
        assert levels[code] == pytest.approx(network.solve(code, path=network.LADDER12), abs=1e-9)


def test_ideal_network_is_linear():
    assert ideal_dnl(network.LADDER12) == pytest.approx(0, abs=1e-5)


# ------------------------------------------------------------------
# Rs2 one unit off
# ------------------------------------------------------------------

@pytest.mark.parametrize("units, low, high", [(14, 1.5, 2.5), (15, 13, 15)])
def test_rs2_in_whole_units_fails(tmp_path, units, low, high):
    assert low < ideal_dnl(whole_units_rs2(tmp_path, units)) < high


# ------------------------------------------------------------------
# References and switches
# ------------------------------------------------------------------

def test_reference_feed_figures():
    # the code-dependent reference current through each feed
    factors = numpy.ones((1, UNITS))
    for ohms, dnl, inl in ((1.0, 0.181, 0.412), (20.0, 3.61, 8.23)):
        result = network.linearity12(factors, "tt", ohms, scale=0)
        assert result[0][0] == pytest.approx(dnl, rel=0.02)
        assert result[1][0] == pytest.approx(inl, rel=0.02)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_switch_share_within_budget(corner):
    factors = numpy.ones((1, UNITS))
    assert network.linearity12(factors, corner, 0.0)[0][0] < 0.10


def test_parallel_pmos_parts_add():
    nmos, pmos, termination = network.switch_ohms(network.LADDER12, 1000.0, 1000.0)
    assert pmos[11] == pytest.approx(1000.0 / 8000)
    assert pmos[8] == pytest.approx(1000.0 / 1000)
    assert nmos[11] == pytest.approx(1000.0 / 400)
    assert len(termination) == 3
