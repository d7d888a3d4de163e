#!/usr/bin/env python3
# ------------------------------------------------------------------
# drv12_netlist.py   Writes the 12-bit switch drivers and their bench
# ------------------------------------------------------------------
"""Type out cells/coeda12_drv.spice and benches/drv12.sp from the table of
branch switch sizes below."""

import math
import sys
from pathlib import Path

# ------------------------------------------------------------------
# Branch switch pair of each bit, NMOS and PMOS width in um
# ------------------------------------------------------------------

# The network's own table, so that both netlists follow one sizing
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ladder_netlist import SWITCHES_12 as SWITCHES  # noqa: E402
SWITCH_NMOS = {"model": "sky130_fd_pr__nfet_01v8", "l": 0.15, "finger": 10}
SWITCH_PMOS = {"model": "sky130_fd_pr__pfet_01v8_lvt", "l": 0.35, "finger": 20}

# ------------------------------------------------------------------
# Chain sizing
# ------------------------------------------------------------------

# Widths in um. The last stage scales with its bit's switch gate area,
# from the size that drives the 8-bit's pair (about 1 pF of gate charge)
# in about 1 ns at ss. Its NMOS is set by the fall at ff and 85 C, which
# is slower than at ss. Every PMOS is hvt, as in the kit's logic cells,
# because the 0.15 um bin of pfet_01v8 leaks about 30 nA/um at ff and 85 C.
# In power-down every D is 0, so the NMOS of each odd stage (counted from
# D) and the PMOS of each even one block VDD, and those take L = 0.25.
REFERENCE_AREA = 40 * 0.15 + 800 * 0.35
LAST_NMOS = 5.2
LAST_PMOS = 22.0
PMOS_RATIO = 3.0
FIRST_NMOS = 0.42
TAPER_MAX = 9.0
NMOS_OFF_L = 0.25
NMOS_ON_L = 0.15
PMOS_ON_L = 0.15
PMOS_OFF_L = 0.25
DRIVER_FINGER = 4.0

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
RULE = "* " + "-" * 66


