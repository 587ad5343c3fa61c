"""Adds the layers that Magic leaves out of its rppd and rhigh resistors (EXTBlock, nSD) to a GDS, in place."""
import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
N_IMPLANT = (7, 0)
POLY = (5, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*POLY_RESISTOR)
    if body is None:
        return
    block = layout.layer(*EXTBLOCK)
    implant = layout.layer(*N_IMPLANT)
    for cell in layout.each_cell():
        if not cell.name.startswith(("rppd", "rhigh")):
            continue
        for shape in cell.shapes(body).each():
            cell.shapes(block).insert(shape.polygon)
        # nSD covers the whole poly of an rhigh, heads included, with 0.18 um to spare (Rhi.c)
        if cell.name.startswith("rhigh"):
            region = db.Region(cell.shapes(body)) + db.Region(cell.shapes(layout.layer(*POLY)))
            cell.shapes(implant).insert(db.Region(region.bbox()).sized(180))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
