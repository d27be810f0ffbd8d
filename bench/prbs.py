#!/usr/bin/env python3
import argparse
import math
import os
import sys

UI = 500e-12
NBITS = 260
DEFAULT_SEED = 0x7F
PERIOD = 127

# TRANSMITTER
TX_EDGE = 100e-12  # linear 0-100% ramp, 60 ps from 20 to 80%
TX_MIDPOINT = 0.6
TX_SWING = 0.4  # open-circuit, each side about its midpoint

# AGGRESSOR
AGGRESSOR_SEED = 0x2B
AGGRESSOR_BIT = 1e-9
AGGRESSOR_EDGE = 100e-12
AGGRESSOR_CURRENT = 10e-3


def prbs7(seed, n):
    """Bits of x^7 + x^6 + 1 from a 7-bit Fibonacci register, new bit first out."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def advance(seed, steps):
    state = seed & 0x7F
    for _ in range(steps):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
    return state


def seed_for_first(first, seed=DEFAULT_SEED):
    """The register state, reached from seed, whose first bit out equals first."""
    for steps in range(PERIOD):
        state = advance(seed, steps)
        if prbs7(state, 1)[0] == first:
            return state
    raise ValueError("no PRBS7 state gives a first bit of %r" % first)


def pattern_seed(seed=None, first=None):
    seed = DEFAULT_SEED if seed is None else seed
    if first is not None:
        seed = seed_for_first(first, seed)
    return seed


def sent_bits(seed=None, first=None, nbits=NBITS):
    return prbs7(pattern_seed(seed, first), nbits)


def nrz_points(bits, period, edge, low, high, start):
    """PWL corners of an NRZ stream whose edge k starts at k * period."""
    points = [(0.0, start)]
    level = start
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target == level:
            continue
        t = k * period
        if t > points[-1][0]:
            points.append((t, level))
        points.append((t + edge, target))
        level = target
    return points


def pwl(points):
    fields = ["%.6gp %.6g" % (t * 1e12, v) for t, v in points]
    lines = []
    for i in range(0, len(fields), 6):
        lines.append("+ " + " ".join(fields[i:i + 6]))
    return "\n".join(lines)


def stimulus(bits, aggressor_bits):
    positive = nrz_points(bits, UI, TX_EDGE, TX_MIDPOINT - TX_SWING,
                          TX_MIDPOINT + TX_SWING, TX_MIDPOINT)
    negative = [(t, 2 * TX_MIDPOINT - v) for t, v in positive]
    aggressor = nrz_points(aggressor_bits, AGGRESSOR_BIT, AGGRESSOR_EDGE,
                           0.0, AGGRESSOR_CURRENT, 0.0)
    return "\n".join([
        ".subckt prbs_tx outp outn",
        "vtxp outp 0 pwl(",
        pwl(positive) + " )",
        "vtxn outn 0 pwl(",
        pwl(negative) + " )",
        ".ends prbs_tx",
        "",
        ".subckt prbs_aggressor p n",
        "iaggressor p n pwl(",
        pwl(aggressor) + " )",
        ".ends prbs_aggressor",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS7 transmitter and supply aggressor as a SPICE include")
    parser.add_argument("output")
    parser.add_argument("--bits", type=int, default=NBITS)
    parser.add_argument("--first", type=int, choices=(0, 1))
    parser.add_argument("--seed", type=lambda text: int(text, 0))
    args = parser.parse_args(argv)

    if args.bits < 1:
        parser.error("--bits must be positive")
    if args.seed is not None and not 0 < args.seed < 128:
        parser.error("--seed must be a nonzero 7-bit value")

    seed = pattern_seed(args.seed, args.first)
    bits = prbs7(seed, args.bits)
    aggressor_count = math.ceil(args.bits * UI / AGGRESSOR_BIT - 1e-9)
    aggressor_bits = prbs7(AGGRESSOR_SEED, aggressor_count)

    # The header names the pattern so that a post script run by hand can be given the same options.
    header = "* PRBS7 x^7+x^6+1, seed 0x%02X, %d bits at %g ps, first bit %d\n" % (
        seed, args.bits, UI * 1e12, bits[0])
    folder = os.path.dirname(args.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(header + stimulus(bits, aggressor_bits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
