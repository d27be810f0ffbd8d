import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, eye  # noqa: E402
from model.pulse import sampler_view  # noqa: E402

from test_model_blocks import pi_table  # noqa: E402
from test_model_eye import model_params  # noqa: E402


def with_step(position, size):
    """An interpolator table of 15.625 ps steps with one larger step after code position."""
    steps = np.full(64, 15.625)
    steps[position] = size
    steps[(position + 32) % 64] -= size - 15.625  # keep a whole 1 ns turn
    data = (600.0 + np.concatenate(([0.0], np.cumsum(steps[:-1])))) % 1000
    codes, _, edge, swing = pi_table()
    return codes, data, (data + 250) % 1000, swing


@pytest.mark.parametrize("position", [3, 40, 63])
def test_quantisation_takes_the_largest_step(position):
    parameters = model_params([0.1, 0.03], pi=with_step(position, 24.0))
    assert budget.steps_ps(parameters).max() == pytest.approx(24.0)


@pytest.mark.parametrize("histogram,codes", [
    ({30: 5, 31: 100, 32: 40, 34: 2}, 4),
    ({34: 2, 32: 40, 31: 100, 30: 5}, 4),
    ({62: 10, 63: 50, 0: 70, 1: 3}, 3),
    ({1: 3, 0: 70, 63: 50, 62: 10}, 3),
    ({17: 9}, 0),
])
def test_dither_span_across_the_wrap(histogram, codes):
    parameters = model_params([0.1, 0.03])
    span_codes, span_ps = budget.dither_span(parameters, histogram)
    assert span_codes == codes
    assert span_ps == pytest.approx(codes * 15.625, abs=1e-6)


def test_timing_rows():
    parameters = model_params([0.1, 0.03], offset_mv=20.0, aperture_ps=12.0)
    pda = eye.peak_distortion(sampler_view(parameters.ctle_pulse("long", "long"), parameters.limiter,
                                           parameters.aperture_s))
    rows = {row.item.split(",")[0]: row.model for row in budget.timing(parameters, pda, {16: 3, 18: 1})}
    assert rows["Random jitter"] == pytest.approx(2 * 7.03 * 3)
    assert rows["Latch aperture"] == 12.0
    assert rows["Supply-induced edge displacement"] == 8.0
    assert rows["Sign-change transient"] == 3.0
    assert rows["Bang-bang dither"] == pytest.approx(2 * 15.625)
    # 20 mV of offset on the hand-computed eye narrows it by (0.75 - 5/14 - 0.15) of the ramp
    assert rows["Offset-induced pulse width distortion"] == pytest.approx((0.6 - 5 / 14) * 100, abs=2.5)
