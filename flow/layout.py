# ------------------------------------------------------------------
# layout.py   Pins and power stripes of a routed sequencer
# ------------------------------------------------------------------

import sys

import klayout.db as db

EDGES_OF = {
    "coeda_seq":   {"top":    ["D[3]", "D[2]", "D[6]", "D[5]", "D[7]", "D[4]", "D[0]", "D[1]",
                               "PDA", "TEN"],
                    "bottom": ["DONE", "CODE[7]", "CODE[6]", "CODE[5]", "CODE[4]", "CODE[3]",
                               "CODE[2]", "CODE[1]", "CODE[0]", "CLK", "RST_N", "PD", "TEST"]},
    "coeda12_seq": {"top":    [*(f"D[{bit}]" for bit in range(11, -1, -1)), "PDA", "TEN"],
                    "bottom": ["DONE", *(f"CODE[{bit}]" for bit in range(11, -1, -1)),
                               "CLK", "RST_N", "PD", "TEST"]},
}
EDGES = EDGES_OF[sys.argv[2] if len(sys.argv) > 2 else "coeda_seq"]

MET2_PIN   = (69, 16)
MET2_LABEL = (69, 5)
MET4       = (71, 20)
VIA4       = (71, 44)
MET5       = (72, 20)
MET5_LABEL = (72, 5)

SPACING = 2.0

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
die = top.dbbox()
failures = []


def shapes(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [item.shape().dbbox().transformed(item.dtrans())
            for item in top.begin_shapes_rec(index).each()]


def labels(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y))
            for shape in top.shapes(index).each() if shape.is_text()]


print(f"die {die.width():.3f} x {die.height():.3f} um")

# ------------------------------------------------------------------
# Signal pins
# ------------------------------------------------------------------

pins = shapes(MET2_PIN)
found = {name: [] for name in EDGES}
for name, point in labels(MET2_LABEL):
    if not any(box.contains(point) for box in pins):
        failures.append(f"label {name} lies on no met2 pin")
    if abs(point.y - die.top) < 1.0:
        edge = "top"
    elif abs(point.y - die.bottom) < 1.0:
        edge = "bottom"
    else:
        edge = "left" if point.x < die.center().x else "right"
    found.setdefault(edge, []).append((point.x, name, point.y))

for edge, row in found.items():
    for x, name, y in sorted(row):
        print(f"pin {name:8} {edge:6} x {x:7.3f}  y {y:7.3f}")

for edge, names in EDGES.items():
    row = sorted(found.get(edge, []))
    order = [name for _, name, _ in row]
    if order != names:
        failures.append(f"{edge} edge reads {order}, not {names}")
    gaps = [right[0] - left[0] for left, right in zip(row, row[1:])]
    if gaps and min(gaps) < SPACING:
        failures.append(f"{edge} edge has pins {min(gaps):.3f} um apart")
    if gaps:
        print(f"{edge} edge spacing {min(gaps):.3f} to {max(gaps):.3f} um")
for edge in set(found) - set(EDGES):
    if found[edge]:
        failures.append(f"pins on the {edge} edge: {[name for _, name, _ in found[edge]]}")

# ------------------------------------------------------------------
# Power stripes
# ------------------------------------------------------------------

# The GDS holds no nets, so each stripe takes the name of the met5
# label that it reaches through via4.
stripes = [("met4", box) for box in shapes(MET4) if box.height() > die.height() / 2] + \
          [("met5", box) for box in shapes(MET5) if box.width() > die.width() / 2]
vias = shapes(VIA4)
nets = {}
for name, point in labels(MET5_LABEL):
    for layer, box in stripes:
        if layer == "met5" and box.contains(point):
            nets[id(box)] = name

for _ in range(len(stripes)):
    for layer, box in stripes:
        for other_layer, other in stripes:
            if layer == other_layer or id(other) not in nets or id(box) in nets:
                continue
            if any(box.contains(via.center()) and other.contains(via.center()) for via in vias):
                nets[id(box)] = nets[id(other)]

for layer, box in sorted(stripes, key=lambda stripe: (stripe[0], stripe[1].left, stripe[1].bottom)):
    net = nets.get(id(box))
    if net is None:
        failures.append(f"{layer} stripe {box} reaches no VDD or VSS label")
    if layer == "met4":
        where = f"x {box.left:7.3f} to {box.right:7.3f}  y {box.bottom:7.3f} to {box.top:7.3f}"
    else:
        where = f"y {box.bottom:7.3f} to {box.top:7.3f}  x {box.left:7.3f} to {box.right:7.3f}"
    print(f"{layer} {net or '?':3} {where}")

for failure in failures:
    print(f"layout.py: {failure}", file=sys.stderr)
sys.exit(1 if failures else 0)
