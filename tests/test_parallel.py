import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def merged_devices():
    lines, fingers = parallel.merge(CASE.read_text().splitlines())
    devices = {}
    for line in lines:
        mos = parallel.parse_mos(line)
        if mos:
            name, nets, model, params = mos
            devices[tuple(nets)] = params
    return lines, fingers, devices


def test_parallel_fingers_merge_with_their_totals():
    lines, fingers, devices = merged_devices()
    assert fingers == 5
    pair = devices[("iax1", "gip", "outn", "vss")]
    assert pair["m"] == "3"
    # one finger was drawn with drain and source the other way round
    assert parallel.number(pair["as"]) == pytest.approx((0.2e-12 + 0.2e-12 + 0.5e-12) / 3)
    assert parallel.number(pair["ad"]) == pytest.approx((0.3e-12 + 0.3e-12 + 0.3e-12) / 3)
    assert pair["pre_layout"] == "0"


def test_other_sizes_and_nets_stay_apart():
    lines, fingers, devices = merged_devices()
    assert devices[("iax1", "gin", "outp", "vss")]["m"] == "1"
    assert devices[("tail1", "ibias", "vss", "vss")]["w"] == "4u"
    assert devices[("tail1", "ibias", "vss", "vss")]["m"] == "1"
    assert sum(1 for line in lines if line.startswith("C")) == 2
    assert any(line.startswith("XR1") for line in lines)


def test_garbled_input_fails():
    with pytest.raises(parallel.NetlistError):
        parallel.merge([".subckt a b", "X0 a b c d sg13_lv_nmos w=1u l=0.13u ad=zz", ".ends"])
    with pytest.raises(parallel.NetlistError):
        parallel.merge([".subckt a b", "X0 a b c d sg13_lv_nmos w=1u l=0.13u"])
    with pytest.raises(parallel.NetlistError):
        parallel.merge([".subckt a b", "XR1 a b c rppd w=1u l=1u", ".ends"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "parallel.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
