import json
import os
import random
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "verif"))

import bench  # noqa: E402
import reference  # noqa: E402
from bench import BenchError, bits_after_lock, check_trained, link, train  # noqa: E402

RESET_LANE_WORDS = 512  # lane words after reset and the impulse, every output checked
DEAD_LIMIT_WORDS = 3000  # two 1024-word acquisition time-outs and some spare
HOLD_WORDS = 2048  # 32768 bits held in lock at each frequency offset
CHECK_WORDS = 256  # bits compared after a training
DITHER_LIMIT_CODES = 4
INJECTED_ERRORS = 24
SEED = 20260
trained = {}  # (channel, ppm) -> register results of a training in this run


# SUMMARY

def record(name, **figures):
    """Appends a case's figures to the summary that verif/run.py prints."""
    path = os.environ.get("FORCML_SUMMARY")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(dict(case=name, **figures)) + "\n")


def finish(logic):
    if not logic.latencies:
        raise BenchError("no latency was measured")
    if logic.problems:
        cycle, text = logic.problems[0]
        raise BenchError("%d monitor failures, the first at cycle %d: %s" % (len(logic.problems), cycle, text))


async def trained_once(logic, channel, ppm):
    if (channel, ppm) not in trained:
        lane, results = await train(logic, channel, ppm)
        check_trained(results, channel)
        trained[channel, ppm] = results
    return trained[channel, ppm]


# CASES

@cocotb.test()
async def reset_without_unknowns(dut):
    """Every output is known from reset on, and takes its reset value."""
    logic = bench.LogicBench(dut)
    await logic.start()
    await logic.reset(cycles=12, check_words=RESET_LANE_WORDS + 256)
    expected = {"word_o": 0, "word_clk_o": 0, "t_o": 0, "si_o": 0, "sq_o": 0, "long_o": 1,
                "lock_o": 0, "fail_o": 0, "reg_rdata_o": 0}
    for name, value in expected.items():
        handle = getattr(dut, name)
        if not handle.value.is_resolvable or int(handle.value) != value:
            raise BenchError("%s is %s after reset, %d was expected" % (name, handle.value, value))
    await logic.words(64)
    await logic.impulse()
    await logic.run_lane(link("long"))
    await logic.words(RESET_LANE_WORDS)
    if logic.cycle >= logic.check_unknown_until:
        raise BenchError("the case outlasted its check for unknown values")
    record("reset_without_unknowns", latency_words=max(logic.latencies), cycles_checked=logic.cycle)
    finish(logic)


@cocotb.test()
async def train_long_channel(dut):
    """The long channel trains to the long setting and locks."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long")
    check_trained(results, "long")
    trained["long", 0.0] = results
    checked = await bits_after_lock(logic, CHECK_WORDS)
    if checked["bit_errors"] or checked["slips"]:
        raise BenchError("after lock: %s" % checked)
    record("train_long_channel", latency_words=max(logic.latencies), **results, **checked)
    finish(logic)


@cocotb.test()
async def train_short_channel(dut):
    """The short channel trains to the short setting and locks."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "short")
    check_trained(results, "short")
    checked = await bits_after_lock(logic, CHECK_WORDS)
    if checked["bit_errors"] or checked["slips"]:
        raise BenchError("after lock: %s" % checked)
    record("train_short_channel", latency_words=max(logic.latencies), **results, **checked)
    finish(logic)


async def train_offset(dut, ppm):
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", ppm)
    check_trained(results, "long")
    if ("long", 0.0) not in trained:
        # Run on its own, so train at 0 ppm after this one.
        await logic.restart()
    nominal = await trained_once(logic, "long", 0.0)
    margin = results["margin_%s" % results["setting"]]
    nominal_margin = nominal["margin_%s" % nominal["setting"]]
    record("train_long_%+dppm" % ppm, latency_words=max(logic.latencies), nominal_margin=nominal_margin,
           **results)
    if results["setting"] != nominal["setting"] or abs(margin - nominal_margin) > 1:
        raise BenchError("at %+g ppm: %s setting, margin %d; at 0 ppm: %s setting, margin %d"
                         % (ppm, results["setting"], margin, nominal["setting"], nominal_margin))
    finish(logic)


@cocotb.test()
async def train_long_plus_300ppm(dut):
    """At +300 ppm the long channel picks the setting of 0 ppm, with its margin within one code."""
    await train_offset(dut, 300)


@cocotb.test()
async def train_long_minus_300ppm(dut):
    """At -300 ppm the long channel picks the setting of 0 ppm, with its margin within one code."""
    await train_offset(dut, -300)


