# ------------------------------------------------------------------
# layout_png.py   Picture of the drawn ladder core
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout/coeda_ladder.gds"
PICTURE = ROOT / "doc/plots/coeda_ladder_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

if not LAYOUT.exists():
    sys.exit(f"layout_png.py: {LAYOUT} is missing; draw it with make layout")

# KLayout resolves relative paths against its own folder, so both are absolute.
view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
if LAYERS.exists():
    view.load_layer_props(str(LAYERS))
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), 640, 760)
print(f"wrote {PICTURE.relative_to(ROOT)}")
