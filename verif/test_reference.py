import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import prbs  # noqa: E402
import reference  # noqa: E402


# CODE DECODER

@pytest.mark.parametrize("code, lines", [
    (0, (0x0000, 0, 0)),
    (5, (0x001F, 0, 0)),
    (16, (0xFFFF, 1, 0)),
    (17, (0x7FFF, 1, 0)),
    (40, (0x00FF, 1, 1)),
    (63, (0x0001, 0, 1)),
])
def test_code_lines_by_hand(code, lines):
    assert reference.encode_code(code) == lines
    assert reference.decode_code(*lines) == code


def test_every_code_round_trips():
    assert [reference.decode_code(*reference.encode_code(code)) for code in range(64)] == list(range(64))


@pytest.mark.parametrize("lines, code", [
    ((0xFFFF, 0, 0), 16),  # rising into quadrant 1 before si
    ((0x0000, 1, 0), 32),  # falling out of quadrant 2 after sq
    ((0xFFFF, 1, 1), 48),
    ((0x0000, 0, 1), 0),
])
def test_sign_sequencing_states_decode_to_the_boundary_code(lines, code):
    assert reference.decode_code(*lines) == code


@pytest.mark.parametrize("lines", [(0b101, 0, 0), (0x8000, 0, 0), (0x1FFFF, 0, 0), (0x0003, 2, 0)])
def test_garbled_lines_fail(lines):
    with pytest.raises(reference.DecodeError):
        reference.decode_code(*lines)


def test_circular_step_both_ways():
    assert reference.circular_step(63, 0) == 1
    assert reference.circular_step(0, 63) == -1
    assert reference.circular_step(10, 12) == 2
    assert reference.circular_step(12, 10) == -2


# BIT ORDER AND VOTE

def test_port_order_of_the_readme():
    data, edges = reference.half_in_time(1 << 0, 1 << 4)
    assert data[0] == 1 and edges[0] == 1
    data, edges = reference.half_in_time(1 << 4, 1 << 0)
    assert data[1] == 1 and edges[1] == 1
    data, edges = reference.half_in_time(1 << 7, 1 << 3)
    assert data[7] == 1 and edges[7] == 1
    for d, e in ((0x5A, 0xC3), (0x01, 0x80)):
        assert reference.ports_from_time(*reference.half_in_time(d, e)) == (d, e)


def test_vote_early_and_late():
    data = [1, 0, 0, 1]
    early_edges = [0, 1, 0, 0]  # each edge equals the bit before it
    late_edges = [1, 0, 0, 1]  # each edge equals the bit after it
    assert reference.alexander_vote(data, early_edges, 0) == (3, 0)
    assert reference.alexander_vote(data, late_edges, 0) == (0, 3)
    assert reference.vote_sign(3, 0) == 1
    assert reference.vote_sign(0, 3) == -1
    assert reference.vote_sign(2, 2) == 0


def test_vote_uses_the_bit_before_the_word():
    assert reference.alexander_vote([1, 1], [0, 1], 0) == (1, 0)
    assert reference.alexander_vote([1, 1], [0, 1], 1) == (0, 0)


def test_vote_lengths_must_match():
    with pytest.raises(ValueError):
        reference.alexander_vote([1, 0], [0], 0)


# LOOP FILTER

def test_loop_filter_steps_on_the_edge_count():
    # Two early edges over late from a cleared loop add 2560 LSB and 8 of frequency a word:
    # 2560, 5128, 7704, 10288, 12880, 15480, then 18088 steps, worked by hand for a weight of 1280
    assert reference.VOTE_WEIGHT == 1280
    loop = reference.LoopFilter()
    assert [loop.update(2) for _ in range(7)] == [0] * 6 + [1]
    assert loop.acc == 18088 - reference.STEP_THRESHOLD
    assert loop.freq == 7 * reference.INTEGRAL_GAIN
    late = reference.LoopFilter()
    assert [late.update(-2) for _ in range(7)] == [0] * 6 + [-1]


def test_loop_filter_steps_once_a_word_and_clamps_the_remainder():
    # Sixteen early edges add 20480 LSB, more than a step, so every word steps once and the
    # remainder stays below one step
    loop = reference.LoopFilter()
    assert [loop.update(16) for _ in range(6)] == [1] * 6
    assert loop.acc == reference.STEP_THRESHOLD - 1
    loop = reference.LoopFilter()
    assert [loop.update(-16) for _ in range(6)] == [-1] * 6
    assert loop.acc == 1 - reference.STEP_THRESHOLD


def test_loop_filter_frozen_and_frequency_term():
    loop = reference.LoopFilter()
    loop.freq = reference.FRACTION
    assert [loop.update(1, vote_on=False) for _ in range(4)] == [0, 0, 0, 1]
    assert loop.freq == reference.FRACTION
    assert [loop.update(-1, vote_on=False, freq_on=False) for _ in range(8)] == [0] * 8


