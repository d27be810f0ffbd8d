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

JTOL_START_UIPP = 0.1
JTOL_MAX_UIPP = 3.2
JTOL_BISECTIONS = 4
JTOL_PERIODS = 16  # sinusoidal jitter periods held after lock at each amplitude
JTOL_MIN_WORDS = 1024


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


@cocotb.test()
async def train_run(dut):
    """Reset, training and lock, with the registers and the code trace."""
    run = settings()
    logic = await bench.begin(dut)
    lane, results = await train(logic, run["channel"], run["ppm"])
    trace = logic.codes[logic.train_start::2]
    write(run, dict(channel=run["channel"], ppm=run["ppm"], **trained_fields(logic, results), code_trace=trace))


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
    """Largest sinusoidal jitter, doubling then bisecting, with no error or slip after lock."""
    run = settings()
    hz = run["hz"]
    words = max(JTOL_MIN_WORDS, math.ceil(JTOL_PERIODS / (hz * 16 * 500e-12)))
    logic = await bench.begin(dut)
    trials = []

    async def trial(uipp):
        await logic.restart()
        lane = link(run["channel"], sj_uipp=uipp, sj_hz=hz)
        _, results = await train(logic, run["channel"], lane=lane)
        entry = {"uipp": uipp, "lock": results["lock"], "setting": results["setting"]}
        passed = False
        if results["lock"]:
            checked = await hold(logic, words)
            checked.pop("codes")
            entry.update(checked)
            passed = not (checked["errors"] or checked["slips"] or checked["checker_errors"]
                          or checked["lock_drops"])
        entry["passed"] = passed
        trials.append(entry)
        logic.log.info("jitter %.3f UIpp at %g Hz: %s", uipp, hz, entry)
        return passed

    passing, failing = 0.0, None
    uipp = JTOL_START_UIPP
    while uipp <= JTOL_MAX_UIPP:
        if not await trial(uipp):
            failing = uipp
            break
        passing = uipp
        uipp *= 2
    if failing is not None:
        for _ in range(JTOL_BISECTIONS):
            middle = round(0.5 * (passing + failing), 4)
            if await trial(middle):
                passing = middle
            else:
                failing = middle
    if logic.problems:
        raise BenchError("monitor failures during the search: %s" % (logic.problems[0],))
    write(run, dict(channel=run["channel"], hz=hz, hold_words=words, jtol_uipp=passing,
                    first_failing_uipp=failing, limit_uipp=JTOL_MAX_UIPP, trials=trials))
