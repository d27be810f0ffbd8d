#!/usr/bin/env python3

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0

Z_REF = 50.0
SECTIONS = 16
LADDER_DELAY = 0.2e-9
LOSS_FREQUENCY = 1e9

# Fixed real poles of the excess-propagation fit, 7 from 2 MHz to 20 GHz.
# Faster poles would leave R-L and R-C time constants of a picosecond or
# less, which ring under trapezoidal integration at the lane's time step.
POLES_HZ = np.logspace(np.log10(2e6), np.log10(20e9), 7)
FIT_HZ = np.logspace(6, np.log10(30e9), 400)
DEBYE_LOW_HZ = 1e3
DEBYE_HIGH_HZ = 1e12


@dataclass(frozen=True)
class Channel:
    name: str
    subckt: str
    kind: str
    length: float           # m
    delay_per_m: float      # s/m
    r_dc: float             # ohm/m
    tan_delta: float
    loss_db: float          # differential insertion loss at 1 GHz
    connector_l: float = 0.0  # H, split in two around the shunt C
    connector_c: float = 0.0  # F

    @property
    def delay(self):
        return self.length * self.delay_per_m

    @property
    def l_per_m(self):
        return Z_REF * self.delay_per_m

    @property
    def c_per_m(self):
        return self.delay_per_m / Z_REF


CHANNELS = {
    "long": Channel("long", "channel_long", "twinax cable with two connectors",
                    length=1.0, delay_per_m=4.2e-9, r_dc=0.9, tan_delta=3e-4,
                    loss_db=14.0, connector_l=1.2e-9, connector_c=0.3e-12),
    "short": Channel("short", "channel_short", "board trace",
                     length=0.3, delay_per_m=6.8e-9, r_dc=8.0, tan_delta=0.02,
                     loss_db=5.0),
}


# ANALYTIC MODEL

def line_constants(channel, r_skin, freq):
    """Per-metre series impedance and shunt admittance of the line.

    R(f) = R_dc + R_s sqrt(f), with the equal internal reactance that the skin
    effect carries, and L from the delay and 50 ohm. G(f) = 2 pi f C tan_delta
    with C taken at 1 GHz; the real part of C follows the wideband Debye form
    (falling with log f) because a constant C with that G is not causal and
    cannot be fitted by R-C branches.
    """
    freq = np.maximum(np.asarray(freq, dtype=float), 1e3)
    omega = 2 * np.pi * freq
    skin = r_skin * np.sqrt(freq)
    series = channel.r_dc + skin + 1j * (skin + omega * channel.l_per_m)
    shunt = 1j * omega * dielectric_capacitance(channel, freq)
    return series, shunt


def dielectric_capacitance(channel, freq):
    low, high = 2 * np.pi * DEBYE_LOW_HZ, 2 * np.pi * DEBYE_HIGH_HZ
    span = np.log(high / low)

    def shape(f):
        omega = 2 * np.pi * f
        return np.log((high + 1j * omega) / (low + 1j * omega)) / span

    # Im(shape) is -pi / (2 span) inside the band, which sets the step.
    step = channel.tan_delta * channel.c_per_m / (np.pi / (2 * span))
    reference = shape(LOSS_FREQUENCY)
    infinite = channel.c_per_m - step * reference.real
    return infinite + step * shape(np.asarray(freq, dtype=float))


def analytic_network(channel, r_skin, freq):
    """S-parameters (50 ohm) of connector, line and connector as an skrf Network."""
    freq = np.maximum(np.asarray(freq, dtype=float), 1e3)
    band = skrf.Frequency.from_f(freq, unit="Hz")
    series, shunt = line_constants(channel, r_skin, freq)
    cable = DefinedGammaZ0(band, z0_port=Z_REF, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt))
    network = cable.line(channel.length, "m")

    if channel.connector_c > 0:
        port = DefinedGammaZ0(band, z0_port=Z_REF, z0=Z_REF)
        half = port.inductor(channel.connector_l / 2)
        connector = half ** port.shunt_capacitor(channel.connector_c) ** half
        network = connector ** network ** connector
    network.name = f"{channel.name} analytic"
    return network


def analytic_s21(channel, r_skin, freq):
    return analytic_network(channel, r_skin, freq).s[:, 1, 0]


# LADDER REALIZATION