async def hold_offset(dut, ppm):
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", ppm)
    check_trained(results, "long")
    errors_before = await logic.read(bench.ERRORS)
    unlocked = []

    async def watch():
        while True:
            await dut.lock_o.value_change
            if not int(dut.lock_o.value):
                unlocked.append(logic.cycle)

    watcher = cocotb.start_soon(watch())
    checked = await bits_after_lock(logic, HOLD_WORDS)
    watcher.cancel()
    errors = await logic.read(bench.ERRORS) - errors_before
    status = await logic.status()
    record("lock_%+dppm" % ppm, latency_words=max(logic.latencies), checker_errors=errors,
           lock_drops=len(unlocked), offset_ppm=results["offset_ppm"], **checked)
    if unlocked or not status["lock"]:
        raise BenchError("lock dropped at cycles %s" % unlocked[:4])
    if checked["bit_errors"] or checked["slips"] or errors:
        raise BenchError("after lock at %+g ppm: %s, checker errors %d" % (ppm, checked, errors))
    if checked["dither_codes"] > DITHER_LIMIT_CODES:
        raise BenchError("locked code dither %.1f codes peak to peak, the budget is %d"
                         % (checked["dither_codes"], DITHER_LIMIT_CODES))
    finish(logic)


@cocotb.test()
async def lock_plus_300ppm(dut):
    """Lock holds at +300 ppm with no error or slip over the held bits."""
    await hold_offset(dut, 300)


@cocotb.test()
async def lock_minus_300ppm(dut):
    """Lock holds at -300 ppm with no error or slip over the held bits."""
    await hold_offset(dut, -300)


async def dead_channel(dut, pattern):
    logic = await bench.begin(dut)
    await logic.run_lane(link("long", pattern, seed=7))
    start = logic.cycle
    flag = await logic.until_flag(DEAD_LIMIT_WORDS)
    words = (logic.cycle - start) // 2
    await logic.words(8)
    results = await logic.results()
    record("dead_%s" % pattern, latency_words=max(logic.latencies), flag=flag, words_to_fail=words,
           state=results["state"], margin_long=results["margin_long"], margin_short=results["margin_short"])
    if flag != "fail" or not results["fail"] or results["lock"] or results["state"] != "fail":
        raise BenchError("dead channel (%s): %s after %d words, registers %s" % (pattern, flag, words, results))
    finish(logic)


@cocotb.test()
async def dead_channel_zeros(dut):
    """An input stuck at 0 times out and raises fail."""
    await dead_channel(dut, "zeros")


@cocotb.test()
async def dead_channel_ones(dut):
    """An input stuck at 1 times out and raises fail."""
    await dead_channel(dut, "ones")


@cocotb.test()
async def dead_channel_noise(dut):
    """Pads at rest with noise only time out and raise fail."""
    await dead_channel(dut, "noise")


@cocotb.test()
async def prbs31_errors_counted(dut):
    """PRBS31 trains and locks, the checker counts seeded injected errors exactly, and the generator follows x^31 + x^28 + 1."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", pattern="prbs31", control=bench.PRBS31)
    check_trained(results, None)

    # Injected errors, one data bit each, at least four words apart
    rng = random.Random(SEED)
    count_before = await logic.read(bench.ERRORS)
    first = logic.cycle + 16
    cycles = []
    next_cycle = first
    for _ in range(INJECTED_ERRORS):
        next_cycle += rng.randrange(8, 40)
        cycles.append(next_cycle)
        logic.flips[next_cycle] = 1 << rng.randrange(8)
    while logic.cycle < cycles[-1] + 32:
        await logic.words(8)
    count_after = await logic.read(bench.ERRORS)
    last = logic.cycle

    checker = reference.PrbsChecker("prbs31")
    for _, data, _, _ in logic.rtl_words(first - 64, last - 16):
        checker.word(data)
    counted = count_after - count_before
    record("prbs31_errors_counted", latency_words=max(logic.latencies), injected=INJECTED_ERRORS,
           rtl_count=counted, reference_count=checker.errors, **results)
    if counted != checker.errors or counted != INJECTED_ERRORS:
        raise BenchError("injected %d errors: the RTL counted %d, the reference %d"
                         % (INJECTED_ERRORS, counted, checker.errors))

    # Generator on word_o
    await logic.write(bench.CONTROL, bench.PRBS31 | bench.GENERATOR)
    await logic.words(4)
    logic.word_log = []
    await logic.words(64)
    words, logic.word_log = logic.word_log, None
    bits = [word >> n & 1 for word in words for n in range(reference.WORD_BITS)]
    broken = reference.follows_pattern(bits, "prbs31")
    if broken is not None:
        raise BenchError("generated PRBS31 breaks at bit %d of %d" % (broken, len(bits)))
    finish(logic)


@cocotb.test()
async def prbs7_generator(dut):
    """The generator's PRBS7 on word_o matches bench/prbs.py."""
    logic = await bench.begin(dut)
    await logic.write(bench.CONTROL, bench.GENERATOR)
    await logic.words(4)
    logic.word_log = []
    await logic.words(32)
    words, logic.word_log = logic.word_log, None
    bits = [word >> n & 1 for word in words for n in range(reference.WORD_BITS)]
    broken = reference.follows_pattern(bits, "prbs7")
    if broken is not None:
        raise BenchError("generated PRBS7 breaks at bit %d of %d" % (broken, len(bits)))
    record("prbs7_generator", latency_words=max(logic.latencies), bits=len(bits))
    finish(logic)