# PRBS

def test_prbs31_from_all_ones():
    # b[n] = b[n-31] ^ b[n-28]: 28 zeros, then three ones where the taps reach the new bits
    assert reference.prbs31((1 << 31) - 1, 32) == [0] * 28 + [1, 1, 1, 0]


def test_prbs31_recurrence():
    bits = reference.prbs31(0x1234567, 2000)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 2000))
    with pytest.raises(ValueError):
        reference.prbs31(0, 4)


def test_follows_pattern_against_bench_prbs():
    bits = prbs.prbs7(0x35, 300)
    assert reference.follows_pattern(bits, "prbs7") is None
    bits[100] ^= 1
    assert reference.follows_pattern(bits, "prbs7") == 100
    bits31 = reference.prbs31(0x2468ACE, 200)
    assert reference.follows_pattern(bits31, "prbs31") is None
    bits31[50] ^= 1
    assert reference.follows_pattern(bits31, "prbs31") == 50
    assert reference.follows_pattern([0] * 40, "prbs31") == 0
    with pytest.raises(ValueError):
        reference.follows_pattern([1] * 7, "prbs7")


def words_of(bits):
    return [bits[start:start + 16] for start in range(0, len(bits) - 15, 16)]


def test_checker_counts_each_flipped_bit_once():
    for pattern, bits in (("prbs7", prbs.prbs7(0x7F, 1600)), ("prbs31", reference.prbs31(0x5A5A5A5, 1600))):
        bits = list(bits)
        for index in (300, 700, 701 + 40):
            bits[index] ^= 1
        checker = reference.PrbsChecker(pattern)
        for word in words_of(bits):
            checker.word(word)
        assert checker.errors == 3, pattern


def test_checker_drops_sync_on_a_burst_and_recovers():
    bits = list(prbs.prbs7(0x11, 1600))
    for index in range(320, 325):
        bits[index] ^= 1
    bits[1200] ^= 1
    checker = reference.PrbsChecker("prbs7")
    for word in words_of(bits):
        checker.word(word)
    assert checker.errors == 5 + 1
    assert checker.sync


def test_checker_rejects_garbled_input():
    with pytest.raises(ValueError):
        reference.PrbsChecker("prbs15")
    with pytest.raises(ValueError):
        reference.PrbsChecker("prbs7").word([0] * 15)


# MEASUREMENTS

def test_step_latencies_known_answer():
    assert reference.step_latencies([(10, 1), (40, -1)], [(16, 1), (47, -1)]) == [3.0, 3.5]


@pytest.mark.parametrize("observed", [[(16, -1), (47, -1)], [(16, 1)], [(9, 1), (47, -1)]])
def test_step_latencies_reject_swapped_missing_or_early_steps(observed):
    with pytest.raises(ValueError):
        reference.step_latencies([(10, 1), (40, -1)], observed)


def test_code_changes_across_the_wrap():
    assert reference.code_changes([62, 63, 63, 0, 0, 63]) == [(1, 1), (3, 1), (5, -1)]


