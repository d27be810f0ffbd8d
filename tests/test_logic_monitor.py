import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pi_sign_same_edge.patch"
CASE = "prbs7_generator"  # reset, the directed impulse across the 0/63 boundary and 36 words
MONITOR = "while its axis carried current"


def run_case(rtl):
    # Under pytest the cocotb runner exits on a failed case before run.py can count it, so the
    # command gets an environment without pytest's marker.
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    result = subprocess.run([sys.executable, str(ROOT / "verif" / "run.py"), "cases", "--case", CASE, "--rtl", str(rtl)],
                            capture_output=True, text=True, cwd=ROOT, env=environment, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def test_sign_lines_on_the_steering_edge_fail_the_monitor(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(PATCH)], check=True)
    output = run_case(tmp_path / "rtl")
    assert "failures = 1" in output, output[-2000:]
    failed = [line for line in output.splitlines() if line.startswith("failed %s:" % CASE)]
    assert failed and MONITOR in failed[0], output[-2000:]


def test_the_same_case_passes_on_the_rtl():
    output = run_case(ROOT / "rtl")
    assert "failures = 0" in output and "cases = 1" in output, output[-2000:]
