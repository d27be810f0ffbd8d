from pathlib import Path

import klayout_harness

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "vias.py"

# two via2 areas of 0.2 um, at (1, 1) and (3, 1) um, in Magic internal units of 5 nm
MAG = """magic
tech ihp-sg13g2
magscale 1 2
<< via2 >>
rect 180 180 220 220
rect 580 180 620 220
<< end >>
"""

WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cell")
via2 = layout.layer(29, 0)
for x in sys.argv[2:]:
    centre = int(float(x) * 1000)
    top.shapes(via2).insert(db.Box(centre - 95, 905, centre + 95, 1095))
layout.write(sys.argv[1])
"""


def case(tmp_path, cuts):
    mag = tmp_path / "cell.mag"
    gds = tmp_path / "cell.gds"
    mag.write_text(MAG)
    klayout_harness.run("-c", WRITE_GDS, gds, *cuts, check=True)
    return klayout_harness.run(SCRIPT, mag, gds)


def test_every_area_with_a_cut_passes(tmp_path):
    result = case(tmp_path, [1.0, 3.0])
    assert result.returncode == 0, result.stderr


def test_area_without_a_cut_fails_and_is_named(tmp_path):
    result = case(tmp_path, [1.0])
    assert result.returncode != 0
    assert "via2 area at (2.900, 0.900)" in result.stderr
    assert "1 via areas" in result.stderr


def test_cut_elsewhere_does_not_count(tmp_path):
    result = case(tmp_path, [1.0, 5.0])
    assert result.returncode != 0


def test_missing_gds_fails(tmp_path):
    (tmp_path / "cell.mag").write_text(MAG)
    result = klayout_harness.run(SCRIPT, tmp_path / "cell.mag", tmp_path / "none.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr
