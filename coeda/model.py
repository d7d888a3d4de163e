# ------------------------------------------------------------------
# model.py   The model bench: Verilog-A model against the transistors
# ------------------------------------------------------------------
"""python3 -m coeda.model runs the model bench inside a sign-off run folder.

At the corner that $SIGNOFF_HEADER names, the blocks of $SIGNOFF_NETLIST are simulated on
transistors to measure the parameters of model/coeda.va: the unit resistance and both switch
on-resistances in the network, the buffer's static curve and the test mux resistance, and the
buffer's wake-up, slew rate and pole. The model then runs the sweep bench's 256-code DC sweep
and a coherently sampled 1024-point sine, while the transistors run the sweep bench itself.

It prints the parameters, inl_err_lsb (the largest difference of endpoint INL between model
and transistors) and enob_bits (the model's sine judged by python3 -m coeda.enob), and writes
model_parameters.txt, model_compare.csv and sine.csv. It exits non-zero when a simulation
fails or a record is short.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import lin
from .readers import RecordError, read_columns
from .testmode import (REFERENCE_DECK, BenchError, assemble, deck, level_at, read_record, read_vectors,
                       simulate)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "coeda.va"
BLOCKS = ("model_ladder", "model_buffer", "model_dynamic")
SINE_DECK = BENCHES / "model_sine.sp"

# ------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------

CODES     = 256
VREFH     = 0.8
VREFL     = 0.2
LSB       = (VREFH - VREFL) / 272
SPAN      = (0.2, 0.7625)
VMID      = (SPAN[0] + SPAN[1]) / 2
R_TESTER  = 1e6

# Dynamic bench events (edge middles) and its end, as in its deck
RELEASE   = 1.0005e-6
SETTLED   = 3.9e-6
RISE      = 5.0005e-6
FALL      = 7.0005e-6
SMALL     = 10.0005e-6
STOP      = 11e-6

# Sine: an odd cycle count is coprime with 1024, and 31 is prime
SINE_POINTS        = 1024
SINE_CYCLES        = 31
SAMPLE_PERIOD      = 1e-6
SAMPLE_BEFORE_EDGE = 10e-9
SETTLE_WINDOW      = 100e-9
SETTLE_LIMIT_LSB   = 0.01
EDGE               = 1e-9

# A model whose span is off by more than this is not compared
SPAN_TOLERANCE = 0.05

WRAPPER = [
    ".subckt coeda_analog VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST",
    "NCORE VDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN OUT ATEST coeda_parameters",
    ".ends coeda_analog",
]

# Model parameter, printed name, scale
PRINTED = [
    ("r_unit",    "r_unit_ohm",    1),
    ("ron_n",     "ron_n_ohm",     1),
    ("ron_p",     "ron_p_ohm",     1),
    ("offset",    "offset_mv",     1e3),
    ("gain",      "gain",          1),
    ("cubic",     "cubic_per_v2",  1),
    ("slew_rate", "slew_v_per_us", 1e-6),
    ("tau_pole",  "tau_pole_ns",   1e9),
    ("tau_wake",  "tau_wake_ns",   1e9),
    ("r_mux",     "r_mux_ohm",     1),
]


def crossing(rows, level, start, rising):
    """First time after start at which the (time, value) rows pass level in the given sense."""
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t1 <= start:
            continue
        passed = v0 < level <= v1 if rising else v0 > level >= v1
        if passed:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    sense = "rise" if rising else "fall"
    raise BenchError(f"no {sense} through {level:.6g} after {start:.4g} s")


# ------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------

def ladder_parameters(rows):
    """r_unit, ron_p and ron_n from rows (code, vlad, b7, i(VREFH)) at codes 127 and 128.

    At 128 every VREFH current runs through the bit 7 PMOS and its two-unit leg. At 127 the
    bit 7 leg carries (VLAD - B7) / 2R into its NMOS.
    """
    by_code = {math.floor(row[0]): row for row in rows}
    if len(rows) != 2 or set(by_code) != {127, 128}:
        raise BenchError(f"the ladder record must hold codes 127 and 128, found {sorted(by_code)}")
    _, vlad_low, b7_low, _ = by_code[127]
    _, vlad_high, b7_high, current_high = by_code[128]
    drawn = -current_high
    if not drawn > 0:
        raise BenchError(f"VREFH gives {drawn:.4g} A at code 128; it must source current")
    r_unit = (b7_high - vlad_high) / (2 * drawn)
    ron_p = (VREFH - b7_high) / drawn
    leg = (vlad_low - b7_low) / (2 * r_unit)
    ron_n = (b7_low - VREFL) / leg if leg else math.nan
    values = {"r_unit": r_unit, "ron_p": ron_p, "ron_n": ron_n}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} comes out as {value:.4g} ohm from the ladder record")
    return values


def fit_buffer(rows):
    """offset, gain and cubic of OUT against INP about VMID, by least squares.

    rows are (sweep, inp, out, ...). Returns the parameters and the largest residual in V.
    """
    inp = numpy.array([row[1] for row in rows])
    out = numpy.array([row[2] for row in rows])
    if len(rows) < 8 or inp.min() > SPAN[0] + 0.01 or inp.max() < SPAN[1] - 0.01:
        raise BenchError(f"the buffer sweep must cover {SPAN[0]} to {SPAN[1]} V in 8 points or more")
    x = inp - VMID
    terms = numpy.stack([numpy.ones_like(x), x, x ** 3], axis=1)
    (offset, slope, cubic), *_ = numpy.linalg.lstsq(terms, out - inp, rcond=None)
    residual = float(numpy.abs(out - inp - terms @ (offset, slope, cubic)).max())
    return {"offset": float(offset), "gain": 1 + float(slope), "cubic": float(cubic)}, residual


def mux_resistance(rows):
    """The on mux's resistance at the top of the span, from rows (sweep, ..., source, mux)."""
    top = max(rows, key=lambda row: row[0])
    if top[0] < SPAN[1] - 0.01:
        raise BenchError("the mux sweep does not reach the top of the span")
    source, mux = top[-2], top[-1]
    if not (0 < mux < source):
        raise BenchError(f"the mux passes {mux:.6g} V from {source:.6g} V")
    return (source - mux) * R_TESTER / mux


