#!/usr/bin/env python3
"""The CDR loop of rx_logic in Python around the lane model, for choosing its gain and latency."""
import argparse
import json
import sys
from collections import deque
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "verif"))

import reference  # noqa: E402
from model import jtol, link, params  # noqa: E402
from model.pulse import UI  # noqa: E402

SETTLE_WORDS = 1500
DITHER_WORDS = 2048  # as the logic bench's lock cases
PPM = (300.0, -300.0)
CODES_PER_WORD_PER_PPM = 1e-6 * 16 * 32


class SignVoteFilter(reference.LoopFilter):
    """The proportional path of one signed vote a word, weight in LSB of a 16384 step."""

    def __init__(self, weight):
        super().__init__()
        self.weight = weight

    def update(self, difference, vote_on=True, freq_on=True):
        vote = (difference > 0) - (difference < 0) if vote_on else 0
        total = self.acc + (self.freq if freq_on else 0) + vote * self.weight
        step = 0
        if total >= reference.STEP_THRESHOLD:
            step, total = 1, total - reference.STEP_THRESHOLD
        elif total <= -reference.STEP_THRESHOLD:
            step, total = -1, total + reference.STEP_THRESHOLD
        self.acc = max(1 - reference.STEP_THRESHOLD, min(reference.STEP_THRESHOLD - 1, total))
        self.freq = max(-reference.FREQ_LIMIT, min(reference.FREQ_LIMIT, self.freq + vote * reference.INTEGRAL_GAIN))
        return step


class EdgeCountFilter(reference.LoopFilter):
    """The reference filter with another weight for each early edge over late."""

    def __init__(self, weight):
        super().__init__()
        self.weight = weight

    def update(self, difference, vote_on=True, freq_on=True):
        saved, reference.VOTE_WEIGHT = reference.VOTE_WEIGHT, self.weight
        try:
            return super().update(difference, vote_on, freq_on)
        finally:
            reference.VOTE_WEIGHT = saved


class Loop:
    """Two lane words a word clock, the filter, and its steps applied latency words later.

    It starts at the centre of the 1e-12 eye with the frequency term preset and has no sequencer,
    so it reports slips and bit errors but no loss of lock.
    """

    def __init__(self, lane, loop_filter, latency_words, code):
        self.lane = lane
        self.filter = loop_filter
        self.pending = deque([0] * latency_words)
        self.code = code
        self.before = 0
        self.bits = None

    def word(self):
        self.code = (self.code + self.pending.popleft()) % reference.CODES
        data, edges = [], []
        for _ in range(2):
            d, e = self.lane.next_word(self.code)
            if self.bits is not None:
                self.bits.append((d, self.lane.sampled_bit_index))
            half_data, half_edges = reference.half_in_time(d, e)
            data += half_data
            edges += half_edges
        early, late = reference.alexander_vote(data, edges, self.before)
        self.before = data[-1]
        self.pending.append(self.filter.update(early - late))
        return self.code


def make_filter(proportional, weight):
    if proportional == "sign":
        return SignVoteFilter(weight)
    if proportional == "count":
        return EdgeCountFilter(weight)
    raise ValueError("proportional path %r is not sign or count" % (proportional,))


def settled_loop(parameters, proportional, weight, latency_words, ppm=0.0, pattern="prbs7", seed=1):
    lane = link.Link(parameters, "long", pattern, ppm=ppm, seed=seed)
    pulse, region = jtol.eye_region(parameters, "long", "long")
    centre = region.start_s + 0.5 * region.width_s
    phases = (parameters.data_ps * 1e-12 + parameters.sample_delay_s - pulse.window_start_s) % UI
    code = int(np.argmin(np.abs((phases - centre + 0.5 * UI) % UI - 0.5 * UI)))
    loop_filter = make_filter(proportional, weight)
    loop_filter.freq = -round(ppm * CODES_PER_WORD_PER_PPM * reference.STEP_THRESHOLD)
    loop = Loop(lane, loop_filter, latency_words, code)
    for _ in range(SETTLE_WORDS):
        loop.word()
    return loop, pulse, region


def dither(parameters, proportional, weight, latency_words, ppm, pattern):
    """Code peak to peak about its trend over the held words, and slips plus bit errors."""
    loop, _, _ = settled_loop(parameters, proportional, weight, latency_words, ppm, pattern)
    loop.bits = []
    codes = [loop.word() for _ in range(DITHER_WORDS)]
    checked = reference.lane_bit_check(loop.lane.sent_bits, loop.bits)
    return round(reference.code_dither(codes), 2), checked["slips"] + checked["bit_errors"]


def tolerance(parameters, proportional, weight, latency_words, hz, periods=4, min_words=256):
    """Largest sinusoidal jitter that passes the criterion of model/jtol.py, as the model bench searches."""
    loop, pulse, region = settled_loop(parameters, proportional, weight, latency_words)
    lane = loop.lane
    span = jtol.bounded_s(jtol.bounded_ps(parameters, "long", "long"))
    discard, measured, _ = jtol.window_cycles(hz, periods, 2 * min_words)
    search = jtol.Search(0.1, 3, 10.0)
    while (uipp := search.next()) is not None:
        lane.start_jitter(uipp, hz)
        for _ in range(discard // 2):
            loop.word()
        lane.trace = []
        loop.bits = []
        for _ in range(measured // 2):
            loop.word()
        trace, lane.trace = lane.trace, None
        checked = reference.lane_bit_check(lane.sent_bits, loop.bits)
        loop.bits = None
        first = (trace[0][0] + parameters.sample_delay_s - pulse.window_start_s) % UI
        worst, _, _ = jtol.trace_margin_s(region, first, jtol.excursions_s(trace), span)
        search.record(uipp, worst >= 0 and not checked["slips"] and not checked["bit_errors"])
        if checked["slips"]:
            lane.start_jitter(0.0, hz)
            for _ in range(SETTLE_WORDS):
                loop.word()
    return search.tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_tt.json"))
    parser.add_argument("--proportional", choices=("sign", "count"), default="count")
    parser.add_argument("--weight", type=int, default=reference.VOTE_WEIGHT)
    parser.add_argument("--latency", type=int, default=2, help="word clocks from a vote to its step")
    args = parser.parse_args(argv)
    if args.weight <= 0 or args.latency < 1:
        parser.error("the weight must be positive and the latency at least one word clock")
    parameters = params.load(args.params)
    row = {"proportional": args.proportional, "weight": args.weight, "latency_words": args.latency}
    for pattern in ("prbs7", "prbs31"):
        for ppm in PPM:
            row["dither_%s_%+dppm" % (pattern, ppm)], row["slips_%s_%+dppm" % (pattern, ppm)] = dither(
                parameters, args.proportional, args.weight, args.latency, ppm, pattern)
    for hz in (1e6, 1e7):
        row["jtol_%gmhz_uipp" % (hz / 1e6)] = tolerance(parameters, args.proportional, args.weight, args.latency, hz)
    print(json.dumps(row), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
