# ------------------------------------------------------------------
# test_model.py   Tests of the model bench's fits and comparison
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from coeda import enob, model
from coeda.model import BenchError
from coeda.readers import RecordError, read_columns

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def ramp(name):
    return read_columns(CASES / name, "code", "out_v", 256)


def write_vectors(path, rows):
    """rows of (x, y1 .. yn) in wrdata's layout, x repeated before each y."""
    lines = [" ".join(f"{value:.12e}" for y in row[1:] for value in (row[0], y)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# INL difference
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("ramp_ideal.csv", "ramp_code100_up.csv"),
                                           ("ramp_code100_up.csv", "ramp_ideal.csv")])
def test_one_code_up_by_one_lsb_in_either_order(first, second):
    worst, code = model.inl_difference(ramp(first), ramp(second))
    assert worst == pytest.approx(1.0, abs=1e-9)
    assert code == 100


@pytest.mark.parametrize("name, code", [("ramp_worst_late.csv", 200), ("ramp_worst_early.csv", 40)])
def test_worst_difference_taken_by_magnitude(name, code):
    for pair in ((ramp(name), ramp("ramp_ideal.csv")), (ramp("ramp_ideal.csv"), ramp(name))):
        worst, found = model.inl_difference(*pair)
        assert worst == pytest.approx(0.6, abs=1e-9)
        assert found == code


def test_opposite_errors_add():
    worst, _ = model.inl_difference(ramp("ramp_worst_late.csv"), ramp("ramp_worst_early.csv"))
    assert worst == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("name", ["ramp_double_gain.csv", "ramp_inverted.csv"])
def test_a_model_of_the_wrong_span_or_sign_is_refused(name):
    with pytest.raises(RecordError, match="span"):
        model.inl_difference(ramp(name), ramp("ramp_ideal.csv"))


def test_curves_of_unequal_length_are_refused():
    with pytest.raises(RecordError):
        model.inl_difference(ramp("ramp_ideal.csv")[:255], ramp("ramp_ideal.csv"))


# ------------------------------------------------------------------
# Ladder parameters
# ------------------------------------------------------------------

# R = 10 kohm, PMOS 25 ohm at 10 uA, NMOS 15 ohm at 8 uA
LADDER_ROWS = [(127.5, 0.2 + 15 * 8e-6 + 2e4 * 8e-6, 0.2 + 15 * 8e-6, -30e-6),
               (128.5, 0.8 - 25 * 1e-5 - 2e4 * 1e-5, 0.8 - 25 * 1e-5, -1e-5)]


@pytest.mark.parametrize("rows", [LADDER_ROWS, LADDER_ROWS[::-1]])
def test_ladder_parameters_of_a_known_network(rows):
    values = model.ladder_parameters(rows)
    assert values["r_unit"] == pytest.approx(1e4, rel=1e-9)
    assert values["ron_p"] == pytest.approx(25, rel=1e-6)
    assert values["ron_n"] == pytest.approx(15, rel=1e-6)


def test_ladder_current_of_the_wrong_sign_is_refused():
    rows = [LADDER_ROWS[0], (*LADDER_ROWS[1][:3], 1e-5)]
    with pytest.raises(BenchError, match="source"):
        model.ladder_parameters(rows)


def test_ladder_record_missing_a_code_is_refused():
    with pytest.raises(BenchError, match="127 and 128"):
        model.ladder_parameters(LADDER_ROWS[1:])


# ------------------------------------------------------------------
# Buffer curve and mux
# ------------------------------------------------------------------

def buffer_rows(offset=1.5e-3, gain=0.998, cubic=0.02, reverse=False):
    rows = []
    for inp in numpy.linspace(0.2, 0.7625, 46):
        x = inp - model.VMID
        out = inp + offset + (gain - 1) * x + cubic * x ** 3
        rows.append((inp, inp, out, inp, inp * (1 - 150 / 1e6)))
    return rows[::-1] if reverse else rows


@pytest.mark.parametrize("reverse", [False, True])
def test_buffer_fit_recovers_a_known_curve(reverse):
    values, residual = model.fit_buffer(buffer_rows(reverse=reverse))
    assert values["offset"] == pytest.approx(1.5e-3, abs=1e-12)
    assert values["gain"] == pytest.approx(0.998, abs=1e-12)
    assert values["cubic"] == pytest.approx(0.02, rel=1e-6)
    assert residual < 1e-12


def test_buffer_fit_sees_the_sign_of_the_cubic_term():
    values, _ = model.fit_buffer(buffer_rows(cubic=-0.02))
    assert values["cubic"] == pytest.approx(-0.02, rel=1e-6)


def test_buffer_sweep_short_of_the_span_is_refused():
    with pytest.raises(BenchError, match="cover"):
        model.fit_buffer(buffer_rows()[:30])


def test_mux_resistance_at_the_top_of_the_span():
    assert model.mux_resistance(buffer_rows()) == pytest.approx(150, rel=1e-3)
    assert model.mux_resistance(buffer_rows(reverse=True)) == pytest.approx(150, rel=1e-3)


# ------------------------------------------------------------------
# Dynamic figures
# ------------------------------------------------------------------

