import numpy as np

UI = 500e-12
DT = 1e-12  # s, grid of every waveform in the model
STEPS_PER_UI = 500


class Pulse:
    """A response on the model's 1 ps grid, starting at t = 0 (the symbol's leading edge)."""

    def __init__(self, values):
        self.values = np.asarray(values, dtype=float)
        self._window_start = None

    @property
    def time(self):
        return DT * np.arange(len(self.values))

    def at(self, t):
        return np.interp(t, self.time, self.values, left=0.0, right=0.0)

    @property
    def peak_s(self):
        return DT * int(np.argmax(self.values))

    def cursors(self, times_s):
        """Cursor k at each main-cursor time (rows): the pulse at that time plus k UI."""
        times_s = np.asarray(times_s, dtype=float)
        first = -int(np.ceil((times_s.max() + UI) / UI)) - 1
        last = int(np.ceil((len(self.values) * DT - times_s.min()) / UI)) + 1
        ks = np.arange(first, last + 1)
        return ks, self.at(times_s[:, None] + UI * ks[None, :])

    def margin(self, times_s):
        """Main cursor less the magnitudes of all others: half the worst-case eye opening."""
        ks, values = self.cursors(times_s)
        return values[:, ks == 0][:, 0] - np.abs(values[:, ks != 0]).sum(axis=1)

    @property
    def window_start_s(self):
        """Start of the bit window of the main cursor, centred on its worst-case opening.

        The open run is searched over a UI either side of the peak, because a flat-topped or
        skewed pulse can have its peak near one side of the eye. A closed eye centres on its
        least closed point.
        """
        if self._window_start is None:
            times = self.peak_s + DT * np.arange(-STEPS_PER_UI, STEPS_PER_UI)
            margin = self.margin(times)
            open_ = np.concatenate(([False], margin > 0, [False])).astype(int)
            starts = np.nonzero(np.diff(open_) == 1)[0]
            stops = np.nonzero(np.diff(open_) == -1)[0]
            if len(starts):
                best = int(np.argmax(stops - starts))
                centre = times[(starts[best] + stops[best] - 1) // 2]
            else:
                centre = times[int(np.argmax(margin))]
            self._window_start = centre - 0.5 * UI
        return self._window_start


def from_record(t, v):
    grid = DT * np.arange(int(np.floor(t[-1] / DT)) + 1)
    return Pulse(np.interp(grid, t, v, left=0.0))


def sampler_view(ctle, limiter, aperture_s):
    """The linearised sampler input, referred to the LA input, as the latch sees it.

    The LA's small-signal poles at unity gain, then a centred moving average over the latch
    aperture.
    """
    values = limiter.linear(DT, ctle.values)
    width = int(round(aperture_s / DT))
    if width > 1:
        values = np.convolve(values, np.full(width, 1.0 / width), mode="same")
    return Pulse(values)


def superpose(pulse, symbols):
    """v(t) = sum_n s_n p(t - n UI) on the 1 ps grid, for symbols sent from t = 0."""
    impulses = np.zeros(len(symbols) * STEPS_PER_UI)
    impulses[::STEPS_PER_UI] = symbols
    length = len(impulses) + len(pulse.values) - 1
    size = 1 << (length - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(impulses, size) * np.fft.rfft(pulse.values, size), size)[:length]


def step_response(pulse):
    """u(t) = sum_m p(t - m UI) for m >= 0, and its settled value."""
    u = pulse.values.copy()
    for shift in range(STEPS_PER_UI, len(u), STEPS_PER_UI):
        u[shift:] += pulse.values[:-shift]
    settled = float(np.mean(u[-STEPS_PER_UI:]))
    return u, settled
