import functools
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

UI = 500e-12

# SYNTHETIC LIMITER
STAGE_GAIN = 2.6
STAGE_LIMIT = 0.28
TAUS = (35e-12, 40e-12, 70e-12)
LATCH = {"sample_delay_ps": 12.0, "aperture_ps": 10.0, "offset_mv": 3.0, "clk_to_q_ps": 45.0}


def stage(x):
    return STAGE_LIMIT * np.tanh(STAGE_GAIN * x / STAGE_LIMIT)


@functools.lru_cache(maxsize=None)
def limiter_step(low, high, stop=1.5e-9):
    """Three tanh stages with their poles, integrated independently of the model."""
    t = np.linspace(0, stop, 1501)

    def vin(time):
        return low + (high - low) * np.clip((time - 100e-12) / 30e-12, 0, 1)

    start = [stage(low)]
    start += [stage(start[0]), stage(stage(start[0]))]

    def slope(time, y):
        inputs = [stage(vin(time)), stage(y[0]), stage(y[1])]
        return [(inputs[k] - y[k]) / TAUS[k] for k in range(3)]

    solved = integrate.solve_ivp(slope, (0, stop), start, t_eval=t, max_step=1e-12, rtol=1e-8, atol=1e-10)
    return t, vin(t), solved.y[2]


# SYNTHETIC PULSES

def trapezoid_pulse(cursors, delay, ramp=100e-12, stop=12e-9):
    """Sum of cursor c_k times a UI-wide pulse with linear ramps, starting at delay + k UI."""
    t = np.arange(0, stop, 2e-12)
    unit = lambda x: np.clip(x / ramp, 0, 1)  # noqa: E731
    v = np.zeros(len(t))
    for k, size in enumerate(cursors):
        start = delay + k * UI
        v += size * (unit(t - start) - unit(t - start - UI))
    return t, v


@functools.lru_cache(maxsize=None)
def channel_pulse(delay, amplitude, poles, stop=14e-9):
    """A 500 ps symbol with 100 ps edges through a chain of poles, as a CTLE output might look."""
    t = np.arange(0, stop, 1e-12)
    ramp = lambda x: np.clip(x / 100e-12, 0, 1)  # noqa: E731
    v = amplitude * (ramp(t - delay) - ramp(t - delay - UI))
    for tau in poles:
        v = signal.lfilter([1 - np.exp(-1e-12 / tau)], [1, -np.exp(-1e-12 / tau)], v)
    return t[::4], v[::4]


# FOLDER WRITER

def write_columns(path, names, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments=" ")


def pi_table(first_ps=628.4, step_ps=15.625):
    codes = np.arange(64)
    data = (first_ps + step_ps * codes) % 1000
    return codes, data, (data + 250) % 1000, np.full(64, 518.0)