def dynamic_rows(hold=400e-9, tau_bias=20e-9, rise=4e6, fall=3e6, tau_pole=30e-9):
    """OUT and the bias current over the dynamic bench's events, with known figures.

    After release OUT is held at 0.2 V for hold, then settles to mid-span with tau_pole.
    """
    span = model.SPAN[1] - model.SPAN[0]

    def out(time):
        if time < model.RELEASE + hold:
            return 0.2
        if time < 4.0005e-6:
            return 0.2 + (model.VMID - 0.2) * (1 - math.exp(-(time - model.RELEASE - hold) / tau_pole))
        if time < model.RISE:
            return 0.2
        if time < model.FALL:
            return min(0.2 + rise * (time - model.RISE), 0.2 + span)
        if time < 9.0005e-6:
            return max(0.2 + span - fall * (time - model.FALL), 0.2)
        if time < model.SMALL:
            return model.VMID
        return model.VMID + 0.01 * (1 - math.exp(-(time - model.SMALL) / tau_pole))

    def bias(time):
        return 0 if time < model.RELEASE else 5e-6 * (1 - math.exp(-(time - model.RELEASE) / tau_bias))

    times = numpy.arange(0, model.STOP + 0.5e-9, 0.5e-9)
    return [(time, out(time), bias(time)) for time in times]


def test_dynamic_figures_of_known_waveforms():
    figures = model.dynamic_parameters(dynamic_rows())
    # OUT passes 10 % of its step tau_pole ln(10 / 9) after the hold
    assert figures["tau_wake"] == pytest.approx((400e-9 + 30e-9 * math.log(10 / 9)) / math.log(2), rel=1e-3)
    assert figures["tau_bias"] == pytest.approx(20e-9, rel=0.01)
    assert figures["slew_rise"] == pytest.approx(4e6, rel=0.01)
    assert figures["slew_fall"] == pytest.approx(3e6, rel=0.01)
    assert figures["tau_pole"] == pytest.approx(30e-9, rel=0.01)


def test_rise_and_fall_are_not_swapped():
    figures = model.dynamic_parameters(dynamic_rows(rise=2e6, fall=6e6))
    assert figures["slew_rise"] == pytest.approx(2e6, rel=0.01)
    assert figures["slew_fall"] == pytest.approx(6e6, rel=0.01)


def test_dynamic_record_that_stops_early_is_refused():
    rows = [row for row in dynamic_rows() if row[0] < 10.5e-6]
    with pytest.raises(BenchError, match="stops"):
        model.dynamic_parameters(rows)


def test_a_buffer_that_does_not_follow_the_step_is_refused():
    rows = [(time, min(out, 0.5), bias) for time, out, bias in dynamic_rows()]
    with pytest.raises(BenchError, match="span"):
        model.dynamic_parameters(rows)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def test_wrdata_record_is_read_in_rows(tmp_path):
    path = tmp_path / "record.txt"
    write_vectors(path, [(0.0, 1.0, 2.0), (1.0, 3.0, 4.0)])
    assert model.read_vectors(path, 2, until=1.0) == [(0.0, 1.0, 2.0), (1.0, 3.0, 4.0)]


@pytest.mark.parametrize("text, message", [("", "empty"), ("0 1 0\n", "finite"), ("0 1 0 x\n", "numbers"),
                                           ("0 1 0 nan\n", "finite"), ("0 1 1 2\n", "disagree")])
def test_garbled_wrdata_record_is_refused(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        model.read_vectors(path, 2)


def test_short_or_missing_wrdata_record_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    write_vectors(path, [(0.0, 1.0), (1e-6, 1.0)])
    with pytest.raises(BenchError, match="stops"):
        model.read_vectors(path, 1, until=2e-6)
    with pytest.raises(BenchError):
        model.read_vectors(tmp_path / "absent.txt", 1)


# ------------------------------------------------------------------
# Sine stimulus
# ------------------------------------------------------------------

def test_sine_codes_span_the_range_and_quantise_to_eight_bits():
    codes = model.sine_codes()
    assert len(codes) == 1024 and min(codes) == 0 and max(codes) == 255
    assert codes[0] == 128 and codes[1] == round(127.5 + 127.5 * math.sin(2 * math.pi * 31 / 1024))
    ratio, fundamental = enob.sinad(codes)
    assert fundamental == 31
    assert (ratio - 1.76) / 6.02 == pytest.approx(8.0, abs=0.1)


def pwl_level(lines, bit, time):
    """Level of bit's PWL source at time, as ngspice interpolates it."""
    start = lines.index(f"V{bit} s{bit} 0 PWL(")
    words = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        words += line[2:].split()
    points = [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
    level = [value for when, value in points if when <= time][-1]
    return {"0": 0, "{vdd}": 1}[level]


def test_each_bit_source_holds_its_code_bit_until_the_next_period():
    codes = [0, 255, 0b10100101, 0b01011010, 7]
    lines = model.bit_sources(codes, period=1e-6)
    for sample, code in enumerate(codes):
        for bit in range(8):
            assert pwl_level(lines, bit, (sample + 0.99) * 1e-6) == (code >> bit) & 1


# ------------------------------------------------------------------
# The bench outside signoff
# ------------------------------------------------------------------

def test_bench_fails_without_its_run_folder():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "coeda.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
