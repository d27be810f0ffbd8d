import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import lane_measure as measure  # noqa: E402
import prbs  # noqa: E402
from model import ctle_eye, params  # noqa: E402

from test_lane_measure import dense, flat, ramp_nrz, run_post, synthetic_wave, write_wave  # noqa: E402

UI = 500e-12
CASES = ROOT / "tests" / "cases"
MODEL = CASES / "model_tt.json"
SENT = prbs.sent_bits()


# KNOWN OPENING
# Each bit sends a raised cosine 2 UI wide, A cos^2(pi (t - peak) / 2 UI). At delta from the peak
# only the next bit overlaps, by A sin^2, so the opening is 2 A cos(pi delta / UI): 2 A high at the
# peak, and at least A from UI/3 before it to UI/3 after, so the centre is the peak.

def raised_cosine(bits, peak, amplitude, t, sizes=None):
    sizes = np.ones(len(bits)) if sizes is None else sizes
    v = np.zeros(len(t))
    for k, bit in enumerate(bits):
        x = t - peak - k * UI
        inside = np.abs(x) < UI
        v[inside] += (2 * bit - 1) * sizes[k] * amplitude * np.cos(np.pi * x[inside] / (2 * UI)) ** 2
    return v


T = np.arange(0, 140e-9, 2e-12)


def test_opening_by_hand():
    result = measure.opening(T, raised_cosine(SENT, 4.737e-9, 0.12, T), SENT, UI, 10, 200)
    assert result.height == pytest.approx(0.24, rel=0.005)
    assert result.centre == pytest.approx(237e-12, abs=1.5e-12)
    # 2 A cos(pi delta / UI) across the phases
    delta = (result.delay + result.phases - 4.737e-9 + 0.5 * UI) % UI - 0.5 * UI
    assert result.heights == pytest.approx(0.24 * np.cos(np.pi * delta / UI), abs=2e-3)


def test_opening_scales_and_shifts():
    single = measure.opening(T, raised_cosine(SENT, 4.737e-9, 0.12, T), SENT, UI, 10, 200)
    double = measure.opening(T, raised_cosine(SENT, 4.737e-9, 0.24, T), SENT, UI, 10, 200)
    later = measure.opening(T, raised_cosine(SENT, 4.837e-9, 0.12, T), SENT, UI, 10, 200)
    assert double.height == pytest.approx(2 * single.height, rel=1e-3)
    assert double.centre == pytest.approx(single.centre, abs=1e-12)
    assert later.height == pytest.approx(single.height, rel=1e-3)
    assert later.centre == pytest.approx(337e-12, abs=1.5e-12)


def test_flat_topped_opening_is_centred_between_its_edges():
    # crossings at 1.234 ns + k UI with 100 ps ramps: 0.6 V open from 50 ps after one crossing to 50 ps
    # before the next, with no single instant of largest opening
    t, v = dense(*ramp_nrz(SENT, 1.234e-9, 100e-12, flat(0.3), flat(-0.3)))
    result = measure.opening(t, v, SENT, UI, 10, 200)
    assert result.height == pytest.approx(0.6, rel=0.005)
    assert result.centre == pytest.approx(484e-12, abs=1.5e-12)


@pytest.mark.parametrize("peak, centre", [(4.990e-9, 490e-12), (5.010e-9, 10e-12)])
def test_opening_centre_across_the_ui(peak, centre):
    result = measure.opening(T, raised_cosine(SENT, peak, 0.12, T), SENT, UI, 10, 200)
    assert measure.centre_error(result.centre, centre, UI) < 1.5e-12
    assert result.height == pytest.approx(0.24, rel=0.005)


@pytest.mark.parametrize("level", [1, 0])
def test_opening_takes_the_weakest_bit(level):
    # one bit of the given level at 70 %, inside the compared bits and then outside them
    bit = next(k for k in range(50, 60) if SENT[k] == level)
    sizes = np.ones(len(SENT))
    sizes[bit] = 0.7
    v = raised_cosine(SENT, 4.737e-9, 0.1, T, sizes)
    assert measure.opening(T, v, SENT, UI, 10, 200).height == pytest.approx(0.17, rel=0.005)
    assert measure.opening(T, v, SENT, UI, 60, 200).height == pytest.approx(0.20, rel=0.005)


def test_opening_of_inverted_signal_is_negative():
    v = raised_cosine(SENT, 4.737e-9, 0.12, T)
    assert measure.opening(T, -v, SENT, UI, 10, 200).height < 0


def test_opening_outside_the_record_fails():
    v = raised_cosine(SENT, 4.737e-9, 0.12, T)
    with pytest.raises(ValueError, match="inside the 260 sent bits"):
        measure.opening(T, v, SENT, UI, 10, 270)
    with pytest.raises(ValueError, match="outside the record"):
        measure.opening(T[:50000], v[:50000], SENT, UI, 10, 200)