@dataclass
class Ladder:
    r_skin: float
    series_r: float         # ohm, whole ladder
    shunt_g: float          # S, whole ladder
    pair_r: np.ndarray      # ohm, whole ladder, one per pole
    poles: np.ndarray       # rad/s
    inductance: float       # H, whole ladder
    capacitance: float      # F, whole ladder


def excess_propagation(channel, r_skin, freq):
    """gamma * length less the delay that the lossless line carries."""
    series, shunt = line_constants(channel, r_skin, freq)
    omega = 2 * np.pi * np.maximum(freq, 1e3)
    return np.sqrt(series * shunt) * channel.length - 1j * omega * (channel.delay - LADDER_DELAY)


def fit_ladder(channel, r_skin):
    """Fit E(w) = e0 + s tau + sum a_k s / (s + p_k), with tau and a_k >= 0.

    The series branch carries Z_REF * E and the shunt branch E / Z_REF, so the
    ladder stays matched to 50 ohm however short its own delay tau is, and its
    propagation is exp(-E) ahead of the lossless delay. A plain ladder with the
    line's R and 0.2 ns of its L and C is far from matched and loses about 8 dB
    instead of 14 dB at 1 GHz.
    """
    excess = excess_propagation(channel, r_skin, FIT_HZ)
    s = 2j * np.pi * FIT_HZ
    poles = 2 * np.pi * POLES_HZ
    basis = np.hstack([s[:, None] / (s[:, None] + poles[None, :]), s[:, None] * 1e-9])
    weight = np.abs(analytic_s21(channel, r_skin, FIT_HZ)) ** 0.5

    e0 = channel.r_dc * channel.length / (2 * Z_REF)
    target = (excess - e0) * weight
    basis = basis * weight[:, None]
    system = np.vstack([basis.real, basis.imag])
    rhs = np.concatenate([target.real, target.imag])
    coefficients, _ = nnls(system, rhs)
    tau = coefficients[-1] * 1e-9

    return Ladder(r_skin=r_skin, series_r=Z_REF * e0, shunt_g=e0 / Z_REF,
                  pair_r=Z_REF * coefficients[:-1], poles=poles,
                  inductance=Z_REF * tau, capacitance=tau / Z_REF)


def ladder_series_z(ladder, s):
    pairs = ladder.pair_r[None, :] * s[:, None] / (s[:, None] + ladder.poles[None, :])
    return ladder.series_r + s * ladder.inductance + pairs.sum(axis=1)


def ladder_shunt_y(ladder, s):
    branch_g = ladder.pair_r / Z_REF ** 2
    branches = branch_g[None, :] * s[:, None] / (s[:, None] + ladder.poles[None, :])
    return ladder.shunt_g + s * ladder.capacitance + branches.sum(axis=1)


def ladder_s21(channel, ladder, freq):
    """S21 of the netlist as written, from a cascade of ABCD matrices."""
    freq = np.maximum(np.asarray(freq, dtype=float), 1e3)
    s = 2j * np.pi * freq
    one = np.ones_like(s)
    zero = np.zeros_like(s)

    def series(z):
        return np.array([[one, z], [zero, one]])

    def shunt(y):
        return np.array([[one, zero], [y, one]])

    def cascade(first, second):
        return np.einsum("ijf,jkf->ikf", first, second)

    z_section = ladder_series_z(ladder, s) / SECTIONS
    y_section = ladder_shunt_y(ladder, s) / SECTIONS
    total = shunt(y_section / 2)
    for index in range(SECTIONS):
        total = cascade(total, series(z_section))
        total = cascade(total, shunt(y_section if index < SECTIONS - 1 else y_section / 2))

    theta = -1j * s * (channel.delay - LADDER_DELAY)
    delay = np.array([[np.cos(theta), 1j * Z_REF * np.sin(theta)],
                      [1j * np.sin(theta) / Z_REF, np.cos(theta)]])
    total = cascade(total, delay)

    if channel.connector_c > 0:
        half = series(s * channel.connector_l / 2)
        connector = cascade(cascade(half, shunt(s * channel.connector_c)), half)
        total = cascade(cascade(connector, total), connector)

    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / Z_REF + c * Z_REF + d)


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def design(channel):
    """Find R_s so that the ladder meets the channel's loss at 1 GHz."""
    def miss(r_skin):
        ladder = fit_ladder(channel, r_skin)
        loss = insertion_loss_db(ladder_s21(channel, ladder, [LOSS_FREQUENCY]))[0]
        return loss - channel.loss_db

    r_skin = brentq(miss, 1e-5, 5e-2, xtol=1e-9)
    return fit_ladder(channel, r_skin)


