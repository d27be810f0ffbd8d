import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import lane_measure as measure  # noqa: E402
import prbs  # noqa: E402

UI = 500e-12
PATTERN = prbs.prbs7(prbs.DEFAULT_SEED, 127)


# SYNTHETIC SIGNALS

def ramp_nrz(bits, delay, rise, high, low, jitter=0.0):
    """PWL corners of an NRZ crossing at delay + k UI, moved by +jitter for even k and -jitter for odd k."""
    times = [0.0]
    values = [low(0, None) if bits[0] == 0 else high(0, None)]
    for k in range(1, len(bits)):
        start = values[-1]
        target = high(k, bits[k - 1]) if bits[k] else low(k, bits[k - 1])
        if target == start:
            continue
        centre = delay + k * UI + (jitter if k % 2 == 0 else -jitter)
        times += [centre - rise / 2, centre + rise / 2]
        values += [start, target]
    times.append(delay + (len(bits) + 2) * UI)
    values.append(values[-1])
    return np.array(times), np.array(values)


def dense(times, values, seed=3):
    """The same PWL on an uneven grid, as a simulator writes it."""
    rng = np.random.default_rng(seed)
    extra = np.sort(rng.uniform(times[0], times[-1], 20 * len(times)))
    grid = np.union1d(times, extra)
    return grid, np.interp(grid, times, values)


def flat(level):
    return lambda k, previous: level


BITS = prbs.prbs7(0x35, 200)
WINDOW = (20 * UI, 190 * UI)


# EYE

def test_eye_of_jittered_nrz():
    # crossings spread over 2 x 50 ps leave 0.8 UI open, 0.6 V high at the centre
    t, v = dense(*ramp_nrz(BITS, 1.2e-9, 100e-12, flat(0.3), flat(-0.3), jitter=50e-12))
    result = measure.eye(t, v, BITS, UI, WINDOW)
    assert result.height == pytest.approx(0.6, rel=0.01)
    assert result.width == pytest.approx(0.8, abs=0.01)


def test_eye_delay():
    t, v = dense(*ramp_nrz(BITS, 1.234e-9, 100e-12, flat(0.3), flat(-0.3)))
    result = measure.eye(t, v, BITS, UI, WINDOW)
    assert (result.delay - 1.234e-9 + UI / 2) % UI - UI / 2 == pytest.approx(0.0, abs=3e-12)
    assert result.delay == pytest.approx(1.234e-9, abs=0.25 * UI)
    assert result.width == pytest.approx(1.0, abs=0.01)


def test_eye_of_inverted_signal_is_closed():
    t, v = dense(*ramp_nrz(BITS, 1.2e-9, 100e-12, flat(0.3), flat(-0.3)))
    result = measure.eye(t, -v, BITS, UI, WINDOW)
    assert result.height < -0.3
    assert result.width == 0.0


def test_eye_takes_weakest_one():
    # a one after a zero reaches 0.2 V, a repeated one 0.3 V, every zero -0.4 V
    def high(k, previous):
        return 0.2 if previous == 0 else 0.3
    t, v = dense(*ramp_nrz(BITS, 1.2e-9, 100e-12, high, flat(-0.4)))
    assert measure.eye(t, v, BITS, UI, WINDOW).height == pytest.approx(0.6, rel=0.01)


def test_eye_takes_weakest_zero():
    # a zero after a one reaches -0.1 V, a repeated zero -0.3 V, every one 0.4 V
    def low(k, previous):
        return -0.1 if previous == 1 else -0.3
    t, v = dense(*ramp_nrz(BITS, 1.2e-9, 100e-12, flat(0.4), low))
    assert measure.eye(t, v, BITS, UI, WINDOW).height == pytest.approx(0.5, rel=0.01)


def test_eye_window_outside_record():
    t, v = ramp_nrz(BITS, 1.2e-9, 100e-12, flat(0.3), flat(-0.3))
    with pytest.raises(ValueError):
        measure.eye(t, v, BITS, UI, (20 * UI, 400 * UI))


# BIT COMPARISON

def test_compare_aligned_and_shifted():
    stream = [PATTERN[(40 + i) % 127] for i in range(300)]
    assert measure.compare(stream, PATTERN) == (0, 300, 40)
    assert measure.compare(prbs.prbs7(0x4C, 200), PATTERN).errors == 0


