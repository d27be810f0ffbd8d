import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, limiter, params  # noqa: E402
from model.pulse import DT, UI, Pulse, from_record, sampler_view  # noqa: E402

from test_model_blocks import pi_table, trapezoid_pulse  # noqa: E402

DELAY = 2000e-12
RAMP = 100e-12
TRANSPARENT = limiter.Limiter(1.0, 100.0, (1e-15,) * 3)  # unity gain, no limiting, no delay


def model_params(cursors, delay=DELAY, offset_mv=0.0, aperture_ps=0.0, la=TRANSPARENT, pi=None):
    codes, data, edge, swing = pi or pi_table()
    pulse = from_record(*trapezoid_pulse(cursors, delay, RAMP))
    return params.Params(
        path="test", about="test", corner={}, limiter=la, gain_at_zero=la.small_signal_gain,
        latch={"sample_delay_ps": 0.0, "aperture_ps": aperture_ps, "offset_mv": offset_mv, "clk_to_q_ps": 40.0},
        data_ps=data, edge_ps=edge, swing_mvpp=swing,
        pulses={(channel, setting): pulse for channel in ("long", "short") for setting in ("long", "short")})


def view(parameters):
    return sampler_view(parameters.ctle_pulse("long", "long"), parameters.limiter, parameters.aperture_s)


# KNOWN EYE
# A 100 mV cursor and a 30 mV postcursor with 100 ps ramps. The worst one is 100 - 30 mV in the
# flat part, so the eye is 140 mV high. Opening starts 0.65 into the rising ramp (100x = 100 - 70x
# + 30(1 - x)) and ends halfway down the falling one (100 - 70x = 100x + 30(1 - x)): 485 ps.

def test_peak_distortion_by_hand():
    opening = eye.peak_distortion(view(model_params([0.1, 0.03])))
    assert opening.height_v == pytest.approx(0.140, abs=1e-4)
    assert opening.width == pytest.approx(0.97, abs=0.004)


def test_deterministic_eye_by_hand():
    result = eye.deterministic(model_params([0.1, 0.03]), "long", "long")
    assert result.height == pytest.approx(0.140, abs=1e-3)
    assert result.width == pytest.approx(0.97, abs=0.004)
    # the open run is 65 to 550 ps after the edge, so the bit window starts 57.5 ps after it
    assert result.delay == pytest.approx(DELAY + 57.5e-12, abs=2e-12)


def test_factor_of_two_is_caught():
    single = eye.peak_distortion(view(model_params([0.1, 0.03])))
    double = eye.peak_distortion(view(model_params([0.2, 0.06])))
    assert double.height_v == pytest.approx(2 * single.height_v, rel=1e-3)
    assert double.width == pytest.approx(single.width, abs=0.002)
    assert eye.deterministic(model_params([0.2, 0.06]), "long", "long").height == pytest.approx(0.28, abs=2e-3)


def test_swapped_sign_closes_the_eye():
    result = eye.deterministic(model_params([-0.1, -0.03]), "long", "long")
    assert result.height < -0.1
    assert result.width == 0.0
    assert eye.peak_distortion(view(model_params([-0.1, -0.03]))).width == 0.0


def test_later_edge_moves_the_eye():
    early = eye.deterministic(model_params([0.1, 0.03]), "long", "long")
    late = eye.deterministic(model_params([0.1, 0.03], delay=DELAY + 120e-12), "long", "long")
    assert late.delay - early.delay == pytest.approx(120e-12, abs=2e-12)


@pytest.mark.parametrize("cursors", [[0.02, 0.1, 0.04], [0.04, 0.1, 0.02]])
def test_precursor_and_postcursor_in_both_orders(cursors):
    opening = eye.peak_distortion(view(model_params(cursors)))
    assert opening.height_v == pytest.approx(2 * (0.1 - 0.02 - 0.04), abs=1e-4)


def test_negative_postcursor_counts_by_magnitude():
    assert eye.peak_distortion(view(model_params([0.1, -0.03]))).height_v == pytest.approx(0.14, abs=1e-4)


def test_offset_narrows_the_peak_distortion_eye():
    # at a level of 20 mV the rising ramp opens at x = 0.75 and the falling one closes at x = 5/14
    opening = eye.peak_distortion(view(model_params([0.1, 0.03])))
    assert opening.width_ui(0.02) == pytest.approx((UI - (0.75 - 5 / 14) * RAMP) / UI, abs=0.004)
    assert opening.width_ui(-0.02) == opening.width_ui(0.02)


def test_limiting_compresses_the_deterministic_eye():
    la = limiter.Limiter(2.6, 0.28, (20e-12,) * 3)
    result = eye.deterministic(model_params([0.1, 0.03], la=la), "long", "long")
    assert 0.3 < result.height < 2 * 0.28 * 1.001
    assert result.width > 0.9


# STATISTICAL EYE

def log10_q(x):
    return special.log_ndtr(-x) / math.log(10)


