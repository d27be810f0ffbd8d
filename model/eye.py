import json
import math
import os
from dataclasses import dataclass

import numpy as np
from scipy import special

from . import pulse as superposition
from .pulse import DT, STEPS_PER_UI, UI
from .shared import lane_measure, prbs

PRBS7_PERIODS = 4  # the first period lets the pulse tail and the LA settle
TARGET_LOG10_BER = -12
Q_TARGET = 7.03  # Gaussian Q at 1e-12
BINS_PER_SIGMA = 16  # finest ISI grid
HALF_BINS = 1024
MIN_CURSOR = 1e-3  # of the noise sigma; smaller cursors join the noise as variance


# DETERMINISTIC PRBS7 EYE AT THE SAMPLER INPUT

def prbs7_bits(periods=PRBS7_PERIODS):
    return prbs.prbs7(prbs.DEFAULT_SEED, prbs.PERIOD) * periods


def sampler_input(params, channel, setting, bits):
    """Sampler-input waveform for the bits sent from t = 0: CTLE pulses superposed, then the fitted LA."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    ctle = superposition.superpose(params.ctle_pulse(channel, setting), symbols)
    return DT * np.arange(len(ctle)), params.limiter.run(DT, ctle)


def deterministic(params, channel, setting):
    """PRBS7 repeated, no noise or jitter, measured as the lane post step measures the transistors."""
    bits = prbs7_bits()
    t, v = sampler_input(params, channel, setting, bits)
    window = (prbs.PERIOD * UI, len(bits) * UI)
    return lane_measure.eye(t, v, bits, UI, window)


# PEAK DISTORTION

@dataclass
class Opening:
    phases_s: np.ndarray  # from the window start of the pulse
    heights_v: np.ndarray  # worst one minus worst zero, referred to the LA input
    main_v: np.ndarray
    isi_v: np.ndarray  # sum of the magnitudes of every other cursor

    def width_ui(self, level_v=0.0):
        return longest_run(self.main_v - self.isi_v > abs(level_v))[0] / len(self.phases_s)

    @property
    def width(self):
        return self.width_ui()

    @property
    def centre_s(self):
        run, start = longest_run(self.heights_v > 0)
        if run == 0:
            return self.phases_s[int(np.argmax(self.heights_v))]
        return self.phases_s[(start + run // 2) % len(self.phases_s)]

    @property
    def height_v(self):
        return float(self.heights_v[int(round(self.centre_s / DT)) % len(self.heights_v)])


def longest_run(flags):
    """Longest circular run of true flags and its start, as the lane eye counts its width."""
    return lane_measure._longest_run(np.asarray(flags, dtype=bool))


def phases():
    return DT * np.arange(STEPS_PER_UI)


def peak_distortion(pulse):
    ks, cursors = pulse.cursors(pulse.window_start_s + phases())
    main = cursors[:, ks == 0][:, 0]
    isi = np.abs(cursors[:, ks != 0]).sum(axis=1)
    return Opening(phases(), 2.0 * (main - isi), main, isi)


# STATISTICAL EYE

@dataclass
class Bathtub:
    phases_s: np.ndarray
    log10_ber: np.ndarray
    noise_v: float
    rj_s: float

    def width_ui(self, target=TARGET_LOG10_BER):
        return longest_run(self.log10_ber < target)[0] / len(self.phases_s)

    def region_s(self, target=TARGET_LOG10_BER):
        """Start and width of the longest circular run of phases below the target rate.

        With no phase below the target the width is zero and the start is the phase of the
        lowest rate, so that distances to the region stay defined.
        """
        if np.isnan(self.log10_ber).any():
            raise ValueError("the bathtub holds a rate that is not a number")
        run, start = longest_run(self.log10_ber < target)
        if run == 0:
            return float(self.phases_s[int(np.argmin(self.log10_ber))]), 0.0
        return float(self.phases_s[start]) - 0.5 * DT, run * DT

    def at(self, phase_s):
        """log10 of the rate at a phase, linear between the grid's phases."""
        position = (phase_s / DT) % len(self.phases_s)
        below = int(np.floor(position))
        fraction = position - below
        above = (below + 1) % len(self.phases_s)
        return float((1.0 - fraction) * self.log10_ber[below] + fraction * self.log10_ber[above])

    def caveat(self):
        return ("random data with %.3g ps rms random jitter and %.3g mV rms noise referred to the LA input"
                % (self.rj_s * 1e12, self.noise_v * 1e3))


def region_distance_s(region, phase_s):
    """Signed distance of a phase from the centre of a region, the short way round the UI."""
    start, width = region
    return (phase_s - start - 0.5 * width + 0.5 * UI) % UI - 0.5 * UI


def margin_s(region, phases_s, span_s=0.0):
    """Worst distance from a set of phases, each widened by span_s, to the edges of a region.

    Negative when a phase lies outside. Each side is taken separately and the worse one
    returned, with both sides' figures.
    """
    start, width = region
    offsets = np.array([region_distance_s(region, phase) for phase in phases_s])
    if offsets.size == 0:
        raise ValueError("no phases to measure a margin from")
    early = float(offsets.min()) + 0.5 * width - 0.5 * span_s
    late = 0.5 * width - float(offsets.max()) - 0.5 * span_s
    return min(early, late), early, late


