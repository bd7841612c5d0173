"""Add the EXTBlock marker that Magic leaves out of an rppd resistor."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if polyres is None:
            break
        for shape in cell.shapes(polyres).each():
            cell.shapes(extblock).insert(shape.polygon)
            count += 1
    layout.write(path)
    print(f"extblock: {count} resistor bodies marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
