"""Add EXTBlock over rppd resistors."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)

    # Cover each cell's resistor bodies and the poly heads that touch them
    # Magic writes rppd without EXTBlock (111/0), and the kit's decks then see no resistor.
    # The layer covers the resistor's poly, heads included, by 0.18 um (Rsil.e).
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (bodies + heads).merged().sized(margin)
        cell.shapes(extblock).insert(cover)
        count += bodies.count()
        print(f"extblock: {cell.name}: {bodies.count()} resistor bodies covered")

    layout.write(path)
    return count


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"extblock: {path}: {add_extblock(path)} resistor bodies in all")
