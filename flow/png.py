"""Draws the routed trim block, build/flow/.../6_final.gds, to doc/layout_trim.png."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from png import save_png  # noqa: E402

GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "trim" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "layout_trim.png"

# local interconnect, metals and their vias; wells, diffusion and implants are left out
SHOWN = {(67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (71, 44), (72, 20)}


def main(width=640):
    save_png(GDS, PNG, SHOWN, width)


if __name__ == "__main__":
    main()
