# ------------------------------------------------------------------
# seq.py   Sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------
"""python3 -m coeda.seq [--width 12] prints the sequencer's failed checks and unknown outputs
after reset."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "coeda_seq.sv"
RTL12 = ROOT / "rtl" / "coeda12_seq.sv"
SYNTHESIS = ROOT / "rtl" / "coeda_seq.tcl"
BENCH = ROOT / "tb" / "coeda_seq_tb.sv"
RESET_TEST = ROOT / "tb" / "coeda_seq_reset_tb.sv"

CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TOOLS = ("yosys", "iverilog", "vvp")

SYNTHESIS_SECONDS = 300
COMPILE_SECONDS = 120
RUN_SECONDS = 120
PRINTED_LINES = 20

# Flip-flops, latches and clock gates by family, whatever their drive
# strength. The delay cells (dlygate, dlymetal) are not storage.
STORAGE = re.compile(r"^sky130_fd_sc_hd__(s?e?d(?:f|l(?!y))[a-z]*)_\d+$")
NETLIST_LINE = re.compile(r"^[ \t]*set[ \t]+netlist[ \t]+\S+[ \t]*$", re.M)
TOP_LINE = re.compile(r"^[ \t]*set[ \t]+top[ \t]+\S+[ \t]*$", re.M)
REPORTED_LINE = re.compile(r"^(miss|unknown):")


class BenchError(Exception):
    """A tool is missing, or a synthesis, compile or simulation failed or left no figure."""


# ------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------

class Design(NamedTuple):
    """A sequencer top, with its RTL, its routed SPICE netlist and the target that writes it."""
    width: int
    module: str
    sources: tuple
    spice: Path
    target: str

    @property
    def ports(self):
        return {"VDD", "VSS", "CLK", "RST_N", "PD", "TEST", "PDA", "TEN", "DONE",
                *(f"CODE{bit}" for bit in range(self.width)), *(f"D{bit}" for bit in range(self.width))}


DESIGNS = {8:  Design(8, "coeda_seq", (RTL,), ROOT / "build" / "seq" / "coeda_seq.spice", "make seq"),
           12: Design(12, "coeda12_seq", (RTL, RTL12), ROOT / "build" / "seq12" / "coeda12_seq.spice",
                      "make seq12")}
EIGHT = DESIGNS[8]
MODULE = EIGHT.module


# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

def count(text, name, source):
    """The count that text prints exactly once as 'name = N'."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{source}: '{name} = {found[0]}' is not a count")
    return int(found[0])


def bench_figures(text, source):
    """(checks, failures) of a testbench log. A bench that checked nothing fails."""
    checks = count(text, "checks", source)
    if checks == 0:
        raise BenchError(f"{source}: the testbench made no checks")
    return checks, count(text, "failures", source)


def reset_figures(text, source):
    """(samples, reset_x) of a reset test log. A test that read no sample fails."""
    samples = count(text, "samples", source)
    if samples == 0:
        raise BenchError(f"{source}: the reset test read no sample")
    return samples, count(text, "reset_x", source)


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def storage(cells):
    """{family: count} of the storage cells among cell names."""
    families = {}
    for cell in cells:
        found = STORAGE.match(cell)
        if found:
            families[found[1]] = families.get(found[1], 0) + 1
    return families


def verilog_cells(text):
    """Cell names of the instances in a gate-level Verilog netlist."""
    return re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.M)


def spice_cells(text, source, module=MODULE):
    """(ports, cell names) of subcircuit module in a SPICE netlist."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{module}\s+([^\n]*)\n(.*?)^\.ends", joined)
    if not body:
        raise BenchError(f"{source}: no subcircuit {module}")
    ports = [word for word in body[1].split() if "=" not in word]
    cells = [[word for word in line.split() if "=" not in word][-1]
             for line in body[2].split("\n") if line[:1] in ("x", "X")]
    return ports, cells


def compare_netlists(spice_text, verilog_text, source, design=EIGHT):
    """Raise unless the SPICE cell has the block's ports and the same storage cells as the
    netlist that was simulated, so that the figures are those of the circuit in the benches."""
    module, expected = design.module, design.ports
    ports, cells = spice_cells(spice_text, source, module)
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"{source}: {module} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    simulated, in_spice = storage(verilog_cells(verilog_text)), storage(cells)
    if not simulated:
        raise BenchError("the synthesised netlist holds no storage cell")
    differ = sorted(family for family in simulated.keys() | in_spice.keys()
                    if simulated.get(family, 0) != in_spice.get(family, 0))
    if differ:
        counts = ", ".join(f"{family} {in_spice.get(family, 0)} against {simulated.get(family, 0)}"
                           for family in differ)
        raise BenchError(f"{source}: {module} is not the logic simulated here ({counts}); "
                         f"rebuild it with {design.target}")
    return sum(simulated.values())


# ------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------

def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    paths = [Path(root) / CELL_MODELS / name for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"cell model {path} not found")
    return paths


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")


def run(command, log, seconds, folder, environment=None):
    """Run a tool into its log. Returns the log's text and raises on a failure or time-out."""
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=seconds, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} timed out after {seconds} s, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.strip().split("\n")[-5:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}\n{tail}")
    return text


# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------

def synthesis_script(text, netlist, module=MODULE):
    """The synthesis script with its netlist written to netlist instead of build/, and with
    module as its top."""
    for name, line in (("netlist", NETLIST_LINE), ("top", TOP_LINE)):
        if len(line.findall(text)) != 1:
            raise BenchError(f"{SYNTHESIS.name} must set {name} on exactly one line")
    text = NETLIST_LINE.sub(lambda _: f"set netlist {{{netlist}}}", text)
    return TOP_LINE.sub(lambda _: f"set top      {module}", text)


def synthesise(folder, design=EIGHT):
    """Synthesise the RTL into folder with the project's own script. Returns the netlist."""
    netlist = folder / f"{design.module}.v"
    script = folder / f"{design.module}.tcl"
    script.write_text(synthesis_script(SYNTHESIS.read_text(), netlist, design.module))
    scratch = folder / "yosys_tmp"
    scratch.mkdir(exist_ok=True)

    # Yosys reads the RTL by its path from the project's root
    environment = dict(os.environ, TMPDIR=str(scratch))
    run(["yosys", "-q", "-c", str(script)], folder / "yosys.log", SYNTHESIS_SECONDS, ROOT, environment)
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise BenchError(f"yosys wrote no netlist {netlist}")
    return netlist


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def simulate(folder, name, sources, bench, models, width=8):
    """Compile and run one testbench on the design in sources at its width. Returns the
    simulation log's text."""
    binary = folder / f"{name}.vvp"
    top = Path(bench).stem
    files = [str(path) for path in [*models, *sources, bench]]
    run(["iverilog", "-g2012", *DEFINES, f"-P{top}.WIDTH={width}", "-s", top, "-o", str(binary), *files],
        folder / f"{name}_compile.log", COMPILE_SECONDS, folder)
    return run(["vvp", "-n", str(binary)], folder / f"{name}.log", RUN_SECONDS, folder)


def reported(text, name):
    """The first misses or unknown bits of a log, prefixed by its run."""
    lines = [line for line in text.split("\n") if REPORTED_LINE.match(line)]
    printed = [f"{name}: {line}" for line in lines[:PRINTED_LINES]]
    if len(lines) > PRINTED_LINES:
        printed.append(f"{name}: {len(lines) - PRINTED_LINES} more lines in {name}.log")
    return printed


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        path = Path(folder)
        path.mkdir(parents=True, exist_ok=True)
        return path
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="seq_", dir=build))


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.seq", description=__doc__)
    parser.add_argument("--width", type=int, choices=sorted(DESIGNS), default=8,
                        help="sequencer width in bits (default 8)")
    return parser.parse_args(argv)


def main(argv=None):
    design = DESIGNS[arguments(argv).width]
    folder = run_folder().resolve()
    try:
        check_tools()
        models = cell_models()
        netlist = synthesise(folder, design)

        # the SPICE cell that the analog benches simulate
        spice = Path(os.environ.get("SIGNOFF_NETLIST") or design.spice)
        try:
            spice_text = spice.read_text()
        except OSError as error:
            raise BenchError(f"{spice}: {error.strerror}, {design.target} writes it") from None
        flops = compare_netlists(spice_text, netlist.read_text(), spice, design)

        # The RTL places kit cells by hand (the clock gate and the wake
        # latches), so the kit's models are compiled with both designs.
        designs = [("rtl", design.sources), ("netlist", (netlist,))]
        tests = [("bench", BENCH, bench_figures, "checks", "failed"),
                 ("reset", RESET_TEST, reset_figures, "samples", "unknown output bits")]
        totals = {"bench": 0, "reset": 0}
        lines = [f"{spice}: {design.module} holds the {flops} storage cells of the synthesised netlist"]
        for kind, source, figures, counted, missed in tests:
            for design_name, sources in designs:
                name = f"{kind}_{design_name}"
                text = simulate(folder, name, sources, source, models, design.width)
                made, misses = figures(text, f"{name}.log")
                totals[kind] += misses
                lines += reported(text, name)
                lines.append(f"{name}: {made} {counted}, {misses} {missed}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"run folder: {folder}", file=sys.stderr)
        sys.exit(1)

    print(f"run folder: {folder}")
    print("\n".join(lines))
    print(f"failures = {totals['bench']}")
    print(f"reset_x = {totals['reset']}")


if __name__ == "__main__":
    main()
