import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


# WORST VALUE

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_with_a_minimum_is_the_smallest(values):
    assert datasheet.worst(values, minimum=0.5) == 1.0


@pytest.mark.parametrize("values", [[7.5, 12.1, 9.6], [12.1, 9.6, 7.5]])
def test_worst_with_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, maximum=8) == 12.1


@pytest.mark.parametrize("values", [[99.7, 108.67, 91.2], [91.2, 108.67, 99.7]])
def test_worst_between_two_limits_is_nearest_either_one(values):
    # 108.67 lies 6.33 from 115 and 91.2 lies 6.2 from 85
    assert datasheet.worst(values, minimum=85, maximum=115) == 91.2


def test_worst_beyond_a_limit_beats_one_inside():
    assert datasheet.worst([-12.0, 3.0], minimum=-10, maximum=10) == -12.0
    assert datasheet.worst([3.0, -12.0], minimum=-10, maximum=10) == -12.0


def test_worst_needs_values_and_a_limit():
    with pytest.raises(DatasheetError):
        datasheet.worst([], maximum=1)
    with pytest.raises(DatasheetError):
        datasheet.worst([1.0, 2.0])


# PULSE CURSORS

def pulse(knots_ps, values, stop_ps=4000):
    grid = np.arange(stop_ps + 1) * 1.0
    return np.interp(grid, knots_ps, values)


def test_cursors_of_a_known_pulse():
    values = pulse([0, 500, 1000, 1500, 2000, 2500], [0, 0.02, 0.2, -0.05, 0.01, 0])
    peak, peak_time, ratios = datasheet.cursors(values, 1e-12)
    assert peak == pytest.approx(0.2)
    assert peak_time == pytest.approx(1e-9)
    assert ratios[-1] == pytest.approx(0.1)
    assert ratios[1] == pytest.approx(-0.25)
    assert ratios[2] == pytest.approx(0.05)
    assert ratios[3] == pytest.approx(0.0)


def test_cursors_follow_the_grid_step():
    # The same samples on a 2 ps grid put the peak at 2 ns and the cursors 250 samples apart
    values = pulse([0, 500, 1000, 1500, 2000, 2500], [0, 0.02, 0.2, -0.05, 0.01, 0])
    peak, peak_time, ratios = datasheet.cursors(values, 2e-12)
    assert peak_time == pytest.approx(2e-9)
    assert ratios[1] == pytest.approx(0.075 / 0.2)


def test_cursors_fail_on_a_short_garbled_or_negative_pulse():
    with pytest.raises(DatasheetError):
        datasheet.cursors(pulse([0, 1000, 1500], [0, 0.2, 0.0], stop_ps=2000), 1e-12)
    garbled = pulse([0, 1000, 2500], [0, 0.2, 0])
    garbled[1200] = np.nan
    with pytest.raises(DatasheetError):
        datasheet.cursors(garbled, 1e-12)
    with pytest.raises(DatasheetError):
        datasheet.cursors(-pulse([0, 1000, 2500], [0, 0.2, 0]), 1e-12)


# OFFSET SAMPLES

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 3.0, 1.0, 4.0, 2.0]])
def test_offset_statistics(values):
    found = datasheet.offset_statistics(values)
    sigma = np.sqrt(2.5)
    assert found["count"] == 5
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["low"] == pytest.approx(3.0 - 3 * sigma)
    assert found["high"] == pytest.approx(3.0 + 3 * sigma)


def test_offset_statistics_need_two_samples():
    with pytest.raises(DatasheetError):
        datasheet.offset_statistics([1.0])


# ENERGY SPLIT

def test_energy_split_of_known_currents():
    wave = datasheet.read_energy_wave(str(CASES / "datasheet_energy_wave.txt"))
    blocks, total, current = datasheet.energy_split(wave)

    # 10 mA at 1.2 V is 12 mW, 6 pJ a bit at 2 Gb/s
    assert blocks["ctle"][0] == pytest.approx(10.0)
    assert blocks["ctle"][1] == pytest.approx(6.0)
    assert blocks["samplers"][1] == pytest.approx(5.4)
    # demux is off for the first half of the window and at 2 mA for the second
    assert blocks["demux"][0] == pytest.approx(1.0)
    assert blocks["demux"][1] == pytest.approx(0.6)
    assert current == pytest.approx(47.5)
    assert total == pytest.approx(28.5)


