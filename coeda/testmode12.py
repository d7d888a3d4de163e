# ------------------------------------------------------------------
# testmode12.py   The testmode12 bench: codes at ATEST against OUT's DC value
# ------------------------------------------------------------------
"""python3 -m coeda.testmode12 runs the testmode12 bench inside a sign-off run folder.

In test mode the 12-bit holds each code for two periods of the 1 MHz clock, so the whole
count takes 8.2 ms. This command runs short segments of it, one ngspice after the other and
one thread each, at the corner that $SIGNOFF_HEADER names:

- benches/ladder12.sp and benches/buffer_dc.sp, whose composition gives OUT's DC value at
  each code read (test mux open, so the mux's drop counts in the error), as coeda.dc does;
- benches/testmode12.sp once for each segment of SEGMENTS, the analog macro on transistors
  with the routed sequencer's gate-level netlist in Icarus behind d_cosim: from the supply
  ramp through codes 0 to 2, across each of H's 15 carries (codes 256 m - 1 to 256 m + 1),
  and through code 4095 to two periods past its end. A segment with a start code runs the
  co-simulation with +start, so the counter's first counting edge loads that code, which
  is a lead-in and is not read.

The command reads D, ATEST and DONE 10 ns before every rising clock edge. Each code read
must show for exactly two periods, and its level at the end of the second is compared with
OUT's DC value (code_err_lsb, worst_code), as is ATEST in the periods after code 4095
(end_hold_lsb). DONE must be low while a code is presented and high once code 4095's two
periods have passed (done_errors). With COEDA12_TESTMODE=chunkK the command runs codes
512 K to 512 K + 511 in one segment instead (make testmode12 runs all eight). testmode12.csv
holds every level read. The command exits
non-zero when a simulation fails, a record is short or the counter is not where it should be.
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

from . import dc
from .readers import RecordError
from .testmode import BenchError, deck, level_at, read_vectors, save_decks, simulate

ROOT = Path(__file__).resolve().parent.parent
RUN_DECK = ROOT / "benches" / "testmode12.sp"
COSIM_CELLS = ROOT / "cells" / "coeda12_cosim.spice"
ANALOG_CELLS = ROOT / "cells" / "coeda12_analog.spice"
COMPILED = ROOT / "build" / "seq12" / "coeda12_seq.vvp"

CODES = 4096
PERIOD = 1e-6
HOLD_PERIODS = 2
FIRST_EDGE = 8e-6
TEST_RISE = 5.5e-6
SAMPLE_BEFORE_EDGE = 10e-9
LSB = dc.lsb(12)
BITS = 12

# One transient: its start code (None for a run from code 0), and the
# first and last code it reads.
Segment = namedtuple("Segment", "name start first last")
SEGMENTS = ([Segment("testmode12_start", None, 0, 2)]
            + [Segment(f"testmode12_carry{256 * m}", 256 * m - 2, 256 * m - 1, 256 * m + 1)
               for m in range(1, 16)]
            + [Segment("testmode12_end", CODES - 4, CODES - 3, CODES - 1)])
# Outside CI the whole count runs as eight stretches of 512 codes, each
# inside the bench's time-out.
CHUNK = 512
CHUNKS = {f"chunk{index}": [Segment(f"testmode12_chunk{index}", CHUNK * index - 1 if index else None,
                                    CHUNK * index, CHUNK * index + CHUNK - 1)]
          for index in range(CODES // CHUNK)}


def segments():
    choice = os.environ.get("COEDA12_TESTMODE", "segments")
    if choice == "segments":
        return SEGMENTS
    if choice in CHUNKS:
        return CHUNKS[choice]
    raise BenchError(f"COEDA12_TESTMODE={choice}: expected segments or chunk0 to chunk{len(CHUNKS) - 1}")


def stop_time(segment):
    """Past the two periods of the last code read, and two more after code 4095. Code 0 shows
    until the second counting edge; a start code shows from the first."""
    if segment.start is None:
        end = FIRST_EDGE + PERIOD + segment.last * HOLD_PERIODS * PERIOD
    else:
        end = FIRST_EDGE + (segment.last - segment.start + 1) * HOLD_PERIODS * PERIOD
    if segment.last == CODES - 1:
        end += HOLD_PERIODS * PERIOD
    return end + PERIOD / 2


def cosim_cells(folder, start):
    """folder/coeda12_cosim.spice with its compiled sequencer linked beside it and the start
    code in its arguments. Returns its path."""
    if not COMPILED.is_file():
        raise BenchError(f"{COMPILED} is missing; make seq12 compiles it")
    link = Path(folder) / COMPILED.name
    if not link.exists():
        link.symlink_to(COMPILED)
    text = COSIM_CELLS.read_text()
    old = f'"$ROOT/{COMPILED.relative_to(ROOT)}"'
    new = f'"{COMPILED.name}"' + (f' "+start={start}"' if start is not None else "")
    for before, after in ((old, new), (f".include {ANALOG_CELLS.name}", f'.include "{ANALOG_CELLS}"')):
        if before not in text:
            raise BenchError(f"{COSIM_CELLS} no longer holds {before}")
        text = text.replace(before, after)
    name = "coeda12_cosim" + (f"_{start}" if start is not None else "") + ".spice"
    path = Path(folder) / name
    path.write_text(text)
    return path


def read_codes(runs):
    """The codes read, and those at which coeda.dc checks its composition."""
    codes = {CODES - 1, *dc.WIDTHS[BITS].check}
    for segment in runs:
        codes |= set(range(segment.first, segment.last + 1))
    return sorted(codes)


def write_decks(folder, header, netlist, runs):
    """One deck per segment. Returns [(name, deck file)]."""
    decks = []
    vectors = "v(atest) v(done) " + " ".join(f"v(xdut.d{bit})" for bit in range(BITS - 1, -1, -1))
    for segment in runs:
        upper = cosim_cells(folder, segment.start)
        body = [".control", "set num_threads=1", f"save {vectors}", f"tran 20n {stop_time(segment):.9g}",
                f"wrdata {segment.name}.txt {vectors}", ".endc"]
        decks.append((segment.name, deck(RUN_DECK, header, netlist, body, upper)))
    return save_decks(folder, decks)


def samples(rows, stop, vdd):
    """[(time, code on D, ATEST, DONE high)] 10 ns before each rising clock edge after TEST rises."""
    columns = list(zip(*rows))
    times = columns[0]
    traces = [list(zip(times, column)) for column in columns[1:]]
    found = []
    edge = 1
    while edge * PERIOD < stop:
        time = edge * PERIOD - SAMPLE_BEFORE_EDGE
        edge += 1
        if time < TEST_RISE:
            continue
        atest, done, *bits = (level_at(trace, time) for trace in traces)
        code = sum(1 << (BITS - 1 - index) for index, level in enumerate(bits) if level > vdd / 2)
        found.append((time, code, atest, done > vdd / 2))
    return found


def groups(found):
    """[(code, [samples])] of consecutive samples with the same code on D."""
    result = []
    for sample in found:
        if result and result[-1][0] == sample[1]:
            result[-1][1].append(sample)
        else:
            result.append((sample[1], [sample]))
    return result


def segment_figures(segment, found, reference):
    """({code: ATEST}, [hold error in LSB12], DONE errors) of one segment's samples."""
    runs = groups(found)
    expected = list(range(segment.first, segment.last + 1))
    if segment.start is not None:
        expected = [segment.start] + expected
    present = [code for code, _ in runs]
    if segment.start is not None:
        while present and present[0] == 0:
            runs.pop(0)
            present.pop(0)
    if present[:len(expected)] != expected:
        raise BenchError(f"{segment.name}: D shows codes {present[:len(expected) + 1]}, expected "
                         f"{expected} from the start code")
    levels, holds, errors = {}, [], 0
    for code, run in runs[:len(expected)]:
        final = code == CODES - 1
        if code != 0 and (len(run) != HOLD_PERIODS if not final else len(run) < 2 * HOLD_PERIODS):
            raise BenchError(f"{segment.name}: code {code} shows for {len(run)} periods")
        presented, after = run[:HOLD_PERIODS] if code else run, run[HOLD_PERIODS:] if final else []
        if code >= segment.first:
            levels[code] = presented[-1][2]
        errors += sum(done for *_, done in presented)
        errors += sum(not done for *_, done in after)
        holds += [abs(atest - reference[CODES - 1]) / LSB for _, _, atest, _ in after]
    return levels, holds, errors


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        runs = segments()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        _, reference, _ = dc.transfer(folder, header, netlist, dc.WIDTHS[BITS], read_codes(runs))
        for one in write_decks(folder, header, netlist, runs):
            simulate(folder, [one])
        worst, worst_code, end_hold, done_errors, levels = -1.0, None, -1.0, 0, {}
        for segment in runs:
            rows = read_vectors(Path(folder) / f"{segment.name}.txt", 2 + BITS,
                                until=stop_time(segment) - 2 * SAMPLE_BEFORE_EDGE)
            found = samples(rows, stop_time(segment), vdd)
            read, holds, errors = segment_figures(segment, found, reference)
            levels |= read
            for code, level in read.items():
                error = abs(level - reference[code]) / LSB
                if error > worst:
                    worst, worst_code = error, code
            end_hold = max([end_hold, *holds])
            done_errors += errors
    except (BenchError, RecordError) as error:
        print(f"testmode12: {error}", file=sys.stderr)
        sys.exit(1)
    with open(Path(folder) / "testmode12.csv", "w") as record:
        record.write("code,atest_v,dc_v\n")
        for code in sorted(levels):
            record.write(f"{code},{levels[code]:.10g},{reference[code]:.10g}\n")
    figures = {"code_err_lsb": worst, "worst_code": worst_code, "done_errors": done_errors,
               "codes_read": len(levels)}
    if end_hold >= 0:
        figures["end_hold_lsb"] = end_hold
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
