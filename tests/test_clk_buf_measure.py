import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "clk_buf.sp"

# Ideal waveforms in place of the buffers: the bench's own control block reads them. The next
# stage's input is a 1 GHz sine of amplitude 0.4 V with a differential offset.
SOURCES = """clk_buf measurement on known waveforms
bip inp 0 v = 0.85 + 0.15*sin(6.2831853e9*time)
bin inn 0 v = 0.85 - 0.15*sin(6.2831853e9*time)
bop outp 0 v = 0.70 + 0.2*sin(6.2831853e9*(time - 70e-12))
bon outn 0 v = 0.70 - 0.2*sin(6.2831853e9*(time - 70e-12))
bnp nextp 0 v = 0.85 + {offset}/2 + {amplitude}/2*sin(6.2831853e9*time)
bnn nextn 0 v = 0.85 - {offset}/2 - {amplitude}/2*sin(6.2831853e9*time)
"""


def control_block():
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not match:
        raise ValueError("bench/clk_buf.sp has no control block")
    return match.group(0)


def run(tmp_path, offset, amplitude=0.4):
    deck = SOURCES.format(offset=offset, amplitude=amplitude) + control_block() + "\n.end\n"
    path = tmp_path / "measure.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return result, figures


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_the_smaller_peak_is_the_amplitude(tmp_path, offset):
    result, figures = run(tmp_path, offset)
    assert figures["amplitude_mv"] == pytest.approx(380, abs=2)


def test_edge_and_delay_of_known_waves(tmp_path):
    result, figures = run(tmp_path, 0.0)
    # 20 to 80 % of a sine's peak to peak is 2 asin(0.6) of its radian period
    assert figures["edge_ps"] == pytest.approx(1e12 * 2 * math.asin(0.6) / 6.2831853e9, abs=3)
    assert figures["delay_ps"] == pytest.approx(70, abs=3)
    assert figures["swing_mvpp"] == pytest.approx(800, abs=5)


def test_a_flat_next_input_fails(tmp_path):
    result, figures = run(tmp_path, 0.0, amplitude=0.0)
    assert re.search(r"failed|error", result.stdout + result.stderr, re.I)