def test_code_dither_about_a_ramp():
    codes = [(n // 4) % 64 for n in range(400)]
    assert reference.code_dither(codes) == pytest.approx(0.75, abs=0.01)  # a staircase of 4 about its line
    flat = [20] * 200
    flat[100:103] = [21, 22, 23]
    assert reference.code_dither(flat) == pytest.approx(3.0, abs=0.1)
    assert reference.code_dither(flat[::-1]) == pytest.approx(3.0, abs=0.1)
    with pytest.raises(ValueError):
        reference.code_dither([1, 2])


def test_dither_histogram():
    assert reference.dither_histogram([5, 5, 5, 6, 5, 5, 5]) == {0: 6, 1: 1}


def lane_words(start, count):
    words = []
    for word in range(count):
        first = start + 8 * word
        ports = [0] * 8
        for offset, port in enumerate(reference.DATA_ORDER):
            ports[port] = first + offset
        words.append((0, ports))
    return words


def test_lane_bit_check_counts_errors_and_slips():
    sent = [0] * 100
    words = lane_words(8, 4)
    assert reference.lane_bit_check(sent, words) == {"bits": 32, "bit_errors": 0, "slips": 0}
    d, ports = words[1]
    words[1] = (d | 1 << reference.DATA_ORDER[2], ports)
    assert reference.lane_bit_check(sent, words)["bit_errors"] == 1
    slipped = words[:2] + lane_words(8 + 16 + 1, 2)
    assert reference.lane_bit_check(sent, slipped)["slips"] == 1


def test_lane_bit_check_rejects_missing_input():
    with pytest.raises(ValueError):
        reference.lane_bit_check([0] * 10, [])
    with pytest.raises(ValueError):
        reference.lane_bit_check([0] * 10, lane_words(8, 2))
    with pytest.raises(ValueError):
        reference.lane_bit_check([0] * 100, [(0, [1, 2, 3])])


# SIGN LINES, FLAGS AND STATES

FULL = 0xFFFF


@pytest.mark.parametrize("before, after", [
    ((FULL, 0, 0), (FULL, 1, 0)),  # rising into quadrant 1
    ((FULL, 1, 0), (FULL, 0, 0)),  # falling out of it
    ((0x0000, 1, 0), (0x0000, 1, 1)),
    ((0x0000, 0, 1), (0x0000, 0, 0)),
    ((0x00FF, 1, 1), (0x01FF, 1, 1)),  # steering alone
])
def test_sign_changes_on_an_idle_axis_pass(before, after):
    assert reference.sign_change_fault(before, after) is None


@pytest.mark.parametrize("before, after, name", [
    ((0x7FFF, 0, 0), (FULL, 1, 0), "si"),  # si with the steering lines on the same edge
    ((FULL, 0, 0), (0x7FFF, 1, 0), "si"),  # the same, the other order
    ((FULL, 1, 0), (0x7FFF, 0, 0), "si"),
    ((0x0001, 1, 0), (0x0000, 1, 1), "sq"),
    ((0x0000, 1, 1), (0x0001, 1, 0), "sq"),
    ((0x0000, 0, 0), (0x0000, 1, 0), "si"),  # si while the I axis carries all of the current
    ((FULL, 0, 0), (FULL, 1, 1), "sq"),  # both at once
])
def test_sign_changes_on_a_live_axis_fail(before, after, name):
    fault = reference.sign_change_fault(before, after)
    assert fault is not None and fault.startswith(name)


@pytest.mark.parametrize("lines", [(0x10000, 0, 0), (FULL, 2, 0), (FULL, 0), (-1, 0, 0)])
def test_sign_change_rejects_garbled_lines(lines):
    with pytest.raises(ValueError):
        reference.sign_change_fault(lines, (FULL, 0, 0))
    with pytest.raises(ValueError):
        reference.sign_change_fault((FULL, 0, 0), lines)


def test_line_changes_known_answer():
    lines = [(1, 0, 0)] * 3 + [(3, 0, 0)] * 2 + [(1, 0, 0)] + [(1, 0, 0)]
    assert reference.line_changes(lines, 1, len(lines)) == 2
    assert reference.line_changes(lines, 4, len(lines)) == 1
    assert reference.line_changes(lines, 1, 3) == 0


def test_line_changes_rejects_unknown_or_missing_lines():
    with pytest.raises(ValueError):
        reference.line_changes([(1, 0, 0), None, (1, 0, 0)], 1, 3)
    with pytest.raises(ValueError):
        reference.line_changes([(1, 0, 0)] * 4, 2, 9)
    with pytest.raises(ValueError):
        reference.line_changes([(1, 0, 0)] * 4, 0, 3)


def test_flag_changes_both_ways():
    trace = bytearray([0, 0, 1, 1, 0, 1])
    assert reference.flag_changes(trace) == [(2, 1), (4, 0), (5, 1)]
    assert reference.flag_changes(trace, 3) == [(4, 0), (5, 1)]
    assert reference.flag_changes(bytearray([1, 1, 1])) == []


def test_state_runs_and_paths():
    samples = [(0, "acquire"), (2, "fail"), (4, "fail"), (6, "idle"), (8, "acquire"), (10, "fail"),
               (12, "idle"), (14, "acquire")]
    runs = reference.state_runs(samples)
    assert runs[:3] == [("acquire", 0, 0), ("fail", 2, 4), ("idle", 6, 6)]
    assert reference.count_path(runs, ("fail", "idle", "acquire")) == 2
    assert reference.count_path(runs, ("fail", "acquire")) == 0  # idle was skipped nowhere
    assert reference.count_path(reference.state_runs(samples[:5]), ("fail", "idle", "acquire")) == 1
    with pytest.raises(ValueError):
        reference.count_path(runs, ())


# CASE GROUPS

def test_case_groups_split_whole_cases_and_keep_the_trainings_together():
    import run

    names = ["train_long_channel", "relock_100_times", "train_long_plus_300ppm", "prbs7_generator",
             "train_long_minus_300ppm", "dead_channel_zeros"]
    groups = run.case_groups(names, 2)
    assert len(groups) == 2
    assert sorted(name for group in groups for name in group) == sorted(names)
    assert any(set(run.TOGETHER) <= set(group) for group in groups)
    assert all(group == sorted(group, key=names.index) for group in groups)
    assert run.case_groups(list(run.TOGETHER), 2) == [list(run.TOGETHER)]
    assert run.case_groups(["prbs7_generator"], 4) == [["prbs7_generator"]]
