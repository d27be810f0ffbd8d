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


# SUPPLY AND SIGN CHANGE WAVES
# A supply shift of the clock by -9.4 ps and of the data by -7.1 ps leaves 2.3 ps. The sign run
# moves the crossings by 12.5 ps for 1.2 ns after the rising move and by -6 ps after the falling
# one, each move halfway between two crossings of the reference.
CLOCK_PS = {"low": 994.7, "high": 985.3}
DATA_DELAY_PS = {"low": 181.9, "high": 174.8}
SIGN_UP_NS, SIGN_DOWN_NS, SIGN_WINDOW_NS = 7.25, 11.25, 4.0
SIGN_CROSSING_PS = 56.0


def clock_wave(phase_ps, stop=8e-9, displacement=None):
    """A 1 GHz data clock rising through zero at phase_ps mod 1 ns, moved by displacement(t) s."""
    t = np.arange(0, stop, 5e-12)
    moved = np.zeros(len(t)) if displacement is None else displacement(t)
    return t, np.sin(2 * np.pi * 1e9 * (t - phase_ps * 1e-12 - moved))


def data_wave(delay_ps, pad_ps=7850.0, stop=8.5e-9):
    """Pads falling at 4.5 ns and rising through zero at pad_ps, the sampler input delay_ps later."""
    t = np.arange(0, stop, 2e-12)
    pad = np.where(t < 4.4e-9, 0.0, -0.3 * np.tanh((t - 4.4e-9) / 0.2e-9))
    pad = np.where(t < 7.4e-9, pad, 0.3 * np.tanh((t - pad_ps * 1e-12) / 0.3e-9))
    sampler = 0.56 * np.tanh(np.where(t < 4.4e-9, 0.0, (t - pad_ps * 1e-12 - delay_ps * 1e-12) / 40e-12))
    sampler = np.where(t < 4.4e-9, 1e-12 * np.sin(1e12 * t), sampler)
    return t, pad, sampler


def sign_steps(up_ps=12.5, down_ps=-6.0):
    def displacement(t):
        moved = np.where((t >= SIGN_UP_NS * 1e-9) & (t < SIGN_UP_NS * 1e-9 + 1.2e-9), up_ps * 1e-12, 0.0)
        return moved + np.where((t >= SIGN_DOWN_NS * 1e-9) & (t < SIGN_DOWN_NS * 1e-9 + 1.2e-9), down_ps * 1e-12, 0.0)
    return displacement


def write_timing_waves(folder, clock_ps=None, data_ps=None, up_ps=12.5, down_ps=-6.0):
    folder = Path(folder)
    for supply in ("low", "high"):
        phase = (clock_ps or CLOCK_PS)[supply]
        write_columns(folder / ("supply_clock_%s.txt" % supply), ["time", "data_clock"], clock_wave(phase))
        write_columns(folder / ("supply_data_%s.txt" % supply), ["time", "pad", "sampler_input"],
                      data_wave((data_ps or DATA_DELAY_PS)[supply]))
    stop = (SIGN_DOWN_NS + SIGN_WINDOW_NS) * 1e-9
    write_columns(folder / "sign_reference.txt", ["time", "data_clock"], clock_wave(SIGN_CROSSING_PS, stop))
    write_columns(folder / "sign_run.txt", ["time", "data_clock"],
                  clock_wave(SIGN_CROSSING_PS, stop, sign_steps(up_ps, down_ps)))
    (folder / "sign_times.txt").write_text("sign_up_ns = %g\nsign_down_ns = %g\nwindow_ns = %g\n"
                                           % (SIGN_UP_NS, SIGN_DOWN_NS, SIGN_WINDOW_NS))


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
    write_timing_waves(folder)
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


# SUPPLY STEP

def test_supply_shifts_of_known_waves(folder):
    supply = blocks.read(str(folder)).supply
    assert supply["supply_clock_shift_ps"] == pytest.approx(-9.4, abs=0.01)
    assert supply["supply_data_shift_ps"] == pytest.approx(-7.1, abs=0.01)
    assert supply["supply_item_ps"] == pytest.approx(2.3, abs=0.02)


@pytest.mark.parametrize("clock,data,item", [
    ({"low": 500.0, "high": 503.0}, {"low": 100.0, "high": 98.0}, 5.0),
    ({"low": 503.0, "high": 500.0}, {"low": 98.0, "high": 100.0}, 5.0),
    ({"low": 500.0, "high": 503.0}, {"low": 100.0, "high": 102.0}, 1.0),
    ({"low": 500.0, "high": 506.0}, {"low": 100.0, "high": 102.0}, 4.0),
    ({"low": 998.0, "high": 3.0}, {"low": -50.0, "high": -50.0}, 5.0),
    ({"low": 3.0, "high": 998.0}, {"low": -50.0, "high": -50.0}, 5.0),
])
def test_supply_item_is_the_clock_against_the_data(clock, data, item):
    figures = blocks.supply_figures(clock, data)
    assert figures["supply_item_ps"] == pytest.approx(item)
    assert abs(figures["supply_clock_shift_ps"]) < 10


