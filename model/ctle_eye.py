import numpy as np

from . import pulse as superposition
from .pulse import DT, UI
from .shared import lane_measure, prbs


def ctle_output(params, channel, setting, bits):
    """CTLE output for the bits sent from t = 0, on the time axis of the lane bench."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    values = superposition.superpose(params.ctle_pulse(channel, setting), symbols)
    return DT * np.arange(len(values)), values


def opening(params, channel, setting, first_bit, count, sent=None):
    """The model's CTLE eye over the bits that a lane run compared, measured as the lane's."""
    sent = prbs.sent_bits() if sent is None else sent
    if count < 1:
        raise ValueError("the lane run compared no bits")
    t, v = ctle_output(params, channel, setting, sent)
    return lane_measure.opening(t, v, sent, UI, first_bit, first_bit + count)
