"""Word-level harness that closes span_ctrl's 16 lanes around LinkLane objects."""

import random
from collections import deque
from dataclasses import dataclass, field, replace

import cocotb
from cocotb.triggers import Event, RisingEdge

from model.link import LaneCodes, LinkLane, finish_words

LANES = 16
WORD_BITS = 16
FULL_RATE_HALF_PERIOD_PS = 2000
HALF_RATE_HALF_PERIOD_PS = 4000
SWEEP_FULL = 128
SWEEP_HALF = 256
TRAIL_WORDS = 12

# one word copied into every lane's field of a bus
EVERY_LANE = sum(1 << (16 * lane) for lane in range(LANES))

# weak levels read as the strong ones, as LogicArray does
WEAK_LEVELS = str.maketrans("LH", "01")

STATES = {0: "RESET", 1: "OFFSET_CAL", 2: "DELAY_TRAIN", 3: "ACTIVE", 4: "IDLE", 5: "WAKE",
          6: "FAIL", 7: "RATE"}

# register map
CONTROL = 0x00
STATE = 0x01
CAL_FAIL = 0x02
TRAIN_FAIL = 0x03
VALID_FULL = 0x04
VALID_HALF = 0x05
LANE_TRIM = 0
LANE_FULL = 1
LANE_HALF = 2
LANE_GAIN = 3
LANE_CODE = 4
LANE_WAKE = 5
LANE_STATUS = 7


def lane_register(lane, offset):
    return 0x80 + 8 * lane + offset


def field_of(value, index, width):
    return (value >> (index * width)) & ((1 << width) - 1)


def resolved_value(value):
    """A LogicArray as an unsigned integer, or None if any bit is X, Z, U, W or -.

    The bit string is read once. is_resolvable makes an object for every bit, which on the
    256-bit buses took longer than the rest of the word loop.
    """
    try:
        return int(str(value).translate(WEAK_LEVELS), 2)
    except ValueError:
        return None


def trim_value(code):
    """Signed step count of a 6-bit sign-magnitude trim."""
    return -(code & 0x1F) if code & 0x20 else code & 0x1F


class Prbs7Source:
    """Serial PRBS7 (x^7 + x^6 + 1), 16 bits a word with bit 0 first."""

    def __init__(self, history=0x7F):
        self.history = history

    def word(self):
        value = 0
        for index in range(WORD_BITS):
            bit = (self.history ^ (self.history >> 1)) & 1
            value |= bit << index
            self.history = (self.history >> 1) | (bit << 6)
        return value


class ByteChecker:
    """Self-synchronising PRBS7 check of one slicer's bytes, as the receive logic does it."""

    def __init__(self):
        self.history = 0

    def error(self, byte):
        stream = (byte << 7) | self.history
        predicted = (stream ^ (stream >> 1)) & 0xFF
        self.history = byte >> 1
        return predicted != byte or byte in (0x00, 0xFF)


def word_errors(checkers, word):
    """True if either slicer's byte of a word is in error."""
    return bool(checkers[0].error(word & 0xFF) | checkers[1].error(word >> 8))


def next_prbs7_word(word):
    """The 16 bits that follow a 16-bit PRBS7 word, bit 0 first."""
    return Prbs7Source(history=word >> (WORD_BITS - 7)).word()


class ActiveWordCheck:
    """Errored rx_word from the first word of ACTIVE after training, a rate change or a wake.

    A window opens on each entry into ACTIVE from DELAY_TRAIN, RATE or WAKE, and closes when the
    link leaves ACTIVE, a register is written or `limit` words have passed. Each lane's rx_word is
    looked up among the last words delivered to that lane, whose error flags come from the
    harness's check of the delivered stream, so rx_word is judged with the history of every bit
    before it. rx_word stays zero for its first words in ACTIVE while `active` crosses into
    rx_clk, and those zeros are skipped. Any other word that the lane never delivered, or an
    unknown rx_word, counts as errored.
    """

    ENTRIES = ("DELAY_TRAIN", "RATE", "WAKE")

    def __init__(self, lanes, limit=1024):
        self.lanes = list(lanes)
        self.limit = limit
        self.windows = []
        self.window = None
        self.previous_state = None

    def close(self):
        self.window = None

    def observe(self, state, half_rate, rx_word, delivered):
        """One word clock: the state, the rate, rx_word of every lane (None if unknown) and, for
        each lane, its last delivered words as (word, errored) pairs."""
        if state not in STATES.values():
            raise ValueError(f"unknown state {state!r}")
        previous, self.previous_state = self.previous_state, state
        if state != "ACTIVE":
            self.window = None
            return
        if previous in self.ENTRIES:
            self.window = {"from": previous, "half_rate": bool(half_rate), "words": 0,
                           "errors": dict.fromkeys(self.lanes, 0), "started": set()}
            self.windows.append(self.window)
        window = self.window
        if window is None:
            return
        if window["words"] >= self.limit:
            self.window = None
            return
        window["words"] += 1
        for lane in self.lanes:
            value = None if rx_word is None else field_of(rx_word, lane, WORD_BITS)
            matches = [errored for word, errored in delivered[lane] if word == value]
            if lane not in window["started"]:
                if value == 0 and not matches:
                    continue
                window["started"].add(lane)
            if value is None or not matches or any(matches):
                window["errors"][lane] += 1


