import math
from dataclasses import dataclass

import numpy as np

STAGES = 3
MAX_BLOCK = 4096  # samples of the pole recursion solved at once
GROWTH_LIMIT = 500  # largest exponent of a^-j inside a block
FAST_POLE = 20  # grid steps per time constant above which the recursion is cut after one step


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
    """First-order low-pass, exact for an input that is linear between samples, settled at u[0].

    y[n] = a y[n-1] + (1 - beta) u[n] + (beta - a) u[n-1] is solved a block at a time as a^k times
    a running sum of a^-j x[j], with blocks short enough that a^-j stays far from overflow.
    """
    u = np.asarray(u, dtype=float)
    a = math.exp(-dt / tau)
    beta = tau / dt * (1.0 - a)
    drive = (1.0 - beta) * u + (beta - a) * np.concatenate(([u[0]], u[:-1]))

    # A pole much faster than the grid forgets within two samples; a^2 is below 1e-17 here
    if dt / tau > FAST_POLE:
        return drive + a * np.concatenate(([u[0]], drive[:-1]))

    size = int(min(MAX_BLOCK, max(1, GROWTH_LIMIT * tau / dt)))
    blocks = -(-len(u) // size)
    padded = np.zeros(blocks * size)
    padded[:len(u)] = drive
    k = np.arange(size)
    inside = np.cumsum(padded.reshape(blocks, size) * np.exp(k * dt / tau), axis=1) * np.exp(-k * dt / tau)

    carry = np.exp(-(k + 1) * dt / tau)
    state = u[0]
    for row in inside:
        row += carry * state
        state = row[-1]
    return inside.ravel()[:len(u)]