# COMPARISON

@pytest.mark.parametrize("first, second, distance", [
    (480e-12, 20e-12, 40e-12),
    (100e-12, 300e-12, 200e-12),
    (10e-12, 260e-12, 250e-12),
    (0.0, 499e-12, 1e-12),
])
def test_centre_error_wraps_in_both_orders(first, second, distance):
    assert measure.centre_error(first, second, UI) == pytest.approx(distance, abs=1e-15)
    assert measure.centre_error(second, first, UI) == pytest.approx(distance, abs=1e-15)


def test_height_error_in_both_orders():
    assert measure.height_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert measure.height_error_pct(100.0, 200.0) == pytest.approx(50.0)
    with pytest.raises(ValueError, match="closed"):
        measure.height_error_pct(100.0, -5.0)


# LANE POST AND MODEL
# The transistor CTLE output is played by the model's own pulse over the sent bits, so the model
# agrees with it, and a pulse scaled or delayed must show in the errors.

def model_ctle(t):
    parameters = params.load(str(MODEL))
    model_t, model_v = ctle_eye.ctle_output(parameters, "long", "long", SENT)
    return np.interp(t, model_t, model_v)


@pytest.fixture(scope="module")
def lane_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    t, columns = synthetic_wave(SENT, ctle=model_ctle)
    write_wave(folder, t, columns)
    done, figures = run_post(folder)
    assert done.returncode == 0, done.stderr
    return figures


def changed_pulse(folder, scale=1.0, shift_ps=0):
    with open(MODEL) as handle:
        tree = json.load(handle)
    for pulse in tree["pulses"].values():
        pulse["ctle_uv"] = [round(scale * value) for value in pulse["ctle_uv"]]
        pulse["start_ps"] += shift_ps
    path = folder / "model.json"
    with open(path, "w") as handle:
        json.dump(tree, handle)
    return path


def model_eye(model, figures):
    done = subprocess.run(
        [sys.executable, "-m", "model", "eye", str(model), "--setting", "long", "--code", "12",
         "--ctle-bits", "%d" % figures["first_bit"], "%d" % figures["bits"],
         "--ctle-against", repr(figures["ctle_eye_height_mv"]), repr(figures["ctle_eye_centre_ps"])],
        cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in done.stdout.splitlines()) if value}


def test_lane_ctle_figures(lane_figures):
    parameters = params.load(str(MODEL))
    expected = ctle_eye.opening(parameters, "long", "long", 0, 256)
    assert (lane_figures["first_bit"], lane_figures["bits"]) == (0, 256)
    assert lane_figures["ctle_eye_height_mv"] == pytest.approx(expected.height * 1e3, rel=0.005)
    assert lane_figures["ctle_eye_centre_ps"] == pytest.approx(expected.centre * 1e12, abs=3)


def test_model_agrees_with_its_own_pulse(lane_figures):
    figures = model_eye(MODEL, lane_figures)
    assert figures["ctle_eye_height_error_pct"] < 1
    assert figures["eye_centre_error_ps"] < 3


def test_pulse_scaled_by_two_fails(lane_figures, tmp_path):
    figures = model_eye(changed_pulse(tmp_path, scale=2.0), lane_figures)
    assert figures["ctle_eye_height_error_pct"] == pytest.approx(100, abs=2)
    assert figures["ctle_eye_height_error_pct"] > 20
    assert figures["eye_centre_error_ps"] < 3


def test_pulse_delayed_fails_on_centre(lane_figures, tmp_path):
    figures = model_eye(changed_pulse(tmp_path, shift_ps=100), lane_figures)
    assert figures["eye_centre_error_ps"] == pytest.approx(100, abs=3)
    assert figures["eye_centre_error_ps"] > 30


def test_model_needs_the_bits_for_a_comparison():
    done = subprocess.run(
        [sys.executable, "-m", "model", "eye", str(MODEL), "--setting", "long", "--code", "12",
         "--ctle-against", "250", "100"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "--ctle-bits" in done.stderr


# GARBLED WAVES

@pytest.mark.parametrize("case, message", [
    ("ctle_no_column.txt", "no column for ctle"),
    ("ctle_not_a_number.txt", "line 4: ctle = '1.48e-0l' is not a number"),
    ("ctle_short_row.txt", "line 5 ends after 3 of the 23 columns, with no value for ctle, vdie"),
])
def test_post_fails_on_garbled_ctle(case, message, tmp_path):
    shutil.copy(CASES / case, tmp_path / "prbs_wave.txt")
    done, figures = run_post(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert figures == {}
