import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import lane_measure as measure  # noqa: E402
import prbs  # noqa: E402
from model import link  # noqa: E402
from model.pulse import UI, sampler_view, superpose  # noqa: E402

from test_model_eye import model_params  # noqa: E402

TIME_ORDER = [0, 4, 1, 5, 2, 6, 3, 7]  # data ports in time order
EDGE_TIME_ORDER = [4, 0, 5, 1, 6, 2, 7, 3]  # the edge port just ahead of each


def clean_params():
    return model_params([0.1, 0.03])


def centre_code(parameters, lane):
    """The code whose D0 instant lies nearest the middle of the bit window."""
    start = lane.views["long"].window_start_s
    phases = (parameters.data_ps * 1e-12 + parameters.sample_delay_s - start) % UI
    return int(np.argmin(np.abs(phases - 0.5 * UI)))


def stream(words, order):
    return [(word >> port) & 1 for word in words for port in order]


def run(lane, codes):
    data, edges, indices = [], [], []
    for code in codes:
        d, e = lane.next_word(code)
        data.append(d)
        edges.append(e)
        indices += [lane.sampled_bit_index[port] for port in TIME_ORDER]
    return data, edges, indices


# SUPERPOSITION

def test_sampler_input_is_the_superposed_pulse():
    parameters = model_params([0.1, 0.03, -0.02])
    lane = link.Link(parameters, pattern="prbs7", noise_mv=0.0, rj_ps=0.0)
    times = np.linspace(3e-9, 60e-9, 997)
    pulse = sampler_view(parameters.ctle_pulse("long", "long"), parameters.limiter, parameters.aperture_s)
    symbols = 2.0 * np.array(prbs.prbs7(prbs.DEFAULT_SEED, 127)) - 1
    expected = np.interp(times, 1e-12 * np.arange(len(superpose(pulse, symbols))), superpose(pulse, symbols))
    assert lane.sampler_input(times, "long") == pytest.approx(expected, abs=1e-6)


def test_transmitter_edges_with_offset_and_jitter():
    lane = link.Link(clean_params(), ppm=300.0, sj_uipp=0.4, sj_hz=2e6)
    period = UI / 1.0003
    for n in (0, 1, 5000, 123456):
        expected = n * period + 0.2 * UI * np.sin(2 * np.pi * 2e6 * n * period)
        assert lane.edge_time_s(n) == pytest.approx(expected, abs=1e-16)


# CLEAN CHANNEL

@pytest.fixture(scope="module")
def clean_run():
    parameters = clean_params()
    lane = link.Link(parameters, pattern="prbs7", noise_mv=0.0, rj_ps=0.0)
    code = centre_code(parameters, lane)
    data, edges, indices = run(lane, [code] * 60)
    return lane, code, data, edges, indices


def test_clean_channel_gives_the_prbs7_sent(clean_run):
    lane, _, data, _, indices = clean_run
    received = stream(data[3:], TIME_ORDER)
    assert measure.compare(received, lane.sent_bits).errors == 0
    assert np.array_equal(received, lane.sent_bits[indices[24:]])
    assert np.all(np.diff(indices[24:]) == 1)


def test_swapped_bit_order_fails(clean_run):
    lane, _, data, _, _ = clean_run
    assert measure.compare(stream(data[3:], range(8)), lane.sent_bits).errors > 30
    assert measure.compare(stream(data[3:], [4, 0, 5, 1, 6, 2, 7, 3]), lane.sent_bits).errors > 30


def test_clean_edges_between_equal_bits(clean_run):
    lane, _, data, edges, _ = clean_run
    received = stream(data[3:], TIME_ORDER)
    # each edge sample lies just ahead of its data bit, so the first one belongs to no pair
    between = stream(edges[3:], EDGE_TIME_ORDER)[1:]
    assert measure.edge_errors(received, between) == 0
    assert measure.edge_errors(received, [1 - bit for bit in between]) > 30


