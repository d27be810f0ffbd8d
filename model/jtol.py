import math
from typing import NamedTuple

import numpy as np

from . import budget, eye
from . import pulse as superposition

WORD_CYCLE_S = 4e-9  # one ck250 cycle, one call of Link.next_word


class Region(NamedTuple):
    start_s: float  # phase on the pulse window where the run below the target rate starts
    width_s: float


def eye_region(params, channel, setting, rj_ps=budget.RJ_RMS_PS, noise_mv=budget.NOISE_RMS_MV):
    """The sampler view of a channel and setting, and its 1e-12 horizontal eye."""
    pulse = superposition.sampler_view(params.ctle_pulse(channel, setting), params.limiter, params.aperture_s)
    bathtub = eye.statistical(pulse, noise_mv * 1e-3, rj_ps * 1e-12, params.offset_v)
    return pulse, Region(*bathtub.region_s())


def bounded_ps(params, channel, setting):
    """Timing items of the budget that the statistical eye and the sampling phase trace leave out."""
    pulse = superposition.sampler_view(params.ctle_pulse(channel, setting), params.limiter, params.aperture_s)
    return budget.bounded_items(params, eye.peak_distortion(pulse))


def bounded_s(items):
    if not items:
        raise ValueError("no bounded timing items given")
    return sum(items.values()) * 1e-12


def trace_margin_s(region, start_phase_s, excursions_s, span_s):
    """Worst, early and late margin of a sampling phase trace against the region.

    The trace is p = start_phase_s + excursion, unwrapped, so an excursion of more than half a
    UI counts in full. Each side keeps half of span_s, the sum of the bounded items.
    """
    excursions_s = np.asarray(excursions_s, dtype=float)
    if excursions_s.size == 0 or not np.isfinite(excursions_s).all():
        raise ValueError("the sampling phase trace is empty or holds a value that is not a number")
    start = float(eye.region_distance_s(region, start_phase_s))
    early = start + float(excursions_s.min()) + 0.5 * region.width_s - 0.5 * span_s
    late = 0.5 * region.width_s - start - float(excursions_s.max()) - 0.5 * span_s
    return min(early, late), early, late


def excursions_s(trace):
    """Sampling phase of every word of a Link trace, less the phase of the first word's code.

    A trace row is (phase_s, lowest sj, highest sj) of a word. With P0 the phase of the first
    word's code on the pulse window, the data sampler's phase is p = P0 + (phase_s - phase_s of
    the first word) - sj, with sj the transmitter's displacement of the sampled bit.
    """
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 3 or len(trace) == 0:
        raise ValueError("a sampling phase trace holds rows of phase, lowest and highest displacement")
    phase = trace[:, 0] - trace[0, 0]
    return np.concatenate((phase - trace[:, 2], phase - trace[:, 1]))


def window_cycles(hz, periods, minimum_cycles):
    """ck250 cycles of one discarded period and of the measured whole periods.

    The measured periods are at least `periods` and cover at least minimum_cycles, and are a
    count of periods whose length in cycles is a whole number wherever a count up to 12 gives one.
    """
    if hz <= 0 or periods < 1:
        raise ValueError("jitter at %g Hz over %d periods" % (hz, periods))
    per_period = 1.0 / (hz * WORD_CYCLE_S)
    whole = [count for count in range(1, 13) if abs(count * per_period - round(count * per_period)) < 1e-6]
    step = whole[0] if whole else 1
    needed = max(periods, math.ceil(minimum_cycles / per_period))
    measured = step * math.ceil(needed / step)
    return max(1, round(per_period)), round(measured * per_period), measured


E6 = (1.0, 1.5, 2.2, 3.3, 4.7, 6.8)


def e6_series(low, high):
    """The E6 preferred numbers from low to high, so that a coarse pass meets 0.1, 0.47 and 1.0 UIpp exactly."""
    values = []
    decade = 10.0 ** math.floor(math.log10(low))
    while decade <= high:
        values += [round(decade * step, 6) for step in E6 if low - 1e-9 <= decade * step <= high + 1e-9]
        decade *= 10.0
    return values


class Search:
    """Amplitudes in ascending order: a coarse pass on the E6 series, then a finer one below the first failure."""

    def __init__(self, start=0.1, fine_steps=3, limit=10.0):
        if start <= 0 or fine_steps < 0 or limit < start:
            raise ValueError("amplitude search from %g to %g with %d fine steps" % (start, limit, fine_steps))
        self.coarse = e6_series(start, limit)
        self.fine_steps = fine_steps
        self.passing = 0.0
        self.failing = None
        self.fine = None  # amplitudes of the finer pass still to run
        self.results = []

    def next(self):
        if self.failing is None:
            return self.coarse[len(self.results)] if len(self.results) < len(self.coarse) else None
        if self.fine is None:
            gap = self.failing - self.passing
            self.fine = [round(self.passing + gap * k / (self.fine_steps + 1), 4)
                         for k in range(1, self.fine_steps + 1)]
        return self.fine.pop(0) if self.fine else None

    def record(self, uipp, passed):
        self.results.append((uipp, passed))
        if passed:
            self.passing = max(self.passing, uipp)
        elif self.failing is None:
            self.failing = uipp
        else:
            self.failing = min(self.failing, uipp)
            self.fine = []  # the finer pass also stops at its first failure

    @property
    def tolerance(self):
        return self.passing

    @property
    def reached_limit(self):
        return self.failing is None
