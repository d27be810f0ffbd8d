import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import prbs  # noqa: E402

CODES = 64
UNITS = 16
WORD_BITS = 16

# Ports of a ck250 word in time order: the data bits, and the edge bit just ahead of each
DATA_ORDER = (0, 4, 1, 5, 2, 6, 3, 7)
EDGE_ORDER = (4, 0, 5, 1, 6, 2, 7, 3)

# LOOP FILTER CONSTANTS (rtl/rx_cdr.sv)
# The accumulator and the frequency count 2^-14 codes, so a step is 16384 LSB. FRACTION is a
# quarter code, the scale the bench converts the frequency register with.
FRACTION = 1 << 12
STEP_THRESHOLD = 4 * FRACTION
VOTE_WEIGHT = 1280  # VoteWeightLsb, a step of early minus late edges; 0.625 code a word at 8 edges one way
INTEGRAL_GAIN = 8
FREQ_LIMIT = 8191

# CHECKER CONSTANT (rtl/rx_prbs.sv)
LOSS_ERRORS = 4


class DecodeError(ValueError):
    pass


# CODE AND STEERING LINES

def encode_code(code):
    """Steering lines (bit k-1 is t_k), si and sq of an interpolator code."""
    if not 0 <= code < CODES:
        raise DecodeError("code %r is not 0 to 63" % (code,))
    quadrant, position = divmod(code, UNITS)
    units = UNITS - position if quadrant in (1, 3) else position
    return (1 << units) - 1, int(quadrant in (1, 2)), int(quadrant in (2, 3))


def decode_code(t_lines, si, sq):
    """Code applied by the steering and sign lines.

    A sign line changes only on an axis that carries no current, so the lines pass through
    states with 16 units on one side; those decode to the code on the far side of the boundary.
    """
    if not 0 <= t_lines < (1 << UNITS):
        raise DecodeError("steering lines 0x%x do not fit 16 bits" % t_lines)
    if si not in (0, 1) or sq not in (0, 1):
        raise DecodeError("sign lines si=%r sq=%r are not 0 or 1" % (si, sq))
    units = bin(t_lines).count("1")
    if t_lines != (1 << units) - 1:
        raise DecodeError("steering lines 0x%04x are not t1 to tn high" % t_lines)
    quadrant = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}[si, sq]
    position = UNITS - units if quadrant in (1, 3) else units
    return (UNITS * quadrant + position) % CODES