# NETLIST

def number(value):
    return f"{value:.6g}"


def side_lines(channel, ladder, side):
    """Elements of one 50 ohm line from in<side> to out<side>."""
    pairs = [(r / SECTIONS, r / p / SECTIONS) for r, p in zip(ladder.pair_r, ladder.poles) if r > 1e-6]
    r_section = ladder.series_r / SECTIONS
    l_section = ladder.inductance / SECTIONS
    c_section = ladder.capacitance / SECTIONS
    g_section = ladder.shunt_g / SECTIONS
    connectors = channel.connector_c > 0
    head, tail = f"in{side}", f"out{side}"
    lines = []

    def node(index):
        if index == 0 and not connectors:
            return head
        return f"{side}{index}"

    def connector(label, start, end):
        middle = f"{side}c{label.lower()}"
        lines.append(f"LC{label}{side}a {start} {middle} {number(channel.connector_l / 2)}")
        lines.append(f"CC{label}{side} {middle} 0 {number(channel.connector_c)}")
        lines.append(f"LC{label}{side}b {middle} {end} {number(channel.connector_l / 2)}")

    def shunt(index, scale):
        here = node(index)
        lines.append(f"C{side}{index} {here} 0 {number(c_section * scale)}")
        if g_section > 0:
            lines.append(f"RG{side}{index} {here} 0 {number(1 / (g_section * scale))}")
        # dual of each series R-L pair: R' = Z0^2 / R, C' = L / Z0^2
        for k, (r_pair, l_pair) in enumerate(pairs):
            middle = f"{side}{index}d{k}"
            lines.append(f"RD{side}{index}_{k} {here} {middle} {number(Z_REF ** 2 / (r_pair * scale))}")
            lines.append(f"CD{side}{index}_{k} {middle} 0 {number(l_pair * scale / Z_REF ** 2)}")

    def series(index):
        chain = [node(index), f"{side}{index}r", f"{side}{index}l"]
        chain += [f"{side}{index}s{k}" for k in range(len(pairs) - 1)] + [node(index + 1)]
        lines.append(f"RS{side}{index} {chain[0]} {chain[1]} {number(r_section)}")
        lines.append(f"LS{side}{index} {chain[1]} {chain[2]} {number(l_section)}")
        for k, (r_pair, l_pair) in enumerate(pairs):
            lines.append(f"RP{side}{index}_{k} {chain[k + 2]} {chain[k + 3]} {number(r_pair)}")
            lines.append(f"LP{side}{index}_{k} {chain[k + 2]} {chain[k + 3]} {number(l_pair)}")

    if connectors:
        lines.append("* input connector")
        connector("I", head, node(0))

    lines.append("* ladder")
    shunt(0, 0.5)
    for index in range(SECTIONS):
        series(index)
        shunt(index + 1, 1.0 if index < SECTIONS - 1 else 0.5)

    lines.append("* bulk delay")
    delay_end = f"{side}t" if connectors else tail
    lines.append(f"T{side} {node(SECTIONS)} 0 {delay_end} 0 Z0={number(Z_REF)} "
                 f"TD={number(channel.delay - LADDER_DELAY)} rel=10")

    if connectors:
        lines.append("* output connector")
        connector("O", delay_end, tail)
    return lines


def subcircuit(channel, ladder):
    loss = insertion_loss_db(ladder_s21(channel, ladder, [LOSS_FREQUENCY]))[0]
    text = [
        f"* {channel.subckt}: {channel.kind}, {channel.length:g} m, "
        f"{channel.delay * 1e9:.2f} ns, {loss:.2f} dB at 1 GHz",
        "* Written by channel/gen_channel.py. Each side is a 50 ohm line to node 0.",
        f"* R_dc {channel.r_dc:g} ohm/m, R_s {ladder.r_skin:.4g} ohm/m/sqrt(Hz), "
        f"L {channel.l_per_m * 1e9:.4g} nH/m, C {channel.c_per_m * 1e12:.4g} pF/m, "
        f"tan_delta {channel.tan_delta:g}",
        f".subckt {channel.subckt} inp inn outp outn",
    ]
    for side in ("p", "n"):
        text.append(f"* SIDE {side.upper()}")
        text.extend(side_lines(channel, ladder, side))
    text.append(f".ends {channel.subckt}")
    return "\n".join(text) + "\n"