def dynamic_parameters(rows):
    """Wake-up, bias, slew and pole time figures from rows (time, out, bias current).

    The model holds OUT at VREFL until its enable, rising with tau_wake, passes one half, so
    tau_wake is the time OUT takes to leave VREFL (10 % of its step to mid-span) over ln 2.
    tau_bias is the 63 % point of the bias current. Each slew rate is taken between the 20 %
    and 50 % points of its full-scale step, past the Miller feed-through at the start. tau_pole
    is the 90 % point of a 10 mV step over ln 10, so that the model settles as late as the
    transistors' slow tail.
    """
    out = [(row[0], row[1]) for row in rows]
    bias = [(row[0], row[2]) for row in rows]
    if rows[-1][0] < STOP:
        raise BenchError(f"the dynamic record stops at {rows[-1][0]:.4g} s, before {STOP:.4g} s")

    asleep, awake = level_at(out, RELEASE), level_at(out, SETTLED)
    moving = crossing(out, asleep + 0.1 * (awake - asleep), RELEASE, awake > asleep)
    current = level_at(bias, SETTLED)
    if not current > 0:
        raise BenchError(f"the bias current is {current:.4g} A after release")
    bias_rise = crossing(bias, 0.632 * current, RELEASE, True)

    low, high, back = level_at(out, RISE), level_at(out, FALL), level_at(out, 9e-6)
    if high - low < 0.9 * (SPAN[1] - SPAN[0]) or high - back < 0.9 * (SPAN[1] - SPAN[0]):
        raise BenchError(f"OUT steps from {low:.4g} to {high:.4g} and back to {back:.4g} V, not the span")
    rise = 0.3 * (high - low) / (crossing(out, low + 0.5 * (high - low), RISE, True)
                                 - crossing(out, low + 0.2 * (high - low), RISE, True))
    fall = 0.3 * (high - back) / (crossing(out, high - 0.5 * (high - back), FALL, False)
                                  - crossing(out, high - 0.2 * (high - back), FALL, False))

    before, after = level_at(out, SMALL), level_at(out, STOP)
    pole = (crossing(out, before + 0.9 * (after - before), SMALL, after > before) - SMALL) / math.log(10)
    return {"tau_wake": (moving - RELEASE) / math.log(2), "tau_bias": bias_rise - RELEASE,
            "slew_rise": rise, "slew_fall": fall, "tau_pole": pole}


