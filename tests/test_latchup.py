from pathlib import Path

import klayout_harness
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "latchup.py"

# Boxes in um as layer:x1,y1,x2,y2; a tie is Activ under pSD.
WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cell")
for word in sys.argv[2:]:
    name, box = word.split(":")
    number = {"activ": 1, "psd": 14, "nwell": 31}[name]
    x1, y1, x2, y2 = (int(round(float(v) * 1000)) for v in box.split(","))
    top.shapes(layout.layer(number, 0)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""

TIE = ["activ:0,0,1,10", "psd:0,0,1,10"]


def run(tmp_path, boxes, name="cell.gds"):
    gds = tmp_path / name
    klayout_harness.run("-c", WRITE_GDS, gds, *boxes, check=True)
    return klayout_harness.run(SCRIPT, gds)


def farthest(result):
    words = (result.stdout + result.stderr).split("farthest N+ diffusion ")[1].split()
    return float(words[0])


def test_diffusion_within_reach_passes_with_its_distance(tmp_path):
    # N+ from 5 to 20 um: its far edge is 19 um from the tie's edge at 1 um.
    result = run(tmp_path, TIE + ["activ:5,2,20,8"])
    assert result.returncode == 0, result.stderr
    assert farthest(result) == pytest.approx(19.0, abs=0.02)


def test_far_part_of_one_polygon_fails_and_is_named(tmp_path):
    # One polygon from 5 to 25 um, its near end well inside 20 um: the part past 21 um fails.
    result = run(tmp_path, TIE + ["activ:5,2,25,8"])
    assert result.returncode != 0
    assert farthest(result) == pytest.approx(24.0, abs=0.02)
    assert "N+ diffusion at (23.000, 5.000) um of cell.gds" in result.stderr
    assert "1 of 1 cells" in result.stderr


@pytest.mark.parametrize("order", [("15", "19"), ("19", "15")])
def test_farthest_of_two_parts_in_either_order(tmp_path, order):
    boxes = ["activ:5,%s,%s,%s" % (y, 1 + float(x), float(y) + 0.5)
             for x, y in zip(order, ("2", "6"))]
    result = run(tmp_path, TIE + boxes)
    assert result.returncode == 0, result.stderr
    assert farthest(result) == pytest.approx(19.0, abs=0.02)


def test_distance_is_euclidean_past_the_tie_corner(tmp_path):
    # 14 um right of the tie and 14 um above its top: 19.80 um on the diagonal.
    result = run(tmp_path, TIE + ["activ:14.9,23.9,15,24"])
    assert result.returncode == 0, result.stderr
    assert farthest(result) == pytest.approx(19.80, abs=0.03)
    # 15 um and 15 um: 21.2 um, though each of its offsets is under 20 um.
    assert run(tmp_path, TIE + ["activ:15.9,24.9,16,25"]).returncode != 0


def test_diffusion_in_nwell_and_tie_in_nwell_do_not_count(tmp_path):
    far = ["activ:30,2,31,3"]
    assert run(tmp_path, TIE + far + ["nwell:29,0,32,5"]).returncode == 0
    # a pSD Activ inside NWell is no substrate tie
    result = run(tmp_path, ["activ:25,0,26,5", "psd:25,0,26,5", "nwell:24,-1,27,6"] + TIE + far)
    assert result.returncode != 0
    assert farthest(result) == pytest.approx(30.0, abs=0.02)


def test_diffusion_without_any_tie_fails(tmp_path):
    result = run(tmp_path, ["activ:5,2,6,3"])
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


def test_missing_and_garbled_gds_fail(tmp_path):
    result = klayout_harness.run(SCRIPT, tmp_path / "none.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no stream file\n")
    result = klayout_harness.run(SCRIPT, garbled)
    assert result.returncode != 0
    assert "latchup:" in result.stderr
