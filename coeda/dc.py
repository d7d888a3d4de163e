# ------------------------------------------------------------------
# dc.py   DC transfer from network and buffer, both widths
# ------------------------------------------------------------------
"""python3 -m coeda.dc --bits 8|12 runs the sweep or sweep12 bench inside a sign-off run folder.

The buffer's input draws no DC current, so OUT's DC level at a code is the buffer's transfer
curve taken at the network's level for that code. The command runs, one thread each, at the
corner that $SIGNOFF_HEADER names:

- the network alone over the codes (benches/ladder.sp, or benches/ladder12.sp);
- benches/buffer_dc.sp, a .dc of the buffer over its input in 10 mV steps;
- at the nominal draw only, the whole analog core at a few codes (benches/sweep.sp, or
  benches/core12.sp), whose levels the composed curve must repeat (core_err_lsb).

The 8-bit reads all 256 codes. The 12-bit reads the codes of `python3 -m coeda.lin --codes
carries`, or all 4096 with COEDA12_CODES=all in the environment, and COEDA12_SOURCE_OHMS
feeds its network's references through another resistance than 1 ohm (without the core's
check, whose deck keeps 1 ohm). sweep.csv (sweep12.csv)
holds code, vlad_v and out_v, and the figures are those of coeda.lin against the ideal LSB.
The command exits non-zero when a simulation fails or a record is short.
"""

import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy

from . import lin
from .readers import RecordError
from .testmode import OWN_CELLS, BenchError, read_vectors, save_decks, simulate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
BUFFER_DECK = BENCHES / "buffer_dc.sp"
VREFL, VREFH = 0.2, 0.8
BUFFER_STEP = 10e-3
BUFFER_SPAN = (0.19, 0.77)

Width = namedtuple("Width", "bits ladder core analog record check")
WIDTHS = {
    8: Width(8, BENCHES / "ladder.sp", BENCHES / "sweep.sp", CELLS / "coeda_analog.spice", "sweep.csv",
             [0, 1, 15, 16, 127, 128, 254, 255]),
    12: Width(12, BENCHES / "ladder12.sp", BENCHES / "core12.sp", CELLS / "coeda12_analog.spice", "sweep12.csv",
              [0, 1, 15, 16, 255, 256, 2047, 2048, 4095]),
}
CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc[^\n]*\n?")


def lsb(bits):
    return (VREFH - VREFL) / lin.IDEAL_STEPS[bits]


def codes_to_read(width):
    if width.bits == 8:
        return list(range(256))
    choice = os.environ.get("COEDA12_CODES", "carries")
    if choice == "all":
        return list(range(2 ** width.bits))
    if choice == "carries":
        return lin.carry_codes(width.bits)
    raise BenchError(f"COEDA12_CODES={choice}: expected all or carries")


def deck(template, header, netlist, upper, body):
    """The template's title, the corner's models, the cells and the level above them, then
    the template without its own cells and control section, then body."""
    title, rest = Path(template).read_text().split("\n", 1)
    rest = CONTROL.sub("", OWN_CELLS.sub("", rest))
    head = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{upper}"']
    return "\n".join([title, *head, rest, *body, ".end", ""])


def code_source(codes):
    """BCODE of ladder12.sp and core12.sp: the sweep index to the code plus one half."""
    pairs = ", ".join(f"{index}, {code + 0.5}" for index, code in enumerate(codes))
    return f"BCODE  code    0       V = pwl(v(index), {pairs})"


def sweep(record, source, start, stop, step, vectors):
    return [".control", "set num_threads=1", "set numdgt=10", f"save {vectors}",
            f"dc {source} {start} {stop} {step}", f"wrdata {record} {vectors}", ".endc"]


def ladder_body(width, codes, record):
    if width.bits == 8:
        return sweep(record, "VCODE", codes[0] + 0.5, codes[-1] + 0.5, 1, "v(code) v(vlad)")
    return [code_source(codes), *sweep(record, "VINDEX", 0, len(codes) - 1, 1, "v(code) v(vlad)")]


def core_body(width, record):
    """The whole core at the check codes. sweep.sp steps VCODE, so the 8-bit takes one
    operating point a code; core12.sp maps a sweep index to the code as ladder12.sp does."""
    if width.bits == 12:
        return [code_source(width.check),
                *sweep(record, "VINDEX", 0, len(width.check) - 1, 1, "v(code) v(out)")]
    lines = [".control", "set num_threads=1", "set numdgt=10"]
    for code in width.check:
        lines += [f"alter VCODE = {code + 0.5}", "op", "let level = v(out)",
                  f'echo "{code} {code + 0.5} $&level" >> {record}']
    return lines + [".endc"]


REFERENCE_FEEDS = re.compile(r"(?m)^(RREF[HL]\s+\S+\s+\S+\s+)1$")


