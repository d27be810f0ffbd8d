import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, Lock, ReadOnly, RisingEdge, Timer, ValueChange

import reference

CK250_NS = 4
STATES = ("idle", "acquire", "learn", "scan", "walk", "track", "locked", "fail", "force", "relock")
OUTPUTS = ("word_o", "word_clk_o", "t_o", "si_o", "sq_o", "long_o", "lock_o", "fail_o", "reg_rdata_o")
MAX_LATENCY_WORDS = 4
TRAIN_LIMIT_WORDS = 17000  # past the sequencer's own 16384-word watchdog

# REGISTERS
STATUS = 0x0
MARGINS = 0x1
ERRORS = 0x2
CONTROL = 0x3
FORCE_CODE = 0x4
FREQUENCY = 0x5

RESTART = 1 << 0
PRBS31 = 1 << 1
FORCE_SETTING = 1 << 2
FORCED_LONG = 1 << 3
FORCE_CODE_ON = 1 << 4
GENERATOR = 1 << 5
USER_DATA = 1 << 6

# Frequency register: 2^-14 codes a word, 32 codes a UI, 16 UI a word. A faster transmitter
# makes the code fall, so the register's sign is opposite to the offset.
PPM_PER_LSB = 1e6 / (2 ** 14 * 32 * 16)

# Directed impulse: early minus late edges of successive words, from a cleared loop in the acquire state.
# The code rises from 0, falls through 0 to 63 and comes back to 0, so it crosses a sign
# boundary in both directions.
IMPULSE_VOTES = [4] * 4 + [-4] * 8 + [4] * 4


class BenchError(AssertionError):
    pass


def status_fields(value):
    return {
        "state": STATES[value & 0xF] if (value & 0xF) < len(STATES) else "0x%x" % (value & 0xF),
        "lock": bool(value >> 4 & 1),
        "fail": bool(value >> 5 & 1),
        "setting": "long" if value >> 6 & 1 else "short",
        "sync": bool(value >> 7 & 1),
        "code": value >> 8 & 0x3F,
    }


class RandomData:
    """Seeded random bits for the lane in place of its pattern, as user traffic the checker cannot follow."""

    name = "random"
    swing = 1

    def __init__(self, seed):
        self.rng = np.random.default_rng(seed)

    def take(self, start, count):
        return self.rng.integers(0, 2, count, dtype=np.int8)


def impulse_halves(differences):
    """ck250 words whose 16-bit words carry 16 transitions, early minus late edges as given."""
    halves = []
    previous = 0
    for difference in differences:
        early = (reference.WORD_BITS + difference) // 2
        data = [1 - n % 2 for n in range(reference.WORD_BITS)]
        edges = []
        for index, bit in enumerate(data):
            edges.append(previous if index < early else bit)
            previous = bit
        for start in (0, 8):
            halves.append(reference.ports_from_time(data[start:start + 8], edges[start:start + 8]))
    return halves


