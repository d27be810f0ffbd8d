"""Check that every via area of a drawn cell holds a cut in the GDS that Magic wrote from it.

Magic joins the metals wherever a via area is drawn, so its extraction and LVS see the
connection, but it writes a cut to the GDS only where one fits. Two via areas that overlap
off grid merge into a shape with no room for a cut and leave an open in the GDS alone.

usage: vias.py MAG GDS     (run with a Python that has the klayout module)
"""

import sys
from pathlib import Path

import klayout.db as db

INTERNAL_UM = 0.005  # Magic internal unit at magscale 1 2
CUT_LAYERS = {"via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "via5": (125, 0)}


def mag_boxes(path):
    boxes = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< ") and line.endswith(" >>"):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer in CUT_LAYERS:
            words = line.split()
            if len(words) != 5:
                raise ValueError("%s: cannot read %r" % (path, line))
            boxes.setdefault(layer, []).append(tuple(int(word) for word in words[1:]))
    return boxes


def missing_cuts(mag, gds):
    """Via areas of the .mag without a cut in the GDS: (layer, x um, y um) of each."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    scale = INTERNAL_UM / layout.dbu
    missing = []
    for layer, boxes in sorted(mag_boxes(mag).items()):
        index = layout.find_layer(*CUT_LAYERS[layer])
        cuts = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        areas = db.Region()
        for x1, y1, x2, y2 in boxes:
            areas.insert(db.Box(int(x1 * scale), int(y1 * scale), int(x2 * scale), int(y2 * scale)))
        areas.merge()
        # One boolean for the whole layer. Area by area, vreg_clk had not finished in nine minutes.
        for area in areas.not_overlapping(cuts).each():
            box = area.bbox()
            missing.append((layer, box.left * layout.dbu, box.bottom * layout.dbu))
    return missing


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    mag, gds = Path(argv[1]), Path(argv[2])
    for path in (mag, gds):
        if not path.is_file():
            sys.exit("vias: %s is missing" % path)
    try:
        missing = missing_cuts(mag, gds)
    except (ValueError, RuntimeError) as error:
        sys.exit("vias: %s" % error)
    for layer, x, y in missing:
        print("vias: %s area at (%.3f, %.3f) um has no cut in %s" % (layer, x, y, gds), file=sys.stderr)
    if missing:
        sys.exit("vias: %d via areas of %s have no cut" % (len(missing), mag))
    print("vias: every via area of %s has a cut in %s" % (mag.name, gds.name))


if __name__ == "__main__":
    main(sys.argv)
