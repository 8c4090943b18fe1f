"""cdac layout plot, units coloured by bit"""

import os
import tempfile

import klayout.db as db

from picture import save_picture

GDS = os.environ.get("GDS", "build/layout/cdac.gds")
PNG = os.environ.get("PNG", "doc/plots/cdac_layout.png")
SIZE = int(os.environ.get("SIZE", "900"))

CAPM = (89, 44)
VIA2 = (69, 44)
MET1 = (68, 20)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

# one colour a bit, dummies grey
COLOURS = {
    "bottom9": 0x1f77b4, "bottom8": 0xff7f0e, "bottom7": 0x2ca02c, "bottom6": 0xd62728,
    "bottom5": 0x9467bd, "bottom4": 0x8c564b, "bottom3": 0xe377c2, "bottom2": 0x17becf,
    "bottom1": 0xbcbd22, "bottom0": 0x000000, "vss": 0xc8c8c8,
}


def unit_nets(layout, cell):
    """Net of each capm's bottom plate, followed from its via2 down its track to a bus."""
    dbu = layout.dbu
    capms = [shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).each()]
    vias = list(db.Region(cell.begin_shapes_rec(layout.layer(*VIA2))).each())
    tracks = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()

    # Buses carry their port labels at their left end, vss is the unlabelled bus nearest the array
    # and bottom0 the other unlabelled one.
    labels = {}
    for text in cell.begin_shapes_rec(layout.layer(*MET2_LABEL)):
        shape = text.shape()
        if shape.is_text():
            labels[round(shape.text.trans.disp.y * dbu, 2)] = shape.text.string

    nets = []
    for box in capms:
        centre_y = box.center().y
        via = min((v for v in vias if abs(v.bbox().center().y - centre_y) < box.height() / 2
                   and 0 < v.bbox().center().x - box.right < 4 / dbu),
                  key=lambda v: v.bbox().center().x - box.right)
        point = via.bbox().center()
        track = next(t for t in tracks.each() if t.inside(point) or t.bbox().contains(point))
        bus_y = round(track.bbox().bottom * dbu + 0.2, 2)
        nets.append((box, bus_y))

    bus_levels = sorted({bus_y for _, bus_y in nets}, reverse=True)
    names = {}
    for bus_y in bus_levels:
        names[bus_y] = labels.get(bus_y, "vss" if bus_y == bus_levels[0] else "bottom0")
    return [(box, names[bus_y]) for box, bus_y in nets]


def main():
    layout = db.Layout()
    layout.read(GDS)
    cell = layout.top_cell()
    print(f"tracing the bottom plates of {GDS}")
    units = unit_nets(layout, cell)

    # one layer a net on a copy of the capm shapes
    picture = db.Layout()
    picture.dbu = layout.dbu
    top = picture.create_cell("cdac_picture")
    layers = []
    for index, net in enumerate(COLOURS):
        layer = picture.layer(1000 + index, 0)
        layers.append((1000 + index, 0, COLOURS[net], 0, net))
        for box, unit_net in units:
            if unit_net == net:
                top.shapes(layer).insert(box)
    for number, (layer, datatype) in enumerate((MET1, MET2)):
        target = picture.layer(layer, datatype)
        top.shapes(target).insert(db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))))
        layers.insert(number, (layer, datatype, (0xa8c4f0, 0xf4c4dc)[number], 1, ("met1", "met2")[number]))
    counts = {net: sum(1 for _, unit_net in units if unit_net == net) for net in COLOURS}
    print("units a net: " + ", ".join(f"{net} {count}" for net, count in counts.items()))

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cdac_picture.gds")
        picture.write(path)
        save_picture(path, PNG, layers, SIZE)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")


if __name__ == "__main__":
    main()
