import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "shaper_table.tcl"
CASES = ROOT / "tests" / "cases" / "shaper_sweep"


def run(case, out, loads=("0.8", "1", "1.2")):
    result = subprocess.run(["tclsh", str(SCRIPT), str(CASES / case), str(out), *loads],
                            capture_output=True, text=True)
    return result, out.read_text() if out.exists() else ""


def rows(text):
    table = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4:
            table[cells[0]] = cells[1:]
    return table


def test_known_steps_land_in_their_columns(tmp_path):
    result, text = run("good", tmp_path / "table.md")
    assert result.returncode == 0, result.stderr
    table = rows(text)
    # step k is 10 + k/8 ps at full load, 2 ps lower at 80 % and 2 ps higher at 120 %
    assert table["0"] == ["8.00", "10.00", "12.00"]
    assert table["63"] == ["15.88", "17.88", "19.88"]
    assert table["smallest step (ps)"] == ["8", "10", "12"]
    assert table["third harmonic at the mixer inputs (%)"] == ["3.75", "3", "2.5"]
    assert table["clock rail (V)"] == ["1", "1", "1"]


def test_loads_in_the_other_order_follow_their_runs(tmp_path):
    result, text = run("good", tmp_path / "table.md", ("1.2", "0.8"))
    assert result.returncode == 0, result.stderr
    table = {cells[0]: cells[1:] for cells in
             ([cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines())
             if len(cells) == 3}
    assert table["0"] == ["12.00", "8.00"]


def test_a_garbled_step_fails_and_is_written(tmp_path):
    result, text = run("garbled", tmp_path / "table.md")
    assert result.returncode != 0
    assert "120 %: failed, step05 reads 1.2.3" in text
    assert rows(text)["0"] == ["8.00", "10.00", "failed"]


def test_a_missing_step_fails(tmp_path):
    result, text = run("short", tmp_path / "table.md")
    assert result.returncode != 0
    assert "no step printed for code 63" in text


def test_a_missing_run_fails(tmp_path):
    result, text = run("good", tmp_path / "table.md", ("0.8", "0.9"))
    assert result.returncode != 0
    assert "90 %: failed, no run log" in text
