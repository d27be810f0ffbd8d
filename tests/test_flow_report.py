import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
import word_enable  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, corners="flow_corners_slow_worse.rpt", route="flow_route.json", sdc="flow_final.sdc"):
    stage = Path("ihp-sg13g2") / "rx_logic" / "base"
    for folder, name, target in (
        ("reports", corners, "6_corners.rpt"),
        ("logs", route, "5_2_route.json"),
        ("results", sdc, "6_final.sdc"),
    ):
        if name is None:
            continue
        (tmp_path / folder / stage).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / folder / stage / target)
    return tmp_path


def run(work):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "report.py"), str(work)], capture_output=True, text=True
    )


# WORST CORNER
def test_slow_corner_worse_for_setup():
    found = report.parse_corners(case("flow_corners_slow_worse.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(-0.2150)
    assert found["hold_slack_ns"] == pytest.approx(0.0530)
    assert found["unconstrained_endpoints"] == 0


def test_fast_corner_worse_for_setup():
    found = report.parse_corners(case("flow_corners_fast_worse.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(0.1620)
    assert found["hold_slack_ns"] == pytest.approx(-0.0270)
    assert found["unconstrained_endpoints"] == 3


def test_route_violations():
    assert report.parse_route(case("flow_route.json")) == 2


def test_derate_present():
    report.check_derate(case("flow_final.sdc"))


# FAILURES
def test_missing_corner_fails():
    with pytest.raises(report.ReportError, match="fast"):
        report.parse_corners(case("flow_corners_no_fast.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(report.ReportError, match="not a number"):
        report.parse_corners(case("flow_corners_garbled.rpt"))


def test_garbled_route_fails():
    with pytest.raises(report.ReportError, match="not JSON"):
        report.parse_route(case("flow_route_garbled.json"))


def test_route_without_count_fails():
    with pytest.raises(report.ReportError, match="drc_errors"):
        report.parse_route('{"detailedroute__route__wirelength": 98311}')


def test_missing_derate_fails():
    with pytest.raises(report.ReportError, match="late"):
        report.check_derate(case("flow_final_no_late_derate.sdc"))


# COMMAND LINE
def test_command_prints_figures(tmp_path):
    result = run(work_tree(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = -0.2150",
        "hold_slack_ns = 0.0530",
        "unconstrained_endpoints = 0",
    ]


def test_command_fails_without_corner_report(tmp_path):
    result = run(work_tree(tmp_path, corners=None))
    assert result.returncode != 0
    assert "6_corners.rpt" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_missing_corner(tmp_path):
    result = run(work_tree(tmp_path, corners="flow_corners_no_fast.rpt"))
    assert result.returncode != 0
    assert "corner fast" in result.stderr


def test_command_fails_without_route_metrics(tmp_path):
    result = run(work_tree(tmp_path, route=None))
    assert result.returncode != 0
    assert "5_2_route.json" in result.stderr


# WORD ENABLE
@pytest.fixture(scope="module")
def word_module():
    return word_enable.elaborate([CASES / "flow_word_enable.sv"], "flow_word_enable")


EDGE = ("phase_q", "first_q", "every_q", "held_q", "ready_q", "steer_q", "bad_steer_q")


def word_registers(module, **patterns):
    settings = dict(word_enable="phase_q", edge=EDGE, steering=("steer_q",), late=("late_q",))
    settings.update(patterns)
    return word_enable.registers(module, **settings)


def test_word_registers_found(word_module):
    assert word_registers(word_module) == (10, 2, [])


def test_registers_off_the_word_enable_fail(word_module):
    word_bits, steering_bits, failures = word_registers(
        word_module, edge=("phase_q", "first_q", "ready_q", "steer_q", "bad_steer_q")
    )
    assert (word_bits, steering_bits) == (10, 2)
    assert failures == ["every_o", "held_o"]


def test_steering_line_from_a_word_register_fails(word_module):
    word_bits, steering_bits, failures = word_registers(word_module, steering=("steer_q", "bad_steer_q"))
    assert (word_bits, steering_bits) == (10, 2)
    assert failures == ["bad_steer_o"]


def test_missing_late_register_fails(word_module):
    with pytest.raises(word_enable.CheckError, match="no late register"):
        word_registers(word_module, late=("absent_q",))


def test_enable_that_does_not_toggle_fails(word_module):
    with pytest.raises(word_enable.CheckError, match="toggle"):
        word_registers(word_module, word_enable="ready_q", edge=())


def test_missing_enable_fails(word_module):
    with pytest.raises(word_enable.CheckError, match="one-bit register"):
        word_registers(word_module, word_enable="word_q", edge=())


def test_missing_source_fails(tmp_path):
    with pytest.raises(word_enable.CheckError, match="yosys failed"):
        word_enable.elaborate([tmp_path / "absent.sv"], "flow_word_enable")
