import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, First, RisingEdge

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "verif"))

import bench  # noqa: E402
import reference  # noqa: E402
from bench import TRAIN_LIMIT_WORDS, BenchError, bits_after_lock, check_trained, link, train  # noqa: E402

RESET_LANE_WORDS = 512  # lane words after reset and the impulse, every output checked
DEAD_LIMIT_WORDS = 3000  # two 1024-word acquisition time-outs and some spare
HOLD_WORDS = 2048  # 32768 bits held in lock at each frequency offset
CHECK_WORDS = 256  # bits compared after a training
DITHER_LIMIT_CODES = 4
INJECTED_ERRORS = 24
SEED = 20260

# SEQUENCER TIMES IN WORDS
ACQUIRE_WORDS = 1024  # in each setting
LEARN_WORDS = 2560
SCAN_WORDS = 2048  # in each setting
WALK_WORDS = 64
TRACK_WORDS = 1024
RELOCK_WORDS = 1024  # tracking after a loss of lock, before the sequencer retrains
FAIL_PAUSE_WORDS = 2048
TRAINING_WORDS = 2 * ACQUIRE_WORDS + LEARN_WORDS + 2 * SCAN_WORDS + WALK_WORDS + TRACK_WORDS
LOSS_WORDS = 32  # a dead channel fills the loss bucket (512 at 16 a bad word)
PIPELINE_WORDS = 8  # lane to sequencer and sequencer to lock_o, with spare

# LOSS AND REGAIN OF LOCK
RELOCKS = 100
LOCKED_WORDS = 64
OUTAGE_WORDS = 96
OUTAGE_AFTER_LOCK_WORDS = 4000  # past the relock window and both acquisition time-outs, so fail rises
ERROR_RATE = 0.03  # of data bits
ERROR_DROP_WORDS = 1000
SPARSE_ERROR_WORDS = 256  # one flipped bit in every so many words
SPARSE_HOLD_WORDS = 4096
USER_HOLD_WORDS = 2048
FAIL_RETRAINS = 2
LINE_MARGIN_CYCLES = 4  # ck250 cycles at each end of a wait while the lines settle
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
    writable = {bench.CONTROL: 0x7E, bench.FORCE_CODE: 0x3F}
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

    # Error count clears on a write
    before = await logic.read(bench.ERRORS)
    await logic.write(bench.ERRORS, 0)
    await logic.words(1)
    after = await logic.read(bench.ERRORS)
    if after != 0:
        raise BenchError("the error count reads %d after a clear, %d before" % (after, before))
    record("register_access", latency_words=max(logic.latencies), writes=len(writes))
    finish(logic)


# LANE SUBSTITUTES

def dead_lane(cycle, first_half, d, e):
    return 0, 0


def stuck_data(cycle, first_half, d, e):
    return 0, e


def replaced_edges(kind, seed):
    """Live data with the edge bits stuck, a 16-bit square wave or seeded random bits."""
    rng = random.Random(seed)

    def substitute(cycle, first_half, d, e):
        if kind == "zeros":
            return d, 0
        if kind == "ones":
            return d, 0xFF
        if kind == "square":
            return d, 0xFF if first_half else 0x00
        return d, rng.getrandbits(8)

    return substitute


class BitFlips:
    """Flips each data bit with a seeded probability and counts the flips."""

    def __init__(self, rate, seed):
        self.rate = rate
        self.rng = random.Random(seed)
        self.count = 0

    def __call__(self, cycle, first_half, d, e):
        mask = sum(1 << bit for bit in range(8) if self.rng.random() < self.rate)
        self.count += bin(mask).count("1")
        return d ^ mask, e


# WAITS AND TRACES

