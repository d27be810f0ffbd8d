import math
from typing import NamedTuple

import numpy as np

from . import pulse as superposition
from .pulse import DT, UI
from .shared import prbs

PATTERNS = ("prbs7", "prbs31", "zeros", "ones", "noise")
SETTINGS = ("long", "short")
CODES = 64
CLOCK_PERIOD = 1e-9
WORD = 4 * CLOCK_PERIOD
CHUNK = 8192  # bits generated at a time
SPARE_EDGES = 4

# SAMPLES OF A WORD
# In time order the samples of clock cycle i are e(4+i), d(i), e(i), d(4+i). E1's sample ahead of
# d(i) belongs to the cycle before, so e4 lies between the previous word's d7 and this word's d0.
DATA_ORDER = (0, 4, 1, 5, 2, 6, 3, 7)  # port of each data sample in time order
EDGE_ORDER = (4, 0, 5, 1, 6, 2, 7, 3)  # port of the edge sample just ahead of each
DATA_SLOTS = np.array([1 + 4 * (port % 4) + 2 * (port // 4) for port in range(8)])  # slot of d[port]
EDGE_SLOTS = np.array([2 + 4 * (port % 4) - 2 * (port // 4) for port in range(8)])  # slot of e[port]
PORT_WEIGHTS = 1 << np.arange(8)


class Pattern:
    """Transmitted bits from n = 0 on."""

    def __init__(self, name):
        if name not in PATTERNS:
            raise ValueError("unknown pattern %r (one of %s)" % (name, ", ".join(PATTERNS)))
        self.name = name
        if name == "prbs7":
            self.period = np.array(prbs.prbs7(prbs.DEFAULT_SEED, prbs.PERIOD), dtype=np.int8)
        elif name == "prbs31":
            self.state = np.ones(31, dtype=np.int8)  # the last 31 bits, all ones at the start

    def take(self, start, count):
        if self.name == "prbs7":
            return np.resize(np.roll(self.period, -(start % prbs.PERIOD)), count)
        if self.name == "prbs31":
            # x^31 + x^28 + 1: b[n] = b[n - 31] ^ b[n - 28], 28 bits at a time
            bits = np.concatenate((self.state, np.zeros(count, dtype=np.int8)))
            for n in range(31, len(bits), 28):
                stop = min(n + 28, len(bits))
                bits[n:stop] = bits[n - 31:stop - 31] ^ bits[n - 28:stop - 28]
            self.state = bits[-31:]
            return bits[31:]
        return np.full(count, 1 if self.name == "ones" else 0, dtype=np.int8)

    @property
    def swing(self):
        return 0 if self.name == "noise" else 1  # pads at rest


class Jitter(NamedTuple):
    start_s: float  # nominal edge time from which it applies
    amplitude_s: float  # half the peak-to-peak
    hz: float
    held_s: float  # displacement of the jitter before it, kept from its start


class View(NamedTuple):
    step: np.ndarray  # step response on the 1 ps grid, referred to the LA input, after a lead of zeros
    slope: np.ndarray  # per grid step
    lead: int  # grid steps of zeros ahead of the edge
    settled: float
    window_start_s: float  # bit window of the main cursor, after the bit's edge


class Link:
    """Per-word decisions of the four samplers on the linearised sampler input.

    Transmitter edge n falls at t_n = n UI / (1 + ppm) plus sinusoidal jitter. The sampler input,
    referred to the LA input, is v(t) = s_(m-1) u_inf + sum_(n >= m) (s_n - s_(n-1)) u(t - t_n), with
    u the step response of the sampler view and m an edge older than u's record. A decision is
    sign(v + latch offset + noise), with random jitter on every sampling instant.
    """

    def __init__(self, params, channel="long", pattern="prbs7", ppm=0.0, sj_uipp=0.0, sj_hz=2e6,
                 noise_mv=1.0, rj_ps=3.0, seed=1):
        self.params = params
        self.channel = channel
        self.setting = "long"
        self.pattern = Pattern(pattern)
        self.bit_period_s = UI / (1.0 + ppm * 1e-6)
        self.jitter = [Jitter(0.0, 0.5 * sj_uipp * UI, sj_hz, 0.0)]
        self.noise_v = noise_mv * 1e-3
        self.rj_s = rj_ps * 1e-12
        self.rng = np.random.default_rng(seed)

        pulses = {setting: superposition.sampler_view(params.ctle_pulse(channel, setting), params.limiter,
                                                      params.aperture_s)
                  for setting in SETTINGS}

        self.pulses = pulses
        self.edges_back = self.edges_ahead = 0
        self._size_for(self.jitter[0])

        # Sampling instants of a word for each code, after the word's first data clock crossing
        edge_lag = ((params.edge_ps - params.data_ps) % 1000.0) * 1e-12
        cycles = CLOCK_PERIOD * np.arange(4)
        self.instants = np.stack([
            (cycles[:, None] + np.array([lag - 0.5 * CLOCK_PERIOD, 0.0, lag, 0.5 * CLOCK_PERIOD])).ravel()
            for lag in edge_lag])
        self.index_lag = np.tile([0.5 * UI, 0.0, 0.5 * UI, 0.0], 4)  # an edge names the bit before it

        # Rest ahead of bit 0: symbols of 0 and edges long past, so that every index is valid
        self.lead = self.edges_back + 2
        self.symbols = np.zeros(self.lead, dtype=np.int8)
        self.jumps = np.zeros(self.lead)
        self.edges_s = np.full(self.lead, -1.0)

        self.code = None
        self.phase_s = 0.0  # unwrapped data clock crossing
        self.present_s = 0.0  # latest sampling instant so far; later edges are unused
        self.sj_s = [0.0] * 8  # sinusoidal displacement of the bit each data port sampled
        self.trace = None  # a list to collect (phase_s, lowest sj, highest sj) of every word
        self.words = 0
        self.sampled_bit_index = [0] * 8  # sent bit of each data port in the last word
        self.edge_bit_index = [0] * 8  # the earlier of the two sent bits around each edge port
        self.sample_times_s = [0.0] * 8  # each data port's sampling instant in the last word
        self.edge_times_s = [0.0] * 8

    def _size_for(self, jitter):
        """Edges to look back over and ahead of a sample, and the step responses padded to suit."""
        closest = self.bit_period_s * (1.0 - 2 * math.pi * jitter.hz * jitter.amplitude_s)
        if closest <= 0:
            raise ValueError("%g UIpp of jitter at %g Hz reverses the order of the edges"
                             % (2 * jitter.amplitude_s / UI, jitter.hz))
        record = max(len(pulse.values) for pulse in self.pulses.values()) * DT
        latest_window = max(pulse.window_start_s for pulse in self.pulses.values()) + UI
        back = int(math.ceil(record / closest)) + SPARE_EDGES
        ahead = int(math.ceil(latest_window / closest)) + SPARE_EDGES
        if back <= self.edges_back and ahead <= self.edges_ahead:
            return
        self.edges_back = max(back, self.edges_back)
        self.edges_ahead = max(ahead, self.edges_ahead)

        # Step responses padded with zeros ahead and their settled value behind, so that a lookup
        # needs no test of range
        self.views = {}
        for setting, pulse in self.pulses.items():
            step, settled = superposition.step_response(pulse)
            lead = int(math.ceil((self.edges_ahead + 2) * UI / DT))
            padded = np.concatenate((np.zeros(lead), step, np.full(lead, settled)))
            self.views[setting] = View(padded, np.append(np.diff(padded), 0.0), lead, settled,
                                       pulse.window_start_s)

    # SINUSOIDAL JITTER

    def displacement_s(self, nominal_s):
        """Sinusoidal displacement of the transmitter edges at nominal times n UI / (1 + ppm)."""
        nominal_s = np.asarray(nominal_s, dtype=float)
        shift = np.zeros(nominal_s.shape)
        starts = [jitter.start_s for jitter in self.jitter]
        which = np.searchsorted(starts, nominal_s, side="right") - 1  # the latest jitter started by then
        for index in np.unique(which[which >= 0]):
            jitter = self.jitter[index]
            mine = which == index
            shift[mine] = jitter.held_s + jitter.amplitude_s * np.sin(
                2 * np.pi * jitter.hz * (nominal_s[mine] - jitter.start_s))
        return shift

    def start_jitter(self, uipp, hz):
        """Sinusoidal jitter from the present instant on, in place of any before it.

        Its displacement is zero at its start, and whatever displacement the earlier jitter had
        reached there is held, so the edges never jump. Only edges after the latest sampling
        instant are moved, because the earlier ones have already reached a decision.
        """
        if uipp < 0 or hz <= 0:
            raise ValueError("sinusoidal jitter of %g UIpp at %g Hz" % (uipp, hz))
        start_s = self.present_s
        held_s = float(self.displacement_s([start_s])[0])
        jitter = Jitter(start_s, 0.5 * uipp * UI, hz, held_s)
        self._size_for(jitter)
        self.jitter.append(jitter)
        index = np.arange(len(self.edges_s)) - self.lead
        unused = index * self.bit_period_s > start_s
        self.edges_s[unused] = index[unused] * self.bit_period_s + self.displacement_s(
            index[unused] * self.bit_period_s)

    @property
    def sent_bits(self):
        """Every bit generated so far; bit n was sent from t_n."""
        return (self.symbols[self.lead:] > 0).astype(np.int8)

    # TRANSMITTER

    def _extend(self, t_last):
        while self.edges_s[-1] < t_last + (self.edges_ahead + 1) * UI:
            start = len(self.symbols) - self.lead
            bits = self.pattern.take(start, CHUNK)
            symbols = ((2 * bits - 1) * self.pattern.swing).astype(np.int8)
            nominal = np.arange(start, start + CHUNK) * self.bit_period_s
            edges = nominal + self.displacement_s(nominal)
            jumps = np.diff(np.concatenate((self.symbols[-1:], symbols))).astype(float)
            self.symbols = np.concatenate((self.symbols, symbols))
            self.jumps = np.concatenate((self.jumps, jumps))
            self.edges_s = np.concatenate((self.edges_s, edges))

    def edge_time_s(self, n):
        while len(self.edges_s) - self.lead <= n:
            self._extend(self.edges_s[-1])
        return float(self.edges_s[self.lead + n])

    def sampler_input(self, t, setting):
        """The linearised sampler input at times t, referred to the LA input, with no noise."""
        t = np.asarray(t, dtype=float)
        self._extend(t.max())
        first = int(np.searchsorted(self.edges_s, t.min(), side="right")) - self.edges_back
        last = int(np.searchsorted(self.edges_s, t.max(), side="right")) + 1
        return self._value(t, self.views[setting], max(first, 1), last)

    def _value(self, t, view, first, last):
        """Sampler input at times t from the edges first to last (array positions)."""
        position = (t[:, None] - self.edges_s[None, first:last]) / DT + view.lead
        index = np.clip(position.astype(int), 0, len(view.step) - 1)
        response = view.step[index] + (position - index) * view.slope[index]
        return self.symbols[first - 1] * view.settled + response @ self.jumps[first:last]

    # RECEIVER

    def next_word(self, code):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError("interpolator code %r is not 0 to %d" % (code, CODES - 1))
        if self.setting not in SETTINGS:
            raise ValueError("CTLE setting %r is not long or short" % (self.setting,))
        code = int(code)

        # Unwrapped phase: the circular step between crossings, so code 63 to 0 is one step later
        if self.code is None:
            self.phase_s = self.params.data_ps[code] * 1e-12
        else:
            step_ps = (self.params.data_ps[code] - self.params.data_ps[self.code] + 500.0) % 1000.0 - 500.0
            self.phase_s += step_ps * 1e-12
        self.code = code

        # Sampling instants in time order, with random jitter
        view = self.views[self.setting]
        random = self.rng.standard_normal(32)
        start = self.words * WORD + self.phase_s + self.params.sample_delay_s
        times = start + self.instants[code] + self.rj_s * random[:16]
        self.words += 1

        # Sent bit of each sample, and the edges that reach it
        self._extend(times.max())
        bits = np.searchsorted(self.edges_s, times - view.window_start_s - self.index_lag, side="right") - 1
        first = int(bits.min()) - self.edges_back
        last = int(bits.max()) + self.edges_ahead

        values = self._value(times, view, first, last) + self.params.offset_v + self.noise_v * random[16:]
        decisions = values > 0

        self.present_s = max(self.present_s, float(times.max()))
        self.sampled_bit_index = (bits[DATA_SLOTS] - self.lead).tolist()
        shifts = self.displacement_s((bits[DATA_SLOTS] - self.lead) * self.bit_period_s)
        self.sj_s = shifts.tolist()
        if self.trace is not None:
            self.trace.append((self.phase_s, float(shifts.min()), float(shifts.max())))
        self.edge_bit_index = (bits[EDGE_SLOTS] - self.lead).tolist()
        self.sample_times_s = times[DATA_SLOTS].tolist()
        self.edge_times_s = times[EDGE_SLOTS].tolist()
        return int(decisions[DATA_SLOTS] @ PORT_WEIGHTS), int(decisions[EDGE_SLOTS] @ PORT_WEIGHTS)
