# ------------------------------------------------------------------
# test_mcstats.py   Tests of the mismatch statistics
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coeda import mcstats
from coeda.readers import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def folder_of(tmp_path, names):
    for index, name in enumerate(names, start=1):
        sample = tmp_path / f"tt_sample_{index}"
        sample.mkdir()
        shutil.copy(CASES / name, sample / "sweep.csv")
    return tmp_path


@pytest.mark.parametrize("names", [["ramp_ideal.csv", "ramp_code100_up.csv"],
                                   ["ramp_code100_up.csv", "ramp_ideal.csv"]])
def test_two_samples_in_both_orders(tmp_path, names):
    paths = mcstats.records([folder_of(tmp_path, names)])
    result = mcstats.summary([mcstats.sample_figures(path) for path in paths])
    assert result["samples"] == 2
    assert result["dnl_lsb"]["worst"] == pytest.approx(1.0, abs=1e-9)
    assert result["dnl_lsb"]["mean"] == pytest.approx(0.5, abs=1e-9)
    assert result["dnl_lsb"]["sigma"] == pytest.approx(0.5, abs=1e-9)
    assert result["dnl_mean_3sigma_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["dnl_yield_025"] == pytest.approx(0.5)
    assert result["tue_lsb"]["worst"] == pytest.approx(1.0, abs=1e-9)
    assert result["tue_mean_3sigma_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["tue_over_limit"] == 0
    assert result["gain_error_pct"]["worst"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("names", [["ramp_ideal.csv", "ramp_double_gain.csv"],
                                   ["ramp_double_gain.csv", "ramp_ideal.csv"]])
def test_sample_over_the_error_limit_is_counted(tmp_path, names):
    paths = mcstats.records([folder_of(tmp_path, names)])
    result = mcstats.summary([mcstats.sample_figures(path) for path in paths])
    assert result["tue_lsb"]["worst"] == pytest.approx(255.0, abs=1e-6)
    assert result["tue_mean_3sigma_lsb"] == pytest.approx(127.5 + 3 * 127.5, abs=1e-6)
    assert result["tue_over_limit"] == 1


def test_worst_signed_figure_by_magnitude(tmp_path):
    paths = mcstats.records([folder_of(tmp_path, ["ramp_worst_late.csv", "ramp_worst_early.csv"])])
    result = mcstats.summary([mcstats.sample_figures(path) for path in paths])
    assert result["inl_lsb"]["worst"] == pytest.approx(0.6, abs=1e-9)
    assert result["tue_lsb"]["worst"] == pytest.approx(0.6, abs=1e-9)


def test_command_prints_figures(tmp_path):
    folder = folder_of(tmp_path, ["ramp_ideal.csv", "ramp_code100_up.csv"])
    done = subprocess.run([sys.executable, "-m", "coeda.mcstats", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert int(printed["samples"]) == 2
    assert float(printed["dnl_lsb_worst"]) == pytest.approx(1.0, abs=1e-6)
    assert float(printed["tue_mean_3sigma_lsb"]) == pytest.approx(2.0, abs=1e-6)
    assert int(printed["tue_over_limit"]) == 0


@pytest.mark.parametrize("names", [[], ["ramp_ideal.csv", "ramp_truncated.csv"], ["ramp_garbled.csv"]])
def test_missing_or_bad_records_fail(tmp_path, names):
    folder = folder_of(tmp_path, names)
    done = subprocess.run([sys.executable, "-m", "coeda.mcstats", str(folder)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "samples" not in done.stdout


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        mcstats.records([tmp_path / "nowhere"])
