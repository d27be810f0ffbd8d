import math
from typing import NamedTuple

import numpy as np

PHASE_STEP = 1e-12
PRBS7_PERIOD = 127


class Comparison(NamedTuple):
    errors: int
    bits: int
    lag: int | None  # index into the pattern period of the first received bit


class Eye(NamedTuple):
    height: float
    width: float
    delay: float  # start of the window of bit 0
    phases: np.ndarray
    heights: np.ndarray


class Opening(NamedTuple):
    height: float
    centre: float  # bench time modulo the UI
    delay: float  # start of the window of bit 0
    phases: np.ndarray
    heights: np.ndarray


# BIT STREAMS

def compare(received_bits, sent_pattern, period=PRBS7_PERIOD):
    received = np.asarray(received_bits, dtype=int)
    pattern = np.asarray(sent_pattern, dtype=int)[:period]
    if len(pattern) < period:
        raise ValueError("the sent pattern holds fewer bits than one period")
    bits = len(received)

    # A stuck stream still finds a lag with fewer than half of its bits wrong. Count it as total
    # failure so that it never passes for an aligned stream.
    if bits == 0 or received.min() == received.max():
        return Comparison(bits, bits, None)

    index = np.arange(bits)
    errors = [int(np.count_nonzero(received != pattern[(lag + index) % period]))
              for lag in range(period)]
    lag = int(np.argmin(errors))
    return Comparison(errors[lag], bits, lag)


def edge_errors(data_bits, edge_bits):
    data = np.asarray(data_bits, dtype=int)
    edge = np.asarray(edge_bits, dtype=int)
    count = min(len(edge), len(data) - 1)
    if count <= 0:
        return 0
    before = data[:count]
    after = data[1:count + 1]
    settled = before == after
    return int(np.count_nonzero(settled & (edge[:count] != before)))


# CMOS OUTPUTS

