import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "channel" / "gen_channel.py"

BIT = 500e-12
RAMP = 100e-12          # 0 to 100 %, which is 60 ps from 20 to 80 %
CENTRE = 1e-9           # middle of the bit
STEP = 2e-12
TAIL = 10e-9            # simulated beyond the channel delay

spec = importlib.util.spec_from_file_location("gen_channel", GENERATOR)
gen_channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_channel)


# HELPERS

def fft_pulse(s21_of, duration=256e-9):
    """Far-end differential pulse for a 1 V differential EMF, 50 ohm a side."""
    count = int(round(duration / STEP))
    freq = np.fft.rfftfreq(count, STEP)
    source = BIT * np.sinc(freq * BIT) * np.sinc(freq * RAMP) * np.exp(-2j * np.pi * freq * CENTRE)
    response = np.fft.irfft(source * s21_of(freq) / 2, count) / STEP
    return np.arange(count) * STEP, response


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder)}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def bench_deck(channel, netlist):
    edge = [CENTRE - BIT / 2 - RAMP / 2, CENTRE - BIT / 2 + RAMP / 2,
            CENTRE + BIT / 2 - RAMP / 2, CENTRE + BIT / 2 + RAMP / 2]

    def pwl(level):
        points = [(0, 0), (edge[0], 0), (edge[1], level), (edge[2], level), (edge[3], 0)]
        return " ".join(f"{t:.4g} {v:g}" for t, v in points)

    stop = channel.delay + TAIL
    return f"""{channel.subckt} pulse and loss
.include {netlist}
VP sp 0 dc 0 ac 0.5 pwl({pwl(0.5)})
VN sn 0 dc 0 ac 0.5 180 pwl({pwl(-0.5)})
RSP sp inp 50
RSN sn inn 50
RLP outp 0 50
RLN outn 0 50
X1 inp inn outp outn {channel.subckt}
.control
ac lin 1 1e9 1e9
let loss = -db(2 * (v(outp) - v(outn)))
print loss
tran {STEP:g} {stop:g} 0 {STEP:g}
let vd = v(outp) - v(outn)
wrdata pulse.txt vd
.endc
.end
"""


def figure(stdout, name):
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"{name} not printed:\n{stdout}")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    result = subprocess.run([sys.executable, str(GENERATOR), str(folder)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.fixture(scope="module")
def simulated(generated):
    runs = {}
    for name, channel in gen_channel.CHANNELS.items():
        netlist = generated / f"{name}.spice"
        work = generated / f"run_{name}"
        stdout = run_ngspice(bench_deck(channel, netlist), work)
        data = np.loadtxt(work / "pulse.txt")
        runs[name] = (figure(stdout, "loss"), data[:, 0], data[:, 1])
    return runs


# FFT REFERENCE

def test_fft_pulse_of_a_thru_is_half_the_source():
    time, pulse = fft_pulse(lambda f: np.ones_like(f, dtype=complex))
    assert pulse.max() == pytest.approx(0.5, abs=1e-3)
    high = time[pulse > 0.25]
    assert high[0] == pytest.approx(CENTRE - BIT / 2, abs=2 * STEP)
    assert high[-1] == pytest.approx(CENTRE + BIT / 2, abs=2 * STEP)


# GENERATED CHANNELS

@pytest.mark.parametrize("name, target", [("long", 14.0), ("short", 5.0)])
def test_ladder_loss_at_1ghz(simulated, name, target):
    loss = simulated[name][0]
    assert loss == pytest.approx(target, abs=0.5)


@pytest.mark.parametrize("name", ["long", "short"])
def test_pulse_matches_fft_of_analytic_s21(simulated, name):
    channel = gen_channel.CHANNELS[name]
    ladder = gen_channel.design(channel)
    time, reference = fft_pulse(lambda f: gen_channel.analytic_s21(channel, ladder.r_skin, f))
    _, sim_time, sim_pulse = simulated[name]

    window = (time >= sim_time[0]) & (time <= sim_time[-1])
    time, reference = time[window], reference[window]
    simulated_pulse = np.interp(time, sim_time, sim_pulse)

    peak = reference.max()
    arrival = time[np.argmax(reference > 0.02 * peak)]
    body = time >= arrival - 0.5e-9
    error = simulated_pulse[body] - reference[body]

    assert peak > 0.05
    assert abs(simulated_pulse.max() - peak) < 0.05 * peak
    assert abs(time[np.argmax(simulated_pulse)] - time[np.argmax(reference)]) < 20e-12
    assert np.sqrt(np.mean(error ** 2)) < 0.03 * peak


def test_long_channel_loses_more_and_arrives_later(simulated):
    long_time = simulated["long"][1][np.argmax(simulated["long"][2])]
    short_time = simulated["short"][1][np.argmax(simulated["short"][2])]
    assert simulated["long"][2].max() < simulated["short"][2].max()
    assert long_time > short_time + 1e-9


# COMMAND LINE

def test_missing_output_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "absent")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert not (tmp_path / "absent").exists()


def test_unknown_channel_fails(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path), "--channel", "medium"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "unknown channel medium" in result.stderr
    assert list(tmp_path.iterdir()) == []
