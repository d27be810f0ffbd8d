import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import code_trace  # noqa: E402

VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 5.3e-9
SIGN_CODES = [47, 47, 48, 48, 48, 47, 47, 47, 48, 48, 48, 47]


def sign_trace():
    return code_trace.read_trace(str(CASES / "code_trace_sign.json"))


# SYNTHETIC RUNS

def wave(trace, cycles, delay=0.6e-9, end=None, step=25e-12):
    """ck250 rising every 4 ns from 5.3 ns, and the lines of trace[k] from delay after edge k."""
    edges = FIRST_EDGE + PERIOD * np.arange(cycles - 1)
    end = edges[-1] + PERIOD if end is None else end
    time = np.arange(0.0, end + step / 2, step)
    phase = (time - FIRST_EDGE) % PERIOD
    clock = np.where((time >= FIRST_EDGE - 50e-12) & (phase < PERIOD / 2), VDD, 0.0)
    signals = {"time": time, "ck250": clock}
    index = np.searchsorted(edges + delay, time, side="right")
    levels = np.array([code_trace.line_levels(entry) for entry in trace])
    for column, name in enumerate(code_trace.LINES):
        signals[name] = VDD * levels[np.minimum(index, len(trace) - 1), column]
    return signals


def write_wave(folder, signals, names=None):
    names = names or ["ck250"] + code_trace.LINES
    table = np.column_stack([signals["time"]] + [signals[name] for name in names])
    header = " time " + " ".join(names)
    np.savetxt(folder / code_trace.WAVE_FILE, table, header=header, comments="", fmt="%.8e")


# TRACE

def test_trace_reads_lines_and_codes():
    trace = sign_trace()
    assert len(trace) == 12
    assert trace[2] == (0xFFFF, 1, 1) and trace[3] == (0xFFFF, 0, 1)
    assert [code_trace.reference.decode_code(*entry) for entry in trace] == SIGN_CODES


@pytest.mark.parametrize("name, message", [
    ("code_trace_garbled.json", "cycle 3 decodes to code 48"),
    ("code_trace_missing.json", "holds no line_trace"),
    ("no_such_trace.json", "is missing"),
])
def test_bad_trace_fails(name, message):
    with pytest.raises(code_trace.TraceError, match=message):
        code_trace.read_trace(str(CASES / name))


@pytest.mark.parametrize("entry, message", [
    ([0x00FF, 1], "not \\[t, si, sq\\]"),
    ([0x00F7, 0, 0], "not t1 to tn high"),
    ([0x00FF, 2, 0], "not 0 or 1"),
    ([0x1FFFF, 0, 0], "do not fit 16 bits"),
    ([255.0, 0, 0], "not \\[t, si, sq\\]"),
])
def test_garbled_entry_fails(tmp_path, entry, message):
    path = tmp_path / "train.json"
    path.write_text(json.dumps({"line_trace": [[0, 0, 0], entry], "line_codes": [0, 8]}))
    with pytest.raises(code_trace.TraceError, match=message):
        code_trace.read_trace(str(path))


def test_trace_and_codes_of_unequal_length_fail(tmp_path):
    path = tmp_path / "train.json"
    path.write_text(json.dumps({"line_trace": [[0, 0, 0], [1, 0, 0]], "line_codes": [0]}))
    with pytest.raises(code_trace.TraceError, match="one code for each"):
        code_trace.read_trace(str(path))


def pwl_levels(sources, at):
    """Each source's level at the given times, read from the PWL corners that line_sources writes."""
    levels = {}
    for row in sources.splitlines():
        if row.startswith("*"):
            continue
        name, node, ground, text = row.split(" ", 3)
        values = [float(value.rstrip("p")) for value in text[len("pwl("):-1].split()]
        times = [value * (1e-12 if index else 1.0) for index, value in enumerate(values[0::2])]
        levels[name[1:]] = np.interp(at, times, values[1::2])
    return levels