def circular_step(before, after):
    """Signed distance from one code to the next, the short way round."""
    return (after - before + CODES // 2) % CODES - CODES // 2


# WORDS

def half_in_time(d, e):
    """Data and edge bits of one ck250 word in time order."""
    data = [(d >> port) & 1 for port in DATA_ORDER]
    edges = [(e >> port) & 1 for port in EDGE_ORDER]
    return data, edges


def ports_from_time(data, edges):
    """Inverse of half_in_time: port words d and e from 8 bits each in time order."""
    d = sum(bit << port for bit, port in zip(data, DATA_ORDER))
    e = sum(bit << port for bit, port in zip(edges, EDGE_ORDER))
    return d, e


def alexander_vote(data, edges, data_before):
    """Early and late counts over one word; edges[k] lies between data[k-1] and data[k]."""
    if len(data) != len(edges):
        raise ValueError("%d data bits against %d edge bits" % (len(data), len(edges)))
    early = late = 0
    previous = data_before
    for bit, edge in zip(data, edges):
        if bit != previous:
            if edge == previous:
                early += 1
            else:
                late += 1
        previous = bit
    return early, late


def vote_sign(early, late):
    return (early > late) - (late > early)


class LoopFilter:
    """Accumulator and integral path of the CDR, one update a word.

    The proportional path takes the count of early minus late edges, the integral path its sign.
    The remainder after a step is held below one step.
    """

    def __init__(self):
        self.acc = 0
        self.freq = 0

    def update(self, difference, vote_on=True, freq_on=True):
        difference = difference if vote_on else 0
        vote = (difference > 0) - (difference < 0)
        total = self.acc + (self.freq if freq_on else 0) + difference * VOTE_WEIGHT
        step = 0
        if total >= STEP_THRESHOLD:
            step, total = 1, total - STEP_THRESHOLD
        elif total <= -STEP_THRESHOLD:
            step, total = -1, total + STEP_THRESHOLD
        self.acc = max(1 - STEP_THRESHOLD, min(STEP_THRESHOLD - 1, total))
        self.freq = max(-FREQ_LIMIT, min(FREQ_LIMIT, self.freq + vote * INTEGRAL_GAIN))
        return step


# PRBS

def prbs31(state, count):
    """Bits of x^31 + x^28 + 1 from a 31-bit register, newest bit in bit 0, new bit first out."""
    state &= (1 << 31) - 1
    if state == 0:
        raise ValueError("PRBS31 state must be nonzero")
    bits = []
    for _ in range(count):
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & ((1 << 31) - 1)
        bits.append(new)
    return bits


def state_from_bits(bits):
    """Register state after the given bits, oldest first, in the convention of bench/prbs.py."""
    state = 0
    for bit in bits:
        state = (state << 1) | bit
    return state


def follows_pattern(bits, pattern):
    """Index of the first bit that breaks the pattern seeded from the leading bits, or None."""
    length = 7 if pattern == "prbs7" else 31
    if len(bits) <= length:
        raise ValueError("%d bits cannot show a %s sequence" % (len(bits), pattern))
    seed = state_from_bits(bits[:length])
    if seed == 0:
        return 0
    rest = len(bits) - length
    expected = prbs.prbs7(seed, rest) if pattern == "prbs7" else prbs31(seed, rest)
    for index, (bit, wanted) in enumerate(zip(bits[length:], expected)):
        if bit != wanted:
            return index + length
    return None


class PrbsChecker:
    """Word checker as in the RTL: seeds itself, counts errors only while in sync."""

    def __init__(self, pattern):
        if pattern not in ("prbs7", "prbs31"):
            raise ValueError("unknown pattern %r" % (pattern,))
        self.length = 7 if pattern == "prbs7" else 31
        self.taps = (6, 5) if pattern == "prbs7" else (30, 27)
        self.history = [0] * 31  # newest first
        self.state = 0
        self.sync = False
        self.errors = 0

    def _predict(self, state, count):
        bits = []
        for _ in range(count):
            new = ((state >> self.taps[0]) ^ (state >> self.taps[1])) & 1
            state = ((state << 1) | new) & ((1 << 31) - 1)
            bits.append(new)
        return bits, state

    def word(self, data):
        """Checks 16 bits in time order and returns the errors counted for them."""
        if len(data) != WORD_BITS:
            raise ValueError("a word holds 16 bits, not %d" % len(data))
        if self.sync:
            expected, stepped = self._predict(self.state, WORD_BITS)
        else:
            sequence = self.history[::-1] + list(data)
            first, second = 31 - self.taps[0] - 1, 31 - self.taps[1] - 1
            expected = [sequence[first + n] ^ sequence[second + n] for n in range(WORD_BITS)]
        errors = sum(bit != wanted for bit, wanted in zip(data, expected))
        counted = errors if self.sync else 0

        self.history = (list(data[::-1]) + self.history)[:31]
        received = state_from_bits(self.history[::-1])
        if self.sync:
            self.sync = errors < LOSS_ERRORS
            self.state = stepped if self.sync else received
        else:
            self.sync = errors == 0
            self.state = received
        self.errors += counted
        return counted


# MEASUREMENTS

def step_latencies(predicted, observed):
    """Latency in word clocks of each step, from (cycle, step) pairs of the cause and of the t lines.

    The cause is the cycle that drove the first half of the word completing the step, and the
    observation is the first cycle that shows the new code. Steps must match in number and sign.
    """
    if [step for _, step in predicted] != [step for _, step in observed]:
        raise ValueError("the reference steps %s, the t lines step %s"
                         % ([step for _, step in predicted], [step for _, step in observed]))
    latencies = [(seen - cause) / 2 for (cause, _), (seen, _) in zip(predicted, observed)]
    if any(latency <= 0 for latency in latencies):
        raise ValueError("a step shows before its cause: %s" % latencies)
    return latencies


def code_changes(codes, first=1):
    """(cycle, signed step) wherever the code differs from the cycle before."""
    return [(cycle, circular_step(codes[cycle - 1], codes[cycle]))
            for cycle in range(max(first, 1), len(codes)) if codes[cycle] != codes[cycle - 1]]


def code_dither(codes):
    """Peak to peak of the unwrapped code about its straight-line trend, in codes."""
    if len(codes) < 3:
        raise ValueError("%d codes give no dither" % len(codes))
    steps = [circular_step(a, b) for a, b in zip(codes, codes[1:])]
    unwrapped = np.concatenate(([0], np.cumsum(steps))).astype(float)
    index = np.arange(len(unwrapped))
    residual = unwrapped - np.polyval(np.polyfit(index, unwrapped, 1), index)
    return float(residual.max() - residual.min())


def dither_histogram(codes):
    """Counts of the unwrapped code's distance from its trend, rounded to whole codes."""
    if len(codes) < 3:
        raise ValueError("%d codes give no histogram" % len(codes))
    steps = [circular_step(a, b) for a, b in zip(codes, codes[1:])]
    unwrapped = np.concatenate(([0], np.cumsum(steps))).astype(float)
    index = np.arange(len(unwrapped))
    residual = np.rint(unwrapped - np.polyval(np.polyfit(index, unwrapped, 1), index)).astype(int)
    values, counts = np.unique(residual, return_counts=True)
    return {int(value): int(count) for value, count in zip(values, counts)}


def lane_bit_check(sent, words):
    """Bits, errors and slips of data ports against the sent bits.

    words holds (d, index of the sent bit on each data port) for every lane word. A slip is
    a step other than one bit between successive data bits in time order.
    """
    if not words:
        raise ValueError("no lane words to check")
    indices, received = [], []
    for d, ports in words:
        if len(ports) != 8:
            raise ValueError("a lane word names %d sent bits, not 8" % len(ports))
        for port in DATA_ORDER:
            indices.append(ports[port])
            received.append((d >> port) & 1)
    indices = np.array(indices)
    if indices.min() < 0 or indices.max() >= len(sent):
        raise ValueError("the lane sampled bits it has not sent (index %d to %d of %d)"
                         % (indices.min(), indices.max(), len(sent)))
    errors = int(np.count_nonzero(np.asarray(sent)[indices] != np.array(received)))
    slips = int(np.count_nonzero(np.diff(indices) != 1))
    return {"bits": len(indices), "bit_errors": errors, "slips": slips}


# LANE CONTROLS AND FLAGS

def sign_change_fault(before, after):
    """Why a change of the sign lines between two successive ck250 edges is wrong, or None.

    Lines are (t, si, sq). si may move only while all 16 t lines are high on both edges, and
    sq only while all are low, because only then does that axis carry no current.
    """
    for lines in (before, after):
        if len(lines) != 3 or not 0 <= lines[0] < (1 << UNITS) or lines[1] not in (0, 1) or lines[2] not in (0, 1):
            raise ValueError("lines %r are not (t, si, sq)" % (lines,))
    full = (1 << UNITS) - 1
    for name, index, idle in (("si", 1, full), ("sq", 2, 0)):
        if before[index] != after[index] and (before[0] != idle or after[0] != idle):
            return ("%s moved from %d to %d while its axis carried current (t 0x%04x before, 0x%04x after)"
                    % (name, before[index], after[index], before[0], after[0]))
    return None


def line_changes(lines, first, last):
    """Cycles from first to last - 1 whose lines differ from the cycle before."""
    if not 0 < first < last <= len(lines):
        raise ValueError("cycles %d to %d lie outside the %d recorded" % (first, last, len(lines)))
    if any(value is None for value in lines[first - 1:last]):
        raise ValueError("unknown lines between cycles %d and %d" % (first - 1, last))
    return sum(lines[cycle] != lines[cycle - 1] for cycle in range(first, last))


def flag_changes(trace, first=0):
    """(cycle, new value) wherever a flag traced once a cycle changes, from cycle first on."""
    return [(cycle, trace[cycle]) for cycle in range(max(first, 1), len(trace))
            if trace[cycle] != trace[cycle - 1]]


def state_runs(samples):
    """Runs of equal states in (cycle, state) samples, as (state, first cycle, last cycle)."""
    runs = []
    for cycle, state in samples:
        if runs and runs[-1][0] == state:
            runs[-1] = (state, runs[-1][1], cycle)
        else:
            runs.append((state, cycle, cycle))
    return runs


def count_path(runs, path):
    """Times the states of path follow one another directly in the runs."""
    states = [state for state, _, _ in runs]
    if not path:
        raise ValueError("an empty path")
    return sum(states[start:start + len(path)] == list(path) for start in range(len(states) - len(path) + 1))
