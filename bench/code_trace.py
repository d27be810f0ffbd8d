#!/usr/bin/env python3
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "verif"))

import prbs_post  # noqa: E402
import reference  # noqa: E402

WAVE_FILE = "code_wave.txt"
LINES = ["t%d" % unit for unit in range(1, reference.UNITS + 1)] + ["si", "sq"]
GUARD_S = 100e-12  # lines are read this long before the next ck250 edge
LAST_CYCLE_S = 1.5e-9  # a cycle cut off by the end of the run is read if it lasted this long
LOW, HIGH = 0.2, 0.8  # fractions of vdd a line must be below or above
MIN_CYCLES = 8
CK250_S = 4e-9
STEADY_EDGE_S = 6e-9  # the divider leaves reset at 3.1 ns and may start with a partial cycle
LINE_DELAY_S = 500e-12  # rx_logic's clock tree and flops after a rising ck250 edge
LINE_RAMP_S = 100e-12


class TraceError(Exception):
    pass


# LINE TRACE

def read_trace(path):
    """(t, si, sq) of each ck250 cycle of a training's line trace, checked against the codes it names."""
    if not os.path.isfile(path):
        raise TraceError("%s is missing" % path)
    try:
        with open(path) as handle:
            data = json.load(handle)
    except ValueError as problem:
        raise TraceError("%s is not JSON (%s)" % (path, problem))
    if not isinstance(data, dict):
        raise TraceError("%s holds no training record" % path)
    for key in ("line_trace", "line_codes"):
        if key not in data:
            raise TraceError("%s holds no %s" % (path, key))
    trace, codes = data["line_trace"], data["line_codes"]
    if not isinstance(trace, list) or not trace:
        raise TraceError("%s: line_trace is empty or not a list" % path)
    if not isinstance(codes, list) or len(codes) != len(trace):
        raise TraceError("%s: line_codes does not give one code for each of the %d cycles of line_trace"
                         % (path, len(trace)))
    lines = []
    for cycle, (entry, code) in enumerate(zip(trace, codes)):
        if (not isinstance(entry, list) or len(entry) != 3
                or not all(isinstance(value, int) and not isinstance(value, bool) for value in entry)):
            raise TraceError("%s: line_trace cycle %d is %r, not [t, si, sq]" % (path, cycle, entry))
        try:
            decoded = reference.decode_code(*entry)
        except reference.DecodeError as problem:
            raise TraceError("%s: line_trace cycle %d: %s" % (path, cycle, problem))
        if decoded != code:
            raise TraceError("%s: line_trace cycle %d decodes to code %d, line_codes gives %r"
                             % (path, cycle, decoded, code))
        lines.append(tuple(entry))
    return lines


def line_levels(entry):
    """0 or 1 for t1 to t16, si and sq."""
    t_lines, si, sq = entry
    return [t_lines >> bit & 1 for bit in range(reference.UNITS)] + [si, sq]


def replay_edges(edges, stop_s):
    """Rising ck250 edges of the lane run: those of the clock run, then one a ck250 period to the stop.

    The last edge of the clock run must be a whole cycle's, later than the partial cycle that the
    divider's reset leaves.
    """
    edges = [float(edge) for edge in edges]
    if not edges or edges[-1] < STEADY_EDGE_S:
        raise TraceError("the clock run has no ck250 edge after %.1f ns (edges at %s ns)"
                         % (STEADY_EDGE_S * 1e9, ", ".join("%.3f" % (edge * 1e9) for edge in edges) or "none"))
    while edges[-1] + CK250_S < stop_s:
        edges.append(edges[-1] + CK250_S)
    return edges


def line_sources(lines, edges, vdd):
    """PWL sources on t1_s to sq_s: the first state until the first edge, then one state a rising edge.

    Each state takes hold LINE_DELAY_S after its edge with LINE_RAMP_S edges, and the last state holds.
    """
    if not vdd > 0:
        raise TraceError("vdd %r is not a positive voltage" % (vdd,))
    levels = [line_levels(entry) for entry in lines]
    changes = [edge + LINE_DELAY_S for edge in edges[:len(lines) - 1]]
    rows = ["* steering and sign lines of rx_logic, one ck250 cycle a state, written by bench/code_trace.py"]
    for column, name in enumerate(LINES):
        points = ["0 %g" % (levels[0][column] * vdd)]
        for state, change in enumerate(changes, start=1):
            before, after = levels[state - 1][column], levels[state][column]
            if before != after:
                points.append("%.4gp %g %.4gp %g" % (change * 1e12, before * vdd, (change + LINE_RAMP_S) * 1e12, after * vdd))
        rows.append("v%s %s_s 0 pwl(%s)" % (name, name, " ".join(points)))
    return "\n".join(rows) + "\n"


