#!/usr/bin/env python3
# ------------------------------------------------------------------
# ladder_netlist.py   Writes the coeda_ladder subcircuit
# ------------------------------------------------------------------
"""Type out the radix-16 network of unit resistors: cells/coeda_ladder.spice, or with
--bits 12 cells/coeda12_ladder.spice."""

import argparse
import sys
from pathlib import Path

UNIT_LENGTH_UM = 240
UNIT_MODEL = "sky130_fd_pr__res_high_po_5p73"
RS_UNITS = 15
BITS_PER_LADDER = 4
RESISTOR_DUMMIES = 4
SWITCH_DUMMIES = 2

# Switch sizes
NMOS_W, NMOS_L, NMOS_NF = 40, 0.15, 4
PMOS_W, PMOS_L, PMOS_NF = 800, 0.35, 40

# 12-bit network
ARRAY_SIDE = 5
RS2_SERIES_UNITS, RS2_SHUNTED_UNITS, RS2_SHUNT_UNITS = 14, 2, 8

# Switch widths of the 12-bit, NMOS and PMOS in um, by bit. H's are scaled
# with the bit's weight from a tenth of the 8-bit's resistance at bit 11,
# which holds their share of DNL12 near 0.07 LSB12 at every corner.
SWITCHES_12 = {
    11: (400, 8000), 10: (200, 4000), 9: (100, 2000), 8: (50, 1000),
    **{bit: (NMOS_W, PMOS_W) for bit in range(8)},
}
FINGER_UM = {"n": 10, "p": 20}

# A wider PMOS is typed out as parallel devices of 1000 um, the widest that
# the kit's lvt bins take outside ngspice's HSPICE compatibility mode.
PMOS_PART_W = 1000


