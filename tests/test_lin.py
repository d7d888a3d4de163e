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