def falling_edges(t, ck, vth):
    t = np.asarray(t, dtype=float)
    ck = np.asarray(ck, dtype=float)
    above = ck >= vth
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (ck[index] - vth) / (ck[index] - ck[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def words(t, ck, outs, vth):
    times = falling_edges(t, ck, vth)
    columns = [np.interp(times, t, out) >= vth for out in outs]
    return [[int(column[n]) for column in columns] for n in range(len(times))]


# ANALOG WAVEFORMS

def _phase_steps(ui):
    return math.ceil(ui / PHASE_STEP - 1e-6)


def _window(t, v, t0, t1):
    """Samples inside [t0, t1] with interpolated end points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the record" % (t0, t1))
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def mean(t, v, t0, t1):
    times, values = _window(t, v, t0, t1)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0))


def ripple(t, v, t0, t1):
    _, values = _window(t, v, t0, t1)
    return float(values.max() - values.min()) * 1e3


def energy(t, v_supply, i_supply, t0, t1, bit_rate):
    power = np.asarray(v_supply, dtype=float) * np.asarray(i_supply, dtype=float)
    return mean(t, power, t0, t1) / bit_rate * 1e12


def _nrz(bits, ui, times):
    """Sent levels of +1 and -1 at times, zero outside the sent bits."""
    index = np.floor(times / ui).astype(int)
    inside = (index >= 0) & (index < len(bits))
    levels = np.zeros(len(times))
    levels[inside] = 2.0 * np.asarray(bits, dtype=float)[index[inside]] - 1.0
    return levels


def latency(t, v, sent_bits, ui, t_window, max_delay=None):
    """Delay of v behind the sent NRZ, by cross-correlation over t_window."""
    t = np.asarray(t, dtype=float)
    t0, t1 = t_window
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the record" % (t0, t1))
    max_delay = 0.5 * PRBS7_PERIOD * ui if max_delay is None else max_delay
    steps = _phase_steps(ui)
    dt = ui / steps

    count = int((t1 - t0) / dt)
    lags = int(max_delay / dt)
    signal = np.interp(t0 + dt * np.arange(count), t, v)
    signal -= signal.mean()
    template = _nrz(sent_bits, ui, t0 - lags * dt + dt * np.arange(count + lags))

    size = 1 << (count + lags + count).bit_length()
    product = np.fft.rfft(template, size) * np.conj(np.fft.rfft(signal, size))
    correlation = np.fft.irfft(product, size)[:lags + 1]
    return (lags - int(np.argmax(correlation))) * dt


def _longest_run(positive):
    if positive.all():
        return len(positive), 0
    # Rotate so that the sequence starts just after a closed phase; circular runs become linear.
    shift = int(np.nonzero(~positive)[0][-1]) + 1
    rolled = np.roll(positive, -shift)
    best, best_start, run = 0, 0, 0
    for i, flag in enumerate(rolled):
        run = run + 1 if flag else 0
        if run > best:
            best, best_start = run, i - run + 1
    return best, (best_start + shift) % len(positive)


def fold(t, v, sent_bits, ui, t_window, delay):
    """Samples of v over one UI for every bit whose window lies in t_window."""
    steps = _phase_steps(ui)
    phases = ui / steps * np.arange(steps)
    t0, t1 = t_window
    first = max(0, math.ceil((t0 - delay) / ui))
    last = min(len(sent_bits), math.floor((t1 - delay) / ui))
    if last <= first:
        raise ValueError("no whole bit lies inside the eye window")
    bits = np.arange(first, last)
    times = delay + ui * bits[:, None] + phases[None, :]
    samples = np.interp(times.ravel(), t, v).reshape(times.shape)
    labels = np.asarray(sent_bits, dtype=int)[bits]
    return phases, samples, labels


def _heights(samples, labels):
    ones = samples[labels == 1]
    zeros = samples[labels == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the eye window holds only ones or only zeros")
    return ones.min(axis=0) - zeros.max(axis=0)


def eye(t, v, sent_bits, ui, t_window, max_delay=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    delay = latency(t, v, sent_bits, ui, t_window, max_delay)

    phases, samples, labels = fold(t, v, sent_bits, ui, t_window, delay)
    heights = _heights(samples, labels)
    run, start = _longest_run(heights > 0)

    # Correlation centres the window on the pulse, which a skewed response can move off the
    # eye. Re-centre once on the middle of the open run so that no bit boundary cuts it.
    if 0 < run < len(heights):
        delay += phases[(start + run // 2) % len(phases)] - 0.5 * ui
        phases, samples, labels = fold(t, v, sent_bits, ui, t_window, delay)
        heights = _heights(samples, labels)
        run, start = _longest_run(heights > 0)

    return Eye(float(heights.max()), run / len(heights), delay, phases, heights)


# VERTICAL OPENING

def _fold_bits(t, v, sent_bits, ui, first_bit, last_bit, delay):
    steps = _phase_steps(ui)
    phases = ui / steps * np.arange(steps)
    bits = np.arange(first_bit, last_bit)
    times = delay + ui * bits[:, None] + phases[None, :]
    if times[0, 0] < t[0] or times[-1, -1] > t[-1]:
        raise ValueError("bits %d to %d at a delay of %.1f ps run from %.4g to %.4g s, outside the record"
                         % (first_bit, last_bit - 1, delay * 1e12, times[0, 0], times[-1, -1]))
    samples = np.interp(times.ravel(), t, v).reshape(times.shape)
    labels = np.asarray(sent_bits, dtype=int)[bits]
    return phases, _heights(samples, labels)


def _middle_above_half(heights):
    """Phase index, possibly half-integer, of the middle of the run around the largest opening
    where the opening is at least half of it.

    The run stops at the ends of the fold, because the bit labels do not carry over between them.
    """
    best = int(np.argmax(heights))
    level = 0.5 * heights[best]
    start = stop = best
    while start > 0 and heights[start - 1] >= level:
        start -= 1
    while stop < len(heights) - 1 and heights[stop + 1] >= level:
        stop += 1
    return 0.5 * (start + stop)


def opening(t, v, sent_bits, ui, first_bit, last_bit):
    """Vertical eye over sent bits first_bit to last_bit - 1.

    At each phase of a 1 ps grid the opening is the lowest one less the highest zero. The largest
    opening is the height. The centre is the middle of the phases around it where the opening is
    at least half the height, because the top of an eye can be flat or hold two near-equal humps,
    which would make the instant of the largest opening jump.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not 0 <= first_bit < last_bit <= len(sent_bits):
        raise ValueError("bits %d to %d do not lie inside the %d sent bits"
                         % (first_bit, last_bit - 1, len(sent_bits)))
    delay = latency(t, v, sent_bits, ui, (first_bit * ui, last_bit * ui))
    step = ui / _phase_steps(ui)

    # Correlation centres the fold on the pulse, which a skewed response can move off the eye, and
    # an end of the fold cuts the run. Re-centre twice on the run's middle so that neither end lies
    # inside it.
    for _ in range(2):
        phases, heights = _fold_bits(t, v, sent_bits, ui, first_bit, last_bit, delay)
        delay += _middle_above_half(heights) * step - 0.5 * ui
        delay = round(delay / step) * step
    phases, heights = _fold_bits(t, v, sent_bits, ui, first_bit, last_bit, delay)
    centre = (delay + _middle_above_half(heights) * step) % ui
    return Opening(float(heights.max()), float(centre), delay, phases, heights)


def centre_error(centre, other, ui):
    """Distance between two instants modulo the UI, the short way round."""
    return abs((centre - other + 0.5 * ui) % ui - 0.5 * ui)


def height_error_pct(height, reference):
    if reference <= 0:
        raise ValueError("the reference eye is closed (%.4g V), so no error can be taken against it" % reference)
    return 100.0 * abs(height - reference) / reference