def feeds(text, width):
    """The network deck with each reference fed through COEDA12_SOURCE_OHMS, when it is set
    (the 12-bit's benches use 1 ohm)."""
    ohms = os.environ.get("COEDA12_SOURCE_OHMS")
    if ohms is None:
        return text
    try:
        value = float(ohms)
    except ValueError:
        raise BenchError(f"COEDA12_SOURCE_OHMS={ohms} is not a resistance") from None
    if width.bits != 12 or value <= 0:
        raise BenchError("COEDA12_SOURCE_OHMS takes a positive resistance, for the 12-bit only")
    text, count = REFERENCE_FEEDS.subn(lambda match: f"{match[1]}{value:g}", text)
    if count != 2:
        raise BenchError(f"{width.ladder} no longer feeds VREFH and VREFL through 1 ohm")
    return text


def write_decks(folder, header, netlist, width, codes, nominal, reference="ladder"):
    """The network, buffer and (at the nominal draw) core decks. Returns [(name, deck file)]."""
    decks = [(reference, feeds(deck(width.ladder, header, netlist, width.analog,
                                    ladder_body(width, codes, f"{reference}.txt")), width)),
             ("buffer", deck(BUFFER_DECK, header, netlist, width.analog,
                             sweep("buffer.txt", "VIN", *BUFFER_SPAN, BUFFER_STEP, "v(inp) v(out)")))]
    if nominal and "COEDA12_SOURCE_OHMS" not in os.environ:
        decks.append(("core", deck(width.core, header, netlist, width.analog, core_body(width, "core.txt"))))
    return save_decks(folder, decks)


def coded(path, codes):
    """{code: level} from a record of v(code) and a level, one row per listed code."""
    rows = read_vectors(path, 2)
    if len(rows) != len(codes):
        raise BenchError(f"{path}: {len(rows)} rows for {len(codes)} codes")
    levels = {}
    for (_, code, level), expected in zip(rows, codes):
        if int(code) != expected:
            raise BenchError(f"{path}: code {code} where {expected + 0.5} was swept")
        levels[expected] = level
    return levels


def core_levels(path, codes):
    """{code: OUT} from the 8-bit core deck's lines of code, swept value and OUT."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    try:
        found = {int(words[0]): float(words[2]) for words in lines if len(words) == 3}
    except ValueError:
        raise BenchError(f"{path}: not a record of codes and levels") from None
    if len(lines) != len(codes) or sorted(found) != sorted(codes):
        raise BenchError(f"{path}: {len(lines)} lines for the {len(codes)} check codes")
    return found


def buffer_curve(path):
    rows = numpy.array(read_vectors(path, 2))
    expected = round((BUFFER_SPAN[1] - BUFFER_SPAN[0]) / BUFFER_STEP) + 1
    if len(rows) != expected or numpy.any(numpy.diff(rows[:, 1]) <= 0):
        raise BenchError(f"{path}: {len(rows)} rows, expected {expected} rising inputs")
    return rows[:, 1], rows[:, 2]


def compose(network, inputs, outputs):
    """OUT for each network level. The buffer's error, not OUT, is interpolated, since it
    is nearly flat between the 10 mV points (0.0002 LSB12 from a 2 mV sweep at tt)."""
    levels = numpy.array(list(network.values()))
    if levels.min() < inputs[0] or levels.max() > inputs[-1]:
        raise BenchError(f"network levels {levels.min():.4f} to {levels.max():.4f} V leave the buffer's sweep")
    return dict(zip(network, levels + numpy.interp(levels, inputs, outputs - inputs)))


def nominal_draw(header):
    """True unless the header switches the kit's mismatch on."""
    text = Path(header).read_text()
    return "MC_MM_SWITCH=1" not in text.replace(" ", "")


def transfer(folder, header, netlist, width, codes, reference="ladder"):
    """(network, OUT, core error in LSB or None): run the decks and compose the curve."""
    nominal = nominal_draw(header)
    for one in write_decks(folder, header, netlist, width, codes, nominal, reference):
        simulate(folder, [one])
    network = coded(Path(folder) / f"{reference}.txt", codes)
    out = compose(network, *buffer_curve(Path(folder) / "buffer.txt"))
    error = None
    if nominal and "COEDA12_SOURCE_OHMS" not in os.environ:
        if width.bits == 8:
            core = core_levels(Path(folder) / "core.txt", width.check)
        else:
            core = coded(Path(folder) / "core.txt", width.check)
        missing = [code for code in width.check if code not in out]
        if missing:
            raise BenchError(f"the check codes {missing} were not swept")
        error = max(abs(core[code] - out[code]) for code in width.check) / lsb(width.bits)
    return network, out, error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.dc", description=__doc__.split("\n")[0])
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), required=True)
    args = parser.parse_args(argv)
    width = WIDTHS[args.bits]
    folder = os.environ["SIGNOFF_DIR"]
    try:
        codes = codes_to_read(width)
        network, out, error = transfer(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       width, codes)
        levels = [out[code] for code in codes]
        if len(codes) == 2 ** width.bits:
            figures = lin.linearity(levels, VREFL, VREFH, width.bits)
        else:
            figures = lin.sparse_linearity(codes, levels, VREFL, VREFH, width.bits)
        if error is not None:
            figures["core_err_lsb"] = error
    except (BenchError, RecordError) as failure:
        print(f"dc: {failure}", file=sys.stderr)
        sys.exit(1)
    with open(Path(folder) / width.record, "w") as record:
        record.write("code,out_v,vlad_v\n")
        for code in codes:
            record.write(f"{code},{out[code]:.10g},{network[code]:.10g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
