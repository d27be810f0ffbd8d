#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)

import lane_measure  # noqa: E402
import prbs  # noqa: E402
import prbs_post  # noqa: E402

CONFIG = "signoff/forcml.toml"
PENDING = "signoff/pending"
CORNERS = ("tt", "ss", "ff")
UI = prbs.UI
BIT_RATE = 1.0 / UI

# Benches that earlier CI runs lack. Their rows read "not run" until a build holds them.
NEW_BENCHES = ("offset", "flow")
NEW_FIGURES = ("lane.short_",)  # the short lane that the lane bench runs at tt

# Views of the command benches. A deck bench's view comes from the cells that its runs included.
COMMAND_VIEWS = {
    "model": "model",
    "logic": "RTL on Icarus around the model",
    "flow": "routed netlist (OpenROAD)",
}
FIGURE_VIEWS = {
    "model.ppm_slips": "model, RTL on Icarus",
    "model.ppm_bits": "model, RTL on Icarus",
    "model.jtol_1mhz_uipp": "model, RTL on Icarus",
    "model.jtol_2mhz_uipp": "model, RTL on Icarus",
    "model.jtol_10mhz_uipp": "model, RTL on Icarus",
    "model.dither_codes_pp": "model, RTL on Icarus",
    "lane.eye_width_error_pct": "model against the lane (schematic, clock path extracted)",
}
EXTRACTED_MARK = re.compile(r"^\* (clk_buf|pi_slice), extracted", re.MULTILINE)

LANE_FIGURES = ("errors", "bits", "edge_errors", "eye_height_mv", "eye_width_ui", "pad_mean_mv",
                "die_ripple_mvpp", "energy_pj_per_bit", "model_eye_width_ui", "eye_width_error_pct",
                "setting_long", "code")
POST_FIGURES = ("errors", "bits", "edge_errors", "eye_height_mv", "eye_width_ui", "pad_mean_mv",
                "die_ripple_mvpp", "energy_pj_per_bit")
RIPPLE_HZ = (1e7, 1e8, 5e8)

# ENERGY RUN
# Sense sources of the deck from bench/energy.tcl, in the order of the table. The termination has no supply pin.
ENERGY_WAVE = "energy_wave.txt"
ENERGY_GROUPS = (
    ("ctle", "CTLE, two stages"),
    ("la", "Limiting amplifier, three stages and the offset loop"),
    ("receivers", "Clock receivers and shapers, six clk_buf"),
    ("interpolators", "Interpolators, two pi_slice"),
    ("drivers", "Sampler clock drivers, six clk_buf"),
    ("regulator", "Clock regulator amplifier and the clock path's bias dividers"),
    ("samplers", "Samplers, four master-slave pairs"),
    ("converters", "CML-to-CMOS, four data and two clock"),
    ("demux", "Divider and four demultiplexers"),
    ("bias", "Bias, reference mirrors and common mode"),
    ("decap", "Decap"),
)
ENERGY_WINDOW = (8e-9, 28e-9)  # after reset and the channel delay, five ck250 periods
ENERGY_CLOSURE = 0.01  # the blocks must add up to the lane current within this share


class DatasheetError(Exception):
    pass


# READING

def need_file(path, what):
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing (%s)" % (path, what))
    return path


def read_json(path, what):
    need_file(path, what)
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as problem:
        raise DatasheetError("%s is not valid JSON: %s" % (path, problem))


def read_figures(path, what):
    """Figures printed as name = number; the last of a repeated name counts, as in bench/lane.tcl."""
    need_file(path, what)
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
            if not found:
                continue
            name, text = found.groups()
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError("%s prints %s = %s, which is not a number" % (path, name, text))
            if not math.isfinite(value):
                raise DatasheetError("%s prints %s = %s, which is not finite" % (path, name, text))
            figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError("%s prints no %s" % (path, name))
    return figures[name]


def read_values(path):
    """spec/values.csv of a signoff run: row name to a list of (where, value)."""
    need_file(path, "the figures of the signoff run")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise DatasheetError("%s does not begin with the columns row, where, value" % path)
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) < 3:
                raise DatasheetError("%s line %d has %d fields" % (path, number, len(fields)))
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError("%s line %d: %r is not a number" % (path, number, fields[2]))
            values.setdefault(fields[0], []).append((fields[1], value))
    return values


def read_pending(path):
    need_file(path, "the open items")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split(None, 1)
            if len(fields) < 2:
                raise DatasheetError("%s line %d has a key and no reason" % (path, number))
            rows.append((fields[0], fields[1].strip()))
    if not rows:
        raise DatasheetError("%s holds no open item" % path)
    return rows


def read_config(root):
    """Corners and [[spec]] rows of signoff/forcml.toml with its included limits, in signoff's order."""
    path = need_file(os.path.join(root, CONFIG), "the sign-off configuration")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        included = os.path.join(root, config["include"])
        with open(need_file(included, "the locked limits"), "rb") as handle:
            limits = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, KeyError) as problem:
        raise DatasheetError("%s cannot be read: %s" % (path, problem))
    corners = limits.get("corner", [])
    if [corner.get("name") for corner in corners] != list(CORNERS):
        raise DatasheetError("%s names corners %s, not %s" % (included, corners, CORNERS))
    return corners, limits.get("spec", []) + config.get("spec", [])


def lane_run(folder, source, channel, prefix=""):
    """Figures, model eye and training of one lane of a lane bench run.

    The lane bench at tt runs the short channel beside the long one and names its figures and
    logs with the prefix short_; make lane-short runs it alone, with no prefix. The training and
    the lane's folder are named by the channel either way."""
    path = os.path.join(folder, "command.log")
    printed = read_figures(path, "the figures of a lane run")
    figures = {name: figure(printed, prefix + name, path) for name in LANE_FIGURES}
    figures.update(read_figures(os.path.join(folder, prefix + "eye.log"), "the model's eye of the lane"))
    train_path = os.path.join(folder, "train.json" if channel == "long" else "train_%s.json" % channel)
    trained = read_json(train_path, "the training of rx_logic on the model")
    for key in ("channel", "setting", "code", "margin_long", "margin_short", "code_trace"):
        if key not in trained:
            raise DatasheetError("%s holds no %s" % (train_path, key))
    if trained["channel"] != channel:
        raise DatasheetError("%s trained on the %s channel, not the %s one"
                             % (train_path, trained["channel"], channel))
    wave_folder = os.path.join(folder, "lane" if channel == "long" else "lane_%s" % channel)
    figures.update(trained=trained, folder=folder, wave_folder=wave_folder, source=source)
    return figures


