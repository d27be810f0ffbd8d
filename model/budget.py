from typing import NamedTuple

import numpy as np

from . import eye
from .pulse import UI

RJ_RMS_PS = 3.0
NOISE_RMS_MV = 1.0
DITHER_CODES = 4  # peak to peak, when no histogram of locked codes is given

# Allocations of the timing budget, long channel at the slow corner, 1e-12 (ps)
ALLOCATED_PS = {
    "random_jitter": 42,
    "quantisation": 25,
    "dither": 62,
    "aperture": 15,
    "supply": 8,
    "sign_change": 3,
    "offset": 15,
}
SUPPLY_EDGE_PP_PS = 8  # the specification's clock-path limit under supply ripple; not modelled
SIGN_CHANGE_PS = 3  # the architecture's allocation for a sign change's kick; not modelled


class Row(NamedTuple):
    item: str
    allocated: object
    model: float
    source: str


def steps_ps(params):
    """Crossing step from each code to the next, the last one wrapping to code 0."""
    return (np.roll(params.data_ps, -1) - params.data_ps) % 1000.0


def dither_span(params, histogram):
    """Codes peak to peak and their crossing span in ps: the shortest arc holding every locked code."""
    codes = sorted(code for code, count in histogram.items() if count > 0)
    if len(codes) == 1:
        return 0, 0.0
    gaps = [(codes[(i + 1) % len(codes)] - codes[i]) % 64 for i in range(len(codes))]
    widest = int(np.argmax(gaps))
    low, high = codes[(widest + 1) % len(codes)], codes[widest]
    span_ps = (params.data_ps[high] - params.data_ps[low]) % 1000.0
    return (high - low) % 64, float(span_ps)


def timing(params, pda, histogram=None, rj_ps=RJ_RMS_PS):
    if histogram:
        codes, dither_ps = dither_span(params, histogram)
        dither_source = "locked codes, %d code%s peak to peak" % (codes, "" if codes == 1 else "s")
    else:
        dither_ps = DITHER_CODES * float(np.mean(steps_ps(params)))
        dither_source = "%d codes peak to peak at the mean step (no histogram given)" % DITHER_CODES
    offset_loss_ps = (pda.width_ui() - pda.width_ui(params.offset_v)) * UI * 1e12
    return [
        Row("Random jitter, both sides at Q = %.2f" % eye.Q_TARGET, ALLOCATED_PS["random_jitter"],
            2 * eye.Q_TARGET * rj_ps, "%.3g ps rms" % rj_ps),
        Row("Interpolator quantisation, half the largest step each side", ALLOCATED_PS["quantisation"],
            float(steps_ps(params).max()), "interpolator table"),
        Row("Bang-bang dither", ALLOCATED_PS["dither"], dither_ps, dither_source),
        Row("Latch aperture", ALLOCATED_PS["aperture"], params.latch["aperture_ps"], "latch run"),
        Row("Supply-induced edge displacement", ALLOCATED_PS["supply"], SUPPLY_EDGE_PP_PS,
            "allocation, the specification's limit"),
        Row("Sign-change transient", ALLOCATED_PS["sign_change"], SIGN_CHANGE_PS, "allocation"),
        Row("Offset-induced pulse width distortion", ALLOCATED_PS["offset"], offset_loss_ps,
            "latch offset on the peak-distortion eye"),
    ]


def voltage(params, pda, noise_mv=NOISE_RMS_MV):
    offset_mv = abs(params.offset_v) * 1e3
    return [
        Row("Peak-distortion eye height at its centre", None, pda.height_v * 1e3, "cursors"),
        Row("Noise, both sides at Q = %.2f" % eye.Q_TARGET, None, -2 * eye.Q_TARGET * noise_mv,
            "%.3g mV rms at the LA input" % noise_mv),
        Row("Latch offset, both sides", None, -2 * offset_mv,
            "%.2g mV at the sampler over an LA gain of %.3g" % (params.latch["offset_mv"], params.gain_at_zero)),
    ]


def timing_table(rows, width_ps):
    lines = ["| Timing item | Allocated (ps) | Model (ps) | Source |", "|---|---|---|---|"]
    lines += ["| %s | %g | %.1f | %s |" % row for row in rows]
    total = sum(row.model for row in rows)
    lines.append("| Total | %g | %.1f | |" % (sum(row.allocated for row in rows), total))
    lines.append("| Peak-distortion eye width | | %.1f | |" % width_ps)
    lines.append("| Margin | | %.1f | |" % (width_ps - total))
    return "\n".join(lines)


def voltage_table(rows):
    lines = ["| Voltage item at the LA input | Model (mVpp) | Source |", "|---|---|---|"]
    lines += ["| %s | %.1f | %s |" % (row.item, row.model, row.source) for row in rows]
    lines.append("| Margin | %.1f | |" % sum(row.model for row in rows))
    return "\n".join(lines)


def report(params, pda, histogram=None):
    width_ps = pda.width_ui() * UI * 1e12
    return timing_table(timing(params, pda, histogram), width_ps) + "\n\n" + voltage_table(voltage(params, pda))
