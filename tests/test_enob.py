# ------------------------------------------------------------------
# test_enob.py   Tests of the ENOB measurement
# ------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from coeda import enob
from coeda.readers import RecordError, read_columns

CASES = Path(__file__).resolve().parent / "cases"


def sinad(name):
    return enob.sinad(read_columns(CASES / name, "sample", "out_v", 1024))


def test_ideal_8bit_sine():
    ratio, cycles = sinad("sine_8bit.csv")
    assert cycles == 31
    assert (ratio - 1.76) / 6.02 == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("name", ["sine_third_harmonic.csv", "sine_third_harmonic_reversed.csv"])
def test_known_harmonic_in_both_orders(name):
    ratio, cycles = sinad(name)
    assert cycles == 31
    assert ratio == pytest.approx(40.0, abs=0.01)


def test_command_prints_enob():
    done = subprocess.run([sys.executable, "-m", "coeda.enob", str(CASES / "sine_third_harmonic.csv")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["enob_bits"]) == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)


@pytest.mark.parametrize("name", ["sine_truncated.csv", "ramp_ideal.csv", "no_such_file.csv"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        sinad(name)
    done = subprocess.run([sys.executable, "-m", "coeda.enob", str(CASES / name)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "enob_bits" not in done.stdout
