import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "bias.sp"
NETLIST = ROOT / "build" / "netlist" / "bias.spice"
IREF_UA = 50.0


def mirror_outputs(text):
    """Output net to nominal current in uA, from the pMOS units of the bias cell's netlist."""
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][:1] != "X" or fields[5] != "sg13_lv_pmos" or fields[2] != "pgate":
            continue
        found = re.search(r"\bm=(\d+)", line)
        if not found:
            raise ValueError("no multiplier in: %s" % line)
        devices[fields[1]] = int(found.group(1))
    if "pgate" not in devices:
        raise ValueError("the bias netlist has no pMOS reference diode on pgate")
    reference = devices.pop("pgate")
    return {net: IREF_UA * units / reference for net, units in devices.items()}


def deck_nominals(text):
    """Output net to the nominal current that the deck divides by."""
    nominals = {}
    for name, divisor in re.findall(r"^let \w+_error_pct = 100 \* \((ib_\w+)_ua / ([0-9.]+) - 1\)", text, re.M):
        nominals[name] = float(divisor)
    if not nominals:
        raise ValueError("the bias deck computes no error against a nominal current")
    return nominals


def sensed(text):
    return set(re.findall(r"^vsense_\w+ (ib_\w+) load_\w+ 0$", text, re.M))


def read_netlist():
    if not NETLIST.exists():
        raise FileNotFoundError("%s is missing: run make netlist" % NETLIST)
    return NETLIST.read_text()


def test_every_output_is_sensed_against_its_share():
    outputs = mirror_outputs(read_netlist())
    deck = DECK.read_text()
    assert sensed(deck) == set(outputs)
    assert deck_nominals(deck) == pytest.approx(outputs)


def test_a_resized_output_is_caught():
    netlist = read_netlist()
    changed = re.sub(r"^(XM5 ib_la .*)m=4$", r"\1m=2", netlist, flags=re.M)
    assert changed != netlist
    assert mirror_outputs(changed)["ib_la"] == pytest.approx(50.0)
    assert deck_nominals(DECK.read_text())["ib_la"] != pytest.approx(mirror_outputs(changed)["ib_la"])


def test_a_swapped_divisor_is_caught():
    deck = DECK.read_text().replace("(ib_la_ua / 100 - 1)", "(ib_la_ua / 200 - 1)")
    assert deck_nominals(deck) != pytest.approx(mirror_outputs(read_netlist()))


def test_an_unsensed_output_is_caught():
    deck = DECK.read_text().replace("vsense_pi ib_pi load_pi 0", "vsense_pi ib_pi load_pi 1m")
    assert sensed(deck) != set(mirror_outputs(read_netlist()))


def test_garbled_inputs_fail_clearly():
    with pytest.raises(ValueError, match="pMOS reference"):
        mirror_outputs("XM4 ib_ctle pgate vdd vdd sg13_lv_pmos w=48u l=4u ng=1 m=2\n")
    with pytest.raises(ValueError, match="no multiplier"):
        mirror_outputs("XM3 pgate pgate vdd vdd sg13_lv_pmos w=48u l=4u\n")
    with pytest.raises(ValueError, match="no error"):
        deck_nominals("echo nothing\n")