@cocotb.test()
async def register_access(dut):
    """Reset values, directed and seeded random writes, read-only registers and the controls."""
    logic = bench.LogicBench(dut)
    await logic.start()
    await logic.reset()
    await logic.words(4)

    # Reset values
    reset_values = {bench.MARGINS: 0, bench.ERRORS: 0, bench.CONTROL: 0, bench.FORCE_CODE: 0,
                    bench.FREQUENCY: 0}
    reset_values.update({address: 0 for address in range(6, 16)})
    for address, value in reset_values.items():
        read = await logic.read(address)
        if read != value:
            raise BenchError("register 0x%x reads 0x%04x after reset, 0x%04x was expected" % (address, read, value))

    # Directed and seeded random writes
    writable = {bench.CONTROL: 0x3E, bench.FORCE_CODE: 0x3F}
    rng = random.Random(SEED)
    writes = [(bench.CONTROL, bench.PRBS31 | bench.GENERATOR), (bench.FORCE_CODE, 0x2A),
              (bench.FORCE_CODE, 0xFFFF)]
    writes += [(rng.choice(sorted(writable)), rng.randrange(0x10000)) for _ in range(24)]
    for address, value in writes:
        if address == bench.CONTROL:
            value &= ~(bench.FORCE_CODE_ON | bench.RESTART)
        await logic.write(address, value)
        read = await logic.read(address)
        if read != value & writable[address]:
            raise BenchError("wrote 0x%04x to 0x%x, read 0x%04x" % (value, address, read))
    await logic.write(bench.CONTROL, 0)

    # Read-only registers
    for address in (bench.STATUS, bench.MARGINS, bench.FREQUENCY):
        await logic.write(address, 0xFFFF)
    if await logic.read(bench.MARGINS) != 0 or await logic.read(bench.FREQUENCY) != 0:
        raise BenchError("a write changed a read-only register")
    await logic.impulse()

    # Forced code walks one step a word
    await logic.write(bench.FORCE_CODE, 20)
    await logic.write(bench.CONTROL, bench.FORCE_CODE_ON)
    start = len(logic.codes)
    await logic.words(28)
    status = await logic.status()
    if status["state"] != "force" or status["code"] != 20 or logic.codes[-1] != 20:
        raise BenchError("forced code 20: %s, t lines %d" % (status, logic.codes[-1]))
    if max(logic.codes[start:]) != 20:
        raise BenchError("the walk to code 20 passed it (code %d)" % max(logic.codes[start:]))

    # Forced setting
    for forced in (0, bench.FORCED_LONG):
        await logic.write(bench.CONTROL, bench.FORCE_CODE_ON | bench.FORCE_SETTING | forced)
        await logic.words(2)
        if int(dut.long_o.value) != (1 if forced else 0):
            raise BenchError("forced setting %s, long_o is %s" % ("long" if forced else "short", dut.long_o.value))

    # Release and restart
    await logic.write(bench.CONTROL, 0)
    await logic.words(4)
    status = await logic.status()
    if status["state"] != "acquire" or status["code"] != 20:
        raise BenchError("after the forced code was released: %s" % status)
    await logic.write(bench.CONTROL, bench.RESTART)
    await logic.words(2)
    if (await logic.read(bench.CONTROL)) != 0:
        raise BenchError("the restart bit does not clear itself")

    # Error count clears on a write
    before = await logic.read(bench.ERRORS)
    await logic.write(bench.ERRORS, 0)
    await logic.words(1)
    after = await logic.read(bench.ERRORS)
    if after != 0:
        raise BenchError("the error count reads %d after a clear, %d before" % (after, before))
    record("register_access", latency_words=max(logic.latencies), writes=len(writes))
    finish(logic)