def junctions(width, fingers):
    """ad, as, pd, ps for a multi-finger device with 0.29 um end diffusions."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={drains * (2 * finger + 0.58):.4g} ps={sources * (2 * finger + 0.58):.4g}")


def fingered(width, finger):
    """Width on the 0.01 um grid of each finger, and the finger count."""
    fingers = max(1, math.ceil(width / finger - 1e-9))
    return round(width / fingers, 2) * fingers, fingers


def load_area(bit):
    nmos_w, pmos_w = SWITCHES[bit]
    return nmos_w * SWITCH_NMOS["l"] + pmos_w * SWITCH_PMOS["l"]


def chain(scale):
    """NMOS and PMOS widths of each stage, from D to G, for a load of scale times the reference."""
    first = FIRST_NMOS * (1 + PMOS_RATIO)
    last = (LAST_NMOS + LAST_PMOS) * scale
    stages = 3
    while (last / first) ** (1 / (stages - 1)) > TAPER_MAX:
        stages += 2
    taper = (last / first) ** (1 / (stages - 1))
    inner = [FIRST_NMOS * taper ** index for index in range(stages - 1)]
    return [(width, PMOS_RATIO * width) for width in inner] + [(LAST_NMOS * scale, LAST_PMOS * scale)]


def device(name, drain, gate, rail, model, width, length, reason):
    width, fingers = fingered(width, DRIVER_FINGER)
    text = (f"{name:<6s}{drain:<4s}{gate:<4s}{rail:<4s}{rail:<4s}{model:<28s}"
            f"W={width:<7g}L={length:<5g}nf={fingers:<3d}{junctions(width, fingers)}")
    return f"{text}  $ {reason}" if reason else text


def chain_subckt(name, scale, bits):
    widths = chain(scale)
    nodes = ["D"] + [f"S{index}" for index in range(1, len(widths))] + ["G"]
    lines = [RULE, f"* {bits}, switch gate area {scale * REFERENCE_AREA:.0f} um2", RULE, "",
             f".subckt {name} VDD VSS D G"]
    taper = widths[1][0] / widths[0][0] if len(widths) > 2 else 0
    for index, (nmos_w, pmos_w) in enumerate(widths, start=1):
        first, last = index == 1, index == len(widths)
        off = index % 2 == 1
        if first:
            reasons = ("light load on D, off in power-down", f"{PMOS_RATIO:g} times the NMOS")
        elif last:
            reasons = ("scaled with the gate area, off in power-down", "equal edges at ss")
        else:
            reasons = (f"taper {taper:.2g}" + (", off in power-down" if off else ""),
                       "" if off else "off in power-down")
        lines.append(device(f"XMN{index}", nodes[index], nodes[index - 1], "VSS", NMOS, nmos_w,
                            NMOS_OFF_L if off else NMOS_ON_L, reasons[0]))
        lines.append(device(f"XMP{index}", nodes[index], nodes[index - 1], "VDD", PMOS, pmos_w,
                            PMOS_ON_L if off else PMOS_OFF_L, reasons[1]))
    lines += [f".ends {name}", ""]
    return lines


def groups():
    """Chain name, scale and bits, one chain for each distinct switch load."""
    found = {}
    for bit in sorted(SWITCHES):
        scale = round(load_area(bit) / REFERENCE_AREA, 3)
        found.setdefault(scale, []).append(bit)
    return [(f"coeda12_drv_{str(scale).replace('.', 'p').removesuffix('p0')}x", scale, bits)
            for scale, bits in found.items()]


def bit_list(bits):
    if len(bits) == 1:
        return f"Bit {bits[0]}"
    if len(bits) > 2 and bits == list(range(bits[0], bits[-1] + 1)):
        return f"Bits {bits[0]} to {bits[-1]}"
    return "Bits " + ", ".join(map(str, bits))


def drivers():
    order = sorted(SWITCHES, reverse=True)
    lines = [RULE, "* coeda12_drv.spice   Branch switch gate drivers of the 12-bit", RULE,
             "* Generated by scripts/drv12_netlist.py. Do not edit.", ""]
    chains = {}
    for name, scale, bits in groups():
        lines += chain_subckt(name, scale, bit_list(bits))
        chains.update({bit: name for bit in bits})

    ports = " ".join(f"D{bit}" for bit in order) + " " + " ".join(f"G{bit}" for bit in order)
    lines += [RULE, "* Twelve bits, G low connects the leg to VREFH", RULE, "",
              f".subckt coeda12_drv VDD VSS {ports}"]
    lines += [f"X{bit:<4d}VDD VSS D{bit:<3d}G{bit:<3d}{chains[bit]}" for bit in order]
    lines += [".ends coeda12_drv", ""]
    return "\n".join(lines)


def switch_pair(bit):
    lines = []
    for kind, spec, rail, body, width in (("N", SWITCH_NMOS, "vrefl", "0", SWITCHES[bit][0]),
                                          ("P", SWITCH_PMOS, "vrefh", "vrefh", SWITCHES[bit][1])):
        fingers = max(1, round(width / spec["finger"]))
        lines.append(f"XM{kind}{bit:<3d} b{bit:<4d}g{bit:<4d}{rail:<6s}{body:<6s}{spec['model']:<28s}"
                     f"W={width} L={spec['l']} nf={fingers} {junctions(width, fingers)}")
    return lines


def bench():
    order = sorted(SWITCHES, reverse=True)
    bits = " ".join(map(str, order))
    lines = [
        "Coeda12 switch drivers, gate-line edges into each bit's branch switches and power-down leakage",
        "",
        RULE, "* drv12.sp   Edges and leakage of the 12-bit drivers", RULE,
        "* Generated by scripts/drv12_netlist.py. Do not edit.", "",
        ".include ../cells/coeda12_drv.spice", "",
        RULE, "* Supplies and references", RULE, "",
        "VDD    vdd    0      {vdd}",
        "VLOGIC vlogic 0      {vdd}",
        "VREFH  refh   0      0.8",
        "RREFH  refh   vrefh  1",
        "VREFL  refl   0      0.2",
        "RREFL  refl   vrefl  1",
        "VMID   mid    0      0.48", "",
        RULE, "* Inputs from the sequencer's output cells", RULE, "",
        "* Every D rises at 10 ns and falls at 60 ns, then stays at 0 as in",
        "* power-down. The cells have their own supply, so i(vdd) is the drivers'.",
        "VSTEP  step   0      PULSE(0 {vdd} 10n 1n 1n 49n 1)",
    ]
    for bit in order:
        lines.append(f"XB{bit:<4d} step 0 0 vlogic vlogic d{bit:<4d}sky130_fd_sc_hd__clkdlybuf4s25_1")
    lines += ["", RULE, "* Drivers and their switches", RULE, "",
              "XDRV   vdd 0 " + " ".join(f"d{bit}" for bit in order) + " "
              + " ".join(f"g{bit}" for bit in order) + " coeda12_drv", "",
              "* Each leg's 2R to a mid-scale ladder node"]
    for bit in order:
        lines += switch_pair(bit)
        lines.append(f"XRA{bit:<3d} b{bit:<4d}h{bit:<4d}0     sky130_fd_pr__res_high_po_5p73 L=240")
        lines.append(f"XRB{bit:<3d} h{bit:<4d}mid  0     sky130_fd_pr__res_high_po_5p73 L=240")
    lines += [
        "", ".control", "set num_threads=1",
        "save v(vdd) i(vdd) " + " ".join(f"v(d{bit}) v(g{bit})" for bit in order),
        "tran 5p 140n 0 10p", "",
        "* A failed measure keeps the value set here, so it prints a second",
        "* where the edge should be.",
        "let low        = 0.1 * v(vdd)[0]",
        "let middle     = 0.5 * v(vdd)[0]",
        "let high       = 0.9 * v(vdd)[0]",
        "let rise       = 0",
        "let fall       = 0",
        "let d_edge     = 0",
        "let first_rise = 1",
        "let last_rise  = 0",
        "let first_fall = 1",
        "let last_fall  = 0", "",
        f"foreach bit {bits}",
        "  let rise_time  = 1",
        "  let fall_time  = 1",
        "  let delay_fall = 1",
        "  let delay_rise = 1",
        "  let d_rise     = 1",
        "  let d_fall     = 1",
        "  meas tran fall_time  trig v(g$bit) val=$&high fall=1 targ v(g$bit) val=$&low  fall=1",
        "  meas tran rise_time  trig v(g$bit) val=$&low  rise=1 targ v(g$bit) val=$&high rise=1",
        "  meas tran delay_fall trig v(d$bit) val=$&middle rise=1 targ v(g$bit) val=$&middle fall=1",
        "  meas tran delay_rise trig v(d$bit) val=$&middle fall=1 targ v(g$bit) val=$&middle rise=1",
        "  meas tran d_rise     trig v(d$bit) val=$&low  rise=1 targ v(d$bit) val=$&high rise=1",
        "  meas tran d_fall     trig v(d$bit) val=$&high fall=1 targ v(d$bit) val=$&low  fall=1",
        "  let rise_ns = rise_time * 1e9",
        "  let fall_ns = fall_time * 1e9",
        "  let to_fall_ns = delay_fall * 1e9",
        "  let to_rise_ns = delay_rise * 1e9",
        "  echo \"G$bit: rise $&rise_ns ns, fall $&fall_ns ns, delay from D $&to_rise_ns ns to the rise and $&to_fall_ns ns to the fall\"",
        "  if rise_ns > rise", "    let rise = rise_ns", "  end",
        "  if fall_ns > fall", "    let fall = fall_ns", "  end",
        "  if d_rise * 1e9 > d_edge", "    let d_edge = d_rise * 1e9", "  end",
        "  if d_fall * 1e9 > d_edge", "    let d_edge = d_fall * 1e9", "  end",
        "  if to_rise_ns < first_rise", "    let first_rise = to_rise_ns", "  end",
        "  if to_rise_ns > last_rise", "    let last_rise = to_rise_ns", "  end",
        "  if to_fall_ns < first_fall", "    let first_fall = to_fall_ns", "  end",
        "  if to_fall_ns > last_fall", "    let last_fall = to_fall_ns", "  end",
        "end", "",
        "* Leakage from VDD with every D at 0, long after the last edge",
        "meas tran leak_avg avg i(vdd) from=110n to=140n", "",
        "* Figures",
        "let edge = rise",
        "if fall > rise", "  let edge = fall", "end",
        "let skew = last_rise - first_rise",
        "if last_fall - first_fall > skew", "  let skew = last_fall - first_fall", "end",
        "let leak = -leak_avg * 1e9",
        "echo \"edge_ns = $&edge\"",
        "echo \"rise_ns = $&rise\"",
        "echo \"fall_ns = $&fall\"",
        "echo \"skew_ns = $&skew\"",
        "echo \"d_edge_ns = $&d_edge\"",
        "echo \"leak_na = $&leak\"",
        ".endc", "", ".end", "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    (root / "cells/coeda12_drv.spice").write_text(drivers())
    (root / "benches/drv12.sp").write_text(bench())
