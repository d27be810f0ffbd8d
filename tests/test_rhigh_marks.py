from pathlib import Path

import klayout_harness

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rhigh_marks.py"

# An rhigh as Magic writes it: GatPoly heads at both ends of a 1 by 70 um POLYRES body, and a
# gate of GatPoly 5 um to the right that must stay unmarked. Coordinates in um.
WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cell")
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
box(5, 0.0, 0.0, 1.0, 0.43)
box(5, 0.0, 70.43, 1.0, 70.86)
box(5, 6.0, 0.0, 6.13, 5.0)
if sys.argv[2] == "body":
    box(128, 0.0, 0.43, 1.0, 70.43)
layout.write(sys.argv[1])
"""

READ_MARKS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("cell")
for name, layer in (("nsd", 7), ("extblock", 111)):
    index = layout.find_layer(layer, 0)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    print(name, region.count(), region.bbox().to_dtype(layout.dbu),
          region.interacting(db.Region(db.Box(500, 35000, 501, 35001))).count(),
          region.interacting(db.Region(db.Box(6065, 2500, 6066, 2501))).count())
"""


def marked(tmp_path, body="body", cell="cell"):
    gds = tmp_path / "cell.gds"
    klayout_harness.run("-c", WRITE_GDS, gds, body, check=True)
    result = klayout_harness.run(SCRIPT, gds, cell)
    return result, gds


def marks(gds):
    out = klayout_harness.run("-c", READ_MARKS, gds, check=True).stdout
    return dict(line.split(" ", 1) for line in out.splitlines())


def test_body_and_heads_are_covered_with_margin(tmp_path):
    result, gds = marked(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "over 1 resistors" in result.stdout
    for name, text in marks(gds).items():
        count, rest = text.split(" ", 1)
        assert count == "1", name
        # whole resistor grown by 0.18 um, its middle covered, the gate beside it not
        assert rest == "(-0.18,-0.18;1.18,71.04) 1 0", (name, rest)


def test_no_resistor_fails(tmp_path):
    result, _ = marked(tmp_path, body="none")
    assert result.returncode != 0
    assert "has no rhigh resistor in cell" in result.stderr


def test_wrong_cell_fails(tmp_path):
    result, _ = marked(tmp_path, cell="other")
    assert result.returncode != 0
    assert "holds no cell other" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = klayout_harness.run(SCRIPT, tmp_path / "none.gds", "cell")
    assert result.returncode != 0
    assert "missing" in result.stderr
