import json
import math
import os
import sys
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import ValueChange

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "verif"))

import bench  # noqa: E402
import reference  # noqa: E402
from bench import BenchError, bits_after_lock, link, train  # noqa: E402
from model import jtol  # noqa: E402
from model.pulse import UI  # noqa: E402

JTOL_START_UIPP = 0.1
JTOL_FINE_STEPS = 3
JTOL_MAX_UIPP = 10.0
JTOL_RELOCK_WORDS = bench.TRAIN_LIMIT_WORDS  # room for a retraining after the relock time-out
JTOL_SETTLE_WORDS = 256  # jitter off between frequencies


def settings():
    text = os.environ.get("FORCML_RUN")
    if not text:
        raise BenchError("FORCML_RUN holds no run settings")
    return json.loads(text)


def write(run, payload):
    payload = dict(about="verif/run.py %s on rx_logic (Icarus) around the model with %s"
                   % (run["command"], os.environ["FORCML_PARAMS"]), **payload)
    with open(run["out"], "w") as handle:
        json.dump(payload, handle, indent=1)
        handle.write("\n")


def trained_fields(logic, results):
    return {key: results[key] for key in ("lock", "fail", "state", "setting", "code", "margin_long",
                                           "margin_short", "offset_ppm", "words")} | {
        "latency_words": max(logic.latencies)}


async def hold(logic, words):
    """Bits, errors and slips on the lane, checker errors and lock drops over some words after lock."""
    dut = logic.dut
    errors_before = await logic.read(bench.ERRORS)
    drops = []

    async def watch():
        while True:
            await ValueChange(dut.lock_o)
            if not int(dut.lock_o.value):
                drops.append(logic.cycle)

    watcher = cocotb.start_soon(watch())
    first = len(logic.codes)
    checked = await bits_after_lock(logic, words)
    watcher.cancel()
    checked["errors"] = checked.pop("bit_errors")
    checked["checker_errors"] = await logic.read(bench.ERRORS) - errors_before
    checked["lock_drops"] = len(drops)
    checked["codes"] = logic.codes[first::2]
    return checked


def nearest_boundary(code):
    """Quadrant boundary (0, 16, 32 or 48) nearest a code, the lower one on a tie."""
    return min(range(0, reference.CODES, reference.UNITS),
               key=lambda boundary: (abs(reference.circular_step(boundary, code)), boundary))


def line_trace(logic, count):
    """The settled steering and sign lines of the last cycles, from the first half of a word on."""
    start = len(logic.lines) - count
    if start < 1:
        raise BenchError("only %d cycles ran, the line trace needs %d" % (len(logic.lines), count))
    if not logic.first_half[start]:
        start -= 1
    lines = logic.lines[start:start + count]
    unknown = [start + index for index, entry in enumerate(lines) if entry is None]
    if unknown:
        raise BenchError("the steering or sign lines were unknown in cycle %d" % unknown[0])
    faults = [(cycle, text) for cycle, text in logic.problems if cycle >= start]
    if faults:
        raise BenchError("the monitors failed in the line trace, cycle %d: %s" % faults[0])
    return {"line_trace": [list(entry) for entry in lines],
            "line_codes": [reference.decode_code(*entry) for entry in lines]}


async def sign_walk(logic, code, count):
    """The code forced back and forth across the quadrant boundary nearest the trained code.

    One write a word, with the targets above, below and below in turn from a settled code below
    the boundary, walks the code up, down and through the held word after the falling crossing,
    as fast as rx_pi_drive moves it.
    """
    boundary = nearest_boundary(code)
    below, above = (boundary - 1) % reference.CODES, boundary
    await logic.write(bench.FORCE_CODE, below)
    await logic.write(bench.CONTROL, bench.FORCE_CODE_ON)
    for _ in range(reference.CODES):
        if logic.code == below:
            break
        await logic.words(1)
    else:
        raise BenchError("the forced code did not reach %d (code %d)" % (below, logic.code))
    await logic.words(2)  # past a held word, should the walk have come down across the boundary
    for index in range(count):
        await logic.write(bench.FORCE_CODE, above if index % 3 == 0 else below)
    if logic.code not in (below, above):
        raise BenchError("the code left the boundary pair %d and %d (code %d)" % (below, above, logic.code))
    return {"sign_boundary": boundary, "sign_codes": [below, above]}


@cocotb.test()
async def train_run(dut):
    """Reset, training and lock, with the registers, the code trace and the steering and sign lines after lock.

    With sign set, the lines after lock are those of the code turned back and forth across a
    quadrant boundary in place of the locked loop's.
    """
    run = settings()
    logic = await bench.begin(dut)
    lane, results = await train(logic, run["channel"], run["ppm"])
    trace = logic.codes[logic.train_start::2]
    payload = dict(channel=run["channel"], ppm=run["ppm"], **trained_fields(logic, results), code_trace=trace)
    if results["lock"]:
        if run.get("sign"):
            payload.update(await sign_walk(logic, results["code"], run["trace_cycles"]))
        else:
            await logic.cycles(run["trace_cycles"] + 2)
        payload.update(line_trace(logic, run["trace_cycles"]))
    write(run, payload)


