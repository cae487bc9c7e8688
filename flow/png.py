"""Draws the routed trim block, build/flow/.../6_final.gds, to doc/layout_trim.png."""
import os
import sys
from pathlib import Path

from klayout import lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "trim" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "layout_trim.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# local interconnect, metals and their vias; wells, diffusion and implants are left out
SHOWN = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20)}


def main(width=640):
    if not GDS.exists():
        sys.exit(f"png: {GDS} is missing; run python3 flow/run_flow.py first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LYP))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(PNG), width, int(width * box.height() / box.width()))
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