def sweep_centre(bad):
    """Delay code that the search must pick from its per-code error flags, None if all are bad.

    This is the centre of the longest error-free run with errors on both sides, if that run is
    at least half as long as the longest run of all, and otherwise the centre of the longest run.
    Ties go to the lower code.
    """
    runs = []
    start = None
    for code, is_bad in enumerate(list(bad) + [True]):
        if not is_bad and start is None:
            start = code
        elif is_bad and start is not None:
            runs.append((start, code - start, start > 0 and code < len(bad)))
            start = None
    if not runs:
        return None
    longest = max(run[1] for run in runs)
    bounded = [run for run in runs if run[2] and 2 * run[1] >= longest]
    chosen = bounded if bounded else runs
    best_start, best_length, _ = max(chosen, key=lambda run: (run[1], -run[0]))
    return best_start + (best_length - 1) // 2


@dataclass
class LaneRecord:
    errors: list = field(default_factory=list)
    code_changes: int = 0
    load_due: bool = False
    stale_words: int = 0
    recent: deque = field(default_factory=lambda: deque(maxlen=4))
    step_violations: list = field(default_factory=list)


class SpanHarness:
    """Drives the testbench one word clock at a time.

    On every rising edge of clk it reads the bytes each lane sent in the last word and the
    codes span_ctrl drives, asks each lane object for the word it receives, and leaves that
    word for the lane's own rx_clk to deliver. A lane in `stuck` gets a constant word instead.
    """

    def __init__(self, dut, lanes, stuck=None, phases_ps=None, line_codes=None, checked_lanes=()):
        self.dut = dut
        self.lanes = lanes
        # LinkLane objects take their slicer inputs in one pass over all lanes
        self.batched = [isinstance(lane, LinkLane) for lane in lanes]
        self.stuck = dict(stuck or {})
        self.phases_ps = phases_ps or [700 + 97 * lane for lane in range(LANES)]
        # the line's latches power up in no defined state
        self.line_codes = list(line_codes or [(37 * lane + 77) % 128 for lane in range(LANES)])
        self.records = [LaneRecord() for _ in range(LANES)]
        self.checkers = [(ByteChecker(), ByteChecker()) for _ in range(LANES)]
        self.active_check = ActiveWordCheck(checked_lanes)
        self.word = 0
        self.half_rate = False
        self.states = []
        self.sweeps = []
        self.trace = []
        self.hold_seen = False
        self.previous_codes = None
        self.previous_loads = 0
        self.trail = deque(maxlen=TRAIL_WORDS)
        self.loads_due = False
        self.known_codes = {}
        self.code_inputs = None
        self.codes_by_lane = []
        self.line_rates = [False] * LANES
        self.random = random.Random(1)
        self.task = None
        self.stepped = Event()

    # clocks and reset

    def set_rate(self, half_rate):
        self.half_rate = half_rate
        period = HALF_RATE_HALF_PERIOD_PS if half_rate else FULL_RATE_HALF_PERIOD_PS
        self.dut.half_period_ps.value = period
        scale = 2 if half_rate else 1
        phases = 0
        for lane, phase in enumerate(self.phases_ps):
            phases |= (phase * scale) << (16 * lane)
        self.dut.rx_phase_ps.value = phases

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.tx_data.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        self.set_rate(False)
        self.attach()
        await self.reset()

    def attach(self):
        """Start the word loop in the running test, since cocotb ends a test's tasks with it."""
        if self.task is None or self.task.done():
            self.task = cocotb.start_soon(self.run())

    async def reset(self, words=4):
        self.dut.rst_n.value = 0
        await self.words(words)
        self.dut.rst_n.value = 1

    async def words(self, count):
        """Wait `count` word clocks, each until the word loop has stepped on it.

        A test that ends on a bare clock edge can end before the loop has seen that edge, and
        cocotb then stops the loop with the test, so the lanes would miss a word.
        """
        self.attach()
        for _ in range(count):
            await self.stepped.wait()

    # register port

    async def write(self, address, data):
        dut = self.dut
        self.active_check.close()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await self.words(1)
        dut.reg_write.value = 0
        await self.words(2)

    async def read(self, address):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_read.value = 1
        await self.words(1)
        dut.reg_read.value = 0
        await self.words(3)
        return int(dut.reg_rdata.value)

    # state

    def state(self):
        return STATES[int(self.dut.u_dut.state_code.value)]

    async def wait_state(self, name, limit):
        moved = False
        for _ in range(limit):
            state = self.state()
            if state == name:
                return
            if state == "FAIL" and moved:
                raise AssertionError(f"the link went to FAIL on the way to {name}")
            moved = moved or state != "FAIL"
            await self.words(1)
        raise AssertionError(f"state {name} not reached within {limit} words, in {self.state()}")

    async def wait_settled(self, limit=1000, quiet_words=8):
        """Wait until every applied code has reached its rate's trained code.

        The words that follow leave time for the switch from the controller's own PRBS7 to the
        user words to pass through the lanes.
        """
        for _ in range(limit):
            await self.words(1)
            if self.state() != "ACTIVE":
                continue
            codes = int(self.dut.dly_code.value)
            loads = int(self.dut.dly_load.value)
            done = True
            for lane in range(LANES):
                trained = self.trained_code(lane)
                if field_of(codes, lane, 8) != trained or self.line_codes[lane] != trained:
                    done = False
            if done and loads == 0:
                await self.words(quiet_words)
                return
        raise AssertionError("the applied codes did not settle")

    def trained_code(self, lane):
        lane_block = self.dut.u_dut.gen_lane[lane].u_unit.u_lane
        signal = lane_block.code_half if self.half_rate else lane_block.code_full
        return int(signal.value)

    def outputs(self):
        dut = self.dut
        return {
            "dly_code": int(dut.dly_code.value),
            "trim_a": int(dut.trim_a.value),
            "trim_b": int(dut.trim_b.value),
            "la_gain": int(dut.la_gain.value),
            "cal_fail": int(dut.cal_fail.value),
            "train_fail": int(dut.train_fail.value),
        }

    def mark(self):
        """Word index from which errors are counted by errors_since()."""
        return self.word

    def errors_since(self, lane, mark):
        return sum(self.records[lane].errors[mark:])

    # the word loop

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            try:
                self.step()
            finally:
                stepped, self.stepped = self.stepped, Event()
                stepped.set()

    def lane_codes_of(self, values):
        """LaneCodes for a tuple of field values, one object for each distinct tuple."""
        codes = self.known_codes.get(values)
        if codes is None:
            codes = self.known_codes[values] = LaneCodes(*values)
        return codes

    def step(self):
        dut = self.dut
        top = dut.u_dut
        rst_n = dut.rst_n.value
        reset = not rst_n.is_resolvable or int(rst_n) == 0
        pairs = resolved_value(dut.tx_pair.value) or 0
        codes = int(dut.dly_code.value)
        loads = int(dut.dly_load.value)
        half_rate = bool(int(dut.half_rate.value))
        trims_a = int(dut.trim_a.value)
        trims_b = int(dut.trim_b.value)
        gains = int(dut.la_gain.value)
        cal = int(dut.cal.value)
        rx_en = int(dut.rx_en.value)
        tx_en = int(dut.tx_en.value)
        state = int(top.state_code.value)
        self.states.append(state)
        if int(top.hold.value):
            self.hold_seen = True

        # Sweep results as the lanes take them on this edge, from their registered copies of
        # the sequencer's strobe and code, a word after the sequencer gives them.
        first = top.gen_lane[0].u_unit
        if int(first.u_lane.sweep_result_q.value):
            sweep_code = int(first.u_lane.sweep_code_q.value)
            self.sweeps.append((half_rate, sweep_code, int(top.code_bad.value)))
            self.trace.append((half_rate, sweep_code, int(first.count_a.value) + int(first.count_b.value)))

        # Delay code steps and strobes. Nothing can happen while the codes hold and no lane
        # waits for a load.
        if self.previous_codes is not None and not reset and (codes != self.previous_codes or self.loads_due):
            self.loads_due = False
            for lane in range(LANES):
                record = self.records[lane]
                before = field_of(self.previous_codes, lane, 8)
                after = field_of(codes, lane, 8)
                if record.load_due and not (loads >> lane) & 1:
                    record.step_violations.append((self.word, "no load after a step", before, after))
                record.load_due = False
                if before != after:
                    record.load_due = True
                    self.loads_due = True
                    record.code_changes += 1
                    if abs(after - before) != 1:
                        record.step_violations.append((self.word, "jump", before, after))
                    if (self.previous_loads >> lane) & 1 or (loads >> lane) & 1:
                        record.step_violations.append((self.word, "change next to a load", before, after))
        self.previous_codes = codes
        self.previous_loads = loads

        state_name = STATES[state]
        self.active_check.observe(state_name, half_rate, resolved_value(dut.rx_word.value),
                                  [record.recent for record in self.records])
        if loads:
            for lane in range(LANES):
                if (loads >> lane) & 1:
                    self.line_codes[lane] = field_of(codes, lane, 8)
                    self.line_rates[lane] = half_rate
        self.trail.append((state_name, half_rate, codes, loads))

        # the bench clocks follow the rate
        if half_rate != self.half_rate:
            self.set_rate(half_rate)

        # each lane's codes, the same objects while nothing changes
        code_inputs = (tuple(self.line_codes), half_rate, trims_a, trims_b, gains, cal, rx_en, tx_en)
        if code_inputs != self.code_inputs:
            self.code_inputs = code_inputs
            self.codes_by_lane = [self.lane_codes_of((
                self.line_codes[lane], half_rate, field_of(trims_a, lane, 6), field_of(trims_b, lane, 6),
                field_of(gains, lane, 2), bool((cal >> lane) & 1), bool((rx_en >> lane) & 1),
                bool((tx_en >> lane) & 1))) for lane in range(LANES)]

        words = [0] * LANES
        started = []
        for lane in range(LANES):
            pair = field_of(pairs, lane, 16)
            line_code = self.line_codes[lane]
            lane_codes = self.codes_by_lane[lane]
            # A reset at half rate can leave the line on a code above the full-rate range until
            # the controller loads it again. The lane then gets garbage, which training never
            # counts, but a code loaded out of range at this rate is a fault.
            out_of_range = line_code >= (SWEEP_HALF if half_rate else SWEEP_FULL)
            if out_of_range and self.line_rates[lane] == half_rate:
                raise AssertionError(f"lane {lane} loaded code {line_code} at "
                                     f"{'half' if half_rate else 'full'} rate")
            if lane in self.stuck:
                words[lane] = self.stuck[lane]
            elif out_of_range:
                # the lane's own word is thrown away, so it is never finished
                words[lane] = self.random.getrandbits(WORD_BITS)
                if self.batched[lane]:
                    self.lanes[lane].start_word(pair, replace(lane_codes, dly=0))
                else:
                    self.lanes[lane].receive_word(pair, replace(lane_codes, dly=0))
                self.records[lane].stale_words += 1
            else:
                try:
                    if self.batched[lane]:
                        started.append((lane, self.lanes[lane].start_word(pair, lane_codes)))
                    else:
                        words[lane] = self.lanes[lane].receive_word(pair, lane_codes)
                except ValueError as error:
                    recent = [(name, rate, field_of(word_codes, lane, 8), (word_loads >> lane) & 1)
                              for name, rate, word_codes, word_loads in self.trail]
                    raise ValueError(f"lane {lane} at word {self.word} in {state_name}: {error}; "
                                     f"last (state, half rate, code, load): {recent}") from error
        for (lane, _), word in zip(started, finish_words([pending for _, pending in started])):
            words[lane] = word

        received = 0
        for lane, word in enumerate(words):
            received |= word << (16 * lane)
            record = self.records[lane]
            errored = word_errors(self.checkers[lane], word)
            record.errors.append(errored)
            record.recent.append((word, errored))
        dut.rx_next.value = received

        # User words continue the controller's own PRBS7 word for word, so the stream has no seam
        # where ACTIVE begins and an errored word in ACTIVE is the lane's own. prbs_word reads its
        # value from before this edge, and the gearbox takes the word after it at the next one.
        training_word = resolved_value(top.prbs_word.value) or 0
        dut.tx_data.value = next_prbs7_word(training_word) * EVERY_LANE
        self.word += 1
