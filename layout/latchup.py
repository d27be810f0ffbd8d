"""Check that every part of the N+ diffusion of a drawn cell lies near a substrate tie.

The kit's latch-up rule LU.b allows at most 20 um from any portion of N+ Activ in the
p-well to a pSD tie. The kit's KLayout deck flags only a whole N+ polygon that no tie reaches,
so a long diffusion with one end near a tap passes there however far its middle lies. This
check grows the ties by a 64-sided polygon inside the 20 um circle, 0.12 % short of it, and
flags every part of the N+ diffusion left outside. It prints the farthest distance, found by
halving to 10 nm.

Layers as in the kit's deck: Activ 1/0, pSD 14/0, nSD block 7/21, NWell 31/0, p-well block 46/21.

usage: latchup.py GDS...     (run with a Python that has the klayout module)
"""

import math
import sys
from pathlib import Path

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.01
SIDES = 64


def layer(layout, top, number, datatype=0):
    index = layout.find_layer(number, datatype)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def diffusions(layout, top):
    """(ties, n_plus) of the top cell: pSD Activ and N+ Activ, both outside NWell."""
    activ = layer(layout, top, 1)
    psd = layer(layout, top, 14)
    outside = layer(layout, top, 31) + layer(layout, top, 46, 21)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - outside
    ties = (activ & psd & pwell).merged()
    n_plus = ((activ - (psd + layer(layout, top, 7, 21))) & pwell).merged()
    return ties, n_plus


def grown(ties, radius):
    """The ties grown by a polygon with its corners on a circle of radius (database units)."""
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    out = db.Region()
    for tie in ties.each():
        out.insert(tie.minkowski_sum(disc, True))
    return out.merged()


def far_parts(ties, n_plus, radius):
    return n_plus - grown(ties, radius) if radius > 0 else n_plus - ties


def check(gds):
    """(worst distance in um, parts beyond the limit as (x, y) um) of the N+ diffusion.

    The distance is None for a cell without N+ diffusion, and infinite for one without ties.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError("%s holds no cell" % gds)
    ties, n_plus = diffusions(layout, top)
    if n_plus.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu)
                      for p in n_plus.each()]
    limit = round(LIMIT_UM / layout.dbu)
    beyond = [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu)
              for p in far_parts(ties, n_plus, limit).each()]
    # The farthest distance lies where the grown ties first cover all of the N+ diffusion.
    low, high = 0, limit
    while not far_parts(ties, n_plus, high).is_empty():
        low, high = high, 2 * high
    step = round(STEP_UM / layout.dbu)
    while high - low > step:
        middle = (low + high) // 2
        if far_parts(ties, n_plus, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, beyond


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    failed = 0
    for name in argv[1:]:
        gds = Path(name)
        if not gds.is_file():
            sys.exit("latchup: %s is missing" % gds)
        try:
            worst, beyond = check(gds)
        except (ValueError, RuntimeError) as error:
            sys.exit("latchup: %s" % error)
        for x, y in beyond:
            print("latchup: N+ diffusion at (%.3f, %.3f) um of %s is over %.1f um from a "
                  "substrate tie" % (x, y, gds.name, LIMIT_UM), file=sys.stderr)
        if worst is None:
            print("latchup: %s has no N+ diffusion outside NWell" % gds.name)
        elif math.isinf(worst):
            print("latchup: %s has N+ diffusion and no substrate tie" % gds.name, file=sys.stderr)
            failed += 1
        elif beyond:
            print("latchup: %s: farthest N+ diffusion %.2f um from a substrate tie, over the "
                  "%.1f um of LU.b" % (gds.name, worst, LIMIT_UM), file=sys.stderr)
            failed += 1
        else:
            print("latchup: %s: farthest N+ diffusion %.2f um from a substrate tie (LU.b: %.1f um)"
                  % (gds.name, worst, LIMIT_UM))
    if failed:
        sys.exit("latchup: %d of %d cells break LU.b" % (failed, len(argv) - 1))


if __name__ == "__main__":
    main(sys.argv)