def test_compare_counts_injected_errors():
    stream = [PATTERN[(9 + i) % 127] for i in range(254)]
    for place in (0, 77, 150, 253):
        stream[place] ^= 1
    assert measure.compare(stream, PATTERN) == (4, 254, 9)


def test_compare_inverted_stream():
    # an m-sequence agrees with any other shift of itself in 63 of 127 places
    stream = [1 - bit for bit in PATTERN + PATTERN]
    result = measure.compare(stream, PATTERN)
    assert (result.errors, result.bits) == (126, 254)


@pytest.mark.parametrize("level", [0, 1])
def test_compare_stuck_stream_fails_totally(level):
    assert measure.compare([level] * 160, PATTERN) == (160, 160, None)


def test_compare_does_not_reverse_order():
    assert measure.compare(PATTERN[::-1], PATTERN).errors > 30


def test_compare_needs_a_period():
    with pytest.raises(ValueError):
        measure.compare([0, 1, 1], PATTERN[:100])


# EDGE SAMPLES

def test_edge_errors():
    data = [0, 0, 1, 1, 1, 0, 0, 1]
    # edge i sits between data i and i + 1; wrong ones at 0 and 3, edges on transitions are free
    edges = [1, 0, 1, 0, 1, 0, 1]
    assert measure.edge_errors(data, edges) == 2
    assert measure.edge_errors(edges, data) == 0


def test_edge_errors_pairing():
    data = [0, 0, 1, 1]
    assert measure.edge_errors(data, [0, 1, 1]) == 0
    assert measure.edge_errors(data, [1, 0, 1]) == 1


# SUPPLY FIGURES

def test_energy_constant():
    t = np.linspace(0, 10e-9, 11)
    assert measure.energy(t, np.full(11, 1.2), np.full(11, 0.05), 1e-9, 9e-9, 2e9) == pytest.approx(30.0)


def test_energy_square_wave_on_uneven_grid():
    # 0 and 100 mA halves of 1 ns, the high halves sampled 50 times as densely
    times, current = [], []
    for n in range(10):
        start = n * 1e-9
        high = np.linspace(start + 1e-12, start + 0.5e-9, 50)
        times += [start] + list(high) + [start + 0.5e-9 + 1e-12]
        current += [0.0] + [0.1] * 50 + [0.0]
    times.append(10e-9)
    current.append(0.0)
    t = np.array(times)
    result = measure.energy(t, np.full(len(t), 1.2), np.array(current), 0.0, 10e-9, 2e9)
    assert result == pytest.approx(30.0, rel=0.01)


def test_mean_and_ripple():
    t = np.linspace(0, 100e-9, 20001)
    v = 1.15 + 0.025 * np.sin(2 * np.pi * 100e6 * t)
    v[t < 5e-9] += 0.2  # start-up step outside the window
    assert measure.ripple(t, v, 10e-9, 90e-9) == pytest.approx(50.0, rel=0.01)
    assert measure.mean(t, v, 10e-9, 90e-9) == pytest.approx(1.15, abs=1e-4)
    with pytest.raises(ValueError):
        measure.ripple(t, v, 10e-9, 110e-9)


# CMOS SAMPLING

def test_words_at_falling_edges():
    t = np.arange(0, 20e-9, 10e-12)
    ck = np.where((t % 4e-9) < 2e-9, 1.2, 0.0)  # falls at 2, 6, 10, 14, 18 ns
    first = np.where(t < 8e-9, 1.2, 0.0)
    second = np.where((t > 5e-9) & (t < 13e-9), 1.2, 0.0)
    assert measure.falling_edges(t, ck, 0.6) == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9, 18e-9], abs=11e-12)
    assert measure.words(t, ck, [first, second], 0.6) == [[1, 0], [1, 1], [0, 1], [0, 0], [0, 0]]


# POST SCRIPT

VDD = 1.19
PAD_DELAY = 2.0e-9
SAMPLER_DELAY = 2.6e-9
PAD_DRIFT = 2e6  # V/s, so that a window in the wrong place moves the mean
DATA_TIME_ORDER = ["d0", "d4", "d1", "d5", "d2", "d6", "d3", "d7"]
EDGE_TIME_ORDER = ["e4", "e0", "e5", "e1", "e6", "e2", "e7", "e3"]  # edge just ahead of each data bit
WAVE_COLUMNS = ["pad", "smp", "ctle", "vdie", "ilane", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
                "e0", "e1", "e2", "e3", "e4", "e5", "e6", "e7", "ck250"]


