import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
NETLIST = ROOT / "build" / "netlist"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice"
DECKS = ["ctle.sp", "la.sp", "sampler.sp", "cml2cmos.sp"]


# DECK TEXT

def read(name):
    return (BENCH / name).read_text()


def supply_drops(text):
    """Supply steps below the corner's vdd at which a deck reads its margins, in volts."""
    found = re.findall(r"^\s*foreach drop ((?:[0-9.]+ ?)+)$", text, re.M)
    if len(found) != 1:
        raise ValueError("the deck has no single foreach drop loop over the supply")
    return [float(word) for word in found[0].split()]


def margin_figures(text):
    """Printed margin figure to its place in the list of margins (1 is the first supply)."""
    figures = dict((name, int(place)) for name, place in
                   re.findall(r"^let (sat_margin\w*_mv) = 1000 \* \$margins\[(\d)\]$", text, re.M))
    if set(figures) != {"sat_margin_mv", "sat_margin_trough_mv"}:
        raise ValueError("the deck does not print both margins from its list")
    return figures


def listed_devices(text, instance):
    """Devices of one instance that the deck's margin loop reads."""
    found = re.search(r"^\s*foreach device ([\w. ]+)\n\s*let gap = @n\.%s\.\{\$device\}\." % instance,
                      text, re.M)
    if not found:
        raise ValueError("no margin loop over the devices of %s" % instance)
    return set(found.group(1).split())


def working_nmos(text):
    """nMOS devices of a cell netlist that carry signal or tail current: no diodes, no switches
    driven by the long setting."""
    devices = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][:2] != "XM" or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate = fields[1], fields[2]
        if drain == gate or gate == "long":
            continue
        devices.add(fields[0].lower())
    if not devices:
        raise ValueError("no working nMOS in the netlist")
    return devices


def netlist(cell):
    path = NETLIST / ("%s.spice" % cell)
    if not path.exists():
        raise FileNotFoundError("%s is missing: run make netlist" % path)
    return path.read_text()


def clock_levels(text):
    """Static clock sources of a deck that loads the LA with samplers."""
    levels = dict(re.findall(r"^v(ck[pn]) ck[pn] 0 (\S+)$", text, re.M))
    if set(levels) != {"ckp", "ckn"}:
        raise ValueError("the deck has no static ckp and ckn sources")
    return {name: float(value) for name, value in levels.items()}


def clock_params(text):
    found = re.search(r"^\.param ckcm=([0-9.]+) ckpp=([0-9.]+)$", text, re.M)
    if not found:
        raise ValueError("the deck has no ckcm and ckpp parameters")
    return float(found.group(1)), float(found.group(2))


