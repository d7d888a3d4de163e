# ------------------------------------------------------------------
# lin.py   INL, DNL, gain and offset of a code sweep
# ------------------------------------------------------------------
"""python3 -m coeda.lin SWEEP.csv prints the static linearity of a DAC transfer curve.

The record has the columns code and out_v, one row for each of the 2**bits codes, in any
order. INL and DNL are taken against the line through the two end codes (endpoint fit).
Gain is the measured span over the ideal one and offset is code 0 against VREFL, in LSB.
Total unadjusted error is the largest distance of any code from its ideal level, in LSB.

With --codes carries the record holds exactly the codes on both sides of every transition
of bit 4 or above, the single-bit codes and both ends. INL is then taken at those codes
and DNL at the steps into a code whose lower neighbour is there too.
"""

import argparse

from .readers import RecordError, fail, read_columns

# The span in LSB: radix-16 ladders joined through Rs give 2**bits codes
# plus 2**(bits - 4) plus ... plus 16 steps up to VREFH.
IDEAL_STEPS = {8: 272, 12: 4368}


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


def carry_codes(bits):
    """Both sides of every transition of bit 4 or above, the single-bit codes and both ends."""
    codes = {0, 2 ** bits - 1} | {1 << bit for bit in range(bits)}
    for group in range(1, 2 ** (bits - 4)):
        codes |= {16 * group - 1, 16 * group}
    return sorted(codes)


def sparse_linearity(codes, levels, vrefl=0.2, vrefh=0.8, bits=12):
    """linearity() of a curve known only at the listed codes, which hold both ends."""
    top = 2 ** bits - 1
    level = dict(zip(codes, levels))
    if len(level) != len(codes) or 0 not in level or top not in level:
        raise RecordError(f"a sparse curve needs distinct codes with 0 and {top}")
    step = (level[top] - level[0]) / top
    if step == 0:
        raise RecordError("the curve is flat: the two end codes give the same output")
    inl = {code: (value - level[0] - code * step) / step for code, value in level.items()}
    dnl = {code: (value - level[code - 1]) / step - 1 for code, value in level.items() if code - 1 in level}
    if not dnl:
        raise RecordError("no two neighbouring codes to take a step from")
    return summary(level, step, inl, dnl, vrefl, vrefh, bits)


def linearity(levels, vrefl=0.2, vrefh=0.8, bits=8):
    step, inl, dnl = curves(levels)
    return summary(dict(enumerate(levels)), step, dict(enumerate(inl)), dict(enumerate(dnl)), vrefl, vrefh, bits)


def summary(level, step, inl, dnl, vrefl, vrefh, bits):
    """The printed figures from {code: level}, the fitted step and {code: INL} and {code: DNL}."""
    inl_code = max(inl, key=lambda code: abs(inl[code]))
    dnl_code = max(dnl, key=lambda code: abs(dnl[code]))
    ideal_step = (vrefh - vrefl) / IDEAL_STEPS[bits]
    unadjusted = [abs(value - vrefl - code * ideal_step) / ideal_step for code, value in level.items()]
    return {
        "inl_lsb": abs(inl[inl_code]),
        "dnl_lsb": abs(dnl[dnl_code]),
        "inl_code": inl_code,
        "dnl_code": dnl_code,
        "gain": step / ideal_step,
        "offset_lsb": (level[0] - vrefl) / ideal_step,
        "tue_lsb": max(unadjusted),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.lin", description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--bits", type=int, choices=sorted(IDEAL_STEPS), default=8)
    parser.add_argument("--codes", choices=("all", "carries"), default="all")
    parser.add_argument("--vrefl", type=float, default=0.2)
    parser.add_argument("--vrefh", type=float, default=0.8)
    args = parser.parse_args(argv)
    try:
        if args.codes == "carries":
            codes = carry_codes(args.bits)
            levels = read_columns(args.record, "code", "out_v", 2 ** args.bits, codes)
            figures = sparse_linearity(codes, levels, args.vrefl, args.vrefh, args.bits)
        else:
            levels = read_columns(args.record, "code", "out_v", 2 ** args.bits)
            figures = linearity(levels, args.vrefl, args.vrefh, args.bits)
    except RecordError as error:
        fail(error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
