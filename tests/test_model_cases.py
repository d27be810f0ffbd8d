import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, params  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.json"


def test_typical_case_names_its_generator():
    tree = json.loads(CASE.read_text())
    assert next(iter(tree)) == "about"
    assert tree["about"].startswith("make model-cases")
    assert tree["corner"]["corner"] == "tt"


def test_typical_case_loads_whole():
    loaded = params.load(str(CASE))
    assert len(loaded.pulses) == 4
    assert len(loaded.data_ps) == 64
    assert all(tau > 0 for tau in loaded.limiter.tau_s)


def test_typical_case_eye():
    # the figures recorded in the model note; the transistor lane gave 1062 mV, 0.88 UI and 4635 ps
    result = eye.deterministic(params.load(str(CASE)), "long", "long")
    assert result.height * 1e3 == pytest.approx(1082.9, abs=1.0)
    assert result.width == pytest.approx(0.876, abs=0.003)
    assert result.delay * 1e12 == pytest.approx(4639, abs=2)