def test_edge_and_data_instants():
    parameters = clean_params()
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    lane.next_word(16)
    d = lane.sample_times_s
    e = lane.edge_times_s
    lag = ((parameters.edge_ps[16] - parameters.data_ps[16]) % 1000) * 1e-12
    assert d[0] == pytest.approx(parameters.data_ps[16] * 1e-12 + parameters.sample_delay_s, abs=1e-15)
    assert d[4] - d[0] == pytest.approx(500e-12, abs=1e-15)
    assert d[1] - d[0] == pytest.approx(1e-9, abs=1e-15)
    assert e[0] - d[0] == pytest.approx(lag, abs=1e-15)
    assert d[0] - e[4] == pytest.approx(500e-12 - lag, abs=1e-15)
    assert e[5] - d[4] == pytest.approx(lag, abs=1e-15)


def test_sample_delay_moves_the_instants_later():
    parameters = clean_params()
    parameters.latch["sample_delay_ps"] = 40.0
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    lane.next_word(16)
    assert lane.sample_times_s[0] == pytest.approx((parameters.data_ps[16] + 40.0) * 1e-12, abs=1e-15)


# PHASE

def test_code_63_to_0_is_one_step_later():
    parameters = clean_params()
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    lane.next_word(63)
    before = lane.sample_times_s[0]
    lane.next_word(0)
    step = (parameters.data_ps[0] - parameters.data_ps[63]) % 1000 * 1e-12
    assert lane.sample_times_s[0] - before == pytest.approx(4e-9 + step, abs=1e-15)
    lane.next_word(63)
    assert lane.sample_times_s[0] - before == pytest.approx(8e-9, abs=1e-15)


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_frequency_offset_tracked_by_hand(ppm):
    # 3000 words at 1000 ppm move the data by 12 ns, twelve turns of the interpolator
    parameters = clean_params()
    lane = link.Link(parameters, pattern="prbs7", ppm=ppm, noise_mv=0.0, rj_ps=0.0)
    code = centre_code(parameters, lane)
    step_s = 15.625e-12
    received, indices, codes = [], [], []
    for _ in range(3000):
        d, _ = lane.next_word(code)
        codes.append(code)
        received += [(d >> port) & 1 for port in TIME_ORDER]
        indices += [lane.sampled_bit_index[port] for port in TIME_ORDER]
        n = lane.sampled_bit_index[0]
        early = lane.sample_times_s[0] - (lane.edge_time_s(n) + lane.views["long"].window_start_s + 0.5 * UI)
        if early > 0.5 * step_s:
            code = (code - 1) % 64
        elif early < -0.5 * step_s:
            code = (code + 1) % 64

    assert np.all(np.diff(indices[24:]) == 1)
    assert np.array_equal(np.array(received[24:]), lane.sent_bits[indices[24:]])
    turns = np.sum(np.diff(codes) < -32) - np.sum(np.diff(codes) > 32)  # 63 to 0 is a turn upwards
    assert turns == (-12 if ppm > 0 else 12)


def test_frequency_offset_untracked_loses_bits():
    parameters = clean_params()
    lane = link.Link(parameters, pattern="prbs7", ppm=1000.0, noise_mv=0.0, rj_ps=0.0)
    _, _, indices = run(lane, [centre_code(parameters, lane)] * 300)
    assert np.any(np.diff(indices) != 1)


# PATTERNS

def test_prbs31_matches_its_register():
    state = 0x7FFFFFFF
    expected = []
    for _ in range(200):
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & 0x7FFFFFFF
        expected.append(new)
    pattern = link.Pattern("prbs31")
    bits = np.concatenate((pattern.take(0, 90), pattern.take(90, 110)))
    assert bits.tolist() == expected


def test_prbs31_through_a_clean_channel():
    parameters = clean_params()
    lane = link.Link(parameters, pattern="prbs31", noise_mv=0.0, rj_ps=0.0)
    data, _, indices = run(lane, [centre_code(parameters, lane)] * 40)
    assert np.array_equal(stream(data[3:], TIME_ORDER), lane.sent_bits[indices[24:]])


