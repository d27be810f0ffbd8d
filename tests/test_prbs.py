import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import prbs  # noqa: E402


# HELPERS

def read_sources(path):
    """PWL corners of every source in the include, by instance name."""
    text = Path(path).read_text().replace("\n+", " ")
    sources = {}
    for line in text.splitlines():
        found = re.match(r"^(\w+)\s+(\w+)\s+(\w+)\s+pwl\((.*)\)\s*$", line.strip(), re.IGNORECASE)
        if not found:
            continue
        fields = found.group(4).split()
        times = [float(field.rstrip("p")) * 1e-12 for field in fields[0::2]]
        values = [float(field) for field in fields[1::2]]
        sources[found.group(1).lower()] = (found.group(2), found.group(3), np.array(times), np.array(values))
    return sources


def mid_bit_levels(times, values, period, count):
    return np.interp((np.arange(count) + 0.5) * period, times, values)


# SEQUENCE

def test_first_bits_from_all_ones():
    # b[n] = b[n-7] xor b[n-6] worked by hand from a register of ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert prbs.prbs7(0x7F, len(expected)) == expected


def test_period_and_balance():
    bits = prbs.prbs7(0x35, 3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert bits[:127] != bits[1:128]


def test_recurrence():
    bits = prbs.prbs7(0x11, 400)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))


def test_longest_runs():
    bits = prbs.prbs7(prbs.DEFAULT_SEED, 127)
    text = "".join(map(str, bits + bits))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_zero_seed_rejected():
    with pytest.raises(ValueError):
        prbs.prbs7(0, 10)


@pytest.mark.parametrize("first", [0, 1])
def test_first_bit_choice_is_a_shift(first):
    bits = prbs.sent_bits(first=first, nbits=127)
    assert bits[0] == first
    period = prbs.prbs7(prbs.DEFAULT_SEED, 127)
    assert any(bits == period[k:] + period[:k] for k in range(127))


# SPICE INCLUDE

def test_transmitter_levels_and_edges(tmp_path):
    out = tmp_path / "stimulus.spice"
    assert prbs.main([str(out), "--bits", "40"]) == 0
    sources = read_sources(out)
    bits = np.array(prbs.sent_bits(nbits=40))

    nodes_p = sources["vtxp"][:2]
    nodes_n = sources["vtxn"][:2]
    assert nodes_p == ("outp", "0") and nodes_n == ("outn", "0")
    _, _, times, positive = sources["vtxp"]
    _, _, times_n, negative = sources["vtxn"]

    # midpoint for the operating point, then 0.8 V of open-circuit swing a side
    assert positive[0] == pytest.approx(0.6) and negative[0] == pytest.approx(0.6)
    levels = mid_bit_levels(times, positive, prbs.UI, 40)
    assert levels == pytest.approx(0.6 + 0.4 * (2 * bits - 1))
    differential = levels - mid_bit_levels(times_n, negative, prbs.UI, 40)
    assert differential == pytest.approx(0.8 * (2 * bits - 1))

    # every edge starts on a bit boundary and takes 100 ps from 0 to 100%
    assert times[1] == pytest.approx(100e-12)
    ramps = np.nonzero(np.diff(positive) != 0)[0]
    assert np.diff(times)[ramps] == pytest.approx(100e-12)
    starts = times[ramps] / prbs.UI
    assert starts == pytest.approx(np.round(starts))
    assert np.all(bits[np.round(starts[1:]).astype(int)] != bits[np.round(starts[1:]).astype(int) - 1])


def test_first_option_sets_the_first_level(tmp_path):
    for first, sign in [(0, -1), (1, 1)]:
        out = tmp_path / ("first%d.spice" % first)
        prbs.main([str(out), "--bits", "20", "--first", str(first)])
        _, _, times, positive = read_sources(out)["vtxp"]
        assert np.interp(0.5 * prbs.UI, times, positive) == pytest.approx(0.6 + sign * 0.4)


def test_aggressor(tmp_path):
    out = tmp_path / "stimulus.spice"
    prbs.main([str(out), "--bits", "40"])
    node_p, node_n, times, current = read_sources(out)["iaggressor"]
    assert (node_p, node_n) == ("p", "n")
    assert current[0] == 0.0

    count = 20  # 40 bits of 500 ps at 1 Gb/s
    expected = 10e-3 * np.array(prbs.prbs7(prbs.AGGRESSOR_SEED, count))
    assert mid_bit_levels(times, current, 1e-9, count) == pytest.approx(expected)
    ramps = np.nonzero(np.diff(current) != 0)[0]
    assert np.diff(times)[ramps] == pytest.approx(100e-12)
    assert times[-1] <= 40 * prbs.UI + 100e-12
