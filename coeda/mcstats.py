# ------------------------------------------------------------------
# mcstats.py   Statistics of a mismatch run of the sweep bench
# ------------------------------------------------------------------
"""python3 -m coeda.mcstats FOLDER... prints worst, mean and sigma of the static figures.

Every file named sweep.csv (sweep12.csv with --bits 12) below the folders is one mismatch
sample of the transfer curve.
Gain error is in percent of the ideal span. The worst of a signed figure is the one of
largest magnitude. DNL is also given as mean plus three sigma and as the share of samples
at 0.25 LSB or less, and total unadjusted error as mean plus three sigma and as the count
of samples above 3 LSB.
"""

import argparse
import math
from pathlib import Path

from . import lin
from .readers import RecordError, fail, read_columns

FIGURES = ("dnl_lsb", "inl_lsb", "offset_lsb", "gain_error_pct", "tue_lsb")
TUE_LIMIT_LSB = 3


def records(folders, name="sweep.csv"):
    found = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RecordError(f"{folder}: no such folder")
        found += sorted(folder.rglob(name))
    if not found:
        raise RecordError(f"no {name} below {', '.join(str(folder) for folder in folders)}")
    return found


def sample_figures(path, bits=8):
    figures = lin.linearity(read_columns(path, "code", "out_v", 2 ** bits), bits=bits)
    figures["gain_error_pct"] = (figures["gain"] - 1) * 100
    return figures


def summary(samples):
    result = {}
    for name in FIGURES:
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
        result[name] = {"worst": max(values, key=abs), "mean": mean, "sigma": sigma}
    dnl = result["dnl_lsb"]
    result["dnl_mean_3sigma_lsb"] = dnl["mean"] + 3 * dnl["sigma"]
    result["dnl_yield_025"] = sum(sample["dnl_lsb"] <= 0.25 for sample in samples) / len(samples)
    tue = result["tue_lsb"]
    result["tue_mean_3sigma_lsb"] = tue["mean"] + 3 * tue["sigma"]
    result["tue_over_limit"] = sum(sample["tue_lsb"] > TUE_LIMIT_LSB for sample in samples)
    result["samples"] = len(samples)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.mcstats", description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--bits", type=int, choices=(8, 12), default=8,
                        help="12 reads the sweep12 bench's sweep12.csv of all 4096 codes")
    args = parser.parse_args(argv)
    name = "sweep.csv" if args.bits == 8 else "sweep12.csv"
    try:
        result = summary([sample_figures(path, args.bits) for path in records(args.folders, name)])
    except RecordError as error:
        fail(error)
    print(f"samples = {result['samples']}")
    for name in FIGURES:
        for key in ("worst", "mean", "sigma"):
            print(f"{name}_{key} = {result[name][key]:.6g}")
    print(f"dnl_mean_3sigma_lsb = {result['dnl_mean_3sigma_lsb']:.6g}")
    print(f"dnl_yield_025 = {result['dnl_yield_025']:.6g}")
    print(f"tue_mean_3sigma_lsb = {result['tue_mean_3sigma_lsb']:.6g}")
    print(f"tue_over_limit = {result['tue_over_limit']}")


if __name__ == "__main__":
    main()