async def until_level(logic, signal, value, limit_words):
    """Words until a flag output reads value, 0 when it already does, or None at the limit."""
    if signal.value.is_resolvable and int(signal.value) == value:
        return 0
    start = logic.cycle
    edge = RisingEdge(signal) if value else FallingEdge(signal)
    fired = await First(edge, logic.after(2 * limit_words))
    return (logic.cycle - start) // 2 if fired is edge else None


async def trace_states(logic, limit_words, stop=None):
    """STATUS read every word as (cycle, state) until the limit or until stop(samples) holds."""
    samples = []
    end = logic.cycle + 2 * limit_words
    while logic.cycle < end:
        samples.append((logic.cycle, (await logic.status())["state"]))
        if stop is not None and len(samples) % 64 == 0 and stop(samples):
            break
    return samples


def first_change(trace, value, first):
    """Words from cycle first to the first cycle at which a flag trace takes value, or None."""
    for cycle, new in reference.flag_changes(trace, first):
        if new == value:
            return (cycle - first) // 2
    return None


def locked_pattern(pattern):
    return bench.PRBS31 if pattern == "prbs31" else 0


# LOSS AND REGAIN OF LOCK

@cocotb.test()
async def relock_100_times(dut):
    """After lock at 0 ppm the lane dies for 96 words and returns, 100 times: lock returns every time and fail never rises."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long")
    check_trained(results, "long")
    start = logic.cycle
    relock_words = []
    problem = None
    for outage in range(1, RELOCKS + 1):
        await logic.words(LOCKED_WORDS)
        logic.substitute = dead_lane
        await logic.words(OUTAGE_WORDS)
        logic.substitute = None
        if int(dut.lock_o.value):
            problem = "lock held through the %d dead words of outage %d" % (OUTAGE_WORDS, outage)
            break
        words = await until_level(logic, dut.lock_o, 1, RELOCK_WORDS)
        if any(logic.fail_trace[start:]):
            problem = "fail rose in outage %d, %d words after the first lock" % (
                outage, (logic.fail_trace.index(1, start) - start) // 2)
            break
        if words is None:
            problem = "lock did not return within %d words of the end of outage %d" % (RELOCK_WORDS, outage)
            break
        relock_words.append(words)
    record("relock_100_times", latency_words=max(logic.latencies), outages=len(relock_words),
           relock_words_max=max(relock_words, default=None),
           relock_words_mean=round(sum(relock_words) / len(relock_words), 1) if relock_words else None)
    if problem:
        raise BenchError(problem)
    finish(logic)


@cocotb.test()
async def dead_channel_after_lock_returns(dut):
    """A dead channel after lock drops lock and raises fail, and once the lane returns the sequencer retrains, locks and clears fail."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long")
    check_trained(results, "long")
    start = logic.cycle
    logic.substitute = dead_lane
    await logic.words(OUTAGE_AFTER_LOCK_WORDS)
    logic.substitute = None
    restored = logic.cycle
    limit = FAIL_PAUSE_WORDS + TRAINING_WORDS
    back = await until_level(logic, dut.lock_o, 1, limit)
    await logic.words(PIPELINE_WORDS)
    status = await logic.status()
    drop = first_change(logic.lock_trace, 0, start)
    rise = first_change(logic.fail_trace, 1, start)
    cleared = first_change(logic.fail_trace, 0, restored)
    record("dead_channel_after_lock_returns", latency_words=max(logic.latencies), lock_drop_words=drop,
           fail_rise_words=rise, relock_words_after_return=back, fail_clear_words_after_return=cleared,
           state=status["state"], lock=status["lock"], fail=status["fail"])
    if drop is None or drop > LOSS_WORDS + PIPELINE_WORDS:
        raise BenchError("lock %s into the outage, the limit is %d words"
                         % ("held" if drop is None else "dropped %d words" % drop, LOSS_WORDS + PIPELINE_WORDS))
    if rise is None:
        raise BenchError("fail never rose over %d dead words" % OUTAGE_AFTER_LOCK_WORDS)
    if back is None or not status["lock"] or status["state"] != "locked":
        raise BenchError("no lock within %d words of the lane's return: %s" % (limit, status))
    if status["fail"] or int(dut.fail_o.value):
        raise BenchError("fail never cleared (%s)" % status)
    finish(logic)


