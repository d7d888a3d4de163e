# ------------------------------------------------------------------
# network.py   Nodal solution of the coeda_ladder netlist
# ------------------------------------------------------------------
"""Solve the resistor network of cells/coeda_ladder.spice or coeda12_ladder.spice for any code.

Every unit resistor is one conductance, proportional to its width over its length. A branch
switch is a resistance ron when on and open when off: G low turns the PMOS to VREFH on, G high
the NMOS to VREFL. Gates tied to VDD are always on. Devices whose terminals all sit on one
node are dummies and are left out. Voltages are fractions of the reference span, VREFL = 0.

Without --sigma the run prints the network's ratios and the largest reference current over the
codes, with the references fed through --source-ohms.

With --sigma, every unit resistor takes its own normal draw of mismatch and the references
are fed through a source resistance. The run prints the spread of DNL and INL over the samples.

The 12-bit network's switches each have their own resistance, from their width and the
resistance times width that the 8-bit core's model bench measured at --corner, and --sweep
prints DNL12 and INL12 at reference feeds from 0.5 to 20 ohm (with --sigma, their 99.7th
percentiles over the samples).
"""

import argparse
import re
from pathlib import Path

import numpy

from . import lin

CELLS = Path(__file__).resolve().parent.parent / "cells"
LADDER = CELLS / "coeda_ladder.spice"
LADDER12 = CELLS / "coeda12_ladder.spice"
FIXED = {"VREFL": 0.0, "VREFH": 1.0}
UNIT_OHMS = 13.67e3
SOURCE_OHMS = 20.0

# Unit resistance and switch resistance times width, ohm and ohm um, from
# the model bench's runs of the extracted 8-bit core at each corner
CORNERS = {
    "tt": {"unit_ohms": 13667, "nmos_ohm_um": 862, "pmos_ohm_um": 14869},
    "ss": {"unit_ohms": 15088, "nmos_ohm_um": 925, "pmos_ohm_um": 25095},
    "ff": {"unit_ohms": 12062, "nmos_ohm_um": 907, "pmos_ohm_um": 12218},
}


