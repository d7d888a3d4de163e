# ------------------------------------------------------------------
# layout_png.py   Picture of a drawn cell
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELL = sys.argv[1] if len(sys.argv) > 1 else "coeda_ladder"
LAYOUT = ROOT / f"build/layout/{CELL}.gds"
PICTURE = ROOT / f"doc/plots/{CELL}_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640

if not LAYOUT.exists():
    sys.exit(f"layout_png.py: {LAYOUT} is missing; draw it with make layout")

# KLayout resolves relative paths against its own folder, so both are absolute.
view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
if LAYERS.exists():
    view.load_layer_props(str(LAYERS))
view.max_hier()
view.zoom_fit()

# The picture keeps the cell's proportions, with a tenth more height for the frame.
box = view.active_cellview().layout().top_cell().dbbox()
height = round(1.1 * WIDTH * box.height() / box.width())
view.save_image(str(PICTURE), WIDTH, max(height, 160))
print(f"wrote {PICTURE.relative_to(ROOT)}")
