# ------------------------------------------------------------------
# testmode.py   The testmode bench: every code at ATEST against OUT's DC value
# ------------------------------------------------------------------
"""python3 -m coeda.testmode runs the testmode bench inside a sign-off run folder.

The specification asks for every code at the test pin within 1 LSB of its DC value by
the end of its 1 us step, on transistors at every corner. This command runs, side by
side and one thread each, at the corner that $SIGNOFF_HEADER names:

- benches/sweep.sp, the sweep bench's .dc sweep of coeda_analog, whose sweep.csv gives
  OUT's DC value at each code (test mux open, so the mux's drop counts in the error);
- benches/testmode_run.sp four times, the whole macro with its sequencer in test mode at
  1 MHz, each run stepping through 64 of the 256 codes. The first starts from the supply
  ramp and reset and counts from code 0. Each later one starts with RST_N and TEST high
  and the counter's flip-flops preset, through .ic on their storage nodes, to the code
  before its first one, so that every step from one code to the next is simulated.

ATEST is read 10 ns before the clock edge that ends each code and compared with the DC
value of OUT. It prints code_err_lsb, the largest error, and worst_code, and writes
testmode.csv (code, atest_v, dc_v). It exits non-zero when a simulation fails or its
record is short.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .readers import RecordError, read_columns

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_DECK = ROOT / "benches" / "sweep.sp"
RUN_DECK = ROOT / "benches" / "testmode_run.sp"
UPPER_CELLS = ROOT / "cells" / "coeda.spice"

CODES = 256
SEGMENTS = 4
PERIOD = 1e-6
SAMPLE_BEFORE_EDGE = 10e-9
LSB = (0.8 - 0.2) / 272          # the network's step: VREFH - VREFL over 272
# A preset that did not take shows as a level far from the code before the segment.
PRESET_TOLERANCE_LSB = 4

# Storage node and its complement in each flip-flop cell. The three drive
# strengths of dfrtp share one core and its node names.
FLOP = {"sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
        "sky130_fd_sc_hd__dfrtp_2": ("a_1108_47#", "a_1283_21#"),
        "sky130_fd_sc_hd__dfrtp_4": ("a_1108_47#", "a_1283_21#"),
        "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1602_47#")}
# A template's own include of the project's cells, which this command gives instead
OWN_CELLS = re.compile(r"(?im)^\.include\s+\S*\bcells/\S+\n")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Unable to open|^Too (few|many) parameters", re.M)


class BenchError(Exception):
    """A simulation failed or left a short record."""


def segments():
    """(index, first code, last code) of each run."""
    size = CODES // SEGMENTS
    return [(index, index * size, (index + 1) * size - 1) for index in range(SEGMENTS)]


def first_edge(index):
    """Time from which the segment's first code is presented."""
    return 7e-6 if index == 0 else 1e-6


def sample_times(index, first, last):
    """Code and time at which ATEST is read, 10 ns before the edge that ends the code."""
    return [(code, first_edge(index) + (code - first + 1) * PERIOD - SAMPLE_BEFORE_EDGE)
            for code in range(first, last + 1)]


def flip_flops(netlist):
    """{register: (instance, cell)} of the flip-flops in subcircuit coeda_seq. The routed
    netlist names each register's instance after its RTL signal (Xcount_0 holds count[0]),
    since an output buffer can take over the signal's own net."""
    body = re.search(r"(?ims)^\.subckt\s+coeda_seq\b(.*?)^\.ends", netlist)
    if not body:
        raise BenchError("the netlist holds no subcircuit coeda_seq")
    found = {}
    for line in re.sub(r"\n\+", " ", body[1]).split("\n"):
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1] in FLOP:
            found[words[0][1:].lower()] = (words[0].lower(), words[-1])
    return found


def preset(netlist, code):
    """.ic lines that leave the counter at code, the test synchroniser set, DONE clear and the
    power-down synchroniser clear, so that the clock gate is open from the first edge."""
    state = {f"count_{bit}": (code >> bit) & 1 for bit in range(8)}
    state |= {"done": 0, "test_sync_0": 1, "test_sync_1": 1, "pd_sync_0": 0, "pd_sync_1": 0}
    flops = flip_flops(netlist)
    missing = sorted(set(state) - set(flops))
    if missing:
        raise BenchError(f"coeda_seq has no flip-flop named {', '.join(missing)}")
    lines, level = [], {0: "0", 1: "{vdd}"}
    for register, value in state.items():
        instance, cell = flops[register]
        stored, inverse = FLOP[cell]
        path = f"xdut.xseq.{instance}"
        lines += [f".ic v({path}.{stored})={level[value]} v({path}.{inverse})={level[1 - value]}"]
    return lines