def test_statistical_eye_at_the_centre():
    # a one with a postcursor of +-30 mV sits at 70 or 130 mV; 20 mV of noise, no jitter
    bathtub = eye.statistical(view(model_params([0.1, 0.03])), 0.02, 0.0)
    expected = np.log10(0.5 * (10 ** log10_q(0.07 / 0.02) + 10 ** log10_q(0.13 / 0.02)))
    assert bathtub.at(0.5 * UI) == pytest.approx(expected, abs=0.02)


def test_statistical_eye_offset_in_both_signs():
    pulse = view(model_params([0.1]))
    plus = eye.statistical(pulse, 0.01, 0.0, offset_v=0.02)
    minus = eye.statistical(pulse, 0.01, 0.0, offset_v=-0.02)
    expected = np.log10(0.5 * (10 ** log10_q(0.12 / 0.01) + 10 ** log10_q(0.08 / 0.01)))
    assert plus.at(0.5 * UI) == pytest.approx(expected, abs=0.02)
    assert minus.at(0.5 * UI) == pytest.approx(expected, abs=0.02)


def test_random_jitter_narrows_the_bathtub():
    # steep 10 ps ramps, so each side of the eye loses close to Q(1e-12) sigmas of jitter
    cursors = [0.1]
    sharp = Pulse(np.interp(DT * np.arange(8000), *trapezoid_pulse(cursors, DELAY, 10e-12, 8e-9)))
    clean = eye.statistical(sharp, 1e-3, 0.0).width_ui()
    jittered = eye.statistical(sharp, 1e-3, 3e-12).width_ui()
    assert (clean - jittered) * UI == pytest.approx(2 * 6.9 * 3e-12, abs=4e-12)


def test_statistical_eye_needs_noise():
    with pytest.raises(ValueError):
        eye.statistical(view(model_params([0.1])), 0.0, 3e-12)


# LOCKED CODES

def write_histogram(folder, codes):
    path = folder / "codes.json"
    path.write_text(json.dumps({"codes": {str(code): count for code, count in codes.items()}}))
    return str(path)