def measure(folder):
    """Model parameters and further figures from the three block records in folder."""
    parameters = ladder_parameters(read_vectors(Path(folder) / "model_ladder.txt", 3))
    buffer_rows = read_vectors(Path(folder) / "model_buffer.txt", 4)
    curve, residual = fit_buffer(buffer_rows)
    parameters |= curve
    parameters["r_mux"] = mux_resistance(buffer_rows)
    timing = dynamic_parameters(read_vectors(Path(folder) / "model_dynamic.txt", 2, until=STOP))
    parameters |= {"vmid": VMID, "slew_rate": (timing["slew_rise"] + timing["slew_fall"]) / 2,
                   "tau_pole": timing["tau_pole"], "tau_wake": timing["tau_wake"]}
    further = {"buffer_fit_residual_uv": residual * 1e6,
               "slew_rise_v_per_us": timing["slew_rise"] * 1e-6,
               "slew_fall_v_per_us": timing["slew_fall"] * 1e-6,
               "tau_bias_ns": timing["tau_bias"] * 1e9}
    return parameters, further


# ------------------------------------------------------------------
# Sine stimulus
# ------------------------------------------------------------------

def sine_codes(points=SINE_POINTS, cycles=SINE_CYCLES, bits=8):
    """Codes of a full-scale sine, rounded half up to bits."""
    half = (2 ** bits - 1) / 2
    return [math.floor(half + half * math.sin(2 * math.pi * cycles * sample / points) + 0.5)
            for sample in range(points)]


def bit_sources(codes, period=SAMPLE_PERIOD, edge=EDGE):
    """PWL sources V7 to V0 on nodes s7 to s0, code k held from k periods on."""
    lines = []
    for bit in range(7, -1, -1):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {'{vdd}' if levels[0] else '0'}"]
        for sample in range(1, len(codes)):
            if levels[sample] != levels[sample - 1]:
                start = sample * period
                old, new = ("{vdd}", "0") if levels[sample - 1] else ("0", "{vdd}")
                points += [f"{start:.9g} {old}", f"{start + edge:.9g} {new}"]
        lines.append(f"V{bit} s{bit} 0 PWL(")
        lines += [f"+ {' '.join(points[index:index + 6])}" for index in range(0, len(points), 6)]
        lines.append("+ )")
    return lines


def sample_times(points=SINE_POINTS, period=SAMPLE_PERIOD):
    return [(sample, (sample + 1) * period - SAMPLE_BEFORE_EDGE) for sample in range(points)]


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def inl_difference(model, transistors):
    """(largest |INL model - INL transistors| in LSB, its code), each INL on its own endpoint fit."""
    if len(model) != len(transistors):
        raise RecordError(f"the model has {len(model)} codes and the transistors {len(transistors)}")
    model_step, model_inl, _ = lin.curves(model)
    transistor_step, transistor_inl, _ = lin.curves(transistors)
    ratio = model_step / transistor_step
    if abs(ratio - 1) > SPAN_TOLERANCE:
        raise RecordError(f"the model's span is {ratio:.4g} times the transistors'")
    differences = [abs(a - b) for a, b in zip(model_inl, transistor_inl)]
    worst = max(range(len(differences)), key=differences.__getitem__)
    return differences[worst], worst


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------

def model_card(parameters):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model coeda_parameters coeda_model {values}"


def model_deck(template, header, osdi, parameters, body):
    """The template with its own cells dropped and coeda_analog made of the Verilog-A model."""
    head = [f'.include "{header}"', *WRAPPER, model_card(parameters)]
    return assemble(template, head, [*body, ".control", f"pre_osdi {osdi}", ".endc"])