def test_supply_shift_signs(tmp_path):
    write_timing_waves(tmp_path, clock_ps={"low": 985.3, "high": 994.7}, data_ps={"low": 174.8, "high": 181.9})
    supply = blocks.read_supply(str(tmp_path))
    assert supply["supply_clock_shift_ps"] == pytest.approx(9.4, abs=0.01)
    assert supply["supply_data_shift_ps"] == pytest.approx(7.1, abs=0.01)
    write_timing_waves(tmp_path, data_ps={"low": 174.8, "high": 181.9})
    assert blocks.read_supply(str(tmp_path))["supply_item_ps"] == pytest.approx(16.5, abs=0.02)


def test_negative_data_delay(tmp_path):
    write_columns(tmp_path / "data.txt", ["time", "pad", "sampler_input"], data_wave(-150.0))
    assert blocks.data_delay_ps(str(tmp_path / "data.txt")) == pytest.approx(-150.0, abs=0.05)


def test_drift_common_to_both_supply_runs_cancels(tmp_path):
    for supply, phase in (("low", 500.0), ("high", 503.0)):
        t, clock = clock_wave(phase, displacement=lambda t: 0.5e-3 * t)
        write_columns(tmp_path / ("%s.txt" % supply), ["time", "data_clock"], [t, clock])
    shift = blocks.clock_shift_ps(str(tmp_path / "low.txt"), str(tmp_path / "high.txt"))
    assert shift["high"] - shift["low"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("drifting", ["low", "high"])
def test_unsettled_clock_shift_fails(tmp_path, drifting):
    for supply in ("low", "high"):
        moving = (lambda t: 0.5e-3 * t) if supply == drifting else None
        t, clock = clock_wave(500.0, displacement=moving)
        write_columns(tmp_path / ("%s.txt" % supply), ["time", "data_clock"], [t, clock])
    with pytest.raises(blocks.BlockError, match="still moves"):
        blocks.clock_shift_ps(str(tmp_path / "low.txt"), str(tmp_path / "high.txt"))


def test_supply_runs_must_be_both():
    with pytest.raises(blocks.BlockError, match="clock runs"):
        blocks.supply_figures({"low": 1.0}, {"low": 1.0, "high": 2.0})


# SIGN CHANGE

def test_sign_kick_of_known_waves(folder):
    sign = blocks.read(str(folder)).sign_change
    assert sign["sign_kick_up_ps"] == pytest.approx(12.5, abs=0.01)
    assert sign["sign_kick_down_ps"] == pytest.approx(6.0, abs=0.01)
    assert sign["sign_change_kick_ps"] == pytest.approx(12.5, abs=0.01)


@pytest.mark.parametrize("up,down,worst", [(12.5, -6.0, 12.5), (-6.0, 12.5, 12.5), (-25.0, 6.0, 25.0),
                                           (3.0, -1.5, 3.0)])
def test_sign_kick_takes_the_worse_crossing(tmp_path, up, down, worst):
    write_timing_waves(tmp_path, up_ps=up, down_ps=down)
    sign = blocks.read_sign_change(str(tmp_path))
    assert sign["sign_kick_up_ps"] == pytest.approx(abs(up), abs=0.01)
    assert sign["sign_kick_down_ps"] == pytest.approx(abs(down), abs=0.01)
    assert sign["sign_change_kick_ps"] == pytest.approx(worst, abs=0.01)


def test_sign_reference_must_match_before_the_move(tmp_path):
    write_timing_waves(tmp_path)
    stop = (SIGN_DOWN_NS + SIGN_WINDOW_NS) * 1e-9
    write_columns(tmp_path / "sign_reference.txt", ["time", "data_clock"], clock_wave(SIGN_CROSSING_PS + 2.0, stop))
    with pytest.raises(blocks.BlockError, match="before the sign line moves"):
        blocks.read_sign_change(str(tmp_path))


def test_sign_run_must_cover_its_windows(tmp_path):
    write_timing_waves(tmp_path)
    write_columns(tmp_path / "sign_run.txt", ["time", "data_clock"], clock_wave(SIGN_CROSSING_PS, 11.0e-9))
    with pytest.raises(blocks.BlockError, match="fewer than two"):
        blocks.read_sign_change(str(tmp_path))


@pytest.mark.parametrize("name,change,words", [
    ("supply_clock_low.txt", lambda lines: [lines[0].replace("data_clock", "clock")] + lines[1:], "data_clock"),
    ("supply_data_high.txt", field(900, 2, "x"), "not a number"),
    ("supply_data_low.txt", lambda lines: lines[:3000], "do not step"),
    ("supply_clock_high.txt", lambda lines: lines[:300], "fewer than 2"),
    ("sign_times.txt", lambda lines: lines[:2], "window_ns"),
    ("sign_times.txt", lambda lines: ["sign_up_ns = 7.25", "sign_down_ns = 9", "window_ns = 4"], "overlap"),
    ("sign_reference.txt", lambda lines: lines[:1] + lines[1:1600], "no crossing within 250 ps"),
])
def test_garbled_timing_run_names_its_file(copy, name, change, words):
    garble(copy, name, change)
    with pytest.raises(blocks.BlockError) as problem:
        blocks.read(str(copy))
    assert name in str(problem.value) and words in str(problem.value)


@pytest.mark.parametrize("name", ["supply_clock_low.txt", "supply_data_high.txt", "sign_run.txt",
                                  "sign_reference.txt", "sign_times.txt"])
def test_missing_timing_run_names_its_file(copy, name):
    (copy / name).unlink()
    with pytest.raises(blocks.BlockError, match=name + " is missing"):
        blocks.read(str(copy))