def synthetic_wave(sent, data_flip=None, edge_flip=None, ctle=None):
    """Columns of a lane run: word n, captured at 4n + 3 ns, holds sent bits 8(n - 2) to 8(n - 2) + 7.

    ctle, a function of time, replaces the CTLE output, which is otherwise an NRZ of 300 mVpp.
    """
    t = np.arange(0, 140e-9, 10e-12)
    nrz = lambda level: (lambda k, previous: level)  # noqa: E731
    pad_t, pad_v = ramp_nrz(sent, PAD_DELAY + 50e-12, 100e-12, nrz(0.4), nrz(-0.4))
    smp_t, smp_v = ramp_nrz(sent, SAMPLER_DELAY + 50e-12, 100e-12, nrz(0.25), nrz(-0.25))
    ctle_t, ctle_v = ramp_nrz(sent, SAMPLER_DELAY, 100e-12, nrz(0.15), nrz(-0.15))
    columns = {
        "pad": np.interp(t, pad_t, pad_v) + PAD_DRIFT * (t - 70e-9),
        "smp": np.interp(t, smp_t, smp_v),
        "ctle": np.interp(t, ctle_t, ctle_v) if ctle is None else ctle(t),
        "vdie": VDD + 0.01 * np.sin(2 * np.pi * 125e6 * t),
        "ilane": np.full(len(t), 0.05),
    }

    rng = np.random.default_rng(7)
    extended = [sent[0]] + list(sent) + [sent[-1]] * 16
    outputs = {name: np.zeros(len(t)) for name in DATA_TIME_ORDER + EDGE_TIME_ORDER}
    for n in range(2, 35):
        span = (t >= n * 4e-9 + 1e-9) & (t < n * 4e-9 + 5e-9)
        for j in range(8):
            k = 8 * (n - 2) + j + 1
            bit = extended[k]
            edge = bit if extended[k - 1] == extended[k] else int(rng.integers(2))
            if (n, j) == data_flip:
                bit ^= 1
            # edge_flip names the edge that follows data bit j, which word n + 1 carries for j = 7
            follows = (n, j - 1) if j > 0 else (n - 1, 7)
            if follows == edge_flip:
                edge ^= 1
            outputs[DATA_TIME_ORDER[j]][span] = VDD * bit
            outputs[EDGE_TIME_ORDER[j]][span] = VDD * edge
    columns.update(outputs)
    columns["ck250"] = np.where(((t - 1e-9) % 4e-9) < 2e-9, VDD, 0.0)
    return t, columns


def write_wave(folder, t, columns):
    table = np.column_stack([t] + [columns[name] for name in WAVE_COLUMNS])
    header = " ".join(["time"] + WAVE_COLUMNS)
    np.savetxt(folder / "prbs_wave.txt", table, fmt="%.8e", header=header, comments=" ")
    return folder / "prbs_wave.txt"