@cocotb.test()
async def lock_run(dut):
    """Training, then bits checked, errors and slips after lock and the histogram of codes."""
    run = settings()
    logic = await bench.begin(dut)
    lane, results = await train(logic, run["channel"], run["ppm"])
    payload = dict(channel=run["channel"], ppm=run["ppm"], **trained_fields(logic, results))
    if results["lock"]:
        checked = await hold(logic, math.ceil(run["bits"] / 16))
        codes = checked.pop("codes")
        payload.update(checked, histogram={str(code): count for code, count in sorted(Counter(codes).items())},
                       dither_histogram={str(offset): count
                                         for offset, count in reference.dither_histogram(codes).items()})
    else:
        payload.update(bits=0, errors=None, slips=None, checker_errors=None, histogram={})
    write(run, payload)


@cocotb.test()
async def jtol_run(dut):
    """Largest sinusoidal jitter whose sampling phase, with the bounded items, stays inside the 1e-12 eye.

    One training at 0 ppm without jitter, then for each frequency the amplitudes of the search in
    ascending order, each held for one discarded period and a whole number of measured periods.
    """
    run = settings()
    params = bench.model_params()
    logic = await bench.begin(dut)
    lane, results = await train(logic, run["channel"], lane=link(run["channel"]))
    payload = dict(channel=run["channel"], **trained_fields(logic, results),
                   periods=run["periods"], min_words=run["min_words"])
    if not results["lock"]:
        for hz in run["hz"]:
            payload[figure_name(hz)] = 0.0
        payload["sweeps"] = []
        write(run, payload)
        return

    bounded = jtol.bounded_ps(params, run["channel"], results["setting"])
    span_s = jtol.bounded_s(bounded)
    payload["bounded_ps"] = {name: round(value, 2) for name, value in bounded.items()}
    pulse, region = jtol.eye_region(params, run["channel"], results["setting"])
    payload.update(region_start_ps=round(region.start_s * 1e12, 2), region_width_ps=round(region.width_s * 1e12, 2))
    drops = []

    async def watch():
        while True:
            await ValueChange(dut.lock_o)
            if not int(dut.lock_o.value):
                drops.append(logic.cycle)

    async def relock(hz):
        """Jitter off and the loop given time to lock again."""
        lane.start_jitter(0.0, hz)
        return await logic.until_flag(JTOL_RELOCK_WORDS) == "lock"

    async def measure(uipp, hz, discard, measured):
        lane.start_jitter(uipp, hz)
        await logic.cycles(discard)
        drops_before = len(drops)
        lane.trace = []
        logic.start_bit_log()
        await logic.cycles(measured)
        checked = logic.bit_check()
        trace, lane.trace = lane.trace, None
        start_phase = (trace[0][0] + params.sample_delay_s - pulse.window_start_s) % UI
        excursions = jtol.excursions_s(trace)
        worst, early, late = jtol.trace_margin_s(region, start_phase, excursions, span_s)
        entry = {"uipp": float(uipp), "words": measured // 2,
                 "p_min_ps": round(float(start_phase + excursions.min()) * 1e12, 2),
                 "p_max_ps": round(float(start_phase + excursions.max()) * 1e12, 2),
                 "margin_ps": round(worst * 1e12, 2), "early_ps": round(early * 1e12, 2),
                 "late_ps": round(late * 1e12, 2), "errors": checked["bit_errors"], "slips": checked["slips"],
                 "lock_drops": len(drops) - drops_before, "locked": bool(int(dut.lock_o.value))}
        entry["passed"] = bool(worst >= 0 and not entry["errors"] and not entry["slips"]
                               and not entry["lock_drops"] and entry["locked"])
        logic.log.info("jitter %.4g UIpp at %g Hz: %s", uipp, hz, entry)
        return entry

    watcher = cocotb.start_soon(watch())
    sweeps = []
    for hz in run["hz"]:
        discard, measured, periods = jtol.window_cycles(hz, run["periods"], 2 * run["min_words"])
        search = jtol.Search(JTOL_START_UIPP, JTOL_FINE_STEPS, JTOL_MAX_UIPP)
        sweep = {"hz": hz, "measured_periods": periods, "discarded_words": discard / 2,
                 "measured_words": measured / 2, "trials": [], "relock": True}
        while (uipp := search.next()) is not None:
            if not int(dut.lock_o.value) and not await relock(hz):
                sweep["relock"] = False
                break
            entry = await measure(uipp, hz, discard, measured)
            sweep["trials"].append(entry)
            search.record(uipp, entry["passed"])
        sweep.update(jtol_uipp=search.tolerance, at_limit=search.reached_limit)
        payload[figure_name(hz)] = search.tolerance
        sweeps.append(sweep)
        lane.start_jitter(0.0, hz)
        await logic.words(JTOL_SETTLE_WORDS)
    watcher.cancel()
    if logic.problems:
        raise BenchError("monitor failures during the search: %s" % (logic.problems[0],))
    payload["sweeps"] = sweeps
    write(run, payload)


def figure_name(hz):
    """jtol_1mhz_uipp, jtol_300khz_uipp: a name for the figure at each frequency."""
    if hz >= 1e6 and abs(hz / 1e6 - round(hz / 1e6)) < 1e-9:
        return "jtol_%dmhz_uipp" % round(hz / 1e6)
    return "jtol_%dkhz_uipp" % round(hz / 1e3)