@cocotb.test()
async def retrain_after_fail(dut):
    """With a dead channel from reset the sequencer fails, pauses with the code still and trains again, over and over."""
    logic = await bench.begin(dut)
    await logic.run_lane(None)
    start = logic.cycle
    limit = FAIL_RETRAINS * (2 * ACQUIRE_WORDS + FAIL_PAUSE_WORDS) + 2 * ACQUIRE_WORDS

    def retrained(samples):
        return reference.count_path(reference.state_runs(samples), ("fail", "idle", "acquire")) >= FAIL_RETRAINS

    samples = await trace_states(logic, limit, retrained)
    runs = reference.state_runs(samples)
    retrains = reference.count_path(runs, ("fail", "idle", "acquire"))
    pauses = [(first, last) for state, first, last in runs if state == "fail"]
    moved = [reference.line_changes(logic.lines, first + LINE_MARGIN_CYCLES, last) for first, last in pauses
             if last > first + LINE_MARGIN_CYCLES]
    rise = first_change(logic.fail_trace, 1, start)

    # A restart starts a training but leaves fail up until one locks.
    await logic.write(bench.CONTROL, bench.RESTART)
    await logic.words(PIPELINE_WORDS)
    restarted = await logic.status()
    record("retrain_after_fail", latency_words=max(logic.latencies), fail_words=rise, retrains=retrains,
           pause_words=[(last - first) // 2 + 1 for first, last in pauses], line_changes_in_pauses=moved,
           words=(logic.cycle - start) // 2, last_state=runs[-1][0], fail_after_restart=restarted["fail"])
    if rise is None:
        raise BenchError("fail never rose over %d words of a dead channel" % ((logic.cycle - start) // 2))
    if any(logic.lock_trace[start:]):
        raise BenchError("lock rose on a dead channel")
    if any(moved):
        raise BenchError("the t lines moved %s times in the fail pauses" % moved)
    if retrains < FAIL_RETRAINS:
        raise BenchError("the sequencer went from fail through idle to acquire %d times in %d words, %d expected; "
                         "states %s" % (retrains, limit, FAIL_RETRAINS,
                                        [(state, (last - first) // 2 + 1) for state, first, last in runs[-6:]]))
    if not restarted["fail"] or not int(dut.fail_o.value):
        raise BenchError("a restart cleared fail: %s" % restarted)
    finish(logic)


@cocotb.test()
async def walk_timeout_holds_code(dut):
    """A walk that times out enters the fail state, where the t lines stay still through the pause."""
    logic = await bench.begin(dut)
    await logic.run_lane(link("long"))
    start = logic.cycle
    while (await logic.status())["state"] != "scan":
        if logic.cycle - start > 2 * TRAINING_WORDS:
            raise BenchError("no scan within %d words" % TRAINING_WORDS)
        await logic.words(32)

    # The sequencer never sees the code at its target, so the walk runs into its time-out.
    target = dut.u_sequencer.at_target_i
    target.value = Force(0)
    samples = await trace_states(logic, 2 * SCAN_WORDS + 2 * WALK_WORDS,
                                 lambda samples: samples[-1][1] not in ("scan", "walk"))
    target.value = Release()
    runs = reference.state_runs(samples)
    entered = logic.fail_trace.index(1, start) if 1 in logic.fail_trace[start:] else None
    if entered is None or runs[-1][0] != "fail" or len(runs) < 2 or runs[-2][0] != "walk":
        raise BenchError("the forced walk did not end in fail: states %s"
                         % [(state, (last - first) // 2 + 1) for state, first, last in runs[-4:]])
    await logic.words(FAIL_PAUSE_WORDS + PIPELINE_WORDS)
    first = entered + LINE_MARGIN_CYCLES
    last = entered + 2 * FAIL_PAUSE_WORDS - LINE_MARGIN_CYCLES
    moved = reference.line_changes(logic.lines, first, last)
    steps = len(reference.code_changes(logic.codes[first - 1:last]))
    status = await logic.status()
    record("walk_timeout_holds_code", latency_words=max(logic.latencies), walk_words=(runs[-2][2] - runs[-2][1]) // 2 + 1,
           line_changes=moved, code_steps=steps, pause_words=FAIL_PAUSE_WORDS, state_after=status["state"])
    if moved:
        raise BenchError("the lines moved %d times and the code %d times over the %d-word pause"
                         % (moved, steps, FAIL_PAUSE_WORDS))
    finish(logic)


# LOCK RULES

async def dead_edges(dut, kind, ppm):
    logic = await bench.begin(dut)
    logic.substitute = replaced_edges(kind, SEED)
    await logic.run_lane(link("long", ppm=ppm, seed=7))
    start = logic.cycle
    flag = await logic.until_flag(TRAIN_LIMIT_WORDS)
    words = (logic.cycle - start) // 2
    results = await logic.results()
    locked = first_change(logic.lock_trace, 1, start)
    name = "dead_edges_%s_%s" % (kind, "0ppm" if not ppm else "%s300ppm" % ("plus" if ppm > 0 else "minus"))
    record(name, latency_words=max(logic.latencies), flag=flag, words=words, lock_words=locked,
           state=results["state"])
    if locked is not None or flag != "fail":
        raise BenchError("edges %s at %+g ppm: %s after %d words" % (kind, ppm, flag, words))
    if words > 2 * ACQUIRE_WORDS + PIPELINE_WORDS:
        raise BenchError("edges %s at %+g ppm: fail after %d words, so the training got past acquisition"
                         % (kind, ppm, words))
    finish(logic)


@cocotb.test()
async def dead_edges_zeros_0ppm(dut):
    """Edge bits stuck at 0 under live data never lock, and the training fails."""
    await dead_edges(dut, "zeros", 0.0)


@cocotb.test()
async def dead_edges_zeros_plus300ppm(dut):
    """Edge bits stuck at 0 at +300 ppm never lock, and the training fails."""
    await dead_edges(dut, "zeros", 300.0)


@cocotb.test()
async def dead_edges_ones_0ppm(dut):
    """Edge bits stuck at 1 under live data never lock, and the training fails."""
    await dead_edges(dut, "ones", 0.0)


@cocotb.test()
async def dead_edges_ones_plus300ppm(dut):
    """Edge bits stuck at 1 at +300 ppm never lock, and the training fails."""
    await dead_edges(dut, "ones", 300.0)


@cocotb.test()
async def dead_edges_square_0ppm(dut):
    """Edge bits in a 16-bit square wave never lock, and the training fails."""
    await dead_edges(dut, "square", 0.0)


@cocotb.test()
async def dead_edges_square_plus300ppm(dut):
    """Edge bits in a 16-bit square wave at +300 ppm never lock, and the training fails."""
    await dead_edges(dut, "square", 300.0)


@cocotb.test()
async def dead_edges_random_0ppm(dut):
    """Seeded random edge bits never lock, and the training fails."""
    await dead_edges(dut, "random", 0.0)


@cocotb.test()
async def dead_edges_random_plus300ppm(dut):
    """Seeded random edge bits at +300 ppm never lock, and the training fails."""
    await dead_edges(dut, "random", 300.0)


@cocotb.test()
async def data_stuck_live_edges(dut):
    """Data stuck at 0 under live edge bits never locks, and the training fails."""
    logic = await bench.begin(dut)
    logic.substitute = stuck_data
    await logic.run_lane(link("long", seed=7))
    start = logic.cycle
    flag = await logic.until_flag(TRAIN_LIMIT_WORDS)
    words = (logic.cycle - start) // 2
    await logic.words(PIPELINE_WORDS)
    locked = first_change(logic.lock_trace, 1, start)
    record("data_stuck_live_edges", latency_words=max(logic.latencies), flag=flag, words=words, lock_words=locked)
    if locked is not None or flag != "fail" or words > 2 * ACQUIRE_WORDS + PIPELINE_WORDS:
        raise BenchError("data stuck at 0: %s after %d words, lock %s" % (flag, words, locked))
    finish(logic)


async def error_rate(dut, pattern):
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", pattern=pattern, control=locked_pattern(pattern))
    check_trained(results, None)
    await logic.words(LOCKED_WORDS)
    before = await logic.read(bench.ERRORS)
    flips = BitFlips(ERROR_RATE, SEED)
    logic.substitute = flips
    words = await until_level(logic, dut.lock_o, 0, ERROR_DROP_WORDS)
    logic.substitute = None
    counted = await logic.read(bench.ERRORS) - before
    record("error_rate_drops_lock" + ("_prbs31" if pattern == "prbs31" else ""), latency_words=max(logic.latencies),
           drop_words=words, flipped_bits=flips.count, checker_errors=counted)
    if words is None:
        raise BenchError("lock held over %d words with %g %% of data bits flipped (%d flipped, %d counted)"
                         % (ERROR_DROP_WORDS, 100 * ERROR_RATE, flips.count, counted))
    finish(logic)


@cocotb.test()
async def error_rate_drops_lock(dut):
    """After lock on PRBS7, 3 % of data bits flipped drop lock within 1,000 words."""
    await error_rate(dut, "prbs7")


@cocotb.test()
async def error_rate_drops_lock_prbs31(dut):
    """After lock on PRBS31, 3 % of data bits flipped drop lock within 1,000 words."""
    await error_rate(dut, "prbs31")


@cocotb.test()
async def sparse_errors_hold_lock(dut):
    """One flipped data bit in every 256 words keeps lock, and the checker counts each from zero at lock."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long")
    check_trained(results, "long")
    at_lock = await logic.read(bench.ERRORS)
    rng = random.Random(SEED)
    start = logic.cycle + 4
    flips = list(range(start, start + 2 * SPARSE_HOLD_WORDS, 2 * SPARSE_ERROR_WORDS))
    for cycle in flips:
        logic.flips[cycle] = 1 << rng.randrange(8)
    await logic.words(SPARSE_HOLD_WORDS + PIPELINE_WORDS)
    counted = await logic.read(bench.ERRORS) - at_lock
    drop = first_change(logic.lock_trace, 0, start)
    record("sparse_errors_hold_lock", latency_words=max(logic.latencies), injected=len(flips), counted=counted,
           errors_at_lock=at_lock, lock_drop_words=drop, words=SPARSE_HOLD_WORDS)
    if drop is not None:
        raise BenchError("lock dropped %d words into one error in %d words" % (drop, SPARSE_ERROR_WORDS))
    if counted != len(flips):
        raise BenchError("%d bits flipped, the checker counted %d" % (len(flips), counted))
    if at_lock:
        raise BenchError("the error count read %d just after lock, 0 was expected" % at_lock)
    finish(logic)


@cocotb.test()
async def user_data_holds_lock(dut):
    """With CONTROL bit 6 set, random user data holds lock on the phase detector alone, and a dead channel drops it."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long")
    check_trained(results, "long")
    await logic.write(bench.CONTROL, bench.USER_DATA)
    first_bit = len(lane.sent_bits)
    lane.pattern = bench.RandomData(SEED)
    while min(lane.sampled_bit_index) < first_bit:
        await logic.words(8)
    start = logic.cycle
    await logic.words(USER_HOLD_WORDS)
    drop = first_change(logic.lock_trace, 0, start)
    status = await logic.status()
    logic.substitute = dead_lane
    dead = logic.cycle
    words = await until_level(logic, dut.lock_o, 0, LOSS_WORDS + PIPELINE_WORDS)
    record("user_data_holds_lock", latency_words=max(logic.latencies), lock_drop_words=drop, sync=status["sync"],
           dead_drop_words=words, held_words=USER_HOLD_WORDS)
    if drop is not None or not logic.lock_trace[start]:
        raise BenchError("lock dropped %s words into random user data" % drop)
    if status["sync"]:
        raise BenchError("the checker is in sync on random data, so the case judges nothing")
    if words is None:
        raise BenchError("lock held %d words into a dead channel with user data" % ((logic.cycle - dead) // 2))
    finish(logic)


# PRBS31

@cocotb.test()
async def train_long_prbs31(dut):
    """The long channel trains and locks on PRBS31, with no error on the lane or in the checker after lock."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", pattern="prbs31", control=bench.PRBS31)
    check_trained(results, "long")
    checked = await bits_after_lock(logic, CHECK_WORDS)
    errors = await logic.read(bench.ERRORS)
    record("train_long_prbs31", latency_words=max(logic.latencies), checker_errors=errors, **results, **checked)
    if checked["bit_errors"] or checked["slips"] or errors:
        raise BenchError("after lock: %s, the error count reads %d" % (checked, errors))
    finish(logic)


@cocotb.test()
async def lock_plus_300ppm_prbs31(dut):
    """Lock holds at +300 ppm on PRBS31 with no error or slip, and the checker counts none from lock on."""
    logic = await bench.begin(dut)
    lane, results = await train(logic, "long", 300.0, pattern="prbs31", control=bench.PRBS31)
    check_trained(results, None)
    start = logic.cycle
    checked = await bits_after_lock(logic, HOLD_WORDS)
    errors = await logic.read(bench.ERRORS)
    drop = first_change(logic.lock_trace, 0, start)
    record("lock_plus_300ppm_prbs31", latency_words=max(logic.latencies), checker_errors=errors, lock_drop_words=drop,
           offset_ppm=results["offset_ppm"], setting=results["setting"], **checked)
    if drop is not None:
        raise BenchError("lock dropped %d words after lock" % drop)
    if checked["bit_errors"] or checked["slips"] or errors:
        raise BenchError("after lock at +300 ppm: %s, the error count reads %d" % (checked, errors))
    if checked["dither_codes"] > DITHER_LIMIT_CODES:
        raise BenchError("locked code dither %.1f codes peak to peak, the budget is %d"
                         % (checked["dither_codes"], DITHER_LIMIT_CODES))
    finish(logic)


# REGISTERS

STATUS_HELD = 0x007F  # state, lock, fail and setting; the code follows FORCE_CODE


async def register_sweep(logic, label, problems):
    """Writes 0xFFFF to every address with the code forced where it is, and checks every read against the register table."""

    def expect(what, read, wanted):
        if read != wanted:
            problems.append("%s: %s reads 0x%04x, 0x%04x expected" % (label, what, read, wanted))

    code = (await logic.status())["code"]
    await logic.write(bench.FORCE_CODE, code)
    await logic.write(bench.CONTROL, bench.FORCE_CODE_ON)
    await logic.words(4)
    before = [await logic.read(address) for address in range(16)]
    for address in range(16):
        if address != bench.CONTROL:
            await logic.write(address, 0xFFFF)
    await logic.words(2)
    after = [await logic.read(address) for address in range(16)]

    expect("STATUS bits 15:14", after[bench.STATUS] & 0xC000, 0)
    expect("STATUS state, lock, fail and setting", after[bench.STATUS] & STATUS_HELD, before[bench.STATUS] & STATUS_HELD)
    expect("MARGINS", after[bench.MARGINS], before[bench.MARGINS])
    expect("MARGINS bits 15 and 7", after[bench.MARGINS] & 0x8080, 0)
    expect("ERRORS", after[bench.ERRORS], 0)
    expect("CONTROL", after[bench.CONTROL], bench.FORCE_CODE_ON)
    expect("FORCE_CODE", after[bench.FORCE_CODE], 0x3F)
    expect("FREQUENCY", after[bench.FREQUENCY], before[bench.FREQUENCY])
    for address in range(6, 16):
        expect("0x%x before the write" % address, before[address], 0)
        expect("0x%x" % address, after[address], 0)

    # A restart write changes no other CONTROL bit, and bit 0 reads 0.
    controls = [(0xFFFF, bench.FORCE_CODE_ON), (0xFFFE, 0x7E), (0xFFFF, 0x7E), (bench.PRBS31, bench.PRBS31),
                (bench.PRBS31 | bench.RESTART, bench.PRBS31)]
    for value, wanted in controls:
        await logic.write(bench.CONTROL, value)
        await logic.words(2)
        expect("CONTROL after a write of 0x%04x" % value, await logic.read(bench.CONTROL), wanted)
    state = (await logic.status())["state"]
    if state not in ("idle", "acquire"):
        problems.append("%s: a restart with PRBS31 set left the sequencer in %s" % (label, state))
    await logic.write(bench.FORCE_CODE, code)
    await logic.write(bench.CONTROL, bench.FORCE_CODE_ON)
    await logic.words(40)  # the code walks back one step a word
    await logic.write(bench.CONTROL, 0)
    expect("CONTROL after a write of 0", await logic.read(bench.CONTROL), 0)


async def inject(logic, count, spacing_words=8):
    """Flips one data bit every few words and returns once the checker has seen them."""
    first = logic.cycle + 4
    for index in range(count):
        logic.flips[first + 2 * spacing_words * index] = 1 << (index % 8)
    await logic.words(count * spacing_words + PIPELINE_WORDS)
    return await logic.read(bench.ERRORS)


@cocotb.test()
async def registers_documented(dut):
    """Every address after 0xFFFF is written, after reset and after a training, and the error count cleared at relock and restart."""
    logic = await bench.begin(dut)
    problems = []
    await register_sweep(logic, "after reset", problems)

    lane, results = await train(logic, "long")
    check_trained(results, "long")

    # Cleared when lock is declared again
    injected = await inject(logic, 4)
    logic.substitute = dead_lane
    await logic.words(OUTAGE_WORDS)
    logic.substitute = None
    relock = await until_level(logic, dut.lock_o, 1, RELOCK_WORDS)
    relocked = await logic.read(bench.ERRORS)
    if injected == 0:
        problems.append("4 flipped bits after lock were not counted, so the clear at relock is not judged")
    if relock is None:
        problems.append("no relock within %d words of a %d-word outage" % (RELOCK_WORDS, OUTAGE_WORDS))
    elif relocked:
        problems.append("ERRORS reads %d after relock, 0 expected (%d before the outage)" % (relocked, injected))

    await register_sweep(logic, "after a training", problems)

    # Cleared by a restart
    await logic.words(64)
    counted = await inject(logic, 4)
    await logic.write(bench.CONTROL, bench.RESTART)
    await logic.words(2)
    restarted = await logic.read(bench.ERRORS)
    if counted == 0:
        problems.append("4 flipped bits in acquisition were not counted, so the clear at restart is not judged")
    elif restarted:
        problems.append("ERRORS reads %d after a restart, 0 expected (%d before)" % (restarted, counted))

    record("registers_documented", latency_words=max(logic.latencies), problems=len(problems),
           errors_before_outage=injected, errors_after_relock=relocked, errors_before_restart=counted,
           errors_after_restart=restarted)
    if problems:
        raise BenchError("%d register mismatches: %s" % (len(problems), "; ".join(problems[:6])))
    finish(logic)