def block(text, heading):
    """Lines of a deck from a comment heading to the next blank line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "* " + heading:
            body = []
            for rest in lines[index + 1:]:
                if not rest.strip():
                    return "\n".join(body)
                body.append(rest.strip())
    raise ValueError("no block %s in the deck" % heading)


# SUPPLY STEPS

@pytest.mark.parametrize("name", DECKS)
def test_margins_are_read_at_the_supply_and_the_trough(name):
    text = read(name)
    assert supply_drops(text) == [0.0, 0.03]
    assert margin_figures(text) == {"sat_margin_mv": 1, "sat_margin_trough_mv": 2}


def test_swapped_margins_are_caught():
    text = read("ctle.sp")
    swapped = text.replace("$margins[1]", "$margins[x]").replace("$margins[2]", "$margins[1]")
    swapped = swapped.replace("$margins[x]", "$margins[2]")
    assert margin_figures(swapped) == {"sat_margin_mv": 2, "sat_margin_trough_mv": 1}


def test_a_trough_of_60_mv_is_caught():
    assert supply_drops(read("la.sp").replace("foreach drop 0 0.03", "foreach drop 0 0.06")) != [0.0, 0.03]


@pytest.mark.parametrize("text", ["op\n", "foreach drop 0 0.03\nforeach drop 0 0.03\n"])
def test_a_deck_without_one_supply_loop_fails(text):
    with pytest.raises(ValueError, match="foreach drop"):
        supply_drops(text)


def test_a_deck_without_the_trough_figure_fails():
    with pytest.raises(ValueError, match="both margins"):
        margin_figures("let sat_margin_mv = 1000 * $margins[1]\n")


# DEVICES IN THE MARGIN

def test_ctle_margin_covers_every_working_device():
    stage = working_nmos(netlist("ctle_stage"))
    assert stage == {"xm1", "xm2", "xm4", "xm5"}
    expected = {"%s.%s" % (instance, device) for instance in ("xstage1", "xstage2") for device in stage}
    assert listed_devices(read("ctle.sp"), "xctle") == expected


def test_la_margin_covers_every_working_device():
    stage = working_nmos(netlist("la_stage"))
    loop = working_nmos(netlist("offset_loop"))
    expected = {"xstage%d.%s" % (k, device) for k in (1, 2, 3) for device in stage}
    expected |= {"xoffset.%s" % device for device in loop}
    assert listed_devices(read("la.sp"), "xla") == expected


def judged_samplers(text):
    found = re.search(r"^\s*foreach sampler ([\w ]+)\n\s*foreach latch xmaster xslave\n\s*let tail_gap",
                      text, re.M)
    if not found:
        raise ValueError("no tail margin loop over the samplers")
    return set(found.group(1).split())


def test_sampler_margin_takes_every_sampler_on_the_la():
    text = read("sampler.sp")
    on_the_la = set(re.findall(r"^(xs[de][01]) smp smn ", text, re.M))
    assert on_the_la == {"xsd0", "xsd1", "xse0", "xse1"}
    assert judged_samplers(text) == on_the_la


def test_a_sampler_left_out_of_the_margin_is_caught():
    text = read("sampler.sp").replace("foreach sampler xsd0 xsd1 xse0 xse1\n    foreach latch",
                                      "foreach sampler xsd0 xsd1\n    foreach latch")
    assert "xse0" not in judged_samplers(text)
    with pytest.raises(ValueError, match="no tail margin loop"):
        judged_samplers("op\n")


def test_c2c_margin_covers_both_converters_front_ends():
    text = read("cml2cmos.sp")
    assert re.search(r"^\s*foreach converter xdut xdata$", text, re.M)
    assert re.search(r"^\s*foreach device xm1 xm2 xm3$", text, re.M)


def test_a_dropped_device_is_caught():
    text = read("ctle.sp").replace(" xstage2.xm5\n", "\n")
    assert "xstage2.xm5" not in listed_devices(text, "xctle")


def test_garbled_netlist_and_deck_fail_clearly():
    with pytest.raises(ValueError, match="no working nMOS"):
        working_nmos("XR1 vdd outn vss rppd w=4e-6 l=1.654e-6 m=1 b=0\n")
    with pytest.raises(ValueError, match="no margin loop"):
        listed_devices("op\n", "xctle")


# CLOCK LEVELS
# The clock arrives AC coupled on a ground-referenced common mode, so no bench may tie it to vdd.

@pytest.mark.parametrize("name", ["ctle.sp", "la.sp"])
def test_static_sampler_clocks_sit_at_the_clock_peaks(name):
    common, swing = clock_params(read("sampler.sp"))
    levels = clock_levels(read(name))
    assert levels["ckp"] == pytest.approx(common - swing / 4)
    assert levels["ckn"] == pytest.approx(common + swing / 4)


def test_converter_and_sampler_share_the_clock():
    assert clock_params(read("cml2cmos.sp")) == clock_params(read("sampler.sp"))


def test_a_clock_tied_to_vdd_fails():
    text = read("ctle.sp").replace("vckp ckp 0 0.6425", "vckp ckp 0 {vdd - 0.45}")
    with pytest.raises(ValueError):
        clock_levels(text)


# CLOCK MEASUREMENT, KNOWN ANSWERS
# The sampler deck's own lines run on ideal sines: a 1 GHz sine spends 2 asin(0.6) / (2 pi f)
# between 20 and 80 % of its swing.

STUB = """clock stub
vckp ckp 0 sin(0.85 {quarter} {frequency} 0 0 -90)
vckn ckn 0 sin(0.85 {negative} {frequency} 0 0 -90)
.control
tran 2p 16.5n
let clock = v(ckp) - v(ckn)
{body}
echo "clock_mvppd = $&clock_mvppd"
echo "clock_rise_ps = $&clock_rise_ps"
.endc
.end
"""


def run_clock(folder, amplitude, frequency):
    body = block(read("sampler.sp"), "CLOCK AT THE PINS")
    deck = folder / "clock.sp"
    deck.write_text(STUB.format(quarter=amplitude / 4, negative=-amplitude / 4, frequency=frequency,
                                body=body))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return dict((name, float(value)) for name, value in
                re.findall(r"^(clock_\w+) = (\S+)$", done.stdout, re.M))


def test_clock_amplitude_and_edge_by_hand(tmp_path):
    figures = run_clock(tmp_path, 0.92, 1e9)
    assert figures["clock_mvppd"] == pytest.approx(920, rel=0.005)
    assert figures["clock_rise_ps"] == pytest.approx(204.8, abs=2)


def test_half_the_frequency_doubles_the_edge(tmp_path):
    figures = run_clock(tmp_path, 0.46, 0.5e9)
    assert figures["clock_mvppd"] == pytest.approx(460, rel=0.005)
    assert figures["clock_rise_ps"] == pytest.approx(409.7, abs=4)


def test_a_dead_clock_gives_no_figure(tmp_path):
    assert "clock_rise_ps" not in run_clock(tmp_path, 0.0, 1e9)


# MARGIN LOOP, BOTH ORDERS
# The CTLE deck's own loop on two stub stages whose devices sit at chosen drain voltages: it must
# return the device with the least room over saturation, wherever that device is.

LOOP_STUB = """margin stub
.lib cornerMOSlv.lib mos_tt
.subckt stub_stage d1 d2 d4 d5 vss
vg g vss 0.8
xm1 d1 g vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xm2 d2 g vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xm4 d4 g vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xm5 d5 g vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
.ends
.subckt stub_ctle a1 a2 a4 a5 b1 b2 b4 b5 vss
xstage1 a1 a2 a4 a5 vss stub_stage
xstage2 b1 b2 b4 b5 vss stub_stage
.ends
{sources}
xctle a1 a2 a4 a5 b1 b2 b4 b5 0 stub_ctle
.control
op
{loop}
echo "loop_margin = $&margin"
echo "direct_margin = $&direct"
.endc
.end
"""


def run_loop(folder, drains):
    text = read("ctle.sp")
    start = text.index("  let margin = 1\n")
    end = text.index("  set margins")
    loop = text[start:end]
    nets = ["a1", "a2", "a4", "a5", "b1", "b2", "b4", "b5"]
    sources = "\n".join("v%s %s 0 %g" % (net, net, drain) for net, drain in zip(nets, drains))
    worst = nets[drains.index(min(drains))]
    name = "@n.xctle.xstage%d.xm%s.nsg13_lv_nmos" % (1 if worst[0] == "a" else 2, worst[1])
    loop += "let direct = %s[vds] - %s[vdss]\n" % (name, name)
    deck = folder / "loop.sp"
    deck.write_text(LOOP_STUB.format(sources=sources, loop=loop))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join("osdi '%s'\n" % path for path in sorted((MODELS / "osdi").glob("*.osdi")))
        + "setcs sourcepath = ( $sourcepath %s )\n" % (MODELS / "models"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2"))
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+_margin) = (\S+)$", done.stdout, re.M))
    assert set(figures) == {"loop_margin", "direct_margin"}, done.stdout[-2000:]
    return figures


@pytest.mark.parametrize("drains", [
    [0.20, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6],
    [0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.20],
    [0.6, 0.6, 0.6, 0.45, 0.6, 0.6, 0.25, 0.6],
])
def test_margin_loop_finds_the_worst_device(tmp_path, drains):
    figures = run_loop(tmp_path, drains)
    assert figures["loop_margin"] == pytest.approx(figures["direct_margin"], abs=1e-9)
    assert figures["loop_margin"] < 0.2
