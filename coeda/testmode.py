# ------------------------------------------------------------------
# testmode.py   The testmode bench: every code at ATEST against OUT's DC value
# ------------------------------------------------------------------
"""python3 -m coeda.testmode runs the testmode bench inside a sign-off run folder.

The specification asks for every code at the test pin within 1 LSB of its DC value by
the end of its 1 us step, on transistors at every corner. This command runs, one after
the other and one thread each, at the corner that $SIGNOFF_HEADER names:

- benches/sweep.sp, the sweep bench's .dc sweep of coeda_analog, whose sweep.csv gives
  OUT's DC value at each code (test mux open, so the mux's drop counts in the error);
- benches/testmode_cosim.sp, the analog macro on transistors through all 256 codes and
  two clock periods more, with the routed sequencer's gate-level netlist in Icarus
  behind ngspice's d_cosim;
- benches/testmode_run.sp once for each segment of SEGMENTS, the whole macro with the
  routed sequencer on transistors: from the supply ramp and reset through the first
  codes, across the carries into codes 64, 128 and 192, and through code 255 to two
  clock periods past its end. A later segment starts with RST_N and TEST high and the
  counter's flip-flops preset, through .ic on their storage nodes, to the code before
  its first one.

ATEST and DONE are read 10 ns before each clock edge. Every code read is compared with
OUT's DC value (code_err_lsb, worst_code), ATEST in the two periods after code 255 with
code 255's DC value (end_hold_lsb), and DONE must be low while a code is presented and
high after the edge that ends code 255 (done_errors). Each figure is the worst of both
kinds of run. testmode.csv holds the level of every code in the long run. The command
exits non-zero when a simulation fails or a record is short.
"""

import math
import os
import re
import subprocess
import sys
from collections import Counter, namedtuple
from pathlib import Path

from .readers import RecordError, read_columns
from .seq import spice_cells, verilog_cells

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_DECK = ROOT / "benches" / "sweep.sp"
RUN_DECK = ROOT / "benches" / "testmode_run.sp"
COSIM_DECK = ROOT / "benches" / "testmode_cosim.sp"
ROUTED_VERILOG = ROOT / "build" / "seq" / "coeda_seq.v"
COMPILED = ROOT / "build" / "seq" / "coeda_seq.vvp"
UPPER_CELLS = ROOT / "cells" / "coeda.spice"
COSIM_CELLS = ROOT / "cells" / "coeda_cosim.spice"
ANALOG_CELLS = ROOT / "cells" / "coeda_analog.spice"

CODES = 256
PERIOD = 1e-6
SAMPLE_BEFORE_EDGE = 10e-9
HOLD_PERIODS = 2
LSB = (0.8 - 0.2) / 272          # the network's step: VREFH - VREFL over 272
# A preset that did not take shows as a level far from the code before the segment.
PRESET_TOLERANCE_LSB = 4

# One transient: its deck, the code that the counter is preset to (None
# for a run from the supply ramp), and the first and last code it reads.
Run = namedtuple("Run", "name template preset first last")
LONG_RUN = Run("testmode_cosim", COSIM_DECK, None, 0, CODES - 1)
SEGMENTS = [Run("testmode_start", RUN_DECK, None, 0, 2),
            Run("testmode_carry64", RUN_DECK, 62, 63, 65),
            Run("testmode_carry128", RUN_DECK, 126, 127, 129),
            Run("testmode_carry192", RUN_DECK, 190, 191, 193),
            Run("testmode_end", RUN_DECK, 252, 253, CODES - 1)]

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


def first_edge(run):
    """Time from which the run's first code is presented."""
    return 7e-6 if run.preset is None else 1e-6


def sample_times(run):
    """Code and time at which ATEST is read, 10 ns before the edge that ends the code."""
    return [(code, first_edge(run) + (code - run.first + 1) * PERIOD - SAMPLE_BEFORE_EDGE)
            for code in range(run.first, run.last + 1)]


def hold_times(run):
    """Times in the periods after the edge that ends code 255, for a run that reaches it."""
    if run.last != CODES - 1:
        return []
    end = sample_times(run)[-1][1]
    return [end + period * PERIOD for period in range(1, HOLD_PERIODS + 1)]


def stop_time(run):
    return max([time for _, time in sample_times(run)] + hold_times(run)) + 2 * SAMPLE_BEFORE_EDGE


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


def deck(template, header, netlist, body, upper=UPPER_CELLS):
    """The template with the corner's models, the cells (with the kit's logic cells that
    coeda_seq uses) and the levels above them."""
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{upper}"']
    return assemble(template, includes, body)


def control(record, analysis, vector):
    return [".control", f"save {vector}", analysis, f"wrdata {record} {vector}", ".endc"]