def corner_of(folder):
    path = os.path.join(folder, "blocks", "corner.txt")
    need_file(path, "the corner of a lane run")
    with open(path) as handle:
        found = re.search(r"^corner\s*=\s*(\w+)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise DatasheetError("%s names no corner" % path)
    return found.group(1)


# MEASUREMENT

def worst(values, minimum=None, maximum=None):
    """The value nearest to, or furthest beyond, its limits."""
    if not values:
        raise DatasheetError("no value to pick the worst of")
    if minimum is None and maximum is None:
        raise DatasheetError("a row with no limit has no worst value")

    def margin(value):
        room = []
        if minimum is not None:
            room.append(value - minimum)
        if maximum is not None:
            room.append(maximum - value)
        return min(room)

    return min(values, key=margin)


def cursors(values, step, ui=UI, ks=(-1, 1, 2, 3)):
    """Peak of a pulse record on a uniform grid, its time, and cursors k UI from it over the peak."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise DatasheetError("the pulse record is not a row of finite numbers")
    index = int(np.argmax(values))
    peak = float(values[index])
    if peak <= 0:
        raise DatasheetError("the pulse has no positive peak")
    times = step * np.arange(len(values))
    after = {k: float(np.interp(times[index] + k * ui, times, values, left=0.0, right=np.nan)) for k in ks}
    if any(math.isnan(value) for value in after.values()):
        raise DatasheetError("the pulse record ends before its last cursor")
    return peak, times[index], {k: value / peak for k, value in after.items()}


def offset_statistics(values):
    """Mean and sample standard deviation of the mismatch samples, and the mean plus and minus 3 sigma."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DatasheetError("%d offset samples, too few for a standard deviation" % len(values))
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"count": len(values), "mean": mean, "sigma": sigma,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def read_energy_wave(path):
    return prbs_post.read_wave(path, ["vdie", "ilane"] + [name for name, _ in ENERGY_GROUPS],
                               error=DatasheetError)


def energy_split(wave, window=ENERGY_WINDOW):
    """Mean current and energy per bit of each block against the lane total, over the window."""
    t = wave["time"]
    start, stop = window
    if not (t[0] <= start and stop <= t[-1]):
        raise DatasheetError("the energy run spans %.3g to %.3g ns, short of the window %.3g to %.3g ns"
                             % (t[0] * 1e9, t[-1] * 1e9, start * 1e9, stop * 1e9))
    blocks = {}
    for name, _ in ENERGY_GROUPS:
        blocks[name] = (lane_measure.mean(t, wave[name], start, stop) * 1e3,
                        lane_measure.energy(t, wave["vdie"], wave[name], start, stop, BIT_RATE))
    total = lane_measure.energy(t, wave["vdie"], wave["ilane"], start, stop, BIT_RATE)
    summed = sum(energy for _, energy in blocks.values())
    if abs(summed - total) > ENERGY_CLOSURE * abs(total):
        raise DatasheetError("the blocks add up to %.3f pJ/bit against %.3f pJ/bit for the lane, so a sense "
                             "source misses part of the lane" % (summed, total))
    return blocks, total, lane_measure.mean(t, wave["ilane"], start, stop) * 1e3


def markdown_tables(text):
    """The pipe tables that python3 -m model budget prints, as lists of rows of cells."""
    tables, rows = [], []
    for line in text.splitlines() + [""]:
        line = line.strip()
        if line.startswith("|"):
            if not line.endswith("|"):
                raise DatasheetError("budget line %r is not a whole table row" % line)
            cells = [cell.strip() for cell in line[1:-1].split("|")]
            if not all(set(cell) <= set("-:") and cell for cell in cells):
                rows.append(cells)
            continue
        if rows:
            if len({len(row) for row in rows}) != 1:
                raise DatasheetError("a budget table has rows of different lengths")
            tables.append(rows)
            rows = []
        if line:
            raise DatasheetError("the budget printed a line outside its tables: %r" % line)
    return tables


def eye_traces(wave, sent):
    """Two-UI traces of the sampler input over the compared bits, centred on the eye."""
    figures, details = prbs_post.measure_lane(wave, sent)
    start, stop = details["sampler_window"]
    phases, samples, _ = lane_measure.fold(wave["time"], wave["smp"], sent, UI, (start, stop),
                                           details["eye"].delay - 0.5 * UI)
    traces = np.hstack([samples[:-1], samples[1:]])
    return figures, (np.concatenate([phases, phases + UI]) - 0.5 * UI) / UI, traces * 1e3


# FORMATTING

def number(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e7:
        return "%d" % value
    if abs(value) >= 1e4:
        return "%.0f" % value
    return "%.4g" % value


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        text = "%s to %s" % (number(low), number(high))
    elif low is not None:
        text = "at least %s" % number(low)
    elif high is not None:
        text = "at most %s" % number(high)
    else:
        text = "none, recorded"
        unit = ""
    text = (text + " " + unit).strip()
    if row.get("statistic"):
        text += ", %s of %d samples" % (row["statistic"].replace("3sigma", "mean plus and minus 3 sigma"),
                                         row.get("samples", 0))
    elif row.get("samples"):
        text += ", every one of %d samples" % row["samples"]
    if row.get("stretch"):
        text += " (stretch)"
    return text


def cell(text):
    text = str(text).strip()
    return text if text else " "


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError("table row %r has %d cells, the header %d" % (row, len(row), len(header)))
        for index, text in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell(text))
    return "\n".join(lines)


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def ui_and_mv(height_mv, width_ui):
    return "%s mVppd, %s UI" % (number(height_mv), number(width_ui))


# BUILD FOLDER

class Build:
    def __init__(self, folder, root=ROOT):
        self.folder = folder
        self.root = root
        self.run = os.path.join(folder, "signoff", "forcml")
        self.spec = os.path.join(self.run, "spec")
        self.report = read_json(os.path.join(self.run, "report.json"), "the report of signoff/forcml.toml")
        if not isinstance(self.report, dict) or "checks" not in self.report or "verdict" not in self.report:
            raise DatasheetError("%s holds no verdict and checks" % os.path.join(self.run, "report.json"))
        self.values = read_values(os.path.join(self.spec, "values.csv"))
        self.corners, self.rows = read_config(root)

    def has_bench(self, bench):
        return os.path.isdir(os.path.join(self.spec, bench))

    def folder_of(self, bench, corner="tt"):
        path = os.path.join(self.spec, bench, corner)
        if not os.path.isdir(path):
            raise DatasheetError("%s is missing: the build holds no %s run at %s" % (path, bench, corner))
        return path

    def view(self, bench, figure_name=""):
        if figure_name in FIGURE_VIEWS:
            return FIGURE_VIEWS[figure_name]
        if bench in COMMAND_VIEWS:
            return COMMAND_VIEWS[bench]
        folder = os.path.join(self.spec, bench)
        runs = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        for run in runs:
            path = os.path.join(folder, run, "cells.spice")
            if os.path.isfile(path):
                with open(path) as handle:
                    return "schematic, clock path extracted" if EXTRACTED_MARK.search(handle.read()) \
                        else "schematic"
        raise DatasheetError("%s holds no run with a cells.spice, so the view of bench %s is unknown"
                             % (folder, bench))

    def items(self):
        spec = self.report["checks"].get("spec")
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            raise DatasheetError("the report holds no spec check")
        stretch = {}
        for note in spec.get("notes", []):
            found = re.match(r"stretch row (\w+), (met|missed|measured)", note)
            if found:
                stretch[found.group(1)] = "recorded" if found.group(2) == "measured" else found.group(2)
        return {item["name"]: item for item in spec["items"]}, stretch

    def lane(self, corner):
        return lane_run(self.folder_of("lane", corner), "CI", "long")

    def has_short(self):
        path = os.path.join(self.folder_of("lane", "tt"), "command.log")
        return "short_errors" in read_figures(path, "the figures of a lane run")

    def short_lane(self):
        return lane_run(self.folder_of("lane", "tt"), "CI", "short", prefix="short_")


# TABLES

def results_table(build):
    items, stretch = build.items()
    named = {row["name"] for row in build.rows}
    extra = sorted(set(items) - named)
    if extra:
        raise DatasheetError("the report holds rows %s that %s no longer has; use a CI run of this configuration"
                             % (", ".join(extra), CONFIG))

    table = []
    for row in build.rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        values = build.values.get(name, [])
        item = items.get(name)
        absent = item is None or item.get("text", "").startswith("there is no [[bench]]")
        new = bench in NEW_BENCHES or row["figure"].startswith(NEW_FIGURES)
        if not values and absent and new:
            table.append([row["about"] + " (``%s``)" % name, limit_text(row), "not run", "", "",
                          "not run" + ("; pending" if item and item.get("pending") else ""), "not run"])
            continue
        if not values and not (item and item.get("pending")):
            raise DatasheetError("row %s has no figure in the build (%s)"
                                 % (name, item.get("text") if item else "not in the report"))

        columns = []
        for corner in CORNERS:
            here = [value for where, value in values if where.split()[0] == corner]
            if not here:
                columns.append("")
            elif row.get("statistic"):
                if "spec." + name not in build.report.get("figures", {}):
                    raise DatasheetError("the report gives no %s figure of row %s" % (row["statistic"], name))
                columns.append("%s, %d samples" % (number(build.report["figures"]["spec." + name]), len(here)))
            elif len(here) == 1:
                columns.append(number(here[0]))
            else:
                columns.append("%s (worst of %d)" % (number(worst(here, row.get("min"), row.get("max"))), len(here)))

        if row.get("stretch") and stretch.get(name) == "recorded":
            status = "recorded, no limit"
        elif row.get("stretch") and name in stretch:
            status = "%s (stretch)" % stretch[name]
        elif row.get("stretch") and item is not None:
            status = "%s (stretch)" % ("met" if item["status"] == "pass" else "missed")
        elif item is None:
            raise DatasheetError("row %s has figures but no verdict in the report" % name)
        elif item["status"] == "pass":
            status = "met"
        elif item.get("pending"):
            status = ("missed" if values else "not measured") + ", pending"
        else:
            status = "failed: " + item.get("text", "")
        table.append([row["about"] + " (``%s``)" % name, limit_text(row)] + columns
                     + [status, build.view(bench, row["figure"]) if values else "not measured"])
    return list_table(["Row", "Limit", "tt", "ss", "ff", "Status", "View"], table, [34, 14, 9, 9, 9, 10, 15])


def corners_table(build):
    rows = []
    for corner in build.corners:
        extras = ", ".join("%s %s" % (key, corner[key]) for key in ("res", "cap") if key in corner)
        rows.append([corner["name"], corner["process"], "%.2f V" % corner["vdd"], "%g C" % corner["temp"],
                     extras or "typical"])
    return list_table(["Corner", "MOS", "Supply", "Temperature", "Resistors, capacitors"], rows)


def run_table(build, label, options):
    clock = read_json(os.path.join(build.folder, "signoff", "clock_path", "report.json"),
                      "the report of signoff/clock_path.toml")
    rows = [
        ["CI run", label],
        ["Command", "``make check``: ``signoff run signoff/forcml.toml`` and ``signoff run signoff/clock_path.toml``"],
        ["Verdict, receiver (signoff/forcml.toml)", "SIGNOFF %s" % build.report["verdict"]],
        ["Verdict, drawn clock path (signoff/clock_path.toml)", "SIGNOFF %s" % clock.get("verdict", "none")],
        ["signoff version", build.report.get("version", "not given")],
        ["Aggressor-off lane, ``make lane-quiet``", "given" if options.quiet else "not run"],
        ["Energy by block, ``make energy``", "given" if options.energy else "not run"],
        ["Short channel at ss and ff, ``make lane-short``",
         ", ".join(corner_of(folder) for folder in options.short_corners) if options.short_corners else "not run"],
        ["Lane across a quadrant boundary, ``make lane-sign``",
         ", ".join(corner_of(folder) for folder in options.sign_corners) if options.sign_corners else "not run"],
    ]
    return list_table(["Item", "Value"], rows, [30, 70])


# Rows of every lane table, long or short channel
LANE_LINES = [
    ("Setting and code found by rx_logic on the model",
     lambda lane: "%s, %d" % (lane["trained"]["setting"], lane["trained"]["code"])),
    ("Horizontal margin, long and short setting (codes)",
     lambda lane: "%d and %d" % (lane["trained"]["margin_long"], lane["trained"]["margin_short"])),
    ("PRBS7 bit errors", lambda lane: number(lane["errors"])),
    ("PRBS7 bits compared", lambda lane: number(lane["bits"])),
    ("Edge samples against two equal data bits", lambda lane: number(lane["edge_errors"])),
    ("Eye at the sampler input, transistors", lambda lane: ui_and_mv(lane["eye_height_mv"], lane["eye_width_ui"])),
]


def lane_table(build):
    lanes = {corner: build.lane(corner) for corner in CORNERS}
    lines = LANE_LINES + [
        ("Eye at the sampler input, model",
         lambda lane: ui_and_mv(figure(lane, "model_eye_height_mv", lane["folder"]), lane["model_eye_width_ui"])),
        ("Model against transistors, eye width (%)", lambda lane: number(lane["eye_width_error_pct"])),
        ("Energy per bit, lane supply (pJ/bit)", lambda lane: number(lane["energy_pj_per_bit"])),
        ("Mean pad differential (mV)", lambda lane: number(lane["pad_mean_mv"])),
        ("Die supply ripple (mVpp)", lambda lane: number(lane["die_ripple_mvpp"])),
    ]
    rows = [[text] + [read(lanes[corner]) for corner in CORNERS] for text, read in lines]
    return list_table(["Figure, long channel, aggressor on", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


def channel_line(build, channel):
    path = need_file(os.path.join(build.folder, "channel", channel + ".spice"), "the channel netlist")
    with open(path) as handle:
        first = handle.readline()
    found = re.match(r"^\* channel_\w+: (.*), ([0-9.]+) dB at 1 GHz\s*$", first)
    if not found:
        raise DatasheetError("%s does not name its loss at 1 GHz on its first line" % path)
    return found.group(1), float(found.group(2))


def model_params(path):
    from model import params as parameters
    try:
        return parameters.load(path)
    except parameters.ParamsError as problem:
        raise DatasheetError(str(problem))


def channels_table(build):
    model_folder = build.folder_of("model", "tt")
    model_figures = read_figures(os.path.join(model_folder, "command.log"), "the figures of the model bench")
    params = model_params(os.path.join(model_folder, "model.json"))
    long_lane = build.lane("tt")
    short_lane = build.short_lane() if build.has_short() else None

    columns = []
    for channel, lane in (("long", long_lane), ("short", short_lane)):
        description, loss = channel_line(build, channel)
        setting = lane["trained"]["setting"] if lane else "short"
        pulse = params.ctle_pulse(channel, setting)
        peak, peak_time, ratios = cursors(pulse.values, 1e-12)
        not_run = "not run (short lane of the lane bench)"
        if channel == "long":
            rate = "%s (locked codes at 0 ppm)" % number(figure(model_figures, "log10_ber", model_folder))
            stat_width = "%s (%s setting)" % (number(figure(lane, "stat_eye_width_ui", lane["folder"])), setting)
        else:
            rate = number(figure(lane, "code_log10_ber", lane["folder"])) + " (trained code)" if lane else not_run
            stat_width = "%s (short setting)" % number(figure(model_figures, "short_eye_width_ui", model_folder))
        columns.append([
            description,
            number(loss),
            lane["trained"]["setting"] if lane else not_run,
            number(lane["trained"]["code"]) if lane else not_run,
            "%d and %d" % (lane["trained"]["margin_long"], lane["trained"]["margin_short"]) if lane else not_run,
            "%s mV at %s ps (%s setting)" % (number(peak * 1e3), number(peak_time * 1e12), setting),
            ", ".join("%+.1f" % (100 * ratios[k]) for k in sorted(ratios)),
            ui_and_mv(lane["eye_height_mv"], lane["eye_width_ui"]) if lane else not_run,
            ui_and_mv(figure(lane, "model_eye_height_mv", lane["folder"]), lane["model_eye_width_ui"]) if lane
            else not_run,
            "%s mV, %s UI" % (number(figure(lane, "pda_eye_height_mv", lane["folder"])),
                              number(figure(lane, "pda_eye_width_ui", lane["folder"]))) if lane else not_run,
            stat_width,
            rate,
            "%s bits, %s errors" % (number(lane["bits"]), number(lane["errors"])) if lane else not_run,
        ])
    labels = [
        "Channel",
        "Loss at 1 GHz (dB)",
        "CTLE setting found by rx_logic on the model",
        "Interpolator code found",
        "Horizontal margin, long and short setting (codes)",
        "Pulse at the CTLE output, peak and its time from the bit start",
        "Cursors h-1, h1, h2, h3 over the peak (%)",
        "Eye at the sampler input, transistors",
        "Eye at the sampler input, model",
        "Worst-case eye at the LA input, model",
        "Statistical eye width at 1e-12, model estimate (UI)",
        "log10 of the error rate, model estimate",
        "Transistor lane, PRBS7 bits compared and errors",
    ]
    rows = [[label, long_value, short_value] for label, long_value, short_value in zip(labels, *columns)]
    return list_table(["Figure at tt", "Long channel", "Short channel"], rows, [40, 30, 30])


FIGURE_LINE = re.compile(r"^\w+ = \S+$")
BUDGET_SUMMARY = ("Total", "Peak-distortion eye width", "Margin")


def budget_output(build, channel, corner="tt"):
    """The timing and voltage tables of python3 -m model budget on a corner's model bench.

    The long channel takes the trained setting and the dither of the lock runs at +300 and -300 ppm.
    The short channel has no lock runs, so its dither is applied at the allocation.
    """
    model_folder = build.folder_of("model", corner)
    params = need_file(os.path.join(model_folder, "model.json"), "the model parameters at %s" % corner)
    command = [sys.executable, "-m", "model", "budget", params, "--channel", channel]
    if channel == "long":
        trained = read_json(os.path.join(model_folder, "train.json"), "the training of rx_logic on the model")
        locks = [need_file(os.path.join(model_folder, "lock_%sppm.json" % ppm), "the lock run at %s ppm" % ppm)
                 for ppm in ("+300", "-300")]
        command += ["--setting", trained.get("setting", ""), "--dither"] + locks
    else:
        command += ["--setting", "short"]
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    done = subprocess.run(command, cwd=build.root, capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise DatasheetError("python3 -m model budget failed for the %s channel at %s: %s"
                             % (channel, corner, done.stderr.strip()))
    return budget_text_tables(done.stdout, "the %s channel at %s" % (channel, corner))


def budget_text_tables(text, what):
    """The timing and voltage tables of the budget's output, whose name = value lines are skipped."""
    tables = markdown_tables("\n".join(line for line in text.splitlines() if not FIGURE_LINE.match(line)))
    if len(tables) != 2:
        raise DatasheetError("python3 -m model budget printed %d tables for %s, not 2" % (len(tables), what))
    return tables


def budget_tables(build, channel):
    return [list_table(table[0], table[1:]) for table in budget_output(build, channel)]


def budget_items(table, corner):
    """Each timing item of a budget table as (kind, value), and the summary rows by name."""
    header = ["Timing item", "Budget (ps)", "Measured (ps)", "Allocation applied (ps)", "Source"]
    if table[0] != header:
        raise DatasheetError("the timing budget at %s has the columns %s" % (corner, ", ".join(table[0])))
    items, summary = {}, {}
    for row in table[1:]:
        name, _, measured, applied, _ = row
        if name in BUDGET_SUMMARY:
            summary[name] = (measured, applied)
            continue
        if bool(measured) == bool(applied):
            raise DatasheetError("the timing item %r at %s is %s" % (name, corner, "both measured and allocated"
                                                                     if measured else "neither measured nor allocated"))
        items[name] = ("measured" if measured else "allocation", row[1], measured or applied)
    missing = [name for name in BUDGET_SUMMARY if name not in summary]
    if missing:
        raise DatasheetError("the timing budget at %s has no %s row" % (corner, words(missing)))
    return items, summary


def corner_budget_table(tables):
    """The timing budgets of the corners side by side, with each item marked measured or allocated."""
    read = {corner: budget_items(tables[corner], corner) for corner in CORNERS}
    names = list(read["tt"][0])
    rows = []
    for name in names:
        kinds = set()
        values = []
        for corner in CORNERS:
            items = read[corner][0]
            if name not in items or set(items) != set(names):
                raise DatasheetError("the timing budgets of tt and %s hold different items" % corner)
            kinds.add(items[name][0])
            values.append(items[name][2])
        if len(kinds) != 1:
            raise DatasheetError("the timing item %r is measured at one corner and allocated at another" % name)
        rows.append([name, kinds.pop(), read["tt"][0][name][1]] + values)
    for label, pick in (("Total of the measured items", lambda summary: summary["Total"][0]),
                        ("Total of the allocations", lambda summary: summary["Total"][1]),
                        ("Peak-distortion eye width", lambda summary: summary["Peak-distortion eye width"][0]),
                        ("Margin", lambda summary: summary["Margin"][0])):
        rows.append([label, "", ""] + [pick(read[corner][1]) for corner in CORNERS])
    return list_table(["Timing item, long channel", "Measured or allocated", "Budget (ps)"]
                      + ["%s (ps)" % corner for corner in CORNERS], rows, [34, 14, 10, 14, 14, 14])


def errors_table(build):
    rows = []
    for corner in CORNERS:
        model_folder = build.folder_of("model", corner)
        model_figures = read_figures(os.path.join(model_folder, "command.log"), "the figures of the model bench")
        histogram = read_json(os.path.join(model_folder, "codes_0ppm.json"), "the locked codes at 0 ppm")
        codes = sorted(int(code) for code, count in histogram.get("codes", {}).items() if count > 0)
        if not codes:
            raise DatasheetError("%s counts no locked code" % os.path.join(model_folder, "codes_0ppm.json"))
        lane = build.lane(corner)
        rows.append([
            corner,
            number(figure(model_figures, "log10_ber", model_folder)),
            number(figure(model_figures, "timing_margin_1e12_ps", model_folder)),
            ", ".join(str(code) for code in codes),
            number(figure(lane, "stat_eye_width_ui", lane["folder"])),
            "%s bits, %s errors" % (number(lane["bits"]), number(lane["errors"])),
        ])
    return list_table(["Corner", "log10 of the error rate, model estimate",
                       "Timing margin of those codes at 1e-12, worse side (ps)",
                       "Codes held after lock at 0 ppm (model and RTL)",
                       "Statistical eye width at 1e-12, model estimate (UI)",
                       "Transistor lane, bits compared"], rows)


def jitter_table(build):
    """Dither and jitter tolerance of rx_logic around each corner's model, from the model bench."""
    names = (("dither_codes_pp", "Code dither after lock, worse of +300 and -300 ppm (codes pp)"),
             ("ppm_slips", "Slips and errors after lock at +300 and -300 ppm"),
             ("ppm_bits", "Bits checked after lock at +300 and -300 ppm"),
             ("jtol_1mhz_uipp", "Jitter tolerance at 1 MHz (UIpp)"),
             ("jtol_2mhz_uipp", "Jitter tolerance at 2 MHz (UIpp)"),
             ("jtol_10mhz_uipp", "Jitter tolerance at 10 MHz (UIpp)"))
    columns = []
    for corner in CORNERS:
        model_folder = build.folder_of("model", corner)
        printed = read_figures(os.path.join(model_folder, "command.log"), "the figures of the model bench")
        columns.append([number(figure(printed, name, model_folder)) for name, _ in names])
    rows = [[label] + [column[index] for column in columns] for index, (_, label) in enumerate(names)]
    return list_table(["Figure, model with rx_logic", "tt", "ss", "ff"], rows, [52, 16, 16, 16])


def ripple_table(build):
    limit = next(row for row in build.rows if row["name"] == "clock_ripple")["max"]
    found = {}
    for where, value in build.values.get("clock_ripple", []):
        match = re.match(r"^(\w+) ripple_hz=([0-9.eE+-]+)$", where)
        if not match:
            raise DatasheetError("clock_ripple is given at %r, not at a corner and a ripple frequency" % where)
        found[match.group(1), float(match.group(2))] = value
    rows = []
    missed = {}
    for hz in RIPPLE_HZ:
        line = ["%g MHz" % (hz / 1e6)]
        for corner in CORNERS:
            if (corner, hz) not in found:
                raise DatasheetError("the build has no clock_ripple figure at %s and %g Hz" % (corner, hz))
            value = found[corner, hz]
            line.append(number(value) + (" (missed)" if value > limit else ""))
            if value > limit:
                missed.setdefault(corner, []).append("%g" % (hz / 1e6))
        rows.append(line)
    table = list_table(["Ripple, 60 mVpp on the clock path supply", "tt (ps pp)", "ss (ps pp)", "ff (ps pp)"],
                       rows)
    if not missed:
        return table + "\n\nThe row is met at every corner and ripple frequency."
    where = ["%s at %s MHz" % (corner, words(frequencies)) for corner, frequencies in missed.items()]
    return table + "\n\nThe row's %s ps is missed at %s." % (number(limit), words(where))


def quiet_figures(folder):
    path = os.path.join(folder, "post.log")
    printed = read_figures(path, "the aggressor-off lane run of make lane-quiet")
    deck = need_file(os.path.join(folder, "run.sp"), "the deck of the aggressor-off run")
    with open(deck) as handle:
        settings = re.findall(r"^\.param\s+aggressor\s*=\s*(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not settings or float(settings[-1]) != 0:
        raise DatasheetError("%s does not turn the aggressor off (aggressor = %s)"
                             % (deck, settings[-1] if settings else "not set"))
    return {name: figure(printed, name, path) for name in POST_FIGURES}


def aggressor_table(build, quiet):
    path = os.path.join(build.folder_of("lane", "tt"), "post.log")
    printed = read_figures(path, "the long-channel lane run of the lane bench at tt")
    loud = {name: figure(printed, name, path) for name in POST_FIGURES}
    quiet = quiet_figures(quiet) if quiet else None
    labels = {
        "errors": "PRBS7 bit errors",
        "bits": "PRBS7 bits compared",
        "edge_errors": "Edge samples against two equal data bits",
        "eye_height_mv": "Eye height at the sampler input (mVppd)",
        "eye_width_ui": "Eye width at the sampler input (UI)",
        "die_ripple_mvpp": "Die supply ripple (mVpp)",
        "energy_pj_per_bit": "Energy per bit, lane supply (pJ/bit)",
        "pad_mean_mv": "Mean pad differential (mV)",
    }
    rows = [[labels[name], number(loud[name]), number(quiet[name]) if quiet else "not run"]
            for name in POST_FIGURES]
    return list_table(["Lane at tt, long channel", "Aggressor on (lane bench, trained code, CI)",
                       "Aggressor off (make lane-quiet, prbs_tt at code 12)"], rows)


def energy_table(build, folder):
    path = os.path.join(build.folder_of("lane", "tt"), "post.log")
    ci_total = figure(read_figures(path, "the long-channel lane run of the lane bench at tt"), "energy_pj_per_bit", path)
    if not folder:
        return list_table(["Block", "Current (mA)", "Energy (pJ/bit)", "Share (%)"],
                          [["every block, make energy", "not run", "not run", "not run"],
                           ["Lane total, lane bench at tt in CI", "", number(ci_total), ""]])
    blocks, total, current = energy_split(read_energy_wave(os.path.join(folder, ENERGY_WAVE)))
    rows = [[label, "%.2f" % blocks[name][0], "%.2f" % blocks[name][1], "%.1f" % (100 * blocks[name][1] / total)]
            for name, label in ENERGY_GROUPS]
    rows.append(["Termination", "0", "0", "0"])
    rows.append(["Lane total, make energy, %g to %g ns" % (ENERGY_WINDOW[0] * 1e9, ENERGY_WINDOW[1] * 1e9),
                 "%.2f" % current, "%.2f" % total, "100"])
    rows.append(["Lane total, lane bench at tt in CI, over the compared bits", "", number(ci_total), ""])
    return list_table(["Block", "Current (mA)", "Energy (pJ/bit)", "Share (%)"], rows, [52, 16, 16, 16])


def short_table(build, folders):
    runs = {}
    if build.has_short():
        runs["tt"] = build.short_lane()
    for folder in folders:
        runs[corner_of(folder)] = lane_run(folder, "make lane-short", "short")
    lines = [
        ("Source", lambda lane: lane["source"]),
    ] + LANE_LINES + [
        ("Eye width, model (UI)", lambda lane: number(lane["model_eye_width_ui"])),
        ("Energy per bit, lane supply (pJ/bit)", lambda lane: number(lane["energy_pj_per_bit"])),
    ]
    rows = [[text] + [read(runs[corner]) if corner in runs else "not run" for corner in CORNERS]
            for text, read in lines]
    return list_table(["Figure, short channel, aggressor on", "tt", "ss", "ff"], rows, [46, 18, 18, 18])


# SIGN-CHANGE LANE
SIGN_FIGURES = ("code_first", "code_min", "code_max", "code_cycles", "sign_changes", "sign_boundary",
                "errors", "bits", "edge_errors")
APPLIED_CODES = re.compile(r"^applied codes of the long channel, one a ck250 cycle:(.*)$", re.MULTILINE)


def cells_view(folder):
    path = need_file(os.path.join(folder, "cells.spice"), "the cells that the run included")
    with open(path) as handle:
        return "schematic, clock path extracted" if EXTRACTED_MARK.search(handle.read()) else "schematic"


def sign_run(folder):
    """Figures of a make lane-sign run, with the codes it applied checked against its code figures."""
    path = os.path.join(folder, "command.log")
    printed = read_figures(path, "the figures of a make lane-sign run")
    figures = {name: figure(printed, name, path) for name in SIGN_FIGURES}
    with open(path) as handle:
        listed = APPLIED_CODES.findall(handle.read())
    if len(listed) != 1:
        raise DatasheetError("%s lists the applied codes of the long channel %d times, not once" % (path, len(listed)))
    if not re.fullmatch(r"( [0-9]+)+", listed[0]):
        raise DatasheetError("%s lists the applied codes as %r, not as codes" % (path, listed[0].strip()))
    codes = [int(code) for code in listed[0].split()]
    summary = (codes[0], min(codes), max(codes), len(codes))
    if summary != tuple(figures[name] for name in ("code_first", "code_min", "code_max", "code_cycles")):
        raise DatasheetError("%s lists %d applied codes from %d to %d, starting at %d, which its code_first, "
                             "code_min, code_max and code_cycles do not match"
                             % (path, len(codes), summary[1], summary[2], summary[0]))
    figures.update(codes=sorted(set(codes)), folder=folder, view=cells_view(folder))
    return figures


def sign_table(folders):
    runs = {}
    for folder in folders:
        corner = corner_of(folder)
        if corner not in CORNERS:
            raise DatasheetError("%s is a run at %s, not at %s" % (folder, corner, words(CORNERS)))
        if corner in runs:
            raise DatasheetError("%s and %s are both runs at %s" % (runs[corner]["folder"], folder, corner))
        runs[corner] = sign_run(folder)

    rows, failed = [], []
    for corner in CORNERS:
        if corner not in runs:
            rows.append([corner] + ["not run"] * 6)
            continue
        run = runs[corner]
        rows.append([corner, "``make lane-sign``, " + run["view"], words(str(code) for code in run["codes"]),
                     number(run["sign_changes"]), number(run["errors"]), number(run["edge_errors"]),
                     number(run["bits"])])
        if run["errors"] or run["edge_errors"]:
            failed.append("%s with %s errors and %s edge errors" % (corner, number(run["errors"]),
                                                                   number(run["edge_errors"])))
    table = list_table(["Corner", "Run and view", "Codes applied", "Sign changes", "Errors", "Edge errors",
                        "Bits"], rows, [8, 32, 14, 11, 10, 12, 10])
    if not runs:
        return table
    if not failed:
        return table + "\n\nEvery run compared its bits without an error."
    return table + "\n\nThe lane fails at %s." % words(failed)


def interpolator_table(build):
    def values(name, corner):
        found = [value for where, value in build.values.get(name, []) if where.split()[0] == corner]
        if not found:
            raise DatasheetError("the build has no %s figure at %s" % (name, corner))
        return found

    from model import budget
    rows = []
    for corner in CORNERS:
        params = model_params(os.path.join(build.folder_of("lane", corner), "model.json"))
        steps = budget.steps_ps(params)
        if corner == "tt":
            low, high = values("pi_min_step_mismatch", "tt"), values("pi_max_step_mismatch", "tt")
            bench = "%s to %s ps, worst of %d mismatch samples" % (number(min(low)), number(max(high)), len(low))
        else:
            bench = "%s to %s ps" % (number(values("pi_min_step", corner)[0]), number(values("pi_max_step", corner)[0]))
        rows.append([corner, bench, "%.1f to %.1f ps" % (steps.min(), steps.max()),
                     "%.0f mVpp" % params.swing_mvpp.min()])
    return list_table(["Corner", "Steps, pi bench (extracted clock path)",
                       "Steps, block runs of the lane bench (extracted)",
                       "Weakest data clock swing at the samplers, block runs"], rows)


def offset_samples(build):
    """input_offset_mv of every mismatch sample of bench offset, from the run logs."""
    folder = os.path.join(build.spec, "offset")
    runs = sorted(name for name in os.listdir(folder) if re.match(r"^tt_sample_\d+$", name))
    row = next(row for row in build.rows if row["name"] == "input_offset")
    if len(runs) != row["samples"]:
        raise DatasheetError("%s holds %d mismatch samples, not %d" % (folder, len(runs), row["samples"]))
    samples = []
    for run in runs:
        path = os.path.join(folder, run, "run.log")
        samples.append(figure(read_figures(path, "a run of bench offset"), "input_offset_mv", path))
    return samples


def offset_table(build):
    if not build.has_bench("offset"):
        return list_table(["Figure", "Value"], [["Input-referred offset, 10 mismatch samples", "not run"]])
    samples = offset_samples(build)
    found = offset_statistics(samples)
    judged = [value for _, value in build.values.get("input_offset", [])]
    rows = [
        ["Samples", "%d" % found["count"]],
        ["Smallest and largest (mV)", "%s and %s" % (number(min(samples)), number(max(samples)))],
        ["Mean (mV)", number(found["mean"])],
        ["Standard deviation, n - 1 (mV)", number(found["sigma"])],
        ["Mean minus and plus 3 sigma (mV)", "%s and %s" % (number(found["low"]), number(found["high"]))],
        ["Mean minus and plus 3 sigma, as signoff judged it (mV)",
         " and ".join(number(value) for value in sorted(judged)) if judged else "not judged"],
    ]
    return list_table(["Input-referred offset, bench offset at tt", "Value"], rows)


def flow_table(build):
    names = ("flow_violations", "flow_setup_slack", "flow_hold_slack", "flow_unconstrained")
    rows = []
    for name in names:
        row = next(row for row in build.rows if row["name"] == name)
        found = build.values.get(name, [])
        rows.append([row["about"], limit_text(row), number(found[0][1]) if found else "not run"])
    return list_table(["rx_logic through the OpenROAD flow", "Limit", "Figure"], rows, [50, 25, 25])


def pending_table(root):
    return list_table(["Open item", "Reason"], [["``%s``" % key, reason] for key, reason in
                                                 read_pending(os.path.join(root, PENDING))], [30, 70])


# PLOTS

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure_, path):
    """PNG in a 64-colour palette, which keeps an eye plot of many translucent traces small."""
    from PIL import Image
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def plot_eyes(build, path, label):
    from matplotlib.collections import LineCollection
    plt = plot_setup()
    sent = prbs.sent_bits()
    panels = [(corner, "long", "long channel, %s" % corner) for corner in CORNERS]
    panels.append(("tt", "short", "short channel, tt"))
    figure_, axes = plt.subplots(2, 2, figsize=(10, 7), dpi=100, sharex=True)
    for axis, (corner, channel, title) in zip(axes.ravel(), panels):
        axis.set_xlim(-0.5, 1.5)
        axis.grid(True, alpha=0.3)
        if channel == "short" and not build.has_short():
            axis.text(0.5, 0.5, "short lane not run in this build", ha="center", transform=axis.transAxes)
            axis.set_yticks([])
            axis.set_title(title)
            continue
        lane = build.short_lane() if channel == "short" else build.lane(corner)
        wave_path = os.path.join(lane["wave_folder"], prbs_post.WAVE_FILE)
        try:
            figures, phases, traces = eye_traces(prbs_post.read_wave(wave_path), sent)
        except (prbs_post.WaveError, ValueError) as problem:
            raise DatasheetError("%s: %s" % (wave_path, problem))
        lines = [np.column_stack((phases, trace)) for trace in traces]
        axis.add_collection(LineCollection(lines, linewidths=0.5, colors="tab:blue", alpha=0.3, antialiased=False))
        axis.autoscale(axis="y")
        axis.set_title("%s: %s mVppd, %s UI, %d bits" % (title, number(figures["eye_height_mv"]),
                                                        number(figures["eye_width_ui"]), figures["bits"]))
    for axis in axes[1]:
        axis.set_xlabel("time (UI)")
    for axis in axes[:, 0]:
        axis.set_ylabel("sampler input (mV)")
    figure_.suptitle("Sampler input eyes, transistor lane (schematic data path, extracted clock path),\n"
                     "codes trained on the model, aggressor on, CI run %s" % label)
    figure_.tight_layout()
    save(figure_, path)
    plt.close(figure_)


def plot_bathtub(build, path, label):
    from model import eye
    from model import __main__ as command
    plt = plot_setup()
    model_folder = build.folder_of("model", "tt")
    params = model_params(os.path.join(model_folder, "model.json"))
    histogram = read_json(os.path.join(model_folder, "codes_0ppm.json"), "the locked codes at 0 ppm")
    trained = read_json(os.path.join(model_folder, "train.json"), "the training of rx_logic on the model")
    figure_, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for channel, setting, colour in (("long", trained.get("setting", "long"), "tab:blue"),
                                     ("short", "short", "tab:orange")):
        pulse = command.sampler_pulse(params, channel, setting)
        tub = eye.statistical(pulse, 1e-3, 3e-12, params.offset_v)
        axis.plot(tub.phases_s / UI, np.maximum(tub.log10_ber, -40), color=colour,
                  label="%s channel, %s setting: %.3f UI at 1e-12" % (channel, setting, tub.width_ui()))
        if channel == "long":
            for code in histogram.get("codes", {}):
                axis.axvline(eye.code_phase_s(params, pulse, int(code)) / UI, color=colour, linestyle=":", linewidth=1)
    axis.axhline(-12, color="black", linewidth=0.8, linestyle="--")
    axis.set_ylim(-40, 0)
    axis.set_xlim(0, 1)
    axis.set_xlabel("sampling phase in the bit (UI), dotted: codes held after lock, long channel")
    axis.set_ylabel("log10 of the error rate (floor at -40)")
    axis.set_title("Statistical bathtub, model at tt, estimate with 3 ps rms RJ and 1 mV rms noise\n"
                   "model bench of CI run %s" % label)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower center")
    figure_.tight_layout()
    save(figure_, path)
    plt.close(figure_)


def plot_training(build, path, label):
    plt = plot_setup()
    lane = build.lane("tt")
    trained = lane["trained"]
    trace = np.asarray(trained["code_trace"], dtype=float)
    if trace.ndim != 1 or len(trace) < 2 or np.any((trace < 0) | (trace > 63)):
        raise DatasheetError("%s: code_trace is not a list of codes 0 to 63" % lane["folder"])
    figure_, axis = plt.subplots(figsize=(9, 4.5), dpi=100)
    axis.plot(np.arange(len(trace)), trace, drawstyle="steps-post", linewidth=0.8, color="tab:blue",
              label="code applied by rx_logic")
    axis.axhline(trained["code"], color="tab:red", linestyle="--", linewidth=0.8)
    axis.plot([len(trace) - 1], [trained["code"]], "o", color="tab:red",
              label="final: %s setting, code %d (margins %d codes long, %d short)"
              % (trained["setting"], trained["code"], trained["margin_long"], trained["margin_short"]))
    axis.legend(loc="upper left")
    axis.set_xlim(0, len(trace))
    axis.set_ylim(-1, 75)
    axis.set_xlabel("word (ck250 cycle)")
    axis.set_ylabel("interpolator code")
    axis.set_title("Training of rx_logic (RTL on Icarus) on the model at tt, long channel\nlane bench of CI run %s"
                   % label)
    axis.grid(True, alpha=0.3)
    figure_.tight_layout()
    save(figure_, path)
    plt.close(figure_)


# OUTPUT

def part(name, text):
    return ".. part %s begins\n\n%s\n\n.. part %s ends\n" % (name, text, name)


def tables(build, options):
    budget_corners = {corner: budget_output(build, "long", corner) for corner in CORNERS}
    budget_long = [corner_budget_table({corner: tables[0] for corner, tables in budget_corners.items()}),
                   list_table(budget_corners["tt"][1][0], budget_corners["tt"][1][1:])]
    budget_short = budget_tables(build, "short")
    parts = [
        ("run", run_table(build, options.run_label, options)),
        ("corners", corners_table(build)),
        ("results", results_table(build)),
        ("lane", lane_table(build)),
        ("channels", channels_table(build)),
        ("budget-long-timing", budget_long[0]),
        ("budget-long-voltage", budget_long[1]),
        ("budget-short-timing", budget_short[0]),
        ("budget-short-voltage", budget_short[1]),
        ("errors", errors_table(build)),
        ("jitter", jitter_table(build)),
        ("ripple", ripple_table(build)),
        ("aggressor", aggressor_table(build, options.quiet)),
        ("energy", energy_table(build, options.energy)),
        ("short", short_table(build, options.short_corners)),
        ("sign", sign_table(options.sign_corners)),
        ("interpolator", interpolator_table(build)),
        ("offset", offset_table(build)),
        ("flow", flow_table(build)),
        ("pending", pending_table(build.root)),
    ]
    head = (".. Generated by make datasheet (doc/datasheet.py) from the CI run %s. Do not edit by hand.\n\n"
            % options.run_label)
    return head + "\n".join(part(name, text) for name, text in parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and plots of the datasheet from a CI build folder")
    parser.add_argument("build", help="build folder of a make check run (holds signoff/forcml)")
    parser.add_argument("--run-label", default="make check",
                        help="the CI run as the tables and plots name it, e.g. its commit and date")
    parser.add_argument("--quiet", metavar="FOLDER", help="prbs_tt run with the aggressor off (make lane-quiet)")
    parser.add_argument("--energy", metavar="FOLDER", help="run folder of make energy")
    parser.add_argument("--short-corners", metavar="FOLDER", nargs="*", default=[],
                        help="lane_short runs at ss and ff (make lane-short)")
    parser.add_argument("--sign-corners", metavar="FOLDER", nargs="*", default=[],
                        help="lane_sign runs at tt, ss and ff (make lane-sign)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder of the tables and plots")
    options = parser.parse_args(argv)

    try:
        if not os.path.isdir(options.build):
            raise DatasheetError("build folder %s is missing" % options.build)
        for folder in [options.quiet, options.energy] + options.short_corners + options.sign_corners:
            if folder and not os.path.isdir(folder):
                raise DatasheetError("folder %s is missing" % folder)
        build = Build(options.build)
        text = tables(build, options)
        os.makedirs(options.out, exist_ok=True)
        plot_eyes(build, os.path.join(options.out, "datasheet_eyes.png"), options.run_label)
        plot_bathtub(build, os.path.join(options.out, "datasheet_bathtub.png"), options.run_label)
        plot_training(build, os.path.join(options.out, "datasheet_training.png"), options.run_label)
    except DatasheetError as problem:
        print("datasheet: error: %s" % problem, file=sys.stderr)
        return 1
    with open(os.path.join(options.out, "datasheet_tables.rst"), "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