def test_energy_split_fails_when_the_blocks_miss_part_of_the_lane():
    wave = datasheet.read_energy_wave(str(CASES / "datasheet_energy_open.txt"))
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.energy_split(wave)


def test_energy_split_fails_on_a_short_run():
    wave = datasheet.read_energy_wave(str(CASES / "datasheet_energy_wave.txt"))
    with pytest.raises(DatasheetError, match="short of the window"):
        datasheet.energy_split(wave, window=(8e-9, 40e-9))


def test_energy_wave_garbled_or_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_energy_wave(str(CASES / "datasheet_energy_garbled.txt"))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_energy_wave(str(tmp_path / "energy_wave.txt"))
    lines = (CASES / "datasheet_energy_wave.txt").read_text().splitlines()
    short = tmp_path / "energy_wave.txt"
    short.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(DatasheetError, match="no column for decap"):
        datasheet.read_energy_wave(str(short))


# ENERGY DECK

def netlist_lines(text):
    """Element lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def subcircuit(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt %s " % name))
    stop = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:stop + 1]


def energy_deck(folder, *sources):
    deck = folder / "energy.sp"
    result = subprocess.run(["tclsh", str(ROOT / "bench" / "energy.tcl"), str(deck)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    return result, deck


@pytest.fixture(scope="module")
def generated_deck(tmp_path_factory):
    result, deck = energy_deck(tmp_path_factory.mktemp("energy"))
    assert result.returncode == 0, result.stderr
    return deck.read_text()


@pytest.mark.parametrize("name, source, net", [("rx_lane", "spice/rx_lane.spice", "vdd"),
                                               ("clock_path", "spice/clock_path.spice", "vdd"),
                                               ("clock_stages", "spice/clock_path.spice", "vclk")])
def test_energy_deck_holds_the_lane_with_only_its_supply_split(generated_deck, name, source, net):
    deck = subcircuit(netlist_lines(generated_deck), name)
    original = subcircuit(netlist_lines((ROOT / source).read_text()), name)
    groups = {name for name, _ in datasheet.ENERGY_GROUPS}

    senses = [line for line in deck if re.match(r"^v\w+ %s %s_\w+ 0$" % (net, net), line)]
    assert senses
    for line in senses:
        assert line.split()[2][len(net) + 1:] in groups
    joined = [re.sub(r"\b%s_\w+\b" % net, net, line) for line in deck if line not in senses]
    assert joined == original

    # every instance on the supply in the original is fed through a sense source in the deck
    fed = [line for line in deck if " %s " % net in " %s " % line and line not in senses and not line.startswith(".subckt")]
    expected = {"rx_lane": ["xclock"], "clock_path": [], "clock_stages": ["xdiv1", "xrcs"]}[name]
    assert [line.split()[0] for line in fed] == expected


def test_energy_deck_reads_every_group(generated_deck):
    written = re.search(r"^wrdata energy_wave.txt (.*)$", generated_deck, re.MULTILINE).group(1).split()
    assert sorted(written) == sorted(["vdie", "ilane"] + [name for name, _ in datasheet.ENERGY_GROUPS])
    assert ".include %s" % (ROOT / "bench" / "lane_tb.spice") in generated_deck


def test_energy_deck_fails_on_a_block_with_no_group(tmp_path):
    lane = (ROOT / "spice" / "rx_lane.spice").read_text()
    extra = tmp_path / "rx_lane.spice"
    extra.write_text(lane.replace(".ends rx_lane", "xspare smp smn ib_la vdd vss la\n.ends rx_lane"))
    result, deck = energy_deck(tmp_path, extra, ROOT / "spice" / "clock_path.spice")
    assert result.returncode != 0
    assert "xspare of rx_lane is on vdd and has no supply group" in result.stderr


def test_energy_deck_fails_on_a_missing_subcircuit(tmp_path):
    empty = tmp_path / "rx_lane.spice"
    empty.write_text("* nothing here\n")
    result, deck = energy_deck(tmp_path, empty, ROOT / "spice" / "clock_path.spice")
    assert result.returncode != 0
    assert "holds no subcircuit rx_lane" in result.stderr


# BUDGET TABLES

def test_budget_tables_of_the_model():
    tables = datasheet.budget_text_tables((CASES / "datasheet_budget.txt").read_text(), "the case")
    timing, voltage = tables
    assert timing[0] == ["Timing item", "Budget (ps)", "Measured (ps)", "Allocation applied (ps)", "Source"]
    assert len(timing) == 12
    assert timing[1][:4] == ["Random jitter, both sides at Q = 7.03", "42", "", "42.2"]
    assert timing[-1] == ["Margin", "", "328.4", "", ""]
    assert voltage[-1] == ["Margin", "120.0", "", ""]


def corner_tables(change=None):
    timing = datasheet.budget_text_tables((CASES / "datasheet_budget.txt").read_text(), "the case")[0]
    tables = {}
    for corner, scale in zip(datasheet.CORNERS, ("1", "2", "3")):
        table = [list(row) for row in timing]
        table[7][2] = scale + ".5"  # the sign-change kick
        tables[corner] = table
    if change:
        change(tables)
    return tables


def test_budget_at_three_corners():
    text = datasheet.corner_budget_table(corner_tables())
    assert "* - Sign-change transient\n     - measured\n     - 3\n     - 1.5\n     - 2.5\n     - 3.5" in text
    assert "* - Offset-induced pulse width distortion\n     - allocation\n     - 15\n     - 37.0" in text
    assert "* - Total of the allocations\n     -  \n     -  \n     - 88.6" in text
    assert "* - Margin\n     -  \n     -  \n     - 328.4" in text


def move(row, cells):
    def change(tables):
        tables["ss"][row][2:4] = cells
    return change


@pytest.mark.parametrize("change,words", [
    (move(7, ["", "3.5"]), "measured at one corner and allocated"),
    (move(7, ["3.5", "1.0"]), "both measured and allocated"),
    (move(7, ["", ""]), "neither"),
    (lambda tables: tables["ff"].pop(4), "different items"),
    (lambda tables: tables["tt"].pop(), "no Margin row"),
    (lambda tables: tables["ss"][0].pop(), "columns"),
])
def test_budget_at_three_corners_garbled(change, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.corner_budget_table(corner_tables(change))


def test_budget_tables_garbled_fail():
    with pytest.raises(DatasheetError):
        datasheet.markdown_tables((CASES / "datasheet_budget_garbled.txt").read_text())
    with pytest.raises(DatasheetError):
        datasheet.markdown_tables("| a | b |\n|---|---|\n| 1 | 2\n")
    with pytest.raises(DatasheetError):
        datasheet.markdown_tables("model: error: no such file\n")
    with pytest.raises(DatasheetError):
        datasheet.markdown_tables("| a | b |\n|---|---|\n| 1 | 2 |\nTraceback (most recent call last):\n")


# SPECIFICATION ROWS

def build(tmp_path=None):
    folder = CASES / "datasheet_build"
    if tmp_path is not None:
        folder = tmp_path / "build"
        shutil.copytree(CASES / "datasheet_build", folder)
    return datasheet.Build(str(folder), root=str(CASES / "datasheet_root"))


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows[1:]}


def row_named(rows, name):
    return next(cells for label, cells in rows.items() if "``%s``" % name in label)


def test_results_table_of_a_known_build():
    rows = table_rows(datasheet.results_table(build()))

    assert row_named(rows, "termination") == ["85 to 115 ohm", "99.7", "108.7", "91.2", "met", "schematic"]
    ripple = row_named(rows, "clock_ripple")
    assert ripple[1:4] == ["7.5 (worst of 3)", "12.1 (worst of 3)", "5.9 (worst of 3)"]
    assert ripple[4:] == ["missed, pending", "schematic, clock path extracted"]
    assert row_named(rows, "jitter_tolerance")[4:] == ["met (stretch)", "model, RTL on Icarus"]

    # the offset bench and the short lane are missing from the build
    assert row_named(rows, "input_offset")[1] == "not run"
    assert row_named(rows, "input_offset")[4] == "not run; pending"
    assert row_named(rows, "short_lane_errors")[1] == "not run"


def test_results_table_fails_on_a_missing_figure(tmp_path):
    copy = build(tmp_path)
    del copy.values["termination"]
    with pytest.raises(DatasheetError, match="termination"):
        datasheet.results_table(copy)


def test_results_table_fails_on_a_row_the_configuration_lacks(tmp_path):
    copy = build(tmp_path)
    copy.report["checks"]["spec"]["items"].append({"name": "retired", "status": "pass", "text": ""})
    with pytest.raises(DatasheetError, match="retired"):
        datasheet.results_table(copy)


def test_results_table_fails_on_a_stretch_row_with_no_verdict(tmp_path):
    copy = build(tmp_path)
    copy.report["checks"]["spec"]["notes"] = []
    with pytest.raises(DatasheetError, match="jitter_tolerance"):
        datasheet.results_table(copy)


def test_stretch_row_with_no_limit_reads_recorded(tmp_path):
    copy = build(tmp_path)
    copy.report["checks"]["spec"]["notes"] = [
        "stretch row jitter_tolerance, measured on the schematic: 0.7 UIpp (no limit) at tt"]
    rows = table_rows(datasheet.results_table(copy))
    assert row_named(rows, "jitter_tolerance")[4] == "recorded, no limit"


def test_ripple_summary_names_where_the_row_is_missed():
    text = datasheet.ripple_table(build())
    assert "12.1 (missed)" in text
    assert "9.4 (missed)" in text
    assert "7.5 (missed)" not in text
    assert "missed at ss at 10, 100 and 500 MHz." in text


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntermination,tt,ninety,ohm,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(str(path))
    path.write_text("name,corner\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_values(str(path))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(str(tmp_path / "none.csv"))


# OTHER INPUTS

def test_quiet_run_must_have_the_aggressor_off(tmp_path):
    figures = datasheet.quiet_figures(str(CASES / "datasheet_quiet"))
    assert figures["die_ripple_mvpp"] == 2.5
    assert figures["bits"] == 144

    loud = tmp_path / "loud"
    shutil.copytree(CASES / "datasheet_quiet", loud)
    deck = (loud / "run.sp").read_text().rsplit(".param aggressor=0", 1)
    (loud / "run.sp").write_text(".param aggressor=1".join(deck))
    with pytest.raises(DatasheetError, match="aggressor"):
        datasheet.quiet_figures(str(loud))

    (loud / "post.log").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.quiet_figures(str(loud))


def test_printed_figures_garbled_fail(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("errors = 0\nbits = many\n")
    with pytest.raises(DatasheetError, match="bits"):
        datasheet.read_figures(str(path), "a lane run")


def test_pending_rows():
    rows = datasheet.read_pending(str(ROOT / "signoff" / "pending"))
    assert all(key and reason for key, reason in rows)
    with pytest.raises(DatasheetError, match="no reason"):
        datasheet.read_pending(str(CASES / "datasheet_pending_garbled"))


def test_missing_build_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert datasheet.main([str(CASES / "datasheet_root"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "datasheet_tables.rst").exists()


def test_number_format():
    assert datasheet.number(200000.0) == "200000"
    assert datasheet.number(-1755.54) == "-1756"
    assert datasheet.number(0.866) == "0.866"
    assert datasheet.number(30.4643) == "30.46"
    assert datasheet.number(-0.0) == "0"


# OFFSET SAMPLES

def offset_build(tmp_path, values):
    copy = build(tmp_path)
    for index, value in enumerate(values, start=1):
        run = Path(copy.spec) / "offset" / ("tt_sample_%d" % index)
        run.mkdir(parents=True)
        (run / "run.log").write_text("sampler_offset_mv = 1.0\ninput_offset_mv = %r\n" % value)
    return copy


def test_offset_samples_come_from_every_run(tmp_path):
    values = [0.5, -1.5, 2.0, 0.25, -0.75, 1.0, 3.0, -2.0, 0.0, 1.5]
    copy = offset_build(tmp_path, values)
    assert sorted(datasheet.offset_samples(copy)) == sorted(values)
    rows = table_rows(datasheet.offset_table(copy))
    assert rows["Smallest and largest (mV)"] == ["-2 and 3"]


def test_offset_samples_fail_when_one_is_missing(tmp_path):
    copy = offset_build(tmp_path, [0.5] * 9)
    with pytest.raises(DatasheetError, match="9 mismatch samples, not 10"):
        datasheet.offset_samples(copy)


def test_offset_samples_fail_on_a_run_without_the_figure(tmp_path):
    copy = offset_build(tmp_path, [0.5] * 10)
    (Path(copy.spec) / "offset" / "tt_sample_4" / "run.log").write_text("sampler_offset_mv = 1.0\n")
    with pytest.raises(DatasheetError, match="input_offset_mv"):
        datasheet.offset_samples(copy)


# SIGN-CHANGE LANE

SIGN_RUNS = [str(CASES / "datasheet_sign_tt"), str(CASES / "datasheet_sign_ss")]


def test_sign_runs_are_recorded_as_they_are():
    text = datasheet.sign_table(SIGN_RUNS)
    rows = table_rows(text)
    assert rows["tt"] == ["``make lane-sign``, schematic, clock path extracted", "47 and 48", "6", "0", "0", "144"]
    assert rows["ss"] == ["``make lane-sign``, schematic, clock path extracted", "47 and 48", "6", "12", "0", "144"]
    assert rows["ff"] == ["not run"] * 6
    assert text.endswith("The lane fails at ss with 12 errors and 0 edge errors.")


def test_sign_runs_in_either_order():
    assert datasheet.sign_table(SIGN_RUNS) == datasheet.sign_table(SIGN_RUNS[::-1])


def test_sign_run_without_errors():
    text = datasheet.sign_table(SIGN_RUNS[:1])
    assert table_rows(text)["ss"] == ["not run"] * 6
    assert text.endswith("Every run compared its bits without an error.")


def test_sign_runs_not_given():
    rows = table_rows(datasheet.sign_table([]))
    assert all(rows[corner] == ["not run"] * 6 for corner in datasheet.CORNERS)


def test_sign_run_edge_errors_fail_the_lane(tmp_path):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "datasheet_sign_tt", run)
    log = run / "command.log"
    log.write_text(log.read_text().replace("edge_errors = 0", "edge_errors = 3"))
    text = datasheet.sign_table([str(run)])
    assert table_rows(text)["tt"][3:] == ["0", "3", "144"]
    assert text.endswith("The lane fails at tt with 0 errors and 3 edge errors.")


def test_sign_run_view_without_the_extracted_clock_path(tmp_path):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "datasheet_sign_tt", run)
    (run / "cells.spice").write_text("* The cells of bench lane_sign\n* clk_buf\n* pi_slice\n")
    assert table_rows(datasheet.sign_table([str(run)]))["tt"][0] == "``make lane-sign``, schematic"


def test_sign_run_garbled_fails():
    with pytest.raises(DatasheetError, match="20 applied codes from 47 to 48.*code_cycles do not match"):
        datasheet.sign_table([str(CASES / "datasheet_sign_garbled")])


def garbled_sign_run(tmp_path, old, new):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "datasheet_sign_tt", run)
    log = run / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    return str(run)


@pytest.mark.parametrize("old,new,words", [
    ("\nerrors = 0\n", "\nerrors = none\n", "prints errors = none, which is not a number"),
    ("sign_changes = 6\n", "", "prints no sign_changes"),
    ("bits = 144\n", "", "prints no bits"),
    ("code_max = 48", "code_max = 49", "do not match"),
    ("ck250 cycle: 47 47", "ck250 cycle: 47 4x", "not as codes"),
    ("ck250 cycle: 47 47 48 48 48 47 47 47 48 48 48 47 47 47 48 48 48 47 47 47 48", "ck250 cycle: ",
     "not as codes"),
    ("of the long channel", "of the short channel", "0 times, not once"),
])
def test_sign_run_garbled_log_fails(tmp_path, old, new, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.sign_table([garbled_sign_run(tmp_path, old, new)])


def test_sign_run_missing_files_fail(tmp_path):
    run = tmp_path / "tt"
    shutil.copytree(CASES / "datasheet_sign_tt", run)
    (run / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        datasheet.sign_table([str(run)])
    (run / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log is missing"):
        datasheet.sign_table([str(run)])
    (run / "blocks" / "corner.txt").unlink()
    with pytest.raises(DatasheetError, match="corner.txt is missing"):
        datasheet.sign_table([str(run)])


def test_sign_runs_at_one_corner_twice_fail():
    with pytest.raises(DatasheetError, match="both runs at tt"):
        datasheet.sign_table([SIGN_RUNS[0], SIGN_RUNS[0]])


def test_sign_run_at_an_unknown_corner_fails(tmp_path):
    run = tmp_path / "fs"
    shutil.copytree(CASES / "datasheet_sign_tt", run)
    (run / "blocks" / "corner.txt").write_text("corner = fs\n")
    with pytest.raises(DatasheetError, match="a run at fs"):
        datasheet.sign_table([str(run)])


def test_missing_sign_run_folder_fails(tmp_path, capsys):
    assert datasheet.main([str(CASES / "datasheet_build"), "--sign-corners", str(tmp_path / "none"),
                           "--out", str(tmp_path)]) == 1
    assert "none is missing" in capsys.readouterr().err