class LogicBench:
    """rx_logic with its clock, the lane model in the loop and the bench's own monitors."""

    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.cycle = 0
        self.code = 0  # decoded from the steering and sign lines
        self.setting = "long"  # from long_o
        self.codes = []  # code at each ck250 cycle
        self.driven = []  # (d, e) driven in each cycle
        self.first_half = []  # the cycle's word is the first half of an RTL word
        self.problems = []
        self.lane = None
        self.queue = []
        self.queue_cycles = []
        self.flips = {}
        self.substitute = None  # (cycle, first half, d, e) -> (d, e) in place of the lane's word
        self.settled = None  # (t, si, sq) after the last edge that moved them, None when unknown
        self.lines = []  # settled lines in each cycle
        self.flags = (0, 0)  # lock_o and fail_o
        self.lock_trace = bytearray()  # lock_o in each cycle
        self.fail_trace = bytearray()
        self.bus = Lock()
        self.bit_log = None
        self.word_log = None
        self.waiters = []
        self.check_unknown_until = 0  # cycle; every output is checked for X and Z up to it
        self.step_check_from = 0
        self.latencies = []

    # CLOCK, RESET AND THE PER-CYCLE LOOP

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 1
        dut.d_i.value = 0
        dut.e_i.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        dut.reg_we_i.value = 0
        dut.reg_re_i.value = 0
        Clock(dut.ck250_i, CK250_NS, unit="ns", impl="gpi").start()
        cocotb.start_soon(self._loop())
        cocotb.start_soon(self._follow_code())
        cocotb.start_soon(self._follow_flags())
        cocotb.start_soon(self._follow_setting())

    async def reset(self, cycles=8, check_words=64):
        self.lane = None
        self.queue = []
        await Timer(1, unit="ns")
        self.dut.rst_ni.value = 0
        await Timer(1, unit="ns")
        self.check_unknown_until = self.cycle + cycles + 2 * check_words
        self.step_check_from = self.cycle + 1  # reset may move the code anywhere
        await self.cycles(cycles)
        await Timer(1, unit="ns")
        self.dut.rst_ni.value = 1

    async def restart(self):
        """Reset, then the directed impulse."""
        await self.reset()
        await self.words(16)
        await self.impulse()

    # MONITORS

    async def _follow_code(self):
        """Decodes the code whenever a steering or sign line moves, and checks the sign lines' timing."""
        dut = self.dut
        changes = (ValueChange(dut.t_o), ValueChange(dut.si_o), ValueChange(dut.sq_o))
        while True:
            await First(*changes)
            await ReadOnly()  # the lines of one edge may change in separate steps
            values = (dut.t_o.value, dut.si_o.value, dut.sq_o.value)
            if not all(value.is_resolvable for value in values):
                self.settled = None
                self.problem("unknown steering or sign line: t %s si %s sq %s" % values)
                continue
            lines = tuple(int(value) for value in values)

            # The lines move only on ck250 edges, so the last settled value is the one of the edge before.
            if self.settled is not None and self.cycle > self.step_check_from:
                fault = reference.sign_change_fault(self.settled, lines)
                if fault:
                    self.problem(fault)
            self.settled = lines
            try:
                self.code = reference.decode_code(*lines)
            except reference.DecodeError as problem:
                self.problem(str(problem))

    async def _follow_flags(self):
        dut = self.dut
        changes = (ValueChange(dut.lock_o), ValueChange(dut.fail_o))
        while True:
            await First(*changes)
            await ReadOnly()
            values = (dut.lock_o.value, dut.fail_o.value)
            self.flags = tuple(int(value) if value.is_resolvable else 0 for value in values)

    async def _follow_setting(self):
        """Sets the lane's CTLE setting whenever long_o moves."""
        dut = self.dut
        while True:
            await ValueChange(dut.long_o)
            await ReadOnly()
            if dut.long_o.value.is_resolvable:
                self.setting = "long" if int(dut.long_o.value) else "short"
            else:
                self.problem("long_o is unknown")

    async def _loop(self):
        falling = FallingEdge(self.dut.ck250_i)
        while True:
            await falling
            self._cycle()

    def _cycle(self):
        dut = self.dut
        if self.cycle < self.check_unknown_until:
            unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
            if unknown:
                self.problem("unknown value on %s" % ", ".join(unknown))

        code = self.code
        self._check_step(code)
        self.codes.append(code)
        self.lines.append(self.settled)
        self.lock_trace.append(self.flags[0])
        self.fail_trace.append(self.flags[1])

        first_half = dut.word_clk_o.value.is_resolvable and int(dut.word_clk_o.value) == 1
        if self.queue and (self.queue_cycles or first_half):
            d, e = self.queue.pop(0)
            self.queue_cycles.append(self.cycle)
        elif self.lane is not None:
            self.lane.setting = self.setting
            d, e = self.lane.next_word(code)
            if self.bit_log is not None:
                self.bit_log.append((d, self.lane.sampled_bit_index))
            if self.substitute is not None:
                d, e = self.substitute(self.cycle, first_half, d, e)
        else:
            d, e = 0, 0
        d ^= self.flips.pop(self.cycle, 0)
        dut.d_i.value = d
        dut.e_i.value = e
        self.driven.append((d, e))
        self.first_half.append(first_half)

        if self.word_log is not None and first_half:
            self.word_log.append(int(dut.word_o.value))

        self.cycle += 1
        while self.waiters and self.waiters[0][0] <= self.cycle:
            self.waiters.pop(0)[1].set()

    def _check_step(self, code):
        # Within one word clock (two ck250 cycles) the code may move one step at most.
        for back in (1, 2):
            if len(self.codes) - back >= self.step_check_from:
                step = reference.circular_step(self.codes[-back], code)
                if abs(step) > 1:
                    self.problem("code moved %d steps (%d to %d) within %d ck250 cycles"
                                 % (step, self.codes[-back], code, back))
                    return

    def problem(self, text):
        if len(self.problems) < 20:
            self.log.error("cycle %d: %s", self.cycle, text)
        self.problems.append((self.cycle, text))

    def after(self, cycles):
        event = Event()
        self.waiters.append((self.cycle + cycles, event))
        self.waiters.sort(key=lambda item: item[0])
        return event.wait()

    async def cycles(self, count):
        await self.after(count)

    async def words(self, count):
        await self.after(2 * count)

    # REGISTER BUS

    async def _bus_slot(self):
        # Drive the bus in a cycle whose next rising edge is a word edge.
        while True:
            await FallingEdge(self.dut.ck250_i)
            if self.dut.word_clk_o.value.is_resolvable and int(self.dut.word_clk_o.value) == 0:
                return

    async def write(self, address, value):
        dut = self.dut
        async with self.bus:
            await self._bus_slot()
            dut.reg_addr_i.value = address
            dut.reg_wdata_i.value = value & 0xFFFF
            dut.reg_we_i.value = 1
            await FallingEdge(dut.ck250_i)
            dut.reg_we_i.value = 0

    async def read(self, address):
        dut = self.dut
        async with self.bus:
            await self._bus_slot()
            dut.reg_addr_i.value = address
            dut.reg_re_i.value = 1
            await FallingEdge(dut.ck250_i)
            dut.reg_re_i.value = 0
            value = dut.reg_rdata_o.value
        if not value.is_resolvable:
            raise BenchError("register 0x%x reads an unknown value %s" % (address, value))
        return int(value)

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def results(self):
        status = await self.status()
        margins = await self.read(MARGINS)
        freq = await self.read(FREQUENCY)
        freq = freq - 0x10000 if freq & 0x8000 else freq
        status.update(margin_long=margins & 0x7F, margin_short=margins >> 8 & 0x7F,
                      errors=await self.read(ERRORS), offset_ppm=round(-freq * PPM_PER_LSB, 2))
        return status

    # WORDS AS THE RTL SEES THEM

    def rtl_words(self, first, last):
        """(cycle of the first half, data bits, edge bits, data bit before) for words in a range of cycles."""
        words = []
        for cycle in range(max(first, 1), last - 1):
            if not self.first_half[cycle]:
                continue
            data, edges = [], []
            for half in (cycle, cycle + 1):
                half_data, half_edges = reference.half_in_time(*self.driven[half])
                data += half_data
                edges += half_edges
            before = reference.half_in_time(*self.driven[cycle - 1])[0][-1]
            words.append((cycle, data, edges, before))
        return words

    # DIRECTED IMPULSE

    async def impulse(self):
        """Latency from the word whose vote completes a step to the change on the t lines.

        The loop must be cleared and in the acquire state. A Python reference of the vote and the
        loop filter names the words that complete a step; the latency runs from the cycle that
        word's first half is driven to the first cycle that shows the new code.
        """
        status = await self.status()
        if status["state"] != "acquire":
            raise BenchError("impulse needs the acquire state, the sequencer is in %s" % status["state"])
        self.queue = impulse_halves(IMPULSE_VOTES)
        self.queue_cycles = []
        start = self.cycle
        await self.cycles(len(self.queue) + 2 * (MAX_LATENCY_WORDS + 4))
        first = self.queue_cycles[0]
        words = self.rtl_words(first, self.queue_cycles[-1] + 1)

        loop = reference.LoopFilter()
        predicted = []
        for cycle, data, edges, before in words:
            early, late = reference.alexander_vote(data, edges, before)
            step = loop.update(early - late)
            if step:
                predicted.append((cycle, step))
        observed = reference.code_changes(self.codes, start + 1)
        try:
            latencies = reference.step_latencies(predicted, observed)
        except ValueError as problem:
            raise BenchError("impulse: %s" % problem)
        self.latencies += latencies
        late = [latency for latency in latencies if not 0 < latency <= MAX_LATENCY_WORDS]
        if late:
            raise BenchError("impulse: latency %s word clocks, the limit is %d"
                             % (latencies, MAX_LATENCY_WORDS))
        return latencies

    # LANE

    async def run_lane(self, lane, control=0):
        """Restart the sequencer with the given control bits and put the lane in the loop."""
        # A restart write changes no other bit, so the bits go first.
        await self.write(CONTROL, control & ~RESTART)
        await self.write(CONTROL, RESTART)
        self.lane = lane

    async def until_flag(self, limit_words):
        """Waits for lock, fail or the word limit and returns which came first."""
        lock = RisingEdge(self.dut.lock_o)
        fail = RisingEdge(self.dut.fail_o)
        limit = self.after(2 * limit_words)
        fired = await First(lock, fail, limit)
        if fired is lock:
            return "lock"
        if fired is fail:
            return "fail"
        return "limit"

    def start_bit_log(self):
        self.bit_log = []

    def bit_check(self):
        """Bits checked, errors and slips of the lane's data ports since start_bit_log."""
        log, self.bit_log = self.bit_log, None
        try:
            return reference.lane_bit_check(self.lane.sent_bits, log)
        except ValueError as problem:
            raise BenchError(str(problem))