def test_sources_replay_the_trace_from_each_edge():
    trace = sign_trace()
    edges = [FIRST_EDGE + PERIOD * k for k in range(len(trace) - 1)]
    sources = code_trace.line_sources(trace, edges, VDD)
    rows = [row for row in sources.splitlines() if not row.startswith("*")]
    assert [row.split()[0] for row in rows] == ["v" + name for name in code_trace.LINES]
    assert all(row.split()[1] == name + "_s" for row, name in zip(rows, code_trace.LINES))
    # State k holds from 600 ps after edge k - 1 to the next edge; the last state holds.
    reads = [FIRST_EDGE - 100e-12] + [edge + PERIOD - 100e-12 for edge in edges]
    for cycle, when in enumerate(reads):
        levels = pwl_levels(sources, when)
        wanted = code_trace.line_levels(trace[cycle])
        assert [round(levels[name] / VDD) for name in code_trace.LINES] == wanted
    # The sign line of the rising crossing moves one edge after the steering lines.
    si_change = pwl_levels(sources, edges[2] + 550e-12)["si"]
    assert 0 < si_change < VDD


def test_sources_move_half_a_nanosecond_after_the_edge():
    trace = sign_trace()
    edges = [FIRST_EDGE + PERIOD * k for k in range(len(trace) - 1)]
    sources = code_trace.line_sources(trace, edges, VDD)
    # t16 rises from cycle 1 to 2 (47 to 48): low until 500 ps after edge 1, high after 600 ps
    assert pwl_levels(sources, edges[1] + 490e-12)["t16"] == pytest.approx(0.0)
    assert pwl_levels(sources, edges[1] + 610e-12)["t16"] == pytest.approx(VDD)


def test_edges_extend_one_period_at_a_time_from_the_last_whole_cycle():
    edges = code_trace.replay_edges([4.49e-9, 7.461e-9], 20e-9)
    assert edges == pytest.approx([4.49e-9, 7.461e-9, 11.461e-9, 15.461e-9, 19.461e-9])


@pytest.mark.parametrize("edges", [[], [4.49e-9], [2e-9, 5.9e-9]])
def test_edges_need_a_whole_cycle(edges):
    with pytest.raises(code_trace.TraceError, match="no ck250 edge after 6.0 ns"):
        code_trace.replay_edges(edges, 84e-9)


def test_sources_need_a_positive_supply():
    with pytest.raises(code_trace.TraceError, match="not a positive voltage"):
        code_trace.line_sources(sign_trace(), [FIRST_EDGE], 0.0)


def test_sources_command_reads_the_clock_run(tmp_path):
    signals = wave(sign_trace(), 3, end=10e-9)
    np.savetxt(tmp_path / "clock_wave.txt", np.column_stack([signals["time"], signals["ck250"]]),
               header=" time ck250", comments="", fmt="%.8e")
    out = tmp_path / "code_lines.spice"
    assert code_trace.main(["sources", str(CASES / "code_trace_sign.json"), str(tmp_path / "clock_wave.txt"),
                            str(out), "--vdd", str(VDD), "--stop", "84e-9"]) == 0
    assert len([row for row in out.read_text().splitlines() if row.startswith("v")]) == 18


def test_sources_command_fails_without_a_clock_column(tmp_path):
    (tmp_path / "clock_wave.txt").write_text(" time other\n0 0\n1e-9 1\n")
    assert code_trace.main(["sources", str(CASES / "code_trace_sign.json"), str(tmp_path / "clock_wave.txt"),
                            str(tmp_path / "out.spice"), "--vdd", str(VDD), "--stop", "84e-9"]) == 1


# APPLIED LINES