def assemble(template, head, body):
    """The template's title, head, the template without its own cells, then body."""
    title, rest = Path(template).read_text().split("\n", 1)
    rest = OWN_CELLS.sub("", rest)
    return "\n".join([title, *head, rest, *body, ".end", ""])


def deck(template, header, netlist, body):
    """The template with the corner's models, the cells (with the kit's logic cells that
    coeda_seq uses) and the levels above them."""
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{UPPER_CELLS}"']
    return assemble(template, includes, body)


def control(record, analysis, vector):
    return [".control", f"save {vector}", analysis, f"wrdata {record} {vector}", ".endc"]


def write_decks(folder, header, netlist_path):
    """Write the reference and the segment decks. Returns [(name, deck file)]."""
    netlist = Path(netlist_path).read_text()
    decks = [("sweep", deck(REFERENCE_DECK, header, netlist_path, []))]
    for index, first, last in segments():
        stop = sample_times(index, first, last)[-1][1] + 2 * SAMPLE_BEFORE_EDGE
        body = [f".param preset = {int(index > 0)}"]
        if index:
            body += preset(netlist, first - 1)
        body += control(f"testmode_run{index}.txt", f"tran 20n {stop:.9g}", "v(atest)")
        decks.append((f"testmode_run{index}", deck(RUN_DECK, header, netlist_path, body)))
    written = []
    for name, text in decks:
        path = Path(folder) / f"{name}.sp"
        path.write_text(text)
        written.append((name, path))
    return written


def simulate(folder, decks):
    """Run every deck at once, one ngspice each. Raises BenchError naming each one that failed."""
    runs = []
    for name, path in decks:
        log = open(Path(folder) / f"{name}.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    failed = []
    for name, log, process in runs:
        code = process.wait()
        log.close()
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        found = FAILURE.search(text)
        if code or found:
            failed.append(f"{name} ({found[0].strip() if found else f'exit code {code}'})")
    if failed:
        raise BenchError(f"ngspice failed: {', '.join(failed)}; see the logs in {folder}")


def read_vectors(path, count, until=None):
    """Rows (x, y1 .. ycount) of a wrdata record of count vectors, which repeats x before each."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line[:80]}") from None
        if len(values) != 2 * count or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: expected {2 * count} finite numbers, found {line[:80]}")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise BenchError(f"{path}:{number}: the sweep columns disagree")
        rows.append((values[0], *values[1::2]))
    if not rows:
        raise BenchError(f"{path}: empty record")
    if until is not None and rows[-1][0] < until:
        raise BenchError(f"{path}: the record stops before {until:.4g}, at {rows[-1][0]:.4g}")
    return rows


def read_record(path, until):
    """Rows of (time, value) that wrdata wrote, reaching until."""
    return read_vectors(path, 1, until)


def level_at(rows, time):
    """Linear interpolation between the simulator's time points, as meas find at does."""
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, v0), (t1, v1) = rows[low], rows[high]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def compare(folder):
    """Levels, reference and figures from the records in folder."""
    try:
        reference = read_columns(Path(folder) / "sweep.csv", "code", "out_v", CODES)
    except RecordError as error:
        raise BenchError(str(error)) from None
    levels = {}
    for index, first, last in segments():
        times = sample_times(index, first, last)
        rows = read_record(Path(folder) / f"testmode_run{index}.txt", until=times[-1][1])
        if index:
            before = level_at(rows, first_edge(index) - SAMPLE_BEFORE_EDGE)
            if abs(before - reference[first - 1]) / LSB > PRESET_TOLERANCE_LSB:
                raise BenchError(f"segment {index}: ATEST is {before:.4f} V before the first edge, "
                                 f"not near code {first - 1}'s {reference[first - 1]:.4f} V; the preset did not take")
        for code, time in times:
            levels[code] = level_at(rows, time)
    errors = [abs(levels[code] - reference[code]) / LSB for code in range(CODES)]
    worst = max(range(CODES), key=errors.__getitem__)
    return levels, reference, {"code_err_lsb": errors[worst], "worst_code": worst}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        simulate(folder, write_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        levels, reference, figures = compare(folder)
    except BenchError as error:
        print(f"testmode: {error}", file=sys.stderr)
        sys.exit(1)
    with open(Path(folder) / "testmode.csv", "w") as record:
        record.write("code,atest_v,dc_v\n")
        for code in range(CODES):
            record.write(f"{code},{levels[code]:.9g},{reference[code]:.9g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
