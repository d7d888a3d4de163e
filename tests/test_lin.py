# ------------------------------------------------------------------
# test_lin.py   Tests of the linearity measurement
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from coeda import lin
from coeda.readers import RecordError, read_columns

CASES = Path(__file__).resolve().parent / "cases"


def figures(name):
    return lin.linearity(read_columns(CASES / name, "code", "out_v", 256))


def run(name):
    return subprocess.run([sys.executable, "-m", "coeda.lin", str(CASES / name)], capture_output=True, text=True)


def test_ideal_ramp_is_exact():
    result = figures("ramp_ideal.csv")
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain"] == pytest.approx(1, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name", ["ramp_code100_up.csv", "ramp_code100_up_descending.csv"])
def test_one_code_up_by_one_lsb(name):
    levels = read_columns(CASES / name, "code", "out_v", 256)
    _, inl, dnl = lin.curves(levels)
    assert inl[100] == pytest.approx(1.0, abs=1e-9)
    assert dnl[100] == pytest.approx(1.0, abs=1e-9)
    assert dnl[101] == pytest.approx(-1.0, abs=1e-9)
    assert max(abs(value) for code, value in enumerate(inl) if code != 100) == pytest.approx(0, abs=1e-9)
    result = figures(name)
    assert result["inl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["inl_code"] == 100


@pytest.mark.parametrize("name, code", [("ramp_worst_late.csv", 200), ("ramp_worst_early.csv", 40)])
def test_worst_taken_by_magnitude_in_both_orders(name, code):
    result = figures(name)
    assert result["inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert result["inl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("name, gain, offset", [("ramp_double_gain.csv", 2.0, 0.0), ("ramp_inverted.csv", -1.0, 255.0)])
def test_known_gain_and_sign(name, gain, offset):
    result = figures(name)
    assert result["gain"] == pytest.approx(gain, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(offset, abs=1e-9)
    # levels up to 1.325 V keep 12 digits in the record, about 1e-9 LSB
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-8)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-8)


def test_command_prints_inverted_gain():
    done = run("ramp_inverted.csv")
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["gain"]) == pytest.approx(-1.0, abs=1e-6)
    assert float(printed["inl_lsb"]) == pytest.approx(0, abs=1e-6)


def test_command_prints_figures():
    done = run("ramp_code100_up.csv")
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["inl_lsb"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["dnl_lsb"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["gain"]) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name", ["ramp_truncated.csv", "ramp_garbled.csv", "no_such_file.csv"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        figures(name)
    done = run(name)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "inl_lsb" not in done.stdout


# ------------------------------------------------------------------
# 12-bit records
# ------------------------------------------------------------------

def run12(name, *options):
    return subprocess.run([sys.executable, "-m", "coeda.lin", str(CASES / name), "--bits", "12", *options],
                          capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_ideal_4096_code_ramp_is_exact():
    done = run12("ramp12_ideal.csv")
    assert done.returncode == 0
    figures = printed(done)
    for name in ("inl_lsb", "dnl_lsb", "offset_lsb", "tue_lsb"):
        assert figures[name] == pytest.approx(0, abs=1e-6)
    assert figures["gain"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("name", ["ramp12_code2048_up.csv", "ramp12_code2048_up_descending.csv"])
def test_displaced_code_in_both_orders(name):
    figures = printed(run12(name))
    assert figures["inl_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["inl_code"] == 2048


def test_carry_codes():
    codes = lin.carry_codes(12)
    assert len(codes) == 516
    assert {2047, 2048, 4079, 4080, 1, 2, 4, 8, 4095} <= set(codes)
    assert 3 not in codes and 2049 not in codes


def test_carry_record_sees_displaced_code():
    figures = printed(run12("ramp12_carries_code2048_up.csv", "--codes", "carries"))
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert figures["dnl_code"] == 2048
    assert figures["inl_lsb"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("name, options", [("ramp12_truncated.csv", ()),
                                           ("ramp12_carries_short.csv", ("--codes", "carries")),
                                           ("ramp12_carries_code2048_up.csv", ()),
                                           ("ramp12_ideal.csv", ("--codes", "carries")),
                                           ("ramp_ideal.csv", ())])
def test_bad_12_bit_records_fail(name, options):
    done = run12(name, *options)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "inl_lsb" not in done.stdout
