import json
import math
import os
from dataclasses import dataclass

import numpy as np

from . import blocks as block_results
from . import limiter as la
from .pulse import DT, Pulse

PULSE_STEP_PS = 2  # stored grid; the model interpolates to 1 ps
PULSE_FLOOR = 1e-4  # of the peak, below which leading samples are dropped
GENERATOR = "python3 -m model params"


class ParamsError(Exception):
    pass


@dataclass
class Params:
    path: str
    about: str
    corner: dict
    limiter: la.Limiter
    gain_at_zero: float  # measured slope of the LA's DC transfer, which refers the latch offset
    latch: dict
    data_ps: np.ndarray
    edge_ps: np.ndarray
    swing_mvpp: np.ndarray
    pulses: dict  # (channel, setting) -> Pulse at the CTLE output

    def ctle_pulse(self, channel, setting):
        try:
            return self.pulses[channel, setting]
        except KeyError:
            raise ParamsError("%s holds no pulse for the %s channel in the %s setting"
                              % (self.path, channel, setting))

    @property
    def sample_delay_s(self):
        return self.latch["sample_delay_ps"] * 1e-12

    @property
    def aperture_s(self):
        return self.latch["aperture_ps"] * 1e-12

    @property
    def offset_v(self):
        """Latch offset referred to the LA input, where the model makes its decisions."""
        return self.latch["offset_mv"] * 1e-3 / self.gain_at_zero


# FIT

def _stored_pulse(t, v):
    grid = 1e-12 * PULSE_STEP_PS * np.arange(int(t[-1] / (PULSE_STEP_PS * 1e-12)) + 1)
    values = np.interp(grid, t, v, left=0.0)
    above = np.nonzero(np.abs(values) > PULSE_FLOOR * np.abs(values).max())[0]
    first = max(0, int(above[0]) - 1)
    return {"start_ps": int(first * PULSE_STEP_PS), "step_ps": PULSE_STEP_PS,
            "ctle_uv": [int(round(value * 1e6)) for value in values[first:]]}


def fit(results, generator=GENERATOR):
    limiter, dc_rms = la.fit_dc(*results.la_dc)
    gain_at_zero = la.slope_at_zero(*results.la_dc)
    limiter, steps = la.fit_steps(limiter, results.la_steps)
    corner = results.corner

    about = ("%s: model parameters fitted from the block runs in %s at corner %s (%g V, %g C)"
             % (generator, results.folder, corner["corner"], corner["vdd"], corner["temp"]))
    return {
        "about": about,
        "corner": corner,
        "ui_ps": 500,
        "limiter": {
            "stages": la.STAGES,
            "gain": limiter.gain,
            "limit_mv": limiter.limit_v * 1e3,
            "tau_ps": [tau * 1e12 for tau in limiter.tau_s],
            "input_offset_mv": limiter.input_offset_v * 1e3,
            "small_signal_gain": limiter.small_signal_gain,
            "gain_at_zero": gain_at_zero,
            "dc_fit_rms_mv": dc_rms * 1e3,
            "step_fit": steps,
        },
        "latch": dict(results.latch),
        "pi": {key: [float(value) for value in values] for key, values in results.pi.items()},
        "pulses": {"%s_%s" % key: _stored_pulse(*record) for key, record in sorted(results.pulses.items())},
    }


def write(parameters, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1)
        handle.write("\n")


# LOAD

def _get(tree, path, *keys):
    node = tree
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise ParamsError("%s has no %s" % (path, ".".join(keys)))
        node = node[key]
    return node


def _number(tree, path, *keys):
    value = _get(tree, path, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError("%s: %s is not a finite number" % (path, ".".join(keys)))
    return float(value)


def _array(tree, path, length, *keys):
    values = _get(tree, path, *keys)
    if not isinstance(values, list) or (length and len(values) != length):
        raise ParamsError("%s: %s is not a list of %s numbers" % (path, ".".join(keys), length or "some"))
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError("%s: %s holds a value that is not a number" % (path, ".".join(keys)))
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParamsError("%s: %s holds a value that is not a finite number" % (path, ".".join(keys)))
    return array


def _pulse(tree, path, key):
    step = _number(tree, path, "pulses", key, "step_ps") * 1e-12
    start = _number(tree, path, "pulses", key, "start_ps") * 1e-12
    values = _array(tree, path, 0, "pulses", key, "ctle_uv") * 1e-6
    if step <= 0 or start < 0 or len(values) < 2:
        raise ParamsError("%s: pulses.%s has no usable record" % (path, key))
    t = start + step * np.arange(len(values))
    grid = DT * np.arange(int(round(t[-1] / DT)) + 1)
    return Pulse(np.interp(grid, t, values, left=0.0))


def load(path):
    if not os.path.isfile(path):
        raise ParamsError("model parameter file %s is missing" % path)
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except json.JSONDecodeError as problem:
        raise ParamsError("%s is not valid JSON: %s" % (path, problem))
    if not isinstance(tree, dict) or next(iter(tree), None) != "about":
        raise ParamsError("%s does not begin with its 'about' key" % path)

    taus = _array(tree, path, la.STAGES, "limiter", "tau_ps") * 1e-12
    limiter = la.Limiter(_number(tree, path, "limiter", "gain"),
                         _number(tree, path, "limiter", "limit_mv") * 1e-3,
                         tuple(float(tau) for tau in taus),
                         _number(tree, path, "limiter", "input_offset_mv") * 1e-3)
    if limiter.gain <= 0 or limiter.limit_v <= 0 or np.any(taus <= 0) or \
            _number(tree, path, "limiter", "gain_at_zero") <= 0:
        raise ParamsError("%s: the limiter's gain, limit and time constants must be positive" % path)

    latch = {key: _number(tree, path, "latch", key) for key in block_results.LATCH_KEYS}
    pulses = {}
    for channel in block_results.CHANNELS:
        for setting in block_results.SETTINGS:
            key = "%s_%s" % (channel, setting)
            if key in _get(tree, path, "pulses"):
                pulses[channel, setting] = _pulse(tree, path, key)

    return Params(
        path=path,
        about=_get(tree, path, "about"),
        corner=_get(tree, path, "corner"),
        limiter=limiter,
        gain_at_zero=_number(tree, path, "limiter", "gain_at_zero"),
        latch=latch,
        data_ps=_array(tree, path, block_results.CODES, "pi", "data_ps"),
        edge_ps=_array(tree, path, block_results.CODES, "pi", "edge_ps"),
        swing_mvpp=_array(tree, path, block_results.CODES, "pi", "swing_mvpp"),
        pulses=pulses,
    )
