# ------------------------------------------------------------------
# network.py   Nodal solution of the coeda_ladder netlist
# ------------------------------------------------------------------
"""Solve the resistor network of cells/coeda_ladder.spice for any code.

Every unit resistor is one conductance, proportional to its width over its length. A branch
switch is a resistance ron when on and open when off: G low turns the PMOS to VREFH on, G high
the NMOS to VREFL. Gates tied to VDD are always on. Devices whose terminals all sit on one
node are dummies and are left out. Voltages are fractions of the reference span, VREFL = 0.

With --sigma, every unit resistor takes its own normal draw of mismatch and the references
are fed through a source resistance. The run prints the spread of DNL and INL over the samples.
"""

import argparse
import re
from pathlib import Path

import numpy

from . import lin

LADDER = Path(__file__).resolve().parent.parent / "cells" / "coeda_ladder.spice"
FIXED = {"VREFL": 0.0, "VREFH": 1.0}
UNIT_OHMS = 13.67e3
SOURCE_OHMS = 20.0


def read_ladder(path=LADDER):
    """(resistors, switches): resistors as (a, b, length_um), switches as (a, b, gate, kind)."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+coeda_ladder\b.*?$(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{path}: no .subckt coeda_ladder")
    resistors, switches = [], []
    for line in body[1].split("\n"):
        line = re.split(r"\s\$\s|;", line)[0].strip()
        words = line.split()
        if not words or words[0][0] in "*+.cC":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        nodes = [word.upper() for word in words[1:words.index(model)]] if model else []
        if "__res_high_po" in model:
            length = float(re.search(r"(?i)\bl=([\d.]+)", line)[1])
            if nodes[0] != nodes[1]:
                resistors.append((nodes[0], nodes[1], length))
        elif "fet" in model:
            drain, gate, source, _ = nodes
            if drain != source:
                switches.append((drain, source, gate, "p" if "pfet" in model else "n"))
        elif words[0][0] in "xXrR":
            raise ValueError(f"{path}: unexpected element {words[0]}")
    return resistors, switches


def conducts(gate, kind, code):
    if gate == "VDD":
        return kind == "n"
    bit = int(re.fullmatch(r"G(\d)", gate)[1])
    on_high = (code >> bit) & 1
    return kind == "p" if on_high else kind == "n"


def solve(code, ron=0.0, unit_length=None, path=LADDER, probe=None):
    """VLAD for a code, in units of the span. With probe, the resistance seen at VLAD instead."""
    resistors, switches = read_ladder(path)
    unit_length = unit_length or resistors[0][2]
    branches = [(a, b, length / unit_length) for a, b, length in resistors]
    branches += [(a, b, ron) for a, b, gate, kind in switches if conducts(gate, kind, code)]

    shorted = {}
    for a, b, resistance in branches:
        if resistance == 0:
            shorted[find(shorted, a)] = find(shorted, b)
    nodes = sorted({find(shorted, node) for a, b, _ in branches for node in (a, b)} - set(FIXED))
    index = {node: place for place, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    drive = numpy.zeros(len(nodes))
    for a, b, resistance in branches:
        a, b = find(shorted, a), find(shorted, b)
        if resistance == 0 or a == b:
            continue
        conductance = 1 / resistance
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += conductance
                if there in index:
                    matrix[index[here], index[there]] -= conductance
                else:
                    drive[index[here]] += conductance * (0.0 if probe else FIXED[there])
    output = index[find(shorted, "VLAD")]
    if probe:
        drive[:] = 0
        drive[output] = 1.0
    return numpy.linalg.solve(matrix, drive)[output]


def find(shorted, node):
    while node in shorted:
        node = shorted[node]
    return node


def figures(path=LADDER, ron=0.0):
    resistors, _ = read_ladder(path)
    return {
        "units": len(resistors),
        "lsb_ladder_weight": 2 * solve(8, ron, path=path),
        "msb_ladder_weight": 2 * solve(128, ron, path=path),
        "output_resistance_r": solve(0, ron, path=path, probe=True),
        "full_scale": solve(255, ron, path=path),
    }


def legs(factors, ron=0.0, path=LADDER):
    """(weights, admittance) of the bit legs, each drawn as a port behind its switch.

    factors holds one row of resistor scale factors per sample, in netlist order. weights[s, k]
    is VLAD with leg k at 1 and the other legs and VREFL at 0. admittance[s] is the short-circuit
    admittance matrix of the legs, in units of 1/R.
    """
    resistors, switches = read_ladder(path)
    factors = numpy.atleast_2d(numpy.asarray(factors, dtype=float))
    if factors.shape[1] != len(resistors):
        raise ValueError(f"{factors.shape[1]} factors for {len(resistors)} resistors")
    unit_length = resistors[0][2]

    # switches as ports
    bits = sorted({int(gate[1:]) for _, _, gate, _ in switches if gate != "VDD"})
    ports = [f"LEG{bit}" for bit in bits] + ["VREFL"]
    alias, extra = {}, {}
    for drain, source, gate, kind in switches:
        if gate == "VDD" and kind != "n":
            continue
        port = "VREFL" if gate == "VDD" else f"LEG{gate[1:]}"
        if ron:
            extra[drain] = port
        else:
            alias[drain] = port

    # branch incidence
    ends = [(alias.get(a, a), alias.get(b, b)) for a, b, _ in resistors] + list(extra.items())
    nodes = sorted({node for pair in ends for node in pair} - set(ports)) + ports
    incidence = numpy.zeros((len(ends), len(nodes)))
    for row, (a, b) in enumerate(ends):
        incidence[row, nodes.index(a)] += 1
        incidence[row, nodes.index(b)] -= 1
    conductance = numpy.empty((len(factors), len(ends)))
    lengths = numpy.array([length for *_, length in resistors])
    conductance[:, :len(resistors)] = unit_length / (lengths * factors)
    conductance[:, len(resistors):] = 1 / ron if ron else 0.0
    matrix = numpy.einsum("bi,sb,bj->sij", incidence, conductance, incidence)

    # reduction to the ports
    inner = len(nodes) - len(ports)
    inside = numpy.linalg.solve(matrix[:, :inner, :inner], matrix[:, :inner, inner:])
    weights = -inside[:, nodes.index("VLAD"), :len(bits)]
    admittance = matrix[:, inner:, inner:] - matrix[:, inner:, :inner] @ inside
    return weights, admittance[:, :len(bits), :len(bits)]


def transfer(factors, ron=0.0, source_ohms=SOURCE_OHMS, unit_ohms=UNIT_OHMS, path=LADDER):
    """VLAD for every code, in units of the span between the ideal sources, one row per sample."""
    if unit_ohms <= 0 or source_ohms < 0 or ron < 0:
        raise ValueError("unit_ohms must be positive, source_ohms and ron not negative")
    weights, admittance = legs(factors, ron, path)
    count = weights.shape[1]
    drive = (numpy.arange(2 ** count)[:, None] >> numpy.arange(count)) & 1

    # reference current through both source resistances
    source = source_ohms / unit_ohms
    load = numpy.einsum("ck,skj,cj->sc", drive, admittance, drive)
    current = load / (1 + 2 * source * load)
    return source * current + (1 - 2 * source * current) * (weights @ drive.T)


def draw_factors(sigma, samples, seed, units):
    if sigma < 0 or samples < 1:
        raise ValueError("sigma must not be negative and samples must be at least 1")
    return 1 + sigma * numpy.random.default_rng(seed).standard_normal((samples, units))


def mismatch(sigma, samples=1000, seed=1, ron=0.0, source_ohms=SOURCE_OHMS, unit_ohms=UNIT_OHMS,
             path=LADDER):
    """(dnl, inl) of each sample in LSB, largest magnitude of the endpoint fit. sigma is a fraction."""
    factors = draw_factors(sigma, samples, seed, len(read_ladder(path)[0]))
    levels = transfer(factors, ron, source_ohms, unit_ohms, path)
    results = [lin.linearity(row.tolist(), 0.0, 1.0) for row in levels]
    dnl = numpy.array([result["dnl_lsb"] for result in results])
    inl = numpy.array([result["inl_lsb"] for result in results])
    return dnl, inl


def spread(dnl, inl):
    result = {}
    for name, values in (("dnl", dnl), ("inl", inl)):
        result[f"{name}_median_lsb"] = numpy.median(values)
        result[f"{name}_p99_7_lsb"] = numpy.percentile(values, 99.7)
        result[f"{name}_worst_lsb"] = numpy.max(values)
    result["dnl_over_05_share"] = numpy.mean(dnl > 0.5)
    result["dnl_over_025_share"] = numpy.mean(dnl > 0.25)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.network", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default=str(LADDER))
    parser.add_argument("--ron", type=float, default=0.0, help="switch resistance in units of R")
    parser.add_argument("--sigma", type=float, help="unit resistor mismatch, percent")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--source-ohms", type=float, default=SOURCE_OHMS, help="feed of each reference")
    parser.add_argument("--unit-ohms", type=float, default=UNIT_OHMS)
    args = parser.parse_args(argv)
    if args.sigma is None:
        for name, value in figures(args.netlist, args.ron).items():
            print(f"{name} = {value:.9g}")
        return

    try:
        dnl, inl = mismatch(args.sigma / 100, args.samples, args.seed, args.ron, args.source_ohms,
                            args.unit_ohms, args.netlist)
    except ValueError as error:
        parser.error(str(error))
    print(f"samples = {args.samples}")
    for name, value in spread(dnl, inl).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