@pytest.mark.parametrize("pattern,word", [("zeros", 0), ("ones", 255)])
def test_dead_channel(pattern, word):
    lane = link.Link(clean_params(), pattern=pattern)
    words = [lane.next_word(20) for _ in range(30)][3:]
    assert set(words) == {(word, word)}


def test_noise_pattern_is_seeded():
    lanes = [link.Link(clean_params(), pattern="noise", seed=seed) for seed in (1, 1, 2)]
    words = [[lane.next_word(20) for _ in range(50)] for lane in lanes]
    assert words[0] == words[1]
    assert words[0] != words[2]
    bits = stream([d for d, _ in words[0]], range(8))
    assert 0.3 < np.mean(bits) < 0.7


def test_noise_makes_errors():
    parameters = clean_params()
    quiet = link.Link(parameters, noise_mv=1.0, rj_ps=3.0, seed=4)
    loud = link.Link(parameters, noise_mv=60.0, rj_ps=3.0, seed=4)
    code = centre_code(parameters, quiet)
    results = []
    for lane in (quiet, loud):
        data, _, indices = run(lane, [code] * 200)
        results.append(np.count_nonzero(np.array(stream(data[3:], TIME_ORDER)) != lane.sent_bits[indices[24:]]))
    assert results[0] == 0
    assert results[1] > 10


def test_setting_selects_the_pulse():
    parameters = clean_params()
    parameters.pulses["long", "short"] = model_params([0.05, 0.03]).pulses["long", "long"]
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    times = np.linspace(20e-9, 30e-9, 50)
    ratio = np.abs(lane.sampler_input(times, "short")).max() / np.abs(lane.sampler_input(times, "long")).max()
    assert ratio == pytest.approx(0.08 / 0.13, rel=0.02)


@pytest.mark.parametrize("code", [-1, 64, 2.5, True])
def test_bad_code(code):
    with pytest.raises(ValueError):
        link.Link(clean_params()).next_word(code)


def test_bad_setting_and_pattern():
    lane = link.Link(clean_params())
    lane.setting = "medium"
    with pytest.raises(ValueError):
        lane.next_word(3)
    with pytest.raises(ValueError):
        link.Link(clean_params(), pattern="prbs9")


def test_error_count_agrees_with_the_statistical_eye():
    # 40 mV of noise on a 100 mV cursor with a 30 mV postcursor: about 2 % of bits wrong. PRBS7
    # holds each pair of bits as often as random data does, to within one in 127.
    from model import eye
    parameters = clean_params()
    lane = link.Link(parameters, pattern="prbs7", noise_mv=40.0, rj_ps=0.0, seed=9)
    code = centre_code(parameters, lane)
    data, _, indices = run(lane, [code] * 2500)
    errors = np.count_nonzero(np.array(stream(data[3:], TIME_ORDER)) != lane.sent_bits[indices[24:]])
    pulse = sampler_view(parameters.ctle_pulse("long", "long"), parameters.limiter, parameters.aperture_s)
    rate = 10 ** eye.statistical(pulse, 0.04, 0.0).at(eye.code_phase_s(parameters, pulse, code))
    assert errors / len(indices[24:]) == pytest.approx(rate, rel=0.15)


# SINUSOIDAL JITTER STARTED WHILE RUNNING

def test_jitter_starts_at_the_present_instant():
    parameters = clean_params()
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    for _ in range(50):
        lane.next_word(16)
    start = lane.present_s
    before = [lane.edge_time_s(n) for n in range(2000)]
    lane.start_jitter(0.6, 5e6)
    amplitude = 0.3 * UI
    for n in range(2000):
        nominal = n * UI
        expected = nominal if nominal <= start else nominal + amplitude * np.sin(2 * np.pi * 5e6 * (nominal - start))
        assert lane.edge_time_s(n) == pytest.approx(expected, abs=1e-16)
        if nominal <= start:
            assert lane.edge_time_s(n) == before[n]
    # edges generated after the start follow the same law
    n = 30000
    assert lane.edge_time_s(n) == pytest.approx(n * UI + amplitude * np.sin(2 * np.pi * 5e6 * (n * UI - start)),
                                                abs=1e-16)


