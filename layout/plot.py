"""Comparator layout plot."""

import os

from picture import save_picture

GDS = os.environ.get("GDS", "build/layout/comparator.gds")
PNG = os.environ.get("PNG", "doc/plots/comparator_layout.png")
SIZE = int(os.environ.get("SIZE", "900"))

# layer, datatype, colour, dither pattern
LAYERS = [
    (64, 20, 0x8080ff, 1, "nwell"),
    (65, 20, 0x40c040, 0, "diff"),
    (65, 44, 0x40c040, 0, "tap"),
    (66, 20, 0xff4040, 0, "poly"),
    (67, 20, 0xc080ff, 0, "li1"),
    (68, 20, 0x4080ff, 0, "met1"),
    (69, 20, 0xff80c0, 0, "met2"),
    (70, 20, 0x40e0e0, 0, "met3"),
    (89, 44, 0xffa040, 0, "capm"),
    (71, 20, 0xe0e040, 0, "met4"),
]

print(f"plotting {GDS}")
save_picture(GDS, PNG, LAYERS, SIZE, texts=True)
print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
