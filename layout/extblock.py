"""Adds EXTBlock over every rppd body of a GDS that Magic wrote, in place."""
import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*POLY_RESISTOR)
    if body is None:
        return
    block = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        for shape in cell.shapes(body).each():
            cell.shapes(block).insert(shape.polygon)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