async def begin(dut):
    """Clock, reset with the bench watching every output, and the directed impulse."""
    bench = LogicBench(dut)
    await bench.start()
    await bench.restart()
    return bench


# MODEL AND TRAINING

loaded = {}


def model_params():
    from model import params as model_params_module
    path = os.environ.get("FORCML_PARAMS")
    if not path:
        raise BenchError("FORCML_PARAMS names no model parameter file")
    if path not in loaded:
        loaded[path] = model_params_module.load(path)
    return loaded[path]


def link(channel="long", pattern="prbs7", ppm=0.0, seed=1, **jitter):
    from model import link as model_link
    return model_link.Link(model_params(), channel=channel, pattern=pattern, ppm=ppm, seed=seed, **jitter)


async def train(logic, channel, ppm=0.0, pattern="prbs7", control=0, seed=1, lane=None):
    """Restarts the sequencer on the lane and waits for lock, fail or the word limit."""
    lane = lane or link(channel, pattern, ppm, seed)
    await logic.run_lane(lane, control)
    start = logic.cycle
    flag = await logic.until_flag(TRAIN_LIMIT_WORDS)
    results = await logic.results()
    results.update(flag=flag, words=(logic.cycle - start) // 2)
    logic.train_start = start
    logic.log.info("trained %s channel at %+g ppm: %s", channel, ppm, results)
    return lane, results


def check_trained(results, setting):
    if results["flag"] != "lock" or not results["lock"] or results["fail"]:
        raise BenchError("no lock: %s" % results)
    winner = results["margin_%s" % results["setting"]]
    loser = results["margin_%s" % ("short" if results["setting"] == "long" else "long")]
    if winner < loser or (winner == loser and results["setting"] != "short"):
        raise BenchError("the %s setting won with margins long %d and short %d"
                         % (results["setting"], results["margin_long"], results["margin_short"]))
    if setting is not None and results["setting"] != setting:
        raise BenchError("the %s setting was chosen, %s was expected (margins long %d, short %d)"
                         % (results["setting"], setting, results["margin_long"], results["margin_short"]))


async def bits_after_lock(logic, words):
    """Lane bits checked over some words, with the dither of the code one sample a word."""
    logic.start_bit_log()
    first = len(logic.codes)
    await logic.words(words)
    checked = logic.bit_check()
    checked["dither_codes"] = round(reference.code_dither(logic.codes[first::2]), 2)
    return checked
