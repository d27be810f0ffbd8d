"""Add the nSD implant and EXTBlock layers over the rhigh resistors of a GDS written by Magic.

Magic writes an rhigh body as salicide-blocked p+ poly (POLYRES, pSD, SalBlock) and leaves out
nSD and EXTBlock, so the kit's decks would see a different resistor. Every resistor of the cell
named here must be an rhigh. Magic writes the body on POLYRES alone and the heads on GatPoly, so
each resistor is their union; it gets both layers grown by 0.18 um, as Magic grows pSD, and the
file is written back in place.

usage: rhigh_marks.py GDS CELL     (run with a Python that has the klayout module)
"""

import sys
from pathlib import Path

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
MARKS = {"nSD": (7, 0), "EXTBlock": (111, 0)}
GROW_UM = 0.18


def mark(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError("%s holds no cell %s" % (gds, cell_name))
    polyres_index = layout.find_layer(*POLYRES)
    poly_index = layout.find_layer(*POLY)
    if polyres_index is None or poly_index is None:
        raise ValueError("%s has no rhigh resistor in %s" % (gds, cell_name))
    markers = db.Region(cell.begin_shapes_rec(polyres_index))
    poly = db.Region(cell.begin_shapes_rec(poly_index))
    bodies = (poly + markers).merged().interacting(markers)
    if bodies.is_empty():
        raise ValueError("no poly under the POLYRES markers of %s" % cell_name)
    grown = bodies.sized(int(round(GROW_UM / layout.dbu)))
    for layer, datatype in MARKS.values():
        index = layout.layer(layer, datatype)
        merged = (db.Region(cell.shapes(index)) + grown).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(merged)
    layout.write(str(gds))
    return bodies.count()


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    gds = Path(argv[1])
    if not gds.is_file():
        sys.exit("rhigh_marks: %s is missing" % gds)
    try:
        count = mark(gds, argv[2])
    except (ValueError, RuntimeError) as error:
        sys.exit("rhigh_marks: %s" % error)
    print("rhigh_marks: nSD and EXTBlock over %d resistors of %s" % (count, argv[2]))


if __name__ == "__main__":
    main(sys.argv)