def routed_verilog(netlist_path):
    """The routed sequencer's gate-level netlist, once it holds the same cells as the SPICE
    netlist that signoff simulates, so that both kinds of run see one routed block."""
    try:
        verilog = ROUTED_VERILOG.read_text()
    except OSError as error:
        raise BenchError(f"{ROUTED_VERILOG}: {error.strerror}; make seq writes it") from None
    _, in_spice = spice_cells(Path(netlist_path).read_text(), netlist_path)
    in_verilog = verilog_cells(verilog)
    if not in_verilog or Counter(in_verilog) != Counter(in_spice):
        raise BenchError(f"{ROUTED_VERILOG} ({len(in_verilog)} cells) is not the routed block in "
                         f"{netlist_path} ({len(in_spice)} cells); make seq rebuilds both")
    return ROUTED_VERILOG


def cosim_cells(folder, netlist_path):
    """Write folder/coeda_cosim.spice, the cosim level with its compiled sequencer linked
    beside it, since ngspice lowers the case of a path in sim_args. Returns its path."""
    routed_verilog(netlist_path)
    if not COMPILED.is_file():
        raise BenchError(f"{COMPILED} is missing; make seq compiles it")
    link = Path(folder) / COMPILED.name
    link.unlink(missing_ok=True)
    link.symlink_to(COMPILED)
    text = COSIM_CELLS.read_text()
    for old, new in ((f"$ROOT/{COMPILED.relative_to(ROOT)}", COMPILED.name),
                     (f".include {ANALOG_CELLS.name}", f'.include "{ANALOG_CELLS}"')):
        if old not in text:
            raise BenchError(f"{COSIM_CELLS} no longer holds {old}")
        text = text.replace(old, new)
    path = Path(folder) / COSIM_CELLS.name
    path.write_text(text)
    return path


def write_decks(folder, header, netlist_path):
    """Write the reference, the long run and the segment decks. Returns [(name, deck file)]."""
    netlist = Path(netlist_path).read_text()
    cosim = cosim_cells(folder, netlist_path)
    decks = [("sweep", deck(REFERENCE_DECK, header, netlist_path, []))]
    for run in [LONG_RUN, *SEGMENTS]:
        body = []
        if run.template == RUN_DECK:
            body += [f".param preset = {int(run.preset is not None)}"]
        if run.preset is not None:
            body += preset(netlist, run.preset)
        body += control(f"{run.name}.txt", f"tran 20n {stop_time(run):.9g}", "v(atest) v(done)")
        upper = cosim if run.template == COSIM_DECK else UPPER_CELLS
        decks.append((run.name, deck(run.template, header, netlist_path, body, upper)))
    return save_decks(folder, decks)


def save_decks(folder, decks):
    """Write each (name, text) as folder/name.sp. Returns [(name, deck file)]."""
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


def run_figures(run, rows, reference, vdd):
    """({code: ATEST}, [hold error in LSB], DONE errors) of one run's record."""
    if run.preset is not None:
        before = level_at([(time, atest) for time, atest, _ in rows], first_edge(run) - SAMPLE_BEFORE_EDGE)
        if abs(before - reference[run.preset]) / LSB > PRESET_TOLERANCE_LSB:
            raise BenchError(f"{run.name}: ATEST is {before:.4f} V before the first edge, not near code "
                             f"{run.preset}'s {reference[run.preset]:.4f} V; the preset did not take")
    atest = [(time, value) for time, value, _ in rows]
    done = [(time, value) for time, _, value in rows]
    levels = {code: level_at(atest, time) for code, time in sample_times(run)}
    holds = [abs(level_at(atest, time) - reference[CODES - 1]) / LSB for time in hold_times(run)]
    errors = sum(level_at(done, time) > vdd / 2 for _, time in sample_times(run))
    errors += sum(level_at(done, time) < vdd / 2 for time in hold_times(run))
    return levels, holds, errors


def compare(folder, vdd):
    """Levels of the long run, the reference and the figures from the records in folder."""
    try:
        reference = read_columns(Path(folder) / "sweep.csv", "code", "out_v", CODES)
    except RecordError as error:
        raise BenchError(str(error)) from None
    worst = {"code_err_lsb": (-1.0, None), "end_hold_lsb": -1.0, "done_errors": 0}
    for run in [LONG_RUN, *SEGMENTS]:
        rows = read_vectors(Path(folder) / f"{run.name}.txt", 2, until=stop_time(run) - 2 * SAMPLE_BEFORE_EDGE)
        levels, holds, errors = run_figures(run, rows, reference, vdd)
        if run is LONG_RUN:
            long_levels = levels
        for code, level in levels.items():
            error = abs(level - reference[code]) / LSB
            if error > worst["code_err_lsb"][0]:
                worst["code_err_lsb"] = (error, code)
        worst["end_hold_lsb"] = max([worst["end_hold_lsb"], *holds])
        worst["done_errors"] += errors
    figures = {"code_err_lsb": worst["code_err_lsb"][0], "worst_code": worst["code_err_lsb"][1],
               "end_hold_lsb": worst["end_hold_lsb"], "done_errors": worst["done_errors"]}
    return long_levels, reference, figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        decks = write_decks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        for one in decks:
            simulate(folder, [one])
        levels, reference, figures = compare(folder, float(os.environ["SIGNOFF_VDD"]))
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