def junctions(width, fingers):
    """ad, as, pd, ps for a multi-finger device with 0.29 um end diffusions."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={drains * (2 * finger + 0.58):.4g} ps={sources * (2 * finger + 0.58):.4g}")


class Netlist:
    def __init__(self):
        self.lines = []
        self.units = 0
        self.instances = 0

    def unit(self, a, b, reason="", side=1):
        """One unit resistance, or with side k an array of k strings of k units in series."""
        self.units += 1
        for string in range(side):
            ends = [a] + [f"{a}_{b}_{string}{place}" for place in range(1, side)] + [b]
            for first, second in zip(ends, ends[1:]):
                self.instances += 1
                line = f"XR{self.instances:<3d} {first:<6s} {second:<6s} VSS {UNIT_MODEL} L={UNIT_LENGTH_UM}"
                self.lines.append(line + (f"  $ {reason}" if reason else ""))
                reason = ""

    def text(self, line=""):
        self.lines.append(line)


def ruled(title):
    rule = "* " + "-" * 66
    return [rule, f"* {title}", rule, ""]


def chain(net, start, end, units, prefix):
    """units unit resistors in series from start to end, inner nodes prefix1, prefix2 and on."""
    nodes = [start] + [f"{prefix}{index}" for index in range(1, units)] + [end]
    for first, second in zip(nodes, nodes[1:]):
        net.unit(first, second)


def dummies(net):
    net.lines += ruled("Dummies")
    for index in range(1, RESISTOR_DUMMIES + 1):
        net.text(f"XRD{index}   VSS    VSS    VSS {UNIT_MODEL} L={UNIT_LENGTH_UM}")
    for index in range(1, SWITCH_DUMMIES + 1):
        net.text(f"XMND{index}  VSS    VSS    VSS    VSS   sky130_fd_pr__nfet_01v8     "
                 f"W={NMOS_W} L={NMOS_L} nf={NMOS_NF} {junctions(NMOS_W, NMOS_NF)}")
        net.text(f"XMPD{index}  VREFH  VREFH  VREFH  VREFH sky130_fd_pr__pfet_01v8_lvt "
                 f"W={PMOS_W} L={PMOS_L} nf={PMOS_NF} {junctions(PMOS_W, PMOS_NF)}")
    net.text()


def ladder(net, prefix, bits, output, side=1, nmos=(NMOS_W, NMOS_NF)):
    """One 4-bit R-2R ladder whose MSB end is the node output."""
    nodes = [f"{prefix}{index}" for index in range(BITS_PER_LADDER - 1)] + [output]

    net.unit(nodes[0], f"{prefix}T", "termination 2R", side)
    net.unit(f"{prefix}T", f"T{prefix}", side=side)
    width, fingers = nmos
    net.text(f"XMT{prefix}   T{prefix:<5s} VDD    VREFL  VSS sky130_fd_pr__nfet_01v8 "
             f"W={width} L={NMOS_L} nf={fingers} {junctions(width, fingers)}  $ always on, matches a low leg")
    for index, bit in enumerate(bits):
        node, middle, bottom = nodes[index], f"{prefix}{index}H", f"B{bit}"
        net.unit(node, middle, f"leg of bit {bit}", side)
        net.unit(middle, bottom, side=side)
        if index + 1 < BITS_PER_LADDER:
            net.unit(node, nodes[index + 1], "series arm R", side)
    net.text()


def switches(net, bit, nmos=(NMOS_W, NMOS_NF), pmos=(PMOS_W, PMOS_NF), pmos_parts=1):
    bottom = f"B{bit}"
    (nmos_w, nmos_nf), (pmos_w, pmos_nf) = nmos, pmos
    net.text(f"XMN{bit:<4d} {bottom:<6s} G{bit:<5d} VREFL  VSS   sky130_fd_pr__nfet_01v8     "
             f"W={nmos_w} L={NMOS_L} nf={nmos_nf} {junctions(nmos_w, nmos_nf)}")
    for part in range(pmos_parts):
        name = f"XMP{bit}" + (f"_{part + 1}" if pmos_parts > 1 else "")
        net.text(f"{name:<8s}{bottom:<6s} G{bit:<5d} VREFH  VREFH sky130_fd_pr__pfet_01v8_lvt "
                 f"W={pmos_w} L={PMOS_L} nf={pmos_nf} {junctions(pmos_w, pmos_nf)}")


def sized(bit):
    """((NMOS W, nf), (PMOS part W, nf), parts) of a 12-bit switch pair."""
    nmos_w, pmos_w = SWITCHES_12[bit]
    parts = max(1, round(pmos_w / PMOS_PART_W))
    part_w = pmos_w // parts
    return ((nmos_w, max(1, round(nmos_w / FINGER_UM["n"]))),
            (part_w, max(1, round(part_w / FINGER_UM["p"]))), parts)


def build():
    net = Netlist()
    net.lines += [
        "* " + "-" * 66,
        "* coeda_ladder.spice   Radix-16 network of two R-2R ladders",
        "* " + "-" * 66,
        "* Generated by scripts/ladder_netlist.py. Do not edit.",
        "",
        ".subckt coeda_ladder VREFH VREFL G7 G6 G5 G4 G3 G2 G1 G0 VLAD VDD VSS",
        "",
    ]

    net.lines += ruled("MSB ladder, bits 7 to 4")
    ladder(net, "M", [4, 5, 6, 7], "VLAD")

    net.lines += ruled("LSB ladder, bits 3 to 0")
    ladder(net, "L", [0, 1, 2, 3], "L3")

    net.lines += ruled(f"Rs, {RS_UNITS} units from the LSB output to VLAD")
    chain(net, "L3", "VLAD", RS_UNITS, "S")
    net.text()

    net.lines += ruled("Branch switches")
    net.text("* NMOS to VREFL sees 1.4 V of drive, the lvt PMOS to VREFH only 0.8 V with")
    net.text("* its n-well at VREFH. Both are near 20 ohm at tt, 0.07 % of 2R.")
    for bit in range(7, -1, -1):
        switches(net, bit)
    net.text()

    dummies(net)
    net.text(".ends coeda_ladder")

    if net.units != 13 * 2 + RS_UNITS:
        sys.exit(f"ladder_netlist: {net.units} units, expected {13 * 2 + RS_UNITS}")
    return "\n".join(net.lines) + "\n"


def build12():
    net = Netlist()
    ports = " ".join(f"G{bit}" for bit in range(11, -1, -1))
    net.lines += [
        "* " + "-" * 66,
        "* coeda12_ladder.spice   Radix-16 network of three R-2R ladders",
        "* " + "-" * 66,
        "* Generated by scripts/ladder_netlist.py --bits 12. Do not edit.",
        "",
        f".subckt coeda12_ladder VREFH VREFL {ports} VLAD VDD VSS",
        "",
    ]

    # H's units are arrays of the unit, so its 2048 to 256 LSB12 weights
    # see the unit's mismatch divided by the array side.
    net.lines += ruled(f"H ladder, bits 11 to 8, each unit {ARRAY_SIDE} strings of {ARRAY_SIDE}")
    ladder(net, "H", [8, 9, 10, 11], "VLAD", ARRAY_SIDE, sized(8)[0])

    net.lines += ruled("M ladder, bits 7 to 4")
    ladder(net, "M", [4, 5, 6, 7], "M3")

    net.lines += ruled("L ladder, bits 3 to 0")
    ladder(net, "L", [0, 1, 2, 3], "L3")

    net.lines += ruled(f"Rs1, {RS_UNITS} units from L's output to M's")
    chain(net, "L3", "M3", RS_UNITS, "S")
    net.text()

    # 14 R + (2 R || R/8) = 240 R/17 sets R / (16 R/17 + Rs2) = 17/256.
    net.lines += ruled(f"Rs2, {RS2_SERIES_UNITS} units, then {RS2_SHUNTED_UNITS} in series "
                       f"shunted by {RS2_SHUNT_UNITS} in parallel")
    shunted = RS2_SHUNTED_UNITS + RS2_SHUNT_UNITS > 0
    middle = f"Q{RS2_SERIES_UNITS}" if shunted else "VLAD"
    chain(net, "M3", middle, RS2_SERIES_UNITS, "Q")
    if shunted:
        chain(net, middle, "VLAD", RS2_SHUNTED_UNITS, "P")
        for _ in range(RS2_SHUNT_UNITS):
            net.unit(middle, "VLAD")
    net.text()

    net.lines += ruled("Branch switches")
    for bit in range(11, -1, -1):
        switches(net, bit, *sized(bit))
    net.text()

    dummies(net)
    net.text(".ends coeda12_ladder")

    expected = 13 * 3 + RS_UNITS + RS2_SERIES_UNITS + RS2_SHUNTED_UNITS + RS2_SHUNT_UNITS
    if net.units != expected:
        sys.exit(f"ladder_netlist: {net.units} units, expected {expected}")
    return "\n".join(net.lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("target", nargs="?")
    parser.add_argument("--bits", type=int, choices=(8, 12), default=8)
    args = parser.parse_args()
    default = "cells/coeda_ladder.spice" if args.bits == 8 else "cells/coeda12_ladder.spice"
    Path(args.target or default).write_text(build() if args.bits == 8 else build12())