def read_ladder(path=LADDER, widths=False):
    """(resistors, switches): resistors as (a, b, length_um), switches as (a, b, gate, kind),
    with widths as (a, b, gate, kind, width_um)."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+coeda(?:12)?_ladder\b.*?$(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{path}: no .subckt coeda_ladder or coeda12_ladder")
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
                switch = (drain, source, gate, "p" if "pfet" in model else "n")
                if widths:
                    switch += (float(re.search(r"(?i)\bw=([\d.]+)", line)[1]),)
                switches.append(switch)
        elif words[0][0] in "xXrR":
            raise ValueError(f"{path}: unexpected element {words[0]}")
    return resistors, switches


def conducts(gate, kind, code):
    if gate == "VDD":
        return kind == "n"
    bit = int(re.fullmatch(r"G(\d+)", gate)[1])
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
        if resistance == 0 and find(shorted, a) != find(shorted, b):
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
    resistors, switches = read_ladder(path)
    bits = len({gate for *_, gate, _ in switches if gate != "VDD"})
    if bits == 12:
        return {
            "resistors": len(resistors),
            "lsb_ladder_weight": 2 * solve(8, ron, path=path),
            "middle_ladder_weight": 2 * solve(128, ron, path=path),
            "msb_ladder_weight": 2 * solve(2048, ron, path=path),
            "output_resistance_r": solve(0, ron, path=path, probe=True),
            "full_scale": solve(4095, ron, path=path),
        }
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


def feed(factors, ron=0.0, source_ohms=SOURCE_OHMS, unit_ohms=UNIT_OHMS, path=LADDER):
    """(weights, drive, current): the legs' weights, every code's bits, and every code's
    reference current through both source resistances in units of the span over R."""
    if unit_ohms <= 0 or source_ohms < 0 or ron < 0:
        raise ValueError("unit_ohms must be positive, source_ohms and ron not negative")
    weights, admittance = legs(factors, ron, path)
    count = weights.shape[1]
    drive = (numpy.arange(2 ** count)[:, None] >> numpy.arange(count)) & 1
    source = source_ohms / unit_ohms
    load = numpy.einsum("ck,skj,cj->sc", drive, admittance, drive)
    return weights, drive, load / (1 + 2 * source * load)


def transfer(factors, ron=0.0, source_ohms=SOURCE_OHMS, unit_ohms=UNIT_OHMS, path=LADDER):
    """VLAD for every code, in units of the span between the ideal sources, one row per sample."""
    weights, drive, current = feed(factors, ron, source_ohms, unit_ohms, path)
    source = source_ohms / unit_ohms
    return source * current + (1 - 2 * source * current) * (weights @ drive.T)


def reference_current(factors, ron=0.0, source_ohms=SOURCE_OHMS, unit_ohms=UNIT_OHMS, path=LADDER,
                      span_volts=0.6):
    """Current from VREFH into VREFL in amperes for every code, one row per sample."""
    return feed(factors, ron, source_ohms, unit_ohms, path)[2] * span_volts / unit_ohms


# ------------------------------------------------------------------
# Switches at their own resistance
# ------------------------------------------------------------------

def ports(factors, termination_r, path=LADDER12):
    """(admittance, transfer, bits) of the resistor network seen from the leg bottoms.

    The ports are the bottom node of every bit's leg, in bit order, then VREFL, which the
    always-on terminations reach through termination_r (in units of R, by switch order).
    admittance[s] is the short-circuit admittance matrix of the ports in units of 1/R, and
    VLAD = transfer[s] @ port voltages, since VLAD carries no current.
    """
    resistors, switches = read_ladder(path)
    factors = numpy.atleast_2d(numpy.asarray(factors, dtype=float))
    if factors.shape[1] != len(resistors):
        raise ValueError(f"{factors.shape[1]} factors for {len(resistors)} resistors")
    unit_length = resistors[0][2]
    bits = sorted({int(gate[1:]) for _, _, gate, _ in switches if gate != "VDD"})
    bottoms = {}
    for drain, _, gate, _ in switches:
        if gate != "VDD":
            bottoms[int(gate[1:])] = drain
    port_nodes = [bottoms[bit] for bit in bits] + ["VREFL"]
    terminations = [(drain, source) for drain, source, gate, kind in switches
                    if gate == "VDD" and kind == "n"]
    if len(termination_r) != len(terminations):
        raise ValueError(f"{len(termination_r)} resistances for {len(terminations)} terminations")

    ends = [(a, b) for a, b, _ in resistors] + terminations
    inner = sorted({node for pair in ends for node in pair} - set(port_nodes))
    nodes = inner + port_nodes
    place = {node: index for index, node in enumerate(nodes)}
    incidence = numpy.zeros((len(ends), len(nodes)))
    for row, (a, b) in enumerate(ends):
        incidence[row, place[a]] += 1
        incidence[row, place[b]] -= 1
    conductance = numpy.empty((len(factors), len(ends)))
    lengths = numpy.array([length for *_, length in resistors])
    conductance[:, :len(resistors)] = unit_length / (lengths * factors)
    conductance[:, len(resistors):] = 1 / numpy.asarray(termination_r, dtype=float)
    matrix = numpy.einsum("bi,sb,bj->sij", incidence, conductance, incidence)

    count = len(inner)
    inside = numpy.linalg.solve(matrix[:, :count, :count], matrix[:, :count, count:])
    transfer = -inside[:, place["VLAD"], :]
    admittance = matrix[:, count:, count:] - matrix[:, count:, :count] @ inside
    return admittance, transfer, bits


def switch_ohms(path=LADDER12, nmos_ohm_um=862.0, pmos_ohm_um=14869.0):
    """(nmos, pmos, termination) resistances in ohm: per bit in bit order, then per termination."""
    _, switches = read_ladder(path, widths=True)
    nmos, pmos, termination = {}, {}, []
    for _, _, gate, kind, width in switches:
        if gate == "VDD":
            if kind == "n":
                termination.append(nmos_ohm_um / width)
            continue
        widths = nmos if kind == "n" else pmos
        widths[int(gate[1:])] = widths.get(int(gate[1:]), 0.0) + width
    bits = sorted(nmos)
    return ([nmos_ohm_um / nmos[bit] for bit in bits], [pmos_ohm_um / pmos[bit] for bit in bits],
            termination)


def levels(factors, corner="tt", source_ohms=1.0, path=LADDER12, codes=None, scale=1.0):
    """VLAD in units of the span between the ideal sources, one row per sample, every code.

    Each switch has its own resistance from its width and the corner (scale multiplies them
    all, 0 gives ideal switches), and VREFH and VREFL each have source_ohms.
    """
    figures = CORNERS[corner]
    if source_ohms < 0 or scale < 0:
        raise ValueError("source_ohms and scale must not be negative")
    unit_ohms = figures["unit_ohms"]
    nmos, pmos, termination = switch_ohms(path, figures["nmos_ohm_um"], figures["pmos_ohm_um"])
    floor = 1e-9
    to_units = lambda values: numpy.maximum(numpy.asarray(values) * scale / unit_ohms, floor)
    admittance, transfer, bits = ports(factors, to_units(termination), path)
    count = len(bits)
    codes = numpy.arange(2 ** count) if codes is None else numpy.asarray(codes)
    high = ((codes[:, None] >> numpy.arange(count)) & 1).astype(float)
    conductance_n, conductance_p = 1 / to_units(nmos), 1 / to_units(pmos)

    # unknowns: leg bottoms, then VREFL and VREFH inside the macro
    size = count + 2
    low_index, high_index = count, count + 1
    on_p = high * conductance_p
    on_n = (1 - high) * conductance_n
    system = numpy.zeros((len(codes), size, size))
    legs = numpy.arange(count)
    system[:, legs, legs] += on_p + on_n
    system[:, legs, high_index] -= on_p
    system[:, legs, low_index] -= on_n
    system[:, low_index, legs] -= on_n
    system[:, low_index, low_index] += on_n.sum(axis=1)
    system[:, high_index, legs] -= on_p
    system[:, high_index, high_index] += on_p.sum(axis=1)
    drive = numpy.zeros((len(codes), size))
    if source_ohms:
        feed = unit_ohms / source_ohms
        system[:, low_index, low_index] += feed
        system[:, high_index, high_index] += feed
        drive[:, high_index] = feed
    else:
        for index, value in ((low_index, 0.0), (high_index, 1.0)):
            system[:, index, :] = 0
            system[:, index, index] = 1
            drive[:, index] = value

    result = numpy.empty((len(admittance), len(codes)))
    for sample in range(len(admittance)):
        full = system.copy()
        block = numpy.zeros((size, size))
        block[:count + 1, :count + 1] = admittance[sample]
        if not source_ohms:
            block[low_index, :] = 0
        full += block
        voltages = numpy.linalg.solve(full, drive[..., None])[..., 0]
        result[sample] = voltages[:, :count + 1] @ transfer[sample]
    return result


def linearity12(factors, corner="tt", source_ohms=1.0, path=LADDER12, scale=1.0):
    """(dnl, inl) in LSB12 of each sample, largest magnitude of the endpoint fit."""
    results = [lin.linearity(row.tolist(), 0.0, 1.0, bits=12)
               for row in levels(factors, corner, source_ohms, path, scale=scale)]
    return (numpy.array([result["dnl_lsb"] for result in results]),
            numpy.array([result["inl_lsb"] for result in results]))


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


SOURCE_SWEEP_OHMS = (0.5, 1, 2, 5, 10, 20)


def main12(args):
    """The 12-bit network, its switches at the corner's resistance."""
    units = len(read_ladder(args.netlist)[0])
    source = 1.0 if args.source_ohms is None else args.source_ohms
    print(f"corner = {args.corner}")
    if args.sweep:
        factors = draw_factors((args.sigma or 0) / 100, args.samples if args.sigma else 1, args.seed, units)
        for ohms in SOURCE_SWEEP_OHMS:
            dnl, inl = linearity12(factors, args.corner, ohms, args.netlist)
            tag = f"{ohms:g}_ohm"
            if args.sigma:
                print(f"dnl_p99_7_lsb_{tag} = {numpy.percentile(dnl, 99.7):.4g}")
                print(f"inl_p99_7_lsb_{tag} = {numpy.percentile(inl, 99.7):.4g}")
            else:
                print(f"dnl_lsb_{tag} = {dnl[0]:.4g}")
                print(f"inl_lsb_{tag} = {inl[0]:.4g}")
        return
    if args.sigma is None:
        for name, value in figures(args.netlist).items():
            print(f"{name} = {value:.9g}")
        dnl, inl = linearity12(numpy.ones((1, units)), args.corner, source, args.netlist)
        print(f"dnl_lsb = {dnl[0]:.4g}")
        print(f"inl_lsb = {inl[0]:.4g}")
        return
    dnl, inl = linearity12(draw_factors(args.sigma / 100, args.samples, args.seed, units),
                           args.corner, source, args.netlist)
    print(f"samples = {args.samples}")
    for name, value in spread(dnl, inl).items():
        print(f"{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.network", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default=str(LADDER))
    parser.add_argument("--ron", type=float, default=0.0, help="switch resistance in units of R")
    parser.add_argument("--sigma", type=float, help="unit resistor mismatch, percent")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--source-ohms", type=float, help=f"feed of each reference, {SOURCE_OHMS:g} ohm "
                        "for the 8-bit and 1 ohm for the 12-bit unless given")
    parser.add_argument("--unit-ohms", type=float, default=UNIT_OHMS)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt",
                        help="12-bit: unit and switch resistance of this corner")
    parser.add_argument("--sweep", action="store_true",
                        help="12-bit: DNL12 and INL12 at each reference feed from 0.5 to 20 ohm")
    args = parser.parse_args(argv)
    try:
        twelve = "coeda12_ladder" in Path(args.netlist).read_text()
    except OSError as error:
        parser.error(f"{args.netlist}: {error.strerror}")
    if twelve:
        if args.sigma is not None and (args.sigma < 0 or args.samples < 1):
            parser.error("sigma must not be negative and samples must be at least 1")
        main12(args)
        return
    if args.source_ohms is None:
        args.source_ohms = SOURCE_OHMS
    if args.sigma is None:
        for name, value in figures(args.netlist, args.ron).items():
            print(f"{name} = {value:.9g}")
        units = len(read_ladder(args.netlist)[0])
        current = reference_current(numpy.ones(units), args.ron, args.source_ohms,
                                    args.unit_ohms, args.netlist)[0]
        print(f"reference_ua_max = {current.max() * 1e6:.4g}")
        print(f"reference_ua_max_code = {current.argmax()}")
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