def test_jitter_change_holds_the_displacement():
    lane = link.Link(clean_params(), noise_mv=0.0, rj_ps=0.0)
    lane.start_jitter(0.4, 1e6)
    for _ in range(40):  # 160 ns, a sixth of a period, where the displacement is 0.2 UI sin(60 deg)
        lane.next_word(16)
    start = lane.present_s
    held = 0.2 * UI * np.sin(2 * np.pi * 1e6 * start)
    lane.start_jitter(0.8, 3e6)
    n = int(start / UI) + 1
    shifts = np.array([lane.edge_time_s(m) - m * UI for m in range(n - 3, n + 3)])
    assert np.abs(np.diff(shifts)).max() < 2 * np.pi * 3e6 * 0.4 * UI * UI + 1e-15
    later = n + 100
    expected = held + 0.4 * UI * np.sin(2 * np.pi * 3e6 * (later * UI - start))
    assert lane.edge_time_s(later) - later * UI == pytest.approx(expected, abs=1e-16)


def test_displacement_of_each_sampled_bit():
    parameters = clean_params()
    lane = link.Link(parameters, ppm=200.0, noise_mv=0.0, rj_ps=0.0)
    lane.next_word(16)
    lane.start_jitter(1.0, 2e6)
    for _ in range(300):
        lane.next_word(16)
        for port in range(8):
            n = lane.sampled_bit_index[port]
            nominal = n * UI / 1.0002
            assert lane.sj_s[port] == pytest.approx(lane.edge_time_s(n) - nominal, abs=1e-16)


def test_sampling_phase_from_the_clock_and_the_jitter():
    # p = P0 + (phase_s - phase_s at the start) - sj, for every data sample, with the code moving
    parameters = clean_params()
    lane = link.Link(parameters, noise_mv=0.0, rj_ps=0.0)
    code = centre_code(parameters, lane)
    lane.next_word(code)
    start_phase = lane.phase_s
    window = lane.views["long"].window_start_s
    first = (lane.sample_times_s[0] - lane.edge_time_s(lane.sampled_bit_index[0]) - window) % UI
    lane.start_jitter(0.5, 4e6)
    codes = [code + step for step in (1, 2, 2, 1, 0, -1, -2, -1)] * 40
    for applied in codes:
        lane.next_word(applied % 64)
        for port in range(8):
            n = lane.sampled_bit_index[port]
            direct = lane.sample_times_s[port] - lane.edge_time_s(n) - window
            traced = first + lane.phase_s - start_phase - lane.sj_s[port]
            assert direct == pytest.approx(traced, abs=1e-15)


@pytest.mark.parametrize("uipp,hz", [(-0.1, 1e6), (0.5, 0.0), (40.0, 2e7)])
def test_bad_jitter(uipp, hz):
    lane = link.Link(clean_params())
    with pytest.raises(ValueError):
        lane.start_jitter(uipp, hz)


def test_jitter_stopped_holds_its_last_displacement():
    lane = link.Link(clean_params(), noise_mv=0.0, rj_ps=0.0)
    lane.start_jitter(0.5, 2e6)
    for _ in range(30):
        lane.next_word(16)
    start = lane.present_s
    held = 0.25 * UI * np.sin(2 * np.pi * 2e6 * start)
    lane.start_jitter(1.0, 1e6)  # replaced at once by the next, at the same instant
    lane.start_jitter(0.0, 1e6)
    for n in (int(start / UI) + 1, int(start / UI) + 5000):
        assert lane.edge_time_s(n) - n * UI == pytest.approx(held, abs=1e-16)