def write(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return name, path


def compile_model(folder):
    osdi = Path(folder) / "coeda_model.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode or not osdi.exists():
        raise BenchError(f"openvaf failed on {SOURCE}; see {folder}/openvaf.log")
    return osdi


def model_decks(folder, header, osdi, parameters):
    stop = sample_times()[-1][1] + 2 * SAMPLE_BEFORE_EDGE
    sine_body = [*bit_sources(sine_codes()), ".control", "save v(out)", f"tran 10n {stop:.9g} 0 50n",
                 "wrdata model_sine.txt v(out)", ".endc"]
    return [write(folder, "model_sweep", model_deck(REFERENCE_DECK, header, osdi, parameters, [])),
            write(folder, "model_sine", model_deck(SINE_DECK, header, osdi, parameters, sine_body))]


def sine_levels(folder):
    """OUT at each sample time, and the largest move over the settling window before it, in LSB."""
    times = sample_times()
    rows = read_record(Path(folder) / "model_sine.txt", until=times[-1][1])
    levels = [level_at(rows, time) for _, time in times]
    moves = [abs(level - level_at(rows, time - SETTLE_WINDOW)) / LSB for level, (_, time) in zip(levels, times)]
    return levels, max(moves)


def enob(path):
    """ENOB and SINAD of the sine record, by python3 -m coeda.enob."""
    result = subprocess.run([sys.executable, "-m", "coeda.enob", str(path)], capture_output=True, text=True,
                            cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode or not {"enob_bits", "sinad_db", "cycles"} <= set(figures):
        raise BenchError(f"coeda.enob failed on {path}: {result.stderr.strip() or result.stdout.strip()}")
    if int(figures["cycles"]) != SINE_CYCLES:
        raise BenchError(f"the sine's fundamental is in bin {figures['cycles']}, not {SINE_CYCLES}")
    return float(figures["enob_bits"]), float(figures["sinad_db"])


def run(folder, header, netlist):
    """Every simulation, at most four at once. Returns the parameters and further figures."""
    own = Path(folder) / "model"
    own.mkdir(exist_ok=True)
    reference = [write(folder, "sweep", deck(REFERENCE_DECK, header, netlist, []))]
    blocks = [write(folder, name, deck(BENCHES / f"{name}.sp", header, netlist, [])) for name in BLOCKS]
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(simulate, folder, reference)
        simulate(folder, blocks)
        parameters, further = measure(folder)
        simulate(own, model_decks(own, header, compile_model(own), parameters))
        transistors.result()
    return parameters, further


def report(folder, corner, parameters, further):
    """Figures from the records, with model_parameters.txt, model_compare.csv and sine.csv written."""
    folder = Path(folder)
    transistors = read_columns(folder / "sweep.csv", "code", "out_v", CODES)
    model = read_columns(folder / "model" / "sweep.csv", "code", "out_v", CODES)
    worst, code = inl_difference(model, transistors)
    _, model_inl, _ = lin.curves(model)
    _, transistor_inl, _ = lin.curves(transistors)
    model_figures = lin.linearity(model)

    levels, settling = sine_levels(folder / "model")
    if settling > SETTLE_LIMIT_LSB:
        raise BenchError(f"a sine sample still moves {settling:.3g} LSB in its last {SETTLE_WINDOW * 1e9:.0f} ns")
    with open(folder / "sine.csv", "w") as record:
        record.write("sample,out_v\n")
        for sample, level in enumerate(levels):
            record.write(f"{sample},{level:.10g}\n")
    enob_bits, sinad_db = enob(folder / "sine.csv")

    with open(folder / "model_compare.csv", "w") as record:
        record.write("code,model_out_v,transistor_out_v,model_inl_lsb,transistor_inl_lsb\n")
        for index in range(CODES):
            record.write(f"{index},{model[index]:.10g},{transistors[index]:.10g},"
                         f"{model_inl[index]:.6g},{transistor_inl[index]:.6g}\n")
    with open(folder / "model_parameters.txt", "w") as record:
        record.write(f"# Verilog-A model parameters at {corner}, measured on transistor block runs\n")
        record.write(model_card(parameters) + "\n")
        for name, value in {**parameters, **further}.items():
            record.write(f"{name} = {value:.10g}\n")

    return {"inl_err_lsb": worst, "inl_err_code": code,
            "model_inl_lsb": model_figures["inl_lsb"], "model_dnl_lsb": model_figures["dnl_lsb"],
            "transistor_inl_lsb": lin.linearity(transistors)["inl_lsb"],
            "enob_bits": enob_bits, "sinad_db": sinad_db, "sine_settling_lsb": settling}


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        print(f"model: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        sys.exit(2)
    folder, corner = os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", "?")
    try:
        parameters, further = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        figures = report(folder, corner, parameters, further)
    except (BenchError, RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"model bench at {corner}: parameters from transistor block runs, figures from the Verilog-A model")
    for name, printed, scale in PRINTED:
        print(f"{printed} = {parameters[name] * scale:.6g}")
    for name, value in {**further, **figures}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
