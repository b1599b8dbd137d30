"""Adds EXTBlock (111/0) over every rppd resistor of a Magic GDS, in place.

Magic's GDS output leaves EXTBlock out. The kit's PCell draws it over the
resistor's pSD area, body and heads, and so does this script.

Usage: python3 layout/add_extblock.py GDS
"""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if psd is None or polyres is None:
        raise SystemExit(f"{path}: no pSD or PolyRes layer, so no rppd to mark")
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        implant = db.Region(cell.shapes(psd)).merged().interacting(bodies)
        if implant.is_empty():
            raise SystemExit(f"{path}: resistor in {cell.name} has no pSD around it")
        cell.shapes(extblock).insert(implant)
        marked += implant.count()
    if marked == 0:
        raise SystemExit(f"{path}: no rppd resistor found")
    layout.write(path)
    print(f"{path}: EXTBlock over {marked} resistor area(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    add_extblock(sys.argv[1])
