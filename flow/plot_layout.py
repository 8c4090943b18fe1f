"""Routed controller plot."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from picture import save_picture  # noqa: E402

GDS = Path(os.environ.get("GDS", ROOT / "build/flow/results/sky130hd/sar_ctrl/base/6_final.gds"))
PNG = Path(os.environ.get("PNG", ROOT / "doc/plots/controller_layout.png"))
SIZE = 700

# layer, datatype, colour, dither pattern
LAYERS = [
    (64, 20, 0xc0c0ff, 1, "nwell"),
    (65, 20, 0x40c040, 0, "diff"),
    (66, 20, 0xff4040, 0, "poly"),
    (67, 20, 0xc080ff, 0, "li1"),
    (68, 20, 0x4080ff, 0, "met1"),
    (69, 20, 0xff80c0, 0, "met2"),
    (70, 20, 0x40e0e0, 0, "met3"),
    (71, 20, 0xe0c040, 0, "met4"),
    (72, 20, 0x808080, 0, "met5"),
]

if not GDS.is_file():
    sys.exit(f"plot_layout: no {GDS}, run make flow first")

# draw the routed layout with the kit's layers only
print(f"plot_layout: reading {GDS}")
PNG.parent.mkdir(parents=True, exist_ok=True)
save_picture(GDS, PNG, LAYERS, SIZE)
print(f"plot_layout: wrote {PNG} ({PNG.stat().st_size} bytes)")
