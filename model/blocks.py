import math
import os
from dataclasses import dataclass

import numpy as np

CHANNELS = ("long", "short")
SETTINGS = ("long", "short")
CODES = 64
LATCH_KEYS = ("sample_delay_ps", "aperture_ps", "offset_mv", "clk_to_q_ps")
CORNER_KEYS = ("corner", "vdd", "temp")

MIN_DC_SWEEP = 0.2  # V each side, enough to show the limiting
MIN_PULSE_TAIL = 5e-9  # s of record after the pulse peak


class BlockError(Exception):
    pass


@dataclass
class Blocks:
    folder: str
    pulses: dict  # (channel, setting) -> (time s, ctle V)
    la_dc: tuple  # vin V, vout V
    la_steps: dict  # "small", "large" -> (time s, vin V, vout V)
    latch: dict
    pi: dict  # "data_ps", "edge_ps", "swing_mvpp" -> arrays indexed by code
    corner: dict


# FILE READERS

def column_name(text):
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _lines(path):
    if not os.path.isfile(path):
        raise BlockError("%s is missing" % path)
    with open(path) as handle:
        lines = [(number, line.split("#")[0].strip()) for number, line in enumerate(handle, start=1)]
    lines = [(number, text) for number, text in lines if text and not text.startswith("*")]
    if not lines:
        raise BlockError("%s is empty" % path)
    return lines


def read_columns(path, names):
    lines = _lines(path)
    header = [column_name(text) for text in lines[0][1].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockError("%s has no column named %s (header: %s)"
                         % (path, ", ".join(missing), " ".join(header)))

    rows = []
    for number, text in lines[1:]:
        fields = text.split()
        if len(fields) != len(header):
            raise BlockError("%s line %d has %d columns, the header names %d"
                             % (path, number, len(fields), len(header)))
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BlockError("%s line %d holds a field that is not a number" % (path, number))
        if not all(math.isfinite(value) for value in row):
            raise BlockError("%s line %d holds a value that is not finite" % (path, number))
        rows.append(row)
    if len(rows) < 2:
        raise BlockError("%s holds fewer than two rows" % path)

    table = np.array(rows)
    return [table[:, header.index(name)] for name in names]


def read_values(path, keys, text_keys=()):
    values = {}
    for number, text in _lines(path):
        name, equals, value = text.partition("=")
        name = name.strip()
        fields = value.split()
        if not equals or not name or not fields:
            raise BlockError("%s line %d is not a 'name = value' line" % (path, number))
        if name in text_keys:
            values[name] = fields[0]
            continue
        try:
            number_value = float(fields[0])
        except ValueError:
            raise BlockError("%s line %d: %s is not a number" % (path, number, name))
        if not math.isfinite(number_value):
            raise BlockError("%s line %d: %s is not finite" % (path, number, name))
        values[name] = number_value
    missing = [key for key in keys if key not in values]
    if missing:
        raise BlockError("%s has no value for %s" % (path, ", ".join(missing)))
    return values


def _time_record(path, t, *columns):
    """Drops repeated time points, which ngspice writes at breakpoints."""
    if np.any(np.diff(t) < 0):
        raise BlockError("%s has time running backwards" % path)
    keep = np.concatenate((np.diff(t) > 0, [True]))
    if np.count_nonzero(keep) < 2:
        raise BlockError("%s spans no time" % path)
    return (t[keep],) + tuple(column[keep] for column in columns)


# BLOCK RESULTS

def read_pulse(path):
    t, ctle = _time_record(path, *read_columns(path, ["time", "ctle"]))
    if t[0] > 1e-12:
        raise BlockError("%s starts at %.4g s, after the symbol's leading edge at 0" % (path, t[0]))
    peak = t[np.argmax(np.abs(ctle))]
    if t[-1] - peak < MIN_PULSE_TAIL:
        raise BlockError("%s ends %.3g ns after the pulse peak, short of the %.0f ns its tail needs"
                         % (path, (t[-1] - peak) * 1e9, MIN_PULSE_TAIL * 1e9))
    if not np.any(ctle != 0):
        raise BlockError("%s holds no pulse (every value is zero)" % path)
    return t, ctle


def read_la_dc(path):
    vin, vout = read_columns(path, ["vin", "vout"])
    if np.any(np.diff(vin) <= 0):
        raise BlockError("%s: vin does not rise steadily through the sweep" % path)
    if vin[0] > -MIN_DC_SWEEP or vin[-1] < MIN_DC_SWEEP:
        raise BlockError("%s sweeps vin from %.3g to %.3g V, short of -%.1f to +%.1f V"
                         % (path, vin[0], vin[-1], MIN_DC_SWEEP, MIN_DC_SWEEP))
    return vin, vout


def read_la_step(path):
    t, vin, vout = _time_record(path, *read_columns(path, ["time", "vin", "vout"]))
    if vin[-1] <= vin[0]:
        raise BlockError("%s: vin does not step upwards" % path)
    return t, vin, vout


def read_pi_table(path):
    code, data, edge, swing = read_columns(path, ["code", "data_ps", "edge_ps", "swing_mvpp"])
    if sorted(code.tolist()) != list(range(CODES)) or np.any(code != np.round(code)):
        raise BlockError("%s must hold codes 0 to %d once each" % (path, CODES - 1))
    order = np.argsort(code)
    data, edge, swing = data[order], edge[order], swing[order]
    for name, values in (("data_ps", data), ("edge_ps", edge)):
        if np.any(values < 0) or np.any(values >= 1000):
            raise BlockError("%s: %s lies outside 0 to 1000 ps" % (path, name))
    if np.any(swing <= 0):
        raise BlockError("%s: swing_mvpp is not positive everywhere" % path)
    return {"data_ps": data, "edge_ps": edge, "swing_mvpp": swing}


def read_latch(path):
    values = read_values(path, LATCH_KEYS)
    if values["aperture_ps"] < 0:
        raise BlockError("%s: aperture_ps is negative" % path)
    return {key: values[key] for key in LATCH_KEYS}


def read_corner(path):
    values = read_values(path, CORNER_KEYS, text_keys=("corner",))
    return {key: values[key] for key in CORNER_KEYS}


def read(folder):
    if not os.path.isdir(folder):
        raise BlockError("block result folder %s is missing" % folder)
    path = lambda name: os.path.join(folder, name)  # noqa: E731

    pulses = {}
    for channel in CHANNELS:
        for setting in SETTINGS:
            pulses[channel, setting] = read_pulse(path("pulse_%s_%s.txt" % (channel, setting)))

    return Blocks(
        folder=folder,
        pulses=pulses,
        la_dc=read_la_dc(path("la_dc.txt")),
        la_steps={size: read_la_step(path("la_step_%s.txt" % size)) for size in ("small", "large")},
        latch=read_latch(path("latch.txt")),
        pi=read_pi_table(path("pi_table.txt")),
        corner=read_corner(path("corner.txt")),
    )
