import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

STAGES = 3
FIT_STEP = 0.5e-12  # s, grid of the step-response fit
TAU_BOUNDS = (0.2e-12, 2e-9)


@dataclass
class Limiter:
    """Three equal tanh stages, each followed by its own output pole.

    Stage k maps its input x to L tanh(g x / L) and low-passes that with tau[k]. The input offset
    is what the DC sweep showed; the offset loop removes it in operation, so it is kept as a
    fitted figure and never applied.
    """
    gain: float  # small-signal gain of one stage
    limit_v: float  # output limit of one stage, V differential
    tau_s: tuple
    input_offset_v: float = 0.0

    @property
    def small_signal_gain(self):
        return self.gain ** STAGES

    def stage(self, x):
        return self.limit_v * np.tanh(self.gain * x / self.limit_v)

    def static(self, vin):
        v = np.asarray(vin, dtype=float)
        for _ in range(STAGES):
            v = self.stage(v)
        return v

    def run(self, dt, vin):
        """Large-signal response on a uniform grid, starting settled at vin[0]."""
        v = np.asarray(vin, dtype=float)
        for tau in self.tau_s:
            v = pole(self.stage(v), dt, tau)
        return v

    def linear(self, dt, vin):
        """Small-signal dynamics at unity gain: what the sampler decides on, referred to the LA input."""
        v = np.asarray(vin, dtype=float)
        for tau in self.tau_s:
            v = pole(v, dt, tau)
        return v


def pole(u, dt, tau):
    """First-order low-pass, exact for an input that is linear between samples, settled at u[0]."""
    a = math.exp(-dt / tau)
    beta = tau / dt * (1.0 - a)
    b = [1.0 - beta, beta - a]
    settled = [(beta - a) * u[0] + a * u[0]]
    return signal.lfilter(b, [1.0, -a], u, zi=settled)[0]


def uniform(t, v, dt):
    grid = np.arange(t[0], t[-1], dt)
    return grid, np.interp(grid, t, v)


# FITS

def slope_at_zero(vin, vout):
    """Measured small-signal gain: a straight line through the three points nearest zero input."""
    middle = int(np.argmin(np.abs(vin)))
    near = slice(max(0, middle - 1), min(len(vin), middle + 2))
    return float(np.polyfit(vin[near], vout[near], 1)[0])


def fit_dc(vin, vout):
    """Stage gain, stage limit and input offset from the DC transfer."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    slope = slope_at_zero(vin, vout)
    limit = 0.5 * (vout.max() - vout.min())
    if slope <= 0 or limit <= 0:
        raise ValueError("the LA transfer does not rise through zero (slope %.3g)" % slope)
    start = [math.log(max(slope, 1.01) ** (1.0 / STAGES)), math.log(limit), 0.0]

    def residual(x):
        la = Limiter(math.exp(x[0]), math.exp(x[1]), ())
        return la.static(vin - x[2]) - vout

    result = optimize.least_squares(residual, start, x_scale=[0.1, 0.1, 0.001], method="lm")
    limiter = Limiter(math.exp(result.x[0]), math.exp(result.x[1]), (), float(result.x[2]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return limiter, rms


def fit_steps(limiter, steps):
    """Stage time constants from the shapes of the small and large step responses.

    Each response is scaled to run from 0 to 1, so the fit sees the dynamics and not the DC error
    of the tanh cascade, which the DC fit has already settled.
    """
    records = []
    for name in sorted(steps):
        t, vin, vout = steps[name]
        grid, u = uniform(t, vin, FIT_STEP)
        records.append((name, u - limiter.input_offset_v, _shape(np.interp(grid, t, vout))))

    def residual(x):
        trial = Limiter(limiter.gain, limiter.limit_v, tuple(np.exp(x)))
        return np.concatenate([_shape(trial.run(FIT_STEP, u)) - shape for _, u, shape in records])

    # Common time constant first, then one per stage
    low, high = math.log(TAU_BOUNDS[0]), math.log(TAU_BOUNDS[1])
    common = optimize.least_squares(lambda x: residual(np.repeat(x, STAGES)), [math.log(30e-12)],
                                    bounds=([low], [high]))
    result = optimize.least_squares(residual, np.repeat(common.x, STAGES),
                                    bounds=([low] * STAGES, [high] * STAGES))

    fitted = Limiter(limiter.gain, limiter.limit_v, tuple(float(tau) for tau in np.exp(result.x)),
                     limiter.input_offset_v)
    errors = np.split(result.fun, np.cumsum([len(shape) for _, _, shape in records])[:-1])
    report = {name: {"rms_percent": float(np.sqrt(np.mean(error ** 2))) * 100}
              for (name, _, _), error in zip(records, errors)}
    return fitted, report


def _shape(v):
    return (v - v[0]) / (v[-1] - v[0])
