#!/usr/bin/env python3
# ------------------------------------------------------------------
# lef_pins.py   Pin table of a LEF macro for the datasheet
# ------------------------------------------------------------------
"""Print each pin of a LEF macro with its side, layer and position as an RST list-table."""

import re
import sys
from pathlib import Path

LAYERS = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}


def read(path):
    text = Path(path).read_text()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        sys.exit(f"lef_pins.py: no SIZE in {path}")
    width, height = float(size.group(1)), float(size.group(2))
    pins = []
    for match in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.S | re.M):
        name, body = match.groups()
        layer = re.search(r"LAYER (\S+)", body)
        rect = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)
        if not layer or not rect:
            sys.exit(f"lef_pins.py: pin {name} in {path} has no layer or rectangle")
        pins.append((name, layer.group(1), [float(value) for value in rect.groups()]))
    return width, height, pins


def side(box, width, height):
    x1, y1, x2, y2 = box
    touching = []
    if x1 <= 0.001:
        touching.append("left")
    if x2 >= width - 0.001:
        touching.append("right")
    if y1 <= 0.001:
        touching.append("bottom")
    if y2 >= height - 0.001:
        touching.append("top")
    return ", ".join(touching) if touching else "ring"


def position(box, where):
    x1, y1, x2, y2 = box
    if where in ("top", "bottom"):
        return f"x {(x1 + x2) / 2:.3f}, {x2 - x1:.2f} wide"
    if where in ("left", "right"):
        return f"y {y1:.3f} to {y2:.3f}"
    return f"x {x1:.3f} to {x2:.3f}, y {y1:.3f} to {y2:.3f}"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: lef_pins.py MACRO.lef")
    width, height, pins = read(sys.argv[1])
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 14 12 12 40")
    print()
    for cell in ("Pin", "Side", "Layer", "Position (um)"):
        print(f"   {'* -' if cell == 'Pin' else '  -'} {cell}")
    for name, layer, box in pins:
        where = side(box, width, height)
        print(f"   * - {name}")
        print(f"     - {where}")
        print(f"     - {LAYERS.get(layer, layer)}")
        print(f"     - {position(box, where)}")


if __name__ == "__main__":
    main()
