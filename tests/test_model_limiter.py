import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, limiter  # noqa: E402

from test_model_blocks import STAGE_GAIN, STAGE_LIMIT, TAUS, limiter_step, stage  # noqa: E402


def test_pole_is_exact_for_a_ramp():
    tau, rise, dt = 40e-12, 50e-12, 1e-12
    t = dt * np.arange(400)
    u = np.clip(t / rise, 0, 1)
    expected = np.where(t <= rise, (t - tau * (1 - np.exp(-t / tau))) / rise,
                        1 - tau / rise * (np.exp(rise / tau) - 1) * np.exp(-t / tau))
    assert limiter.pole(u, dt, tau) == pytest.approx(expected, abs=1e-9)


def test_pole_starts_settled():
    assert limiter.pole(np.full(50, 0.3), 1e-12, 20e-12) == pytest.approx(np.full(50, 0.3))


def test_static_transfer_is_odd_and_limits():
    la = limiter.Limiter(2.0, 0.25, (10e-12,) * 3)
    x = np.linspace(-0.3, 0.3, 61)
    assert la.static(-x) == pytest.approx(-la.static(x))
    first = 0.25 * math.tanh(2.0 * 1.0 / 0.25)
    second = 0.25 * math.tanh(2.0 * first / 0.25)
    assert la.static(np.array([1.0]))[0] == pytest.approx(0.25 * math.tanh(2.0 * second / 0.25), rel=1e-9)
    assert la.static(np.array([10.0]))[0] == pytest.approx(la.static(np.array([1.0]))[0], rel=1e-6)
    assert la.small_signal_gain == pytest.approx(8.0)


def test_linear_chain_has_unity_gain_and_the_sum_of_its_delays():
    la = limiter.Limiter(2.0, 0.25, (10e-12, 20e-12, 45e-12))
    impulse = np.zeros(3000)
    impulse[100] = 1.0
    response = la.linear(1e-12, impulse)
    assert response.sum() == pytest.approx(1.0, rel=1e-4)
    centroid = (np.arange(3000) * response).sum() / response.sum() - 100
    assert centroid * 1e-12 == pytest.approx(75e-12, abs=1.5e-12)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_dc_fit(offset):
    vin = np.linspace(-0.3, 0.3, 121)
    vout = stage(stage(stage(vin - offset)))
    la, rms = fit.fit_dc(vin, vout)
    assert la.gain == pytest.approx(STAGE_GAIN, rel=1e-4)
    assert la.limit_v == pytest.approx(STAGE_LIMIT, rel=1e-4)
    assert la.input_offset_v == pytest.approx(offset, abs=1e-6)
    assert rms < 1e-6


def test_dc_fit_rejects_an_inverted_transfer():
    vin = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(ValueError):
        fit.fit_dc(vin, -stage(stage(stage(vin))))


def test_step_fit_finds_each_stage():
    steps = {"small": limiter_step(-0.01, 0.01), "large": limiter_step(-0.2, 0.2)}
    la, report = fit.fit_steps(limiter.Limiter(STAGE_GAIN, STAGE_LIMIT, ()), steps)
    assert la.tau_s == pytest.approx(TAUS, rel=0.02)
    assert report["small"]["rms_percent"] < 0.5
    assert report["large"]["rms_percent"] < 0.5


def test_step_fit_sees_a_slower_amplifier():
    import test_model_blocks as synthetic
    slower = tuple(2 * tau for tau in TAUS)
    synthetic.TAUS, saved = slower, synthetic.TAUS
    try:
        steps = {"small": synthetic.limiter_step.__wrapped__(-0.01, 0.01),
                 "large": synthetic.limiter_step.__wrapped__(-0.2, 0.2)}
    finally:
        synthetic.TAUS = saved
    la, _ = fit.fit_steps(limiter.Limiter(STAGE_GAIN, STAGE_LIMIT, ()), steps)
    assert sum(la.tau_s) == pytest.approx(2 * sum(TAUS), rel=0.02)
    assert math.isclose(max(la.tau_s), 2 * max(TAUS), rel_tol=0.05)


@pytest.mark.parametrize("tau", [0.01e-12, 0.3e-12, 4e-12, 60e-12, 2e-9])
def test_pole_matches_a_direct_recursion(tau):
    dt = 1e-12
    u = np.sin(np.arange(9000) * 0.013) + (np.arange(9000) > 4000) * 0.5
    a = math.exp(-dt / tau)
    beta = tau / dt * (1 - a)
    expected = signal.lfilter([1 - beta, beta - a], [1, -a], u, zi=[beta * u[0]])[0]
    assert limiter.pole(u, dt, tau) == pytest.approx(expected, abs=1e-9)
