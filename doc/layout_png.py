# ----------------------------------------------------------------------------
# layout_png.py    Writes doc/img/layout.png from the drawn GDS
# ----------------------------------------------------------------------------
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#         klayout -zz -r doc/layout_png.py
# It draws build/gds/sorfeed.gds, or build/gds/sorfeed_amp.gds while the top
# cell is not built. -rd cell=NAME, out=FILE and box=X1,Y1,X2,Y2 pick another
# cell, file or window.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 900, 600

# ---- Inputs ----------------------------------------------------------------

cell = globals().get("cell") or ""
out = globals().get("out") or str(ROOT / "doc/img/layout.png")
if cell:
    gds = ROOT / "build/gds" / (cell + ".gds")
else:
    gds = next((ROOT / "build/gds" / name for name in ("sorfeed.gds", "sorfeed_amp.gds")
                if (ROOT / "build/gds" / name).exists()), None)
if gds is None or not gds.exists():
    sys.exit("layout_png.py: no GDS in build/gds; run make layout first")

# ---- Render ----------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(gds), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()
if globals().get("box"):
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
view.save_image(out, WIDTH, HEIGHT)
print("layout_png.py: wrote %s from %s" % (out, gds.relative_to(ROOT)))