def write_folder(folder, pulses=None, latch=None, pi=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if pulses is None:
        pulses = {
            ("long", "long"): channel_pulse(4.3e-9, 0.09, (90e-12, 60e-12)),
            ("long", "short"): channel_pulse(4.3e-9, 0.09, (260e-12, 60e-12)),
            ("short", "long"): channel_pulse(1.2e-9, 0.09, (40e-12, 30e-12)),
            ("short", "short"): channel_pulse(1.2e-9, 0.2, (60e-12, 40e-12)),
        }
    for (channel, setting), (t, v) in pulses.items():
        write_columns(folder / ("pulse_%s_%s.txt" % (channel, setting)), ["time", "ctle"], [t, v])

    vin = np.linspace(-0.3, 0.3, 121)
    write_columns(folder / "la_dc.txt", ["vin", "vout"], [vin, stage(stage(stage(vin)))])
    for name, size in (("small", 0.01), ("large", 0.2)):
        write_columns(folder / ("la_step_%s.txt" % name), ["time", "vin", "vout"], limiter_step(-size, size))

    values = dict(LATCH, **(latch or {}))
    (folder / "latch.txt").write_text("".join("%s = %r\n" % item for item in values.items()))
    write_columns(folder / "pi_table.txt", ["code", "data_ps", "edge_ps", "swing_mvpp"], pi or pi_table())
    (folder / "corner.txt").write_text("corner = tt\nvdd = 1.2\ntemp = 27\n")
    return folder


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return write_folder(tmp_path_factory.mktemp("blocks"))


@pytest.fixture
def copy(folder, tmp_path):
    return Path(shutil.copytree(folder, tmp_path / "blocks"))


# READING

def test_reads_a_folder(folder):
    results = blocks.read(str(folder))
    assert set(results.pulses) == {(c, s) for c in ("long", "short") for s in ("long", "short")}
    assert results.latch == LATCH
    assert results.pi["data_ps"][16] == pytest.approx((628.4 + 16 * 15.625) % 1000)
    assert results.corner == {"corner": "tt", "vdd": 1.2, "temp": 27.0}


def test_reads_ngspice_vector_names_and_comments(tmp_path):
    path = tmp_path / "la_dc.txt"
    path.write_text(" v(vin)  v(vout)\n-0.3 -0.2\n0 0\n0.3 0.2\n")
    vin, vout = blocks.read_la_dc(str(path))
    assert vin.tolist() == [-0.3, 0.0, 0.3]
    latch = tmp_path / "latch.txt"
    latch.write_text("* sampler\nsample_delay_ps = 12.5\naperture_ps = 9 # 10 to 90 % of the decision\n"
                     "offset_mv = -1.5\nclk_to_q_ps = 40\n")
    assert blocks.read_latch(str(latch))["aperture_ps"] == 9.0


def test_unordered_pi_table_is_sorted(tmp_path):
    codes, data, edge, swing = pi_table()
    order = np.arange(64)[::-1]
    write_columns(tmp_path / "pi_table.txt", ["code", "data_ps", "edge_ps", "swing_mvpp"],
                  [codes[order], data[order], edge[order], swing[order]])
    assert blocks.read_pi_table(str(tmp_path / "pi_table.txt"))["data_ps"] == pytest.approx(data, abs=1e-9)


def garble(folder, name, change):
    path = folder / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def field(row, column, text):
    def change(lines):
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
        return lines
    return change


@pytest.mark.parametrize("name,change,words", [
    ("pulse_long_long.txt", field(40, 1, "1.2.3"), "not a number"),
    ("pulse_short_long.txt", field(40, 1, "nan"), "not finite"),
    ("la_dc.txt", lambda lines: lines[:30] + [lines[30] + " 0.1"] + lines[31:], "columns"),
    ("la_step_small.txt", lambda lines: [lines[0].replace("vout", "vo")] + lines[1:], "vout"),
    ("la_step_large.txt", lambda lines: lines[:1] + lines[1:][::-1], "backwards"),
    ("pulse_long_short.txt", lambda lines: lines[:1500], "tail"),
    ("la_dc.txt", lambda lines: lines[:1] + lines[30:90], "sweeps"),
    ("pi_table.txt", lambda lines: lines[:20] + lines[21:], "codes 0 to 63"),
    ("pi_table.txt", field(5, 1, "1200"), "data_ps"),
    ("latch.txt", lambda lines: [line for line in lines if not line.startswith("aperture")], "aperture_ps"),
    ("latch.txt", lambda lines: lines + ["offset_mv = three"], "not a number"),
    ("latch.txt", lambda lines: lines + ["garbage"], "name = value"),
    ("corner.txt", lambda lines: lines[:1], "vdd"),
    ("la_step_small.txt", lambda lines: [], "empty"),
])
def test_garbled_result_names_its_file(copy, name, change, words):
    garble(copy, name, change)
    with pytest.raises(blocks.BlockError) as problem:
        blocks.read(str(copy))
    assert name in str(problem.value) and words in str(problem.value)


@pytest.mark.parametrize("name", ["pulse_short_short.txt", "la_dc.txt", "la_step_large.txt", "latch.txt",
                                  "pi_table.txt", "corner.txt"])
def test_missing_result_names_its_file(copy, name):
    (copy / name).unlink()
    with pytest.raises(blocks.BlockError, match=name + " is missing"):
        blocks.read(str(copy))


def test_missing_folder(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read(str(tmp_path / "nothing"))
