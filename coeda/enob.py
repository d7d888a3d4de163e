# ------------------------------------------------------------------
# enob.py   ENOB of a coherently sampled sine
# ------------------------------------------------------------------
"""python3 -m coeda.enob SINE.csv prints SINAD and ENOB = (SINAD - 1.76) / 6.02.

The record has the columns sample and out_v, one row for each of the points (1024 by
default), in any order. The sine must be coherent: a whole number of cycles in the record,
so no window is applied and the fundamental sits in one bin.
"""

import argparse
import math

import numpy

from .readers import RecordError, fail, read_columns


def sinad(samples):
    count = len(samples)
    if count < 16:
        raise RecordError("a sine record needs at least 16 points")
    spectrum = numpy.abs(numpy.fft.rfft(numpy.asarray(samples, dtype=float))) ** 2
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] /= 2
    fundamental = int(numpy.argmax(spectrum))
    signal = spectrum[fundamental]
    rest = spectrum.sum() - signal
    if signal == 0:
        raise RecordError("the record holds no sine")
    if rest == 0:
        return math.inf, fundamental
    return 10 * math.log10(signal / rest), fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.enob", description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--points", type=int, default=1024)
    args = parser.parse_args(argv)
    try:
        samples = read_columns(args.record, "sample", "out_v", args.points)
        ratio, fundamental = sinad(samples)
    except RecordError as error:
        fail(error)
    print(f"sinad_db = {ratio:.6g}")
    print(f"enob_bits = {(ratio - 1.76) / 6.02:.6g}")
    print(f"cycles = {fundamental}")


if __name__ == "__main__":
    main()
