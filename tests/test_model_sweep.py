import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import sweep  # noqa: E402


def write_run(folder, corner, points, lock=True):
    sweeps = [{"hz": hz, "jtol_uipp": uipp, "at_limit": limit} for hz, uipp, limit in points]
    path = folder / ("jtol_%s.json" % corner)
    path.write_text(json.dumps({"lock": lock, "sweeps": sweeps}))
    return path


def test_table_and_plot(tmp_path):
    write_run(tmp_path, "tt", [(1e7, 0.52, False), (1e6, 1.1, False), (1e5, 10.0, True)])
    write_run(tmp_path, "ss", [(1e6, 0.9, False), (1e7, 0.45, False), (1e5, 7.5, False)])
    png = tmp_path / "jtol.png"
    assert sweep.main([str(tmp_path), str(png), "--corners", "tt,ss"]) == 0
    assert png.stat().st_size > 1000
    lines = (tmp_path / "jtol_table.md").read_text().splitlines()
    assert lines[0] == "| Frequency | tt | ss |"
    assert lines[2] == "| 0.1 MHz | at least 10.00 | 7.50 |"
    assert lines[3] == "| 1 MHz | 1.10 | 0.90 |"
    assert lines[4] == "| 10 MHz | 0.52 | 0.45 |"


def test_points_sorted_by_frequency(tmp_path):
    path = write_run(tmp_path, "tt", [(1e7, 0.5, False), (1e6, 1.0, False)])
    assert sweep.read(str(path)) == [(1e6, 1.0, False), (1e7, 0.5, False)]


@pytest.mark.parametrize("text", ["not json", "[1, 2]", '{"lock": true, "sweeps": []}', '{"lock": false, "sweeps": [1]}',
                                  '{"lock": true, "sweeps": [{"hz": 1e6}]}',
                                  '{"lock": true, "sweeps": [{"hz": 1e6, "jtol_uipp": "x", "at_limit": false}]}',
                                  '{"lock": true, "sweeps": [{"hz": -1, "jtol_uipp": 1, "at_limit": false}]}'])
def test_garbled_run(tmp_path, text):
    path = tmp_path / "jtol_tt.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="jtol_tt.json"):
        sweep.read(str(path))


def test_missing_corner_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", [(1e6, 1.0, False)])
    assert sweep.main([str(tmp_path), str(tmp_path / "jtol.png")]) == 1
    assert "jtol_ss.json is missing" in capsys.readouterr().err
