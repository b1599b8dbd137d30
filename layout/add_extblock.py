"""Adds EXTBlock (111/0) over every rppd resistor of a Magic GDS, in place.

Magic's GDS output leaves EXTBlock out. It is drawn here as Magic's own
output rule has it: the resistor body (PolyRes) with the GatPoly heads that
touch it, grown by 0.18 um, which is also the extent of the kit PCell's pSD.

Usage: python3 layout/add_extblock.py GDS
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_NM = 180


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if poly is None or polyres is None:
        raise SystemExit(f"{path}: no GatPoly or PolyRes layer, so no rppd to mark")
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(1))
        if heads.count() < 2 * bodies.count():
            raise SystemExit(f"{path}: a resistor in {cell.name} lacks its heads")
        block = (bodies + heads).merged().sized(round(GROW_NM / 1000 / layout.dbu))
        cell.shapes(extblock).insert(block)
        marked += block.count()
    if marked == 0:
        raise SystemExit(f"{path}: no rppd resistor found")
    layout.write(path)
    print(f"{path}: EXTBlock over {marked} resistor area(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    add_extblock(sys.argv[1])
