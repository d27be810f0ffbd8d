import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, eye, params  # noqa: E402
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


TIMING = {"supply_clock_shift_ps": -9.4, "supply_data_shift_ps": -7.1, "supply_item_ps": 2.3,
          "sign_kick_up_ps": 40.6, "sign_kick_down_ps": 26.6, "sign_static_ps": 1.4, "sign_change_kick_ps": 40.6}


def measured_params(cursors, **options):
    parameters = model_params(cursors, **options)
    parameters.timing = dict(TIMING)
    return parameters


def long_pda(parameters):
    return eye.peak_distortion(sampler_view(parameters.ctle_pulse("long", "long"), parameters.limiter,
                                            parameters.aperture_s))


def test_timing_rows():
    parameters = measured_params([0.1, 0.03], offset_mv=20.0, aperture_ps=12.0, pi=with_step(9, 20.0))
    rows = {row.item.split(",")[0]: row for row in budget.timing(parameters, long_pda(parameters), (2.5, "-300"))}
    assert rows["Random jitter"].value == pytest.approx(2 * 7.03 * 3)
    assert rows["Latch aperture"].value == 12.0
    assert rows["Supply-induced edge displacement"].value == 2.3
    assert rows["Sign-change transient"].value == 40.6
    assert rows["Interpolator quantisation"].value == pytest.approx(20.0)
    assert rows["Interpolator mismatch"].value == pytest.approx(5.0)
    # two whole steps and half of the next, the 20 ps step among them
    assert rows["Bang-bang dither"].value == pytest.approx(20.0 + 15.625 + 0.5 * 15.625)
    # 20 mV of offset narrows the hand-computed eye by (0.75 - 5/14 - 0.15) of the ramp, and the
    # loss is linear in the offset, so the 10 mV allocation costs half, whatever the latch run gives
    assert rows["Offset-induced pulse width distortion"].value == pytest.approx((0.6 - 5 / 14) * 50, abs=1.5)
    measured = {name for name, row in rows.items() if row.measured}
    assert measured == {"Interpolator quantisation", "Bang-bang dither", "Latch aperture",
                        "Supply-induced edge displacement", "Sign-change transient"}


def test_dither_without_lock_runs_is_its_allocation():
    parameters = measured_params([0.1, 0.03])
    rows = {row.item: row for row in budget.timing(parameters, long_pda(parameters))}
    assert rows["Bang-bang dither"].value == 62 and not rows["Bang-bang dither"].measured


def test_budget_needs_the_measured_items():
    parameters = model_params([0.1, 0.03])
    with pytest.raises(params.ParamsError, match="supply_item_ps"):
        budget.timing(parameters, long_pda(parameters))


@pytest.mark.parametrize("largest,mismatch", [(20.0, 5.0), (24.0, 1.0), (27.0, 0.0)])
def test_mismatch_fills_the_step_limit(largest, mismatch):
    parameters = model_params([0.1, 0.03], pi=with_step(30, largest))
    assert budget.mismatch_ps(parameters) == pytest.approx(mismatch)
    assert budget.mismatch_ps(parameters) + budget.steps_ps(parameters).max() >= 25.0


@pytest.mark.parametrize("position", [0, 17, 62, 63])
def test_widest_arc_finds_the_large_step(position):
    parameters = model_params([0.1, 0.03], pi=with_step(position, 30.0))
    assert budget.widest_arc_ps(parameters, 1.0) == pytest.approx(30.0)
    assert budget.widest_arc_ps(parameters, 3.0) == pytest.approx(30.0 + 2 * 15.625)
    assert budget.widest_arc_ps(parameters, 0.5) == pytest.approx(15.0)


def lock_run(path, ppm, codes, lock=True):
    path.write_text(json.dumps({"lock": lock, "ppm": ppm, "dither_codes": codes}))
    return str(path)


@pytest.mark.parametrize("first,second,worst", [((300, 2.2), (-300, 2.9), (2.9, "-300")),
                                                ((-300, 2.9), (300, 2.2), (2.9, "-300")),
                                                ((300.0, 3.1), (-300, 1.0), (3.1, "+300"))])
def test_dither_is_the_worse_lock_run(tmp_path, first, second, worst):
    paths = [lock_run(tmp_path / "a.json", *first), lock_run(tmp_path / "b.json", *second)]
    assert budget.read_dither(paths) == worst


@pytest.mark.parametrize("text,words", [
    (None, "missing"),
    ("{", "not valid JSON"),
    (json.dumps({"lock": False, "dither_codes": 2.0}), "did not lock"),
    (json.dumps({"lock": True}), "dither_codes"),
    (json.dumps({"lock": True, "dither_codes": "2"}), "dither_codes"),
])
def test_garbled_lock_run(tmp_path, text, words):
    path = tmp_path / "lock.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=words):
        budget.read_dither([str(path)])


# BOUNDED ITEMS IN THE RATE AND THE MARGIN
# A bathtub that falls steeply on its early side and gently on its late side, both ways round.

def tub(steep_early):
    phases = np.arange(500) * 1e-12
    distance = phases * 1e12 - 250.0
    slope = np.where(distance < 0, 0.5, 0.1) if steep_early else np.where(distance < 0, 0.1, 0.5)
    return eye.Bathtub(phases, -80.0 + slope * np.abs(distance), 1e-3, 3e-12)


def at_phase(phase_ps):
    parameters = SimpleNamespace(data_ps=np.full(64, phase_ps), sample_delay_s=0.0)
    return parameters, SimpleNamespace(window_start_s=0.0)


@pytest.mark.parametrize("steep_early", [True, False])
def test_bounded_items_take_the_worse_side(steep_early):
    bathtub = tub(steep_early)
    parameters, pulse = at_phase(250.0)
    early, late = bathtub.at(230e-12), bathtub.at(270e-12)
    assert early != pytest.approx(late)
    rate = budget.ber_at_codes(parameters, pulse, bathtub, {5: 10}, 40e-12)
    assert rate == pytest.approx(max(early, late))
    assert budget.ber_at_codes(parameters, pulse, bathtub, {5: 10}, 0.0) == pytest.approx(bathtub.at(250e-12))


def test_margin_keeps_half_the_bounded_items_each_side():
    phases = np.arange(500) * 1e-12
    log_ber = np.where((phases > 99.5e-12) & (phases < 400.5e-12), -20.0, -5.0)
    bathtub = eye.Bathtub(phases, log_ber, 1e-3, 3e-12)
    # region 99.5 to 400.5 ps, 6 ps kept each side
    for phase, early, late in ((200.0, 100.5 - 6.0, 200.5 - 6.0), (330.0, 230.5 - 6.0, 70.5 - 6.0)):
        parameters, pulse = at_phase(phase)
        worst, found_early, found_late = budget.margin_at_codes(parameters, pulse, bathtub, {3: 1}, 12e-12)
        assert (found_early, found_late) == pytest.approx((early * 1e-12, late * 1e-12), abs=1e-13)
        assert worst == min(found_early, found_late)
