import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "clock_dc.sp"
NETLIST = ROOT / "build" / "netlist"

# replica subcircuit, replica device, schematic cell, schematic device names
REPLICAS = [
    ("unit_replica", "xmia", "pi_slice", ["XMIA%d" % k for k in range(1, 17)]),
    ("unit_replica", "xmib", "pi_slice", ["XMIB%d" % k for k in range(1, 17)]),
    ("unit_replica", "xmqa", "pi_slice", ["XMQA%d" % k for k in range(1, 17)]),
    ("unit_replica", "xmqb", "pi_slice", ["XMQB%d" % k for k in range(1, 17)]),
    ("unit_replica", "xmu", "pi_slice", ["XMU%d" % k for k in range(1, 17)]),
    ("buffer_replica", "xm1", "clk_buf", ["XM1"]),
    ("buffer_replica", "xm2", "clk_buf", ["XM2"]),
    ("buffer_replica", "xm3", "clk_buf", ["XM3"]),
    ("buffer_replica", "xm4", "clk_buf", ["XM4"]),
]


def sizes(line):
    found = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
    if set(found) != {"w", "l", "ng"}:
        raise ValueError("no w, l and ng in: %s" % line)
    return found


def subckt_devices(text, name):
    match = re.search(r"^\.subckt %s\b.*?^\.ends" % name, text, re.M | re.S | re.I)
    if not match:
        raise ValueError("no subcircuit %s" % name)
    return {line.split()[0].lower(): line for line in match.group(0).splitlines()
            if line[:1].lower() == "x"}


def schematic_devices(cell):
    path = NETLIST / ("%s.spice" % cell)
    if not path.exists():
        raise FileNotFoundError("%s is missing: run make netlist" % path)
    return {line.split()[0]: line for line in path.read_text().splitlines()
            if line[:1] == "X"}


def test_replicas_have_the_schematic_sizes():
    deck = DECK.read_text()
    for subckt, replica, cell, names in REPLICAS:
        replica_size = sizes(subckt_devices(deck, subckt)[replica])
        devices = schematic_devices(cell)
        for name in names:
            assert sizes(devices[name]) == replica_size, (replica, name)


def test_a_resized_device_is_caught():
    deck = DECK.read_text().replace("w=4u l=1u ng=1 m=1", "w=8u l=1u ng=1 m=1")
    replica_size = sizes(subckt_devices(deck, "unit_replica")["xmu"])
    assert sizes(schematic_devices("pi_slice")["XMU1"]) != replica_size


def test_a_missing_size_fails():
    with pytest.raises(ValueError):
        sizes("xm1 d g s 0 sg13_lv_nmos w=1u m=1")
    with pytest.raises(ValueError):
        subckt_devices("* nothing here\n", "unit_replica")


STAGES = ROOT / "spice" / "clock_path.spice"


def buffers_in_stages(text):
    match = re.search(r"^\.subckt clock_stages\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError("no subcircuit clock_stages")
    return {line.split()[0].lower() for line in match.group(0).splitlines()
            if line.split() and line.split()[-1] == "clk_buf"}


def buffers_read(deck):
    found = set(re.findall(r"^(x\w+)_replica\b.*\bbuffer_replica\s*$", deck, re.M))
    loop = re.search(r"^\s*foreach buffer (.+)$", deck, re.M)
    if not loop:
        raise ValueError("the deck has no buffer loop")
    listed = set(loop.group(1).split())
    if listed != found:
        raise ValueError("buffer loop %s and replicas %s differ" % (sorted(listed), sorted(found)))
    return found


def test_every_buffer_of_the_stages_is_read():
    assert buffers_read(DECK.read_text()) == buffers_in_stages(STAGES.read_text())
    assert len(buffers_in_stages(STAGES.read_text())) == 12


def test_a_buffer_left_out_of_the_loop_fails():
    deck = DECK.read_text().replace(" xshqe xdd1", " xdd1")
    with pytest.raises(ValueError):
        buffers_read(deck)


def test_margins_are_read_at_the_supply_and_then_30_mv_lower():
    deck = DECK.read_text()
    assert re.search(r"^vtrough vdd vdd_source 0$", deck, re.M)
    assert re.findall(r"alter vtrough dc=(\S+)", deck) == ["-0.03"]
    for name in ("slice_margin_mv", "buffer_margin_mv", "slice_margin_trough_mv", "buffer_margin_trough_mv"):
        assert re.search(r"^\s*print %s$" % name, deck, re.M), name