def test_code_phase_follows_the_table_and_the_sample_delay():
    parameters = model_params([0.1, 0.03])
    pulse = view(parameters)
    phase = eye.code_phase_s(parameters, pulse, 16)
    assert phase == pytest.approx((parameters.data_ps[16] * 1e-12 - pulse.window_start_s) % UI, abs=1e-15)
    parameters.latch["sample_delay_ps"] = 30.0
    assert eye.code_phase_s(parameters, pulse, 16) == pytest.approx((phase + 30e-12) % UI, abs=1e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_error_rate_mixes_the_codes(tmp_path, order):
    parameters = model_params([0.1, 0.03])
    pulse = view(parameters)
    bathtub = eye.statistical(pulse, 0.02, 0.0)
    codes = [20, 33]
    counts = [300, 100]
    histogram = eye.read_histogram(write_histogram(tmp_path, {codes[i]: counts[i] for i in order}))
    rates = [10 ** bathtub.at(eye.code_phase_s(parameters, pulse, code)) for code in codes]
    expected = math.log10(0.75 * rates[0] + 0.25 * rates[1])
    assert eye.ber_at_codes(parameters, pulse, bathtub, histogram) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("text", ['{"codes": {"16": -3}}', '{"codes": {"64": 5}}', '{"codes": {"a": 5}}',
                                  '{"codes": {}}', '{"other": 1}', '{"codes": {"16": 0}}', "not json"])
def test_garbled_histogram(tmp_path, text):
    path = tmp_path / "codes.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="codes.json"):
        eye.read_histogram(str(path))


def test_missing_histogram(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        eye.read_histogram(str(tmp_path / "none.json"))


# FULL GAUSSIAN TAILS
# A 100 mV pulse 250 ps wide on the 1 ps grid, rising between two grid points, so its edge lies
# on a cell boundary half a step ahead of the first point at 100 mV. Past the edge the sampled
# bit gives nothing and no other bit reaches the sample, so the decision follows the noise and
# is wrong half the time. A sample 45 ps inside the edge with 3 ps rms of jitter therefore errs
# at Q(45 / 3) / 2, log10 -50.74 (the tail Q(15) itself is 10^-50.44). The far edge, 205 ps
# away, adds Q(68), and the open part of the bit Q(100).

EDGE = 2000  # grid step of the first point at 100 mV
WIDTH = 250


def sharp_pulse():
    values = np.zeros(8000)
    values[EDGE:EDGE + WIDTH] = 0.1
    return Pulse(values)


@pytest.fixture(scope="module")
def sharp_bathtub():
    pulse = sharp_pulse()
    return pulse, eye.statistical(pulse, 1e-3, 3e-12)


@pytest.mark.parametrize("side", ["rising", "falling"])
def test_sharp_pulse_meets_the_gaussian_tail(sharp_bathtub, side):
    pulse, bathtub = sharp_bathtub
    rising = (EDGE - 0.5) * DT
    falling = (EDGE + WIDTH - 0.5) * DT
    sample = rising + 45e-12 if side == "rising" else falling - 45e-12
    expected = math.log10(0.5) + log10_q(15.0)
    assert expected == pytest.approx(-50.74, abs=0.01)
    assert bathtub.at((sample - pulse.window_start_s) % UI) == pytest.approx(expected, abs=0.02)


def test_sharp_pulse_tail_follows_the_distance(sharp_bathtub):
    # 1 ps closer to the edge is Q(44/3)/2: a shift of a grid step shows as about 2.2 decades
    pulse, bathtub = sharp_bathtub
    sample = (EDGE - 0.5) * DT + 44e-12
    expected = math.log10(0.5) + log10_q(44.0 / 3.0)
    assert bathtub.at((sample - pulse.window_start_s) % UI) == pytest.approx(expected, abs=0.02)


def test_jitter_weights_hold_the_cell_masses():
    offsets, weights = eye.jitter_weights(3e-12, 500)
    assert offsets[0] == -250 and offsets[-1] == 249
    assert special.logsumexp(weights) == pytest.approx(0.0, abs=1e-12)
    cell = weights[offsets == 45][0] / math.log(10)
    expected = math.log10(special.ndtr(-44.5 / 3) - special.ndtr(-45.5 / 3))
    assert cell == pytest.approx(expected, abs=1e-6)
    assert weights[offsets == -45][0] == weights[offsets == 45][0]
    assert np.isfinite(weights).all()  # 83 sigma at the ends of the UI


# TIMING MARGIN AT 1E-12

def tub(low_from, low_to):
    """A bathtub at 1e-20 over phases low_from to low_to - 1 ps and 0.5 elsewhere."""
    rates = np.full(500, math.log10(0.5))
    index = np.arange(low_from, low_to) % 500
    rates[index] = -20.0
    return eye.Bathtub(eye.phases(), rates, 1e-3, 3e-12)


def test_region_of_the_bathtub():
    assert tub(100, 400).region_s() == pytest.approx((99.5e-12, 300e-12))
    start, width = tub(400, 700).region_s()  # wraps round the UI
    assert start == pytest.approx(399.5e-12) and width == pytest.approx(300e-12)
    closed = eye.Bathtub(eye.phases(), np.linspace(-3, -1, 500), 1e-3, 3e-12).region_s()
    assert closed == (0.0, 0.0)


@pytest.mark.parametrize("phases", [(180e-12, 260e-12), (260e-12, 180e-12)])
def test_margin_takes_the_worse_side_early(phases):
    # region 99.5 to 399.5 ps: 80.5 ps before the earliest code, 139.5 ps after the latest
    worst, early, late = eye.margin_s(tub(100, 400).region_s(), phases)
    assert early == pytest.approx(80.5e-12)
    assert late == pytest.approx(139.5e-12)
    assert worst == early


@pytest.mark.parametrize("phases", [(240e-12, 330e-12), (330e-12, 240e-12)])
def test_margin_takes_the_worse_side_late(phases):
    worst, early, late = eye.margin_s(tub(100, 400).region_s(), phases)
    assert early == pytest.approx(140.5e-12)
    assert late == pytest.approx(69.5e-12)
    assert worst == late


def test_margin_across_the_wrap_and_outside():
    region = tub(400, 700).region_s()  # 399.5 ps to 199.5 ps of the next UI
    worst, early, late = eye.margin_s(region, (450e-12, 20e-12))
    assert (early, late) == pytest.approx((50.5e-12, 179.5e-12))
    worst, early, late = eye.margin_s(region, (250e-12,))  # 50.5 ps past the late edge
    assert late == pytest.approx(-50.5e-12) and worst == late


def test_margin_subtracts_the_span():
    worst, early, late = eye.margin_s(tub(100, 400).region_s(), (250e-12,), span_s=11e-12)
    assert (early, late) == pytest.approx((144.5e-12, 144.5e-12))


def test_timing_margin_at_the_locked_codes():
    parameters = model_params([0.1, 0.03])
    pulse = view(parameters)
    bathtub = tub(100, 400)
    histogram = {20: 3, 22: 1}
    phases = [eye.code_phase_s(parameters, pulse, code) for code in (20, 22)]
    expected = eye.margin_s(bathtub.region_s(), phases)
    assert eye.timing_margin_at_codes(parameters, pulse, bathtub, histogram) == pytest.approx(expected)
    # by hand: the phases' offsets from the region's centre at 249.5 ps
    offsets = [(phase - 249.5e-12 + 0.5 * UI) % UI - 0.5 * UI for phase in phases]
    assert expected[1] == pytest.approx(min(offsets) + 150e-12)
    assert expected[2] == pytest.approx(150e-12 - max(offsets))


def test_margin_of_garbled_input():
    with pytest.raises(ValueError, match="no phases"):
        eye.margin_s(tub(100, 400).region_s(), [])
    broken = tub(100, 400)
    broken.log10_ber[7] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        broken.region_s()
