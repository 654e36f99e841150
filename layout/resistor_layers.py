"""Adds the resistor layers that Magic leaves out of its GDS: EXTBlock on rppd and rhigh, nSD on rhigh."""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Blocks closer than the EXTBlock spacing are merged, as on a row of units.
MERGE_UM = 0.35


def resistor_implant(layout, top, kind):
    """pSD of every resistor whose generated cell is named KIND_*, flat in the top cell."""
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    bodies = db.Region()
    implant = db.Region()
    for layer, region in ((polyres, bodies), (psd, implant)):
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            if layout.cell(shapes.cell_index()).name.startswith(kind + "_"):
                region.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
    return implant.interacting(bodies)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: resistor_layers.py GDS TOPCELL")
    path, name = sys.argv[1:]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        sys.exit(f"error: {path} has no cell {name}")

    merge = int(round(MERGE_UM / 2 / layout.dbu))
    high = resistor_implant(layout, top, "rhigh")
    block = (high + resistor_implant(layout, top, "rppd")).merged().sized(merge).sized(-merge)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    top.shapes(layout.layer(*NSD)).insert(high.merged().sized(merge).sized(-merge))
    layout.write(path)
    print(f"{path}: EXTBlock over {block.count()} areas, nSD over {high.count()} rhigh")


if __name__ == "__main__":
    main()