def write_channel(channel, folder):
    ladder = design(channel)
    path = Path(folder) / f"{channel.name}.spice"
    path.write_text(subcircuit(channel, ladder))
    return path, ladder


# NGSPICE AC OF THE LADDER

def ngspice_ac(netlist, channel, start=1e7, stop=5e9, points=40):
    """Differential S21 of the written subcircuit from an ngspice .ac run."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="channel_ac_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set num_threads=1\n")
        deck = f"""{channel.subckt} ac
.include {Path(netlist).resolve()}
VP sp 0 dc 0 ac 1
VN sn 0 dc 0 ac 1 180
RSP sp inp 50
RSN sn inn 50
RLP outp 0 50
RLN outn 0 50
X1 inp inn outp outn {channel.subckt}
.control
ac dec {points} {start:g} {stop:g}
let s21 = (v(outp) - v(outn))
wrdata ac.txt real(s21) imag(s21)
.endc
.end
"""
        (work / "ac.sp").write_text(deck)
        environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(work)}
        result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=300)
        output = work / "ac.txt"
        if result.returncode != 0 or not output.exists():
            raise RuntimeError(f"ngspice .ac of {channel.subckt} failed:\n{result.stdout}{result.stderr}")
        data = np.loadtxt(output)
    # Differential source EMF is 2 V, so S21 = 2 Vout / 2 V.
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


# PLOT

def plot_loss(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(5e9), 300)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {"long": "tab:red", "short": "tab:blue"}
    for name, (channel, ladder, netlist) in results.items():
        network = analytic_network(channel, ladder.r_skin, freq)
        axes.semilogx(network.f, -network.s_db[:, 1, 0], color=colours[name],
                      label=f"{name}, analytic (scikit-rf)")
        ac_freq, ac_s21 = ngspice_ac(netlist, channel)
        axes.semilogx(ac_freq, insertion_loss_db(ac_s21), "o", markersize=3,
                      color=colours[name], label=f"{name}, ladder (ngspice .ac)")
    axes.axvline(LOSS_FREQUENCY, color="grey", linestyle="--", linewidth=1)
    axes.text(LOSS_FREQUENCY * 1.05, 1, "1 GHz", color="grey")
    axes.set_title("Channel loss, 50 ohm a side: analytic S21 and ngspice .ac of the ladder",
                   fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(1e7, 5e9)
    axes.set_ylim(0, None)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel subcircuits.")
    parser.add_argument("folder", help="output folder, which must exist (e.g. build/channel)")
    parser.add_argument("--channel", action="append", metavar="NAME",
                        help=f"channel to write, one of {', '.join(CHANNELS)} (default: all)")
    parser.add_argument("--plot", metavar="PNG", help="also write the insertion-loss plot")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    if not folder.exists():
        parser.error(f"output folder {folder} does not exist")
    if not folder.is_dir():
        parser.error(f"output folder {folder} is not a folder")
    names = args.channel or list(CHANNELS)
    unknown = [name for name in names if name not in CHANNELS]
    if unknown:
        parser.error(f"unknown channel {', '.join(unknown)}; known: {', '.join(CHANNELS)}")
    if args.plot and not Path(args.plot).resolve().parent.is_dir():
        parser.error(f"plot folder {Path(args.plot).parent} does not exist")

    results = {}
    for name in names:
        channel = CHANNELS[name]
        path, ladder = write_channel(channel, folder)
        loss = insertion_loss_db(ladder_s21(channel, ladder, [LOSS_FREQUENCY]))[0]
        print(f"{channel.subckt}: {path}, {loss:.2f} dB at 1 GHz, delay {channel.delay * 1e9:.2f} ns, "
              f"R_s {ladder.r_skin:.4g} ohm/m/sqrt(Hz)")
        results[name] = (channel, ladder, path)

    if args.plot:
        try:
            plot_loss(args.plot, results)
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