# APPLIED LINES

def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated between samples."""
    below = clock < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_times(edges, end):
    """The time at which each ck250 cycle's lines are read: just ahead of the next rising edge.

    Cycle 0 is the time before the first edge. The cycle after the last edge is read at the end
    of the run if it lasted long enough for the lines to settle.
    """
    times = [edge - GUARD_S for edge in edges]
    if len(edges) and end - edges[-1] >= LAST_CYCLE_S:
        times.append(end)
    return times


def applied_lines(wave, vdd):
    """(t, si, sq) that the deck applied in each ck250 cycle."""
    if not vdd > 0:
        raise TraceError("vdd %r is not a positive voltage" % (vdd,))
    time = wave["time"]
    edges = rising_edges(time, wave["ck250"], vdd / 2)
    times = sample_times(edges, time[-1])
    if len(times) < MIN_CYCLES:
        raise TraceError("ck250 ran %d cycles in the run, the check needs %d" % (len(times), MIN_CYCLES))
    applied = []
    for cycle, when in enumerate(times):
        levels = []
        for name in LINES:
            value = float(np.interp(when, time, wave[name]))
            if value < LOW * vdd:
                levels.append(0)
            elif value > HIGH * vdd:
                levels.append(1)
            else:
                raise TraceError("%s is at %.3f V at %.3f ns (cycle %d), neither low nor high"
                                 % (name, value, when * 1e9, cycle))
        t_lines = sum(level << bit for bit, level in enumerate(levels[:reference.UNITS]))
        applied.append((t_lines, levels[-2], levels[-1]))
    return applied, times


def compare(applied, times, trace):
    """Codes applied, cycle by cycle; a cycle whose lines differ from the trace is an error."""
    if len(applied) > len(trace):
        raise TraceError("the run had %d ck250 cycles, the trace holds %d" % (len(applied), len(trace)))
    codes = []
    for cycle, (entry, wanted) in enumerate(zip(applied, trace)):
        if entry != wanted:
            raise TraceError("cycle %d at %.3f ns applied t 0x%04x si %d sq %d, the trace holds t 0x%04x si %d sq %d"
                             % ((cycle, times[cycle] * 1e9) + entry + wanted))
        codes.append(reference.decode_code(*entry))
    return codes


def sign_changes(lines):
    return sum(1 for before, after in zip(lines, lines[1:]) if before[1:] != after[1:])


# COMMANDS

def write_sources(args):
    lines = read_trace(args.train)
    wave = prbs_post.read_wave(args.clock, ["ck250"], TraceError)
    edges = replay_edges(rising_edges(wave["time"], wave["ck250"], args.vdd / 2), args.stop)
    with open(args.out, "w") as handle:
        handle.write(line_sources(lines, edges, args.vdd))
    print("first ck250 edges: %s ns" % ", ".join("%.3f" % (edge * 1e9) for edge in edges[:3]))
    print("trace_cycles = %d" % len(lines))


def first_code(args):
    print(reference.decode_code(*read_trace(args.train)[0]))


def check_run(args):
    trace = read_trace(args.train)
    wave = prbs_post.read_wave(os.path.join(args.folder, WAVE_FILE), ["ck250"] + LINES, TraceError)
    applied, times = applied_lines(wave, args.vdd)
    codes = compare(applied, times, trace)
    print("applied codes, one a ck250 cycle: %s" % " ".join(str(code) for code in codes))
    print("code_first = %d" % codes[0])
    print("code_min = %d" % min(codes))
    print("code_max = %d" % max(codes))
    print("code_cycles = %d" % len(codes))
    print("sign_changes = %d" % sign_changes(applied))


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic's steering and sign lines replayed in a lane deck")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = commands.add_parser("sources", help="PWL sources that replay a training's line trace")
    sources.add_argument("train", help="train.json of verif/run.py train")
    sources.add_argument("clock", help="the clock run's wave file, with time and ck250")
    sources.add_argument("out")
    sources.add_argument("--vdd", type=float, required=True)
    sources.add_argument("--stop", type=float, required=True, help="the lane run's stop time in s")
    first = commands.add_parser("first", help="the code of the trace's first cycle")
    first.add_argument("train")
    check = commands.add_parser("check", help="the lines a lane run applied, against the trace")
    check.add_argument("train")
    check.add_argument("folder", help="the lane run's folder, with %s" % WAVE_FILE)
    check.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        {"sources": write_sources, "first": first_code, "check": check_run}[args.command](args)
    except TraceError as problem:
        print("code_trace: error: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
