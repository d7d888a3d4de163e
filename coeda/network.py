# ------------------------------------------------------------------
# network.py   Nodal solution of the coeda_ladder netlist
# ------------------------------------------------------------------
"""Solve the resistor network of cells/coeda_ladder.spice for any code.

Every unit resistor is one conductance, proportional to its width over its length. A branch
switch is a resistance ron when on and open when off: G low turns the PMOS to VREFH on, G high
the NMOS to VREFL. Gates tied to VDD are always on. Devices whose terminals all sit on one
node are dummies and are left out. Voltages are fractions of the reference span, VREFL = 0.
"""

import argparse
import re
from pathlib import Path

import numpy

LADDER = Path(__file__).resolve().parent.parent / "cells" / "coeda_ladder.spice"
FIXED = {"VREFL": 0.0, "VREFH": 1.0}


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeda.network", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default=str(LADDER))
    parser.add_argument("--ron", type=float, default=0.0, help="switch resistance in units of R")
    args = parser.parse_args(argv)
    for name, value in figures(args.netlist, args.ron).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
