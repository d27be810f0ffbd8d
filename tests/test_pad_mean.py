import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "channel"))

import lane_measure as measure  # noqa: E402
import prbs  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice"
VCM = 0.84
BITS = 2 * prbs.PERIOD + 8

# The lane bench's transmitter, board and pads around the real termination cell. The coupling
# capacitors must start with no charge of the first bit, whatever that bit is.
DECK = """pad mean with the first bit at {first}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {source}
.include {channel}
.include {term}
xtx tx_p tx_n prbs_tx
rtxp tx_p txo_p 50
rtxn tx_n txo_n 50
ctxp txo_p 0 200f
ctxn txo_n 0 200f
xchannel txo_p txo_n ch_p ch_n channel_long
cacp ch_p padp 100n
cacn ch_n padn 100n
cpadp padp 0 200f
cpadn padn 0 200f
xterm padp padn vcm 0 rx_term
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 2.5k
.control
tran 10p {stop} 0 20p
let pad = v(padp) - v(padn)
set wr_singlescale
set wr_vecnames
wrdata pad.txt pad
.endc
.end
"""


def build():
    for target in ("build/channel/long.spice", "build/netlist/rx_term.spice"):
        if not (ROOT / target).exists():
            subprocess.run(["make", "-C", str(ROOT), target], check=True, capture_output=True)


def run_pad(folder, first, held=False):
    source = folder / ("source%d.spice" % first)
    subprocess.run([sys.executable, str(ROOT / "bench/prbs.py"), str(source), "--first", str(first),
                    "--bits", str(BITS)], check=True, capture_output=True)
    if held:
        # the faulty bench: both sides rest at the first bit's level for the operating point
        text = source.read_text()
        for side, sign in (("vtxp", 1), ("vtxn", -1)):
            level = prbs.TX_MIDPOINT + sign * prbs.TX_SWING * (1 if first else -1)
            start = "%s out%s 0 pwl(\n+ 0p %g" % (side, side[-1], prbs.TX_MIDPOINT)
            assert start in text, "the source no longer starts as this test expects"
            text = text.replace(start, "%s out%s 0 pwl(\n+ 0p %g" % (side, side[-1], level))
        source.write_text(text)

    deck = folder / ("pad%d.sp" % first)
    deck.write_text(DECK.format(first=first, source=source, channel=ROOT / "build/channel/long.spice",
                                term=ROOT / "build/netlist/rx_term.spice", vcm=VCM,
                                stop="%gn" % (BITS * prbs.UI * 1e9 + 6)))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join("osdi '%s'\n" % path for path in sorted((MODELS / "osdi").glob("*.osdi")))
        + "setcs sourcepath = ( $sourcepath %s )\n" % (MODELS / "models"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2"))
    assert done.returncode == 0 and (folder / "pad.txt").exists(), done.stdout[-2000:]

    table = np.loadtxt(folder / "pad.txt", skiprows=1)
    t, pad = table[:, 0], table[:, 1]
    sent = prbs.sent_bits(first=first, nbits=BITS)
    delay = measure.latency(t, pad, sent, prbs.UI, (t[0], t[-1]))
    return measure.mean(t, pad, delay, delay + 2 * prbs.PERIOD * prbs.UI) * 1e3


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("pad_mean")
    build()
    return place


@pytest.mark.parametrize("first", [0, 1])
def test_pad_mean_within_10_mv(folder, first):
    assert abs(run_pad(folder, first)) < 10


@pytest.mark.parametrize("first", [0, 1])
def test_held_first_bit_is_caught(folder, first):
    # the capacitors keep the first bit's level, so the pad rides off centre against it
    mean = run_pad(folder, first, held=True)
    assert abs(mean) > 100
    assert (mean < 0) == (first == 1)
