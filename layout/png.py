"""Draws build/layout/CELL.gds to doc/layout_CELL.png with the PDK's KLayout layer colours."""
import os
import sys
from pathlib import Path

from klayout import lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers shown in the picture; implants, markers and pins are left out
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (93, 44), (94, 20)}


def save_png(gds, png, shown, width):
    if not gds.exists():
        sys.exit(f"png: {gds} is missing; build it first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))
    print(f"wrote {png}")


def draw(cell, width=900):
    save_png(ROOT / "build" / "layout" / f"{cell}.gds", ROOT / "doc" / f"layout_{cell}.png", SHOWN, width)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: png.py CELL ...")
    for name in sys.argv[1:]:
        draw(name)
