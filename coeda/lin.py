# ------------------------------------------------------------------
# lin.py   INL, DNL, gain and offset of a code sweep
# ------------------------------------------------------------------
"""python3 -m coeda.lin SWEEP.csv prints the static linearity of a DAC transfer curve.

The record has the columns code and out_v, one row for each of the 2**bits codes, in any
order. INL and DNL are taken against the line through the two end codes (endpoint fit).
Gain is the measured span over the ideal one and offset is code 0 against VREFL, in LSB.
Total unadjusted error is the largest distance of any code from its ideal level, in LSB.
"""

import argparse

from .readers import RecordError, fail, read_columns

IDEAL_STEPS = 272


def curves(levels):
    """(step, inl, dnl) in LSB of the endpoint fit. dnl[code] is the step into code, dnl[0] = 0."""
    count = len(levels)
    if count < 3:
        raise RecordError("a transfer curve needs at least three codes")
    step = (levels[-1] - levels[0]) / (count - 1)
    if step == 0:
        raise RecordError("the curve is flat: the two end codes give the same output")
    inl = [(level - levels[0] - code * step) / step for code, level in enumerate(levels)]
    dnl = [0.0] + [(levels[code] - levels[code - 1]) / step - 1 for code in range(1, count)]
    return step, inl, dnl


def linearity(levels, vrefl=0.2, vrefh=0.8):
    step, inl, dnl = curves(levels)
    inl_code = max(range(len(inl)), key=lambda code: abs(inl[code]))
    dnl_code = max(range(len(dnl)), key=lambda code: abs(dnl[code]))
    ideal_step = (vrefh - vrefl) / IDEAL_STEPS
    unadjusted = [abs(level - vrefl - code * ideal_step) / ideal_step for code, level in enumerate(levels)]
    return {
        "inl_lsb": abs(inl[inl_code]),
        "dnl_lsb": abs(dnl[dnl_code]),
        "inl_code": inl_code,
        "dnl_code": dnl_code,
        "gain": step / ideal_step,
        "offset_lsb": (levels[0] - vrefl) / ideal_step,
        "tue_lsb": max(unadjusted),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.lin", description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--vrefl", type=float, default=0.2)
    parser.add_argument("--vrefh", type=float, default=0.8)
    args = parser.parse_args(argv)
    try:
        levels = read_columns(args.record, "code", "out_v", 2 ** args.bits)
        figures = linearity(levels, args.vrefl, args.vrefh)
    except RecordError as error:
        fail(error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