def run_post(folder, *options):
    done = subprocess.run([sys.executable, "bench/prbs_post.py", str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    t, columns = synthetic_wave(prbs.sent_bits())
    write_wave(folder, t, columns)
    done, figures = run_post(folder, "--plot", str(folder / "eye.png"))
    return folder, done, figures


def test_post_clean_run(clean_run):
    folder, done, figures = clean_run
    assert done.returncode == 0, done.stderr
    # words 2 to 33 hold sent bits 0 to 255; word 34 runs past the 260 sent bits
    assert figures["errors"] == 0
    assert figures["bits"] == 256
    assert figures["edge_errors"] == 0
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * 0.05 / 2e9 * 1e12, rel=0.002)
    assert figures["eye_height_mv"] == pytest.approx(500, rel=0.01)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["die_ripple_mvpp"] == pytest.approx(20, rel=0.01)
    assert figures["first_bit"] == 0
    assert figures["ctle_eye_height_mv"] == pytest.approx(300, rel=0.01)


def test_post_pad_mean_over_compared_bits(clean_run):
    _, _, figures = clean_run
    # two whole periods from sent bit 0, crossing the pad 2.05 ns late
    t = np.arange(0, 254 * UI, 0.5e-12) + PAD_DELAY + 50e-12
    pad_t, pad_v = ramp_nrz(prbs.sent_bits(), PAD_DELAY + 50e-12, 100e-12, flat(0.4), flat(-0.4))
    expected = (np.interp(t, pad_t, pad_v) + PAD_DRIFT * (t - 70e-9)).mean() * 1e3
    assert figures["pad_mean_mv"] == pytest.approx(expected, abs=0.05)


def test_post_plot(clean_run):
    folder, _, _ = clean_run
    png = folder / "eye.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 150_000


def test_post_counts_one_flipped_bit(tmp_path):
    t, columns = synthetic_wave(prbs.sent_bits(), data_flip=(12, 5))
    write_wave(tmp_path, t, columns)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert (figures["errors"], figures["bits"]) == (1, 256)


def test_post_edge_order(tmp_path):
    sent = prbs.sent_bits()
    # word 10 holds sent bits 64 to 71; find an edge between equal bits and one on a transition
    settled = next(j for j in range(7) if sent[64 + j] == sent[65 + j])
    moving = next(j for j in range(7) if sent[64 + j] != sent[65 + j])
    t, columns = synthetic_wave(sent, edge_flip=(10, settled))
    write_wave(tmp_path, t, columns)
    assert run_post(tmp_path)[1]["edge_errors"] == 1
    t, columns = synthetic_wave(sent, edge_flip=(10, moving))
    write_wave(tmp_path, t, columns)
    assert run_post(tmp_path)[1]["edge_errors"] == 0


def test_post_edge_across_words(tmp_path):
    sent = prbs.sent_bits()
    # e4 of word n + 1 lies between d7 of word n and d0 of word n + 1 (sent bits 8(n - 2) + 7 and + 8)
    word = next(n for n in range(6, 30) if sent[8 * (n - 2) + 7] == sent[8 * (n - 2) + 8])
    t, columns = synthetic_wave(sent, edge_flip=(word, 7))
    write_wave(tmp_path, t, columns)
    assert run_post(tmp_path)[1]["edge_errors"] == 1


def test_post_other_pattern(tmp_path):
    sent = prbs.sent_bits(first=1)
    t, columns = synthetic_wave(sent)
    write_wave(tmp_path, t, columns)
    done, figures = run_post(tmp_path, "--first", "1")
    assert (figures["errors"], figures["bits"]) == (0, 256)
    assert figures["eye_height_mv"] == pytest.approx(500, rel=0.01)


def test_post_stuck_data(tmp_path):
    t, columns = synthetic_wave(prbs.sent_bits())
    for name in DATA_TIME_ORDER:
        columns[name][:] = 0.0
    write_wave(tmp_path, t, columns)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0
    assert figures["errors"] == figures["bits"] >= 127


def failed(done):
    return done.returncode != 0 and " = " not in done.stdout and "error" in done.stderr


def test_post_missing_file(tmp_path):
    assert failed(run_post(tmp_path)[0])


@pytest.fixture
def wave_lines(tmp_path):
    t, columns = synthetic_wave(prbs.sent_bits())
    path = write_wave(tmp_path, t, columns)
    return path, path.read_text().splitlines()


def test_post_non_number(wave_lines):
    path, lines = wave_lines
    fields = lines[500].split()
    fields[3] = "1.2.3"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(path.parent)[0])


def test_post_not_finite(wave_lines):
    path, lines = wave_lines
    fields = lines[700].split()
    fields[2] = "nan"
    lines[700] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(path.parent)[0])


def test_post_wrong_column_count(wave_lines):
    path, lines = wave_lines
    lines[800] = " ".join(lines[800].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_post(path.parent)[0])


def test_post_missing_name(wave_lines):
    path, lines = wave_lines
    lines[0] = lines[0].replace(" smp ", " smq ")
    path.write_text("\n".join(lines) + "\n")
    done = run_post(path.parent)[0]
    assert failed(done) and "smp" in done.stderr


def test_post_too_short(wave_lines):
    path, lines = wave_lines
    # 60 ns keeps 11 words after the first four: 88 bits
    path.write_text("\n".join(lines[:6001]) + "\n")
    assert failed(run_post(path.parent)[0])