def test_exact_replay_gives_the_trace_codes(tmp_path, capsys):
    write_wave(tmp_path, wave(sign_trace(), 12))
    assert code_trace.main(["check", str(CASES / "code_trace_sign.json"), str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "applied codes, one a ck250 cycle: %s\n" % " ".join(map(str, SIGN_CODES)) in printed
    assert "code_first = 47\n" in printed and "code_min = 47\n" in printed and "code_max = 48\n" in printed
    assert "code_cycles = 12\n" in printed and "sign_changes = 4\n" in printed


def test_a_changed_cycle_fails():
    trace = sign_trace()
    applied = list(trace)
    applied[6] = (0xFFFF, 1, 1)
    signals = wave(applied, 12)
    lines, times = code_trace.applied_lines(signals, VDD)
    with pytest.raises(code_trace.TraceError, match="cycle 6 at .* t 0xffff si 1 sq 1, the trace holds t 0x7fff"):
        code_trace.compare(lines, times, trace)


@pytest.mark.parametrize("cycle", [2, 4])
def test_sign_and_steering_in_the_wrong_order_fail(cycle):
    # si ahead of t on the rising crossing (cycle 2), t ahead of si on the falling one (cycle 4)
    trace = sign_trace()
    swapped = list(trace)
    swapped[cycle] = (0x7FFF, 0, 1)
    lines, times = code_trace.applied_lines(wave(swapped, 12), VDD)
    with pytest.raises(code_trace.TraceError, match="cycle %d at" % cycle):
        code_trace.compare(lines, times, trace)


def test_lines_one_cycle_late_fail():
    trace = sign_trace()
    late = [trace[0]] + trace[:-1]
    lines, times = code_trace.applied_lines(wave(late, 12), VDD)
    with pytest.raises(code_trace.TraceError, match="cycle 2 "):
        code_trace.compare(lines, times, trace)


def test_more_cycles_than_the_trace_fail():
    trace = sign_trace()
    lines, times = code_trace.applied_lines(wave(trace, 14), VDD)
    with pytest.raises(code_trace.TraceError, match="14 ck250 cycles, the trace holds 12"):
        code_trace.compare(lines, times, trace)


def test_a_short_last_cycle_is_left_out_and_a_long_one_read():
    trace = sign_trace()
    edges_end = FIRST_EDGE + PERIOD * 10
    cut = code_trace.applied_lines(wave(trace, 12, end=edges_end + 1.0e-9), VDD)[0]
    whole = code_trace.applied_lines(wave(trace, 12, end=edges_end + 2.0e-9), VDD)[0]
    assert len(cut) == 11 and len(whole) == 12
    assert whole[11] == trace[11]


def test_a_line_between_levels_fails():
    signals = wave(sign_trace(), 12)
    signals["t9"] = np.where(signals["time"] > 20e-9, 0.5 * VDD, signals["t9"])
    with pytest.raises(code_trace.TraceError, match="t9 is at 0.600 V at .* neither low nor high"):
        code_trace.applied_lines(signals, VDD)


def test_a_stopped_clock_fails():
    signals = wave(sign_trace(), 12)
    signals["ck250"] = np.zeros_like(signals["time"])
    with pytest.raises(code_trace.TraceError, match="ck250 ran 0 cycles"):
        code_trace.applied_lines(signals, VDD)


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 0.4, 1.2, 0.0, 0.9])
    assert np.allclose(code_trace.rising_edges(time, clock, 0.6), [1.25, 3 + 2 / 3])


def test_missing_column_and_missing_file_fail(tmp_path, capsys):
    names = ["ck250"] + code_trace.LINES[:-1]
    write_wave(tmp_path, wave(sign_trace(), 12), names)
    arguments = ["check", str(CASES / "code_trace_sign.json"), str(tmp_path), "--vdd", str(VDD)]
    assert code_trace.main(arguments) == 1
    assert "has no column for sq" in capsys.readouterr().err
    assert code_trace.main(["check", str(CASES / "code_trace_sign.json"), str(tmp_path / "none"), "--vdd", "1.2"]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_trace_fails_the_check(tmp_path, capsys):
    write_wave(tmp_path, wave(sign_trace(), 12))
    assert code_trace.main(["check", str(CASES / "code_trace_garbled.json"), str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "decodes to code 48" in capsys.readouterr().err


def test_first_command_and_a_missing_trace(tmp_path, capsys):
    assert code_trace.main(["first", str(CASES / "code_trace_sign.json")]) == 0
    assert capsys.readouterr().out.strip() == "47"
    assert code_trace.main(["first", str(CASES / "code_trace_missing.json")]) == 1