def jitter_weights(rj_s, count):
    """log of the Gaussian mass of each grid cell, for offsets -count/2 to count/2 - 1 steps.

    Each cell holds the mass from d - DT/2 to d + DT/2, taken from the tail function in the log
    domain, so that a tail far below 1e-300 keeps its exact size.
    """
    offsets = np.arange(count) - count // 2
    near = (np.abs(offsets) - 0.5) * DT / rj_s
    far = (np.abs(offsets) + 0.5) * DT / rj_s
    log_near = _log_q(np.maximum(near, 0.0))
    log_far = _log_q(far)
    weights = log_near + np.log1p(-np.exp(log_far - log_near))
    centre = offsets == 0
    weights[centre] = np.log1p(-2.0 * np.exp(log_far[centre]))
    return offsets, weights - special.logsumexp(weights)


def _log_q(x):
    return special.log_ndtr(-x)


def _shift_rows(pdf, shift):
    """Each row moved by its own number of bins, split linearly between the two nearest bins."""
    lower = np.floor(shift).astype(int)
    fraction = shift - lower
    pad = int(np.abs(lower).max()) + 2
    padded = np.pad(pdf, ((0, 0), (pad, pad)))
    index = np.arange(pdf.shape[1])[None, :] + pad - lower[:, None]
    near = np.take_along_axis(padded, index, axis=1)
    far = np.take_along_axis(padded, index - 1, axis=1)
    return (1.0 - fraction)[:, None] * near + fraction[:, None] * far


def isi_distribution(cursors, finest_v):
    """Probability of every ISI sum for random data, one row a phase.

    Each row has its own grid of 2 HALF_BINS + 1 bins, no finer than finest_v, so a phase with a
    wide spread of ISI (far from the eye, where the rate is large anyway) gets coarser bins.
    """
    span = np.abs(cursors).sum(axis=1)
    bins = np.maximum(finest_v, span / (HALF_BINS - 2))
    pdf = np.zeros((cursors.shape[0], 2 * HALF_BINS + 1))
    pdf[:, HALF_BINS] = 1.0
    for column in cursors.T:
        shift = column / bins
        pdf = 0.5 * (_shift_rows(pdf, shift) + _shift_rows(pdf, -shift))
    return bins[:, None] * np.arange(-HALF_BINS, HALF_BINS + 1)[None, :], pdf


def statistical(pulse, noise_v, rj_s, offset_v=0.0):
    """Bathtub of the sampler's decision, sign(v + offset + noise), over one UI of phase.

    Random data, so every cursor pattern counts with its probability. Random jitter moves the
    sampling instant. It is convolved circularly over the whole UI, with the Gaussian mass of each
    1 ps cell as the weight, because a 15 sigma tail still sets the rate where the eye is clean.
    """
    if noise_v <= 0:
        raise ValueError("the statistical eye needs a noise above zero")
    ks, cursors = pulse.cursors(pulse.window_start_s + phases())
    main = cursors[:, ks == 0][:, 0]
    others = cursors[:, ks != 0]
    small = np.abs(others).max(axis=0) < MIN_CURSOR * noise_v
    sigma = math.sqrt(noise_v ** 2 + float(np.max((others[:, small] ** 2).sum(axis=1), initial=0.0)))
    values, pdf = isi_distribution(others[:, ~small], noise_v / BINS_PER_SIGMA)

    # Errors for a one and for a zero; the ISI of random data is symmetric
    level = main[:, None] + values
    error = np.logaddexp(_log_q((level + offset_v) / sigma), _log_q((level - offset_v) / sigma)) - math.log(2)
    with np.errstate(divide="ignore"):
        log_ber = special.logsumexp(np.log(pdf) + error, axis=1)

    if rj_s > 0:
        offsets, weights = jitter_weights(rj_s, len(log_ber))
        rolled = np.stack([np.roll(log_ber, -offset) for offset in offsets])
        log_ber = special.logsumexp(rolled + weights[:, None], axis=0)

    return Bathtub(phases(), log_ber / math.log(10), noise_v, rj_s)


# LOCKED CODES

def read_histogram(path):
    if not os.path.isfile(path):
        raise ValueError("code histogram %s is missing" % path)
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except json.JSONDecodeError as problem:
        raise ValueError("code histogram %s is not valid JSON: %s" % (path, problem))
    codes = tree.get("codes") if isinstance(tree, dict) else None
    if not isinstance(codes, dict) or not codes:
        raise ValueError("code histogram %s has no 'codes' table" % path)
    histogram = {}
    for key, count in codes.items():
        if not (isinstance(key, str) and key.isdigit() and 0 <= int(key) < 64):
            raise ValueError("code histogram %s: %r is not a code from 0 to 63" % (path, key))
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError("code histogram %s: the count of code %s is not a whole number" % (path, key))
        histogram[int(key)] = count
    if sum(histogram.values()) == 0:
        raise ValueError("code histogram %s counts no words" % path)
    return histogram


def code_phase_s(params, pulse, code):
    """Phase of data sampler D0 (D1 falls at the same phase a UI later) on the pulse's window."""
    sample = params.data_ps[code] * 1e-12 + params.sample_delay_s
    return (sample - pulse.window_start_s) % UI


def ber_at_codes(params, pulse, bathtub, histogram):
    total = sum(histogram.values())
    terms = [math.log(count / total) + bathtub.at(code_phase_s(params, pulse, code)) * math.log(10)
             for code, count in histogram.items() if count > 0]
    return float(special.logsumexp(terms) / math.log(10))


def timing_margin_at_codes(params, pulse, bathtub, histogram, target=TARGET_LOG10_BER):
    """Worst, early and late distance in seconds from the locked codes' phases to the region below the target."""
    phases_s = [code_phase_s(params, pulse, code) for code, count in sorted(histogram.items()) if count > 0]
    return margin_s(bathtub.region_s(target), phases_s)
