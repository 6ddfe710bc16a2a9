"""Self-checking cases of span_ctrl, closed around 16 LinkLane objects."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from harness import (CONTROL, LANE_CODE, LANE_FULL, LANE_GAIN, LANE_HALF, LANE_STATUS, LANE_TRIM,
                     LANE_WAKE, LANES, STATE, SWEEP_FULL, SWEEP_HALF, TRAIN_FAIL, CAL_FAIL,
                     VALID_FULL, VALID_HALF, ActiveWordCheck, SpanHarness, field_of, lane_register,
                     sweep_centre, trim_value)
from model.link import UI_FULL_S, line_delay_s
from reference import (LaneSetup, direct_sweep, error_free_runs, eye_centres, link_parameters,
                       trim_references)

SKEW_LANES = list(range(11))
SHORT_LANE = 11
# The short lane's line spans 1.8 UI at 2 Gb/s, the least range the line may have. A narrower
# eye always leaves a run with errors on both sides in that range, so the lane then gets a
# shorter line, down to 1.2 UI.
SHORT_RANGE_UI = 1.8
SHORTEST_RANGE_UI = 1.2
CAL_LANE = 12
STUCK = {13: 0x0000, 14: 0xFFFF}
SPLIT_LANE = 15
WORKING_LANES = SKEW_LANES + [SHORT_LANE, SPLIT_LANE]
SKEW_SPAN_PS = 2000
CENTRE_TOLERANCE = 3
TRAIN_WORDS = 8000
CHECK_WORDS = 256
IDLE_WORDS = 100
WAKE_LIMIT = 64
# the count may err high by the synchronisers' phase, never low
WAKE_TOLERANCE = 3
# words from the forced load after reset to the first count request
SETTLE_WORDS = 3
RANGE_LANE = 6
FULL_REJECTED = 1 << 14
FULL_VALID = 1 << 15


class Session:
    """The link under test, shared by the cases in the order they run."""

    def __init__(self, dut):
        self.parameters = link_parameters()
        step_mv = abs(self.parameters.trim_step_v) * 1e3
        self.setups = []
        for lane in range(LANES):
            offset_a = ((lane * 7) % 11 - 5) * 0.8 * step_mv
            offset_b = ((lane * 5) % 9 - 4) * 1.1 * step_mv
            skew = lane * SKEW_SPAN_PS / (len(SKEW_LANES) - 1)
            if lane == CAL_LANE:
                offset_a = 3 * 31 * step_mv
            self.setups.append(LaneSetup(skew, offset_a, offset_b, seed=101 + lane))
        # a lane that finds no such skew fails its own case only
        self.unplaced = {}
        split = self.setups[SPLIT_LANE]
        split.skew_ps = find_skew(split, self.parameters, split_at_both_ends)
        if split.skew_ps is None:
            split.skew_ps = 0.0
            self.unplaced[SPLIT_LANE] = "no skew splits its eye across the ends of the range"
        short = self.setups[SHORT_LANE]
        self.short_range_ui = SHORT_RANGE_UI
        while True:
            short.line_scale = self.short_range_ui / full_rate_range_ui(self.parameters)
            short.skew_ps = find_skew(short, self.parameters, no_bounded_run)
            if short.skew_ps is not None or self.short_range_ui <= SHORTEST_RANGE_UI:
                break
            self.short_range_ui = round(self.short_range_ui - 0.1, 1)
        if short.skew_ps is None:
            short.skew_ps = 0.0
            self.unplaced[SHORT_LANE] = "no skew leaves it without a run bounded by errors"
        lanes = [setup.lane(self.parameters) for setup in self.setups]
        self.harness = SpanHarness(dut, lanes, stuck=STUCK, checked_lanes=WORKING_LANES)
        self.trained = {}
        self.sweep_flags = {}
        self.settle_words = None

    async def train(self, half_rate):
        """Let the sequencer finish the sweep of one rate and keep what it found."""
        harness = self.harness
        first = len(harness.sweeps)
        await harness.wait_state("DELAY_TRAIN", TRAIN_WORDS)
        await harness.wait_state("ACTIVE", TRAIN_WORDS)
        self.sweep_flags[half_rate] = lane_flags(harness.sweeps[first:], half_rate)
        await harness.wait_settled()
        self.trained[half_rate] = harness.outputs()


def lane_flags(sweeps, half_rate):
    """Each lane's error flag per code, as the lanes took them during one sweep."""
    flags = [[None] * (SWEEP_HALF if half_rate else SWEEP_FULL) for _ in range(LANES)]
    for rate, code, bad in sweeps:
        if rate != half_rate:
            raise AssertionError("a sweep result arrived at the other rate")
        for lane in range(LANES):
            flags[lane][code] = bool((bad >> lane) & 1)
    for lane in range(LANES):
        if None in flags[lane]:
            raise AssertionError(f"lane {lane}: the sweep skipped codes")
    return flags


def full_rate_range_ui(parameters):
    """Delay range of codes 0 to 127 in UI at 2 Gb/s."""
    return (line_delay_s(parameters, SWEEP_FULL - 1) - line_delay_s(parameters, 0)) / UI_FULL_S


def split_at_both_ends(flags):
    """Error-free codes at both ends and a whole eye between them."""
    runs = error_free_runs(flags)
    return (len(runs) >= 3 and runs[0][0] == 0 and runs[-1][0] + runs[-1][1] == len(flags)
            and runs[0][1] > 1 and runs[-1][1] > 1)


def no_bounded_run(flags):
    """Error-free codes at both ends and no run with errors on both sides."""
    runs = error_free_runs(flags)
    return len(runs) == 2 and not any(run[2] for run in runs) and min(run[1] for run in runs) > 4


def find_skew(setup, parameters, wanted):
    """The first skew, in 20 ps steps over 2 UI at 2 Gb/s, whose full-rate sweep is `wanted`, or None."""
    codes = list(range(0, SWEEP_FULL, 2)) + [SWEEP_FULL - 1]
    for step in range(50):
        setup.skew_ps = 20.0 * step
        if wanted(direct_sweep(setup, parameters, False, 0, 0, codes=codes)):
            return setup.skew_ps
    return None


session = None


async def load_to_request(dut):
    """Words from lane 0's last dly_load to the first toggle of its count request."""
    unit = dut.u_dut.gen_lane[0].u_unit
    word = 0
    last_load = None
    while True:
        await RisingEdge(dut.clk)
        word += 1
        if int(dut.dly_load.value) & 1:
            last_load = word
        if int(unit.req.value):
            return None if last_load is None else word - last_load


def check_training(half_rate, lanes):
    """Trained codes against the lanes' own sweep flags and a direct sweep of each lane."""
    trained = session.trained[half_rate]
    problems = []
    notes = []
    for lane in lanes:
        code = field_of(trained["dly_code"], lane, 8)
        flags = session.sweep_flags[half_rate][lane]
        expected = sweep_centre(flags)
        if code != expected:
            problems.append(f"lane {lane}: code {code}, its own sweep gives {expected}")
        trim_a = field_of(trained["trim_a"], lane, 6)
        trim_b = field_of(trained["trim_b"], lane, 6)
        direct = direct_sweep(session.setups[lane], session.parameters, half_rate, trim_a, trim_b)
        centres = eye_centres(direct, CENTRE_TOLERANCE)
        if not any(abs(code - centre) <= CENTRE_TOLERANCE for centre in centres):
            problems.append(f"lane {lane}: code {code}, direct sweep of the lane gives {centres}")
        reference = "/".join(str(centre) for centre in centres)
        if direct[code]:
            problems.append(f"lane {lane}: code {code} has errors in the direct sweep")
        if (trained["cal_fail"] >> lane) & 1 or (trained["train_fail"] >> lane) & 1:
            problems.append(f"lane {lane}: flagged as failed")
        notes.append(f"{lane}:{code}/{reference}")
    return problems, notes


async def rx_word_mismatches(words):
    """Lanes whose rx_word was not one of the words just delivered to them, in ACTIVE."""
    harness = session.harness
    lanes = set()
    for _ in range(words):
        await harness.words(1)
        received = int(harness.dut.rx_word.value)
        for lane in range(LANES):
            if field_of(received, lane, 16) not in [word for word, _ in harness.records[lane].recent]:
                lanes.add(lane)
    return sorted(lanes)


async def errors_in_active(words):
    harness = session.harness
    mark = harness.mark()
    await harness.words(words)
    if any(state != 3 for state in harness.states[mark:]):
        raise AssertionError("the link left ACTIVE while errors were counted")
    return [harness.errors_since(lane, mark) for lane in range(LANES)]


@cocotb.test()
async def skew_full(dut):
    """Skews spread over 4 UI at 2 Gb/s: each lane trains to the centre of its own eye."""
    global session
    session = Session(dut)
    await session.harness.start()
    settle = cocotb.start_soon(load_to_request(dut))
    await session.train(half_rate=False)
    session.settle_words = settle.result() if settle.done() else None
    problems, notes = check_training(False, SKEW_LANES)
    errors = await errors_in_active(CHECK_WORDS)
    for lane in WORKING_LANES:
        if errors[lane]:
            problems.append(f"lane {lane}: {errors[lane]} errored words after training")
    mismatched = await rx_word_mismatches(16)
    if mismatched:
        problems.append(f"rx_word does not carry the received words on lanes {mismatched}")
    for lane in SKEW_LANES:
        trims = (field_of(session.trained[False]["trim_a"], lane, 6),
                 field_of(session.trained[False]["trim_b"], lane, 6))
        for slicer, (crossing, _, _, _) in enumerate(trim_references(session.setups[lane],
                                                                    session.parameters)):
            if crossing is None or abs(trim_value(trims[slicer]) - (crossing - 0.5)) > 1.5:
                problems.append(f"lane {lane} slicer {'AB'[slicer]}: trim {trim_value(trims[slicer])}, "
                                f"share of ones falls through 1/2 at {crossing}")
    dut._log.info("codes (trained/direct): %s", " ".join(notes))
    assert not problems, "; ".join(problems)


@cocotb.test()
async def calibration_settle(dut):
    """The forced load after reset leaves the line three words before the first count request."""
    assert session.settle_words == SETTLE_WORDS, \
        f"dly_load came {session.settle_words} words before the first request, not {SETTLE_WORDS}"


@cocotb.test()
async def cal_cannot_succeed(dut):
    """A slicer offset beyond the trim range must end at the range end with cal_fail."""
    trained = session.trained[False]
    (crossing_a, hopeless_a, low_a, _), (_, hopeless_b, _, _) = trim_references(
        session.setups[CAL_LANE], session.parameters)
    assert hopeless_a and not hopeless_b, "the lane set-up does not make slicer A hopeless"
    expected_trim = 31 if low_a == 1.0 else -31
    assert (trained["cal_fail"] >> CAL_LANE) & 1, "cal_fail is not set"
    trim = trim_value(field_of(trained["trim_a"], CAL_LANE, 6))
    assert trim == expected_trim, f"trim_a ends at {trim}, not {expected_trim}"
    others = trained["cal_fail"] & ~((1 << CAL_LANE) | sum(1 << lane for lane in STUCK))
    assert others == 0, f"cal_fail on other lanes: {others:#06x}"


@cocotb.test()
async def stuck_input(dut):
    """Lanes stuck at all zeros and all ones must fail, never pass as error-free."""
    trained = session.trained[False]
    for lane, word in STUCK.items():
        flags = session.sweep_flags[False][lane]
        assert all(flags), f"lane {lane} stuck at {word:#06x} read error-free codes"
        assert (trained["train_fail"] >> lane) & 1, f"lane {lane} stuck at {word:#06x}: no train_fail"
        assert (trained["cal_fail"] >> lane) & 1, f"lane {lane} stuck at {word:#06x}: no cal_fail"
    status = await session.harness.read(TRAIN_FAIL)
    expected = sum(1 << lane for lane in STUCK)
    assert status & expected == expected, f"TRAIN_FAIL reads {status:#06x}"


@cocotb.test()
async def split_eye(dut):
    """Error-free codes at both ends of the range: the search takes the eye between them."""
    assert SPLIT_LANE not in session.unplaced, session.unplaced.get(SPLIT_LANE)
    flags = session.sweep_flags[False][SPLIT_LANE]
    code = field_of(session.trained[False]["dly_code"], SPLIT_LANE, 8)
    runs = "".join("x" if flag else "." for flag in flags)
    dut._log.info("lane %d sweep %s, code %d", SPLIT_LANE, runs, code)
    assert not flags[0] and not flags[-1], "the lane's sweep is not split at both ends"
    assert code == sweep_centre(flags), f"code {code}, its own sweep gives {sweep_centre(flags)}"
    first_bad = flags.index(True)
    last_bad = len(flags) - 1 - flags[::-1].index(True)
    assert first_bad < code < last_bad, f"code {code} sits in a half eye at an end of the range"
    problems, _ = check_training(False, [SPLIT_LANE])
    assert not problems, "; ".join(problems)


@cocotb.test()
async def open_eye_fallback(dut):
    """A line of 1.8 UI with a wide eye: no run has errors on both sides, so the longest run wins."""
    assert SHORT_LANE not in session.unplaced, session.unplaced.get(SHORT_LANE)
    dut._log.info("lane %d line spans %.1f UI at 2 Gb/s", SHORT_LANE, session.short_range_ui)
    flags = session.sweep_flags[False][SHORT_LANE]
    code = field_of(session.trained[False]["dly_code"], SHORT_LANE, 8)
    runs = error_free_runs(flags)
    dut._log.info("lane %d sweep %s, code %d", SHORT_LANE,
                  "".join("x" if flag else "." for flag in flags), code)
    assert runs and not any(run[2] for run in runs), "the lane's sweep has a run with errors on both sides"
    assert not (session.trained[False]["train_fail"] >> SHORT_LANE) & 1, "train_fail is set"
    start, length, _ = max(runs, key=lambda run: (run[1], -run[0]))
    assert code == start + (length - 1) // 2, f"code {code}, centre of the longest run {start}+{length}"
    problems, _ = check_training(False, [SHORT_LANE])
    assert not problems, "; ".join(problems)


async def idle_and_wake(dut, half_rate):
    harness = session.harness
    harness.attach()
    before = harness.outputs()
    await harness.write(CONTROL, (1 << 1) | int(half_rate))
    await harness.wait_state("IDLE", 8)
    await harness.words(2)
    mark = harness.mark()
    for _ in range(IDLE_WORDS):
        await harness.words(1)
        assert int(dut.tx_en.value) == 0 and int(dut.rx_en.value) == 0, "tx_en or rx_en on in IDLE"
        assert int(dut.clk_en.value) == (1 << LANES) - 1, "clk_en dropped in IDLE"
        assert int(dut.dly_load.value) == 0, "dly_load in IDLE"
        assert int(dut.rx_word.value) == 0, "rx_word carries data in IDLE"
        assert harness.outputs() == before, "a code moved in IDLE"
    await harness.write(CONTROL, int(half_rate))
    await harness.wait_state("WAKE", 8)
    wake_word = harness.word
    await harness.wait_state("ACTIVE", 4 * WAKE_LIMIT + 64)
    visited = {harness.states[index] for index in range(mark, len(harness.states))}
    assert not visited & {1, 2}, "wake went through training"
    assert harness.outputs() == before, "codes after wake differ from those before idle"
    problems = []
    worst = 0
    worst_words = 0
    for lane in WORKING_LANES:
        cycles = await harness.read(lane_register(lane, LANE_WAKE))
        worst = max(worst, cycles)
        errors = harness.records[lane].errors[wake_word:]
        clean = next((index for index in range(len(errors) - 63)
                      if not any(errors[index:index + 64])), None)
        worst_words = max(worst_words, -1 if clean is None else clean)
        if cycles > WAKE_LIMIT:
            problems.append(f"lane {lane}: wake took {cycles} word clocks")
        if clean is None or not 0 <= cycles - clean <= WAKE_TOLERANCE:
            problems.append(f"lane {lane}: wake counted {cycles}, the lane's words give {clean}")
    errors = await errors_in_active(CHECK_WORDS)
    problems += [f"lane {lane}: {errors[lane]} errored words after wake" for lane in WORKING_LANES
                 if errors[lane]]
    dut._log.info("wake at %s rate, worst lane: %d word clocks counted, %d from the lanes' words",
                  "half" if half_rate else "full", worst, worst_words)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def idle_wake_full(dut):
    """Idle parks the drivers with codes frozen, and wake at 2 Gb/s needs no retraining."""
    await idle_and_wake(dut, half_rate=False)


@cocotb.test()
async def skew_half(dut):
    """At 1 Gb/s the lanes train that rate alone, keeping the trims and the full-rate codes."""
    harness = session.harness
    harness.attach()
    full = session.harness.outputs()
    codes_full = [await harness.read(lane_register(lane, LANE_FULL)) for lane in range(LANES)]
    await harness.write(CONTROL, 1)
    await session.train(half_rate=True)
    problems, notes = check_training(True, SKEW_LANES)
    trained = session.trained[True]
    if trained["trim_a"] != full["trim_a"] or trained["trim_b"] != full["trim_b"]:
        problems.append("the trims changed with the rate")
    after = [await harness.read(lane_register(lane, LANE_FULL)) for lane in range(LANES)]
    if after != codes_full:
        problems.append("the full-rate codes changed")
    errors = await errors_in_active(CHECK_WORDS)
    problems += [f"lane {lane}: {errors[lane]} errored words after training" for lane in WORKING_LANES
                 if errors[lane]]
    dut._log.info("codes (trained/direct): %s", " ".join(notes))
    assert not problems, "; ".join(problems)


@cocotb.test()
async def idle_wake_half(dut):
    """Idle and wake at 1 Gb/s."""
    await idle_and_wake(dut, half_rate=True)


@cocotb.test()
async def rate_switch(dut):
    """Each rate comes back to its own trained code with no retraining and no errors."""
    harness = session.harness
    harness.attach()
    problems = []
    for half_rate in (False, True, False, True):
        mark = harness.mark()
        harness.hold_seen = False
        await harness.write(CONTROL, int(half_rate))
        await harness.wait_state("RATE", 8)
        await harness.wait_state("ACTIVE", 2000)
        if {harness.states[index] for index in range(mark, len(harness.states))} & {1, 2}:
            problems.append("a rate change went through training")
        if not harness.hold_seen:
            problems.append("the receive logic was not held through a rate change")
        await harness.wait_settled()
        outputs = harness.outputs()
        for name in ("trim_a", "trim_b", "la_gain"):
            if outputs[name] != session.trained[half_rate][name]:
                problems.append(f"{name} differs after the change to {'half' if half_rate else 'full'} rate")
        if outputs["dly_code"] != session.trained[half_rate]["dly_code"]:
            problems.append(f"codes at {'half' if half_rate else 'full'} rate differ from those trained")
        errors = await errors_in_active(CHECK_WORDS // 2)
        problems += [f"lane {lane}: {errors[lane]} errored words" for lane in WORKING_LANES if errors[lane]]
    assert not problems, "; ".join(problems)


@cocotb.test()
async def register_override(dut):
    """Every code reads back, and a written code drives its output."""
    harness = session.harness
    harness.attach()
    problems = []
    outputs = harness.outputs()
    lane = 3
    state = await harness.read(STATE)
    if state != (1 << 3) | 3:
        problems.append(f"STATE reads {state:#x}, not ACTIVE at half rate")
    for address, value in ((CAL_FAIL, outputs["cal_fail"]), (TRAIN_FAIL, outputs["train_fail"]),
                           (VALID_FULL, 0xFFFF), (VALID_HALF, 0xFFFF)):
        read = await harness.read(address)
        if read != value:
            problems.append(f"register {address:#x} reads {read:#06x}, not {value:#06x}")
    for index in range(LANES):
        trim = await harness.read(lane_register(index, LANE_TRIM))
        expected = field_of(outputs["trim_a"], index, 6) | (field_of(outputs["trim_b"], index, 6) << 8)
        if trim != expected:
            problems.append(f"lane {index}: TRIM reads {trim:#06x}, not {expected:#06x}")
        code = await harness.read(lane_register(index, LANE_CODE))
        if code != field_of(outputs["dly_code"], index, 8):
            problems.append(f"lane {index}: CODE reads {code}")
        gain = await harness.read(lane_register(index, LANE_GAIN))
        if gain != field_of(outputs["la_gain"], index, 2):
            problems.append(f"lane {index}: GAIN reads {gain}")
        status = await harness.read(lane_register(index, LANE_STATUS))
        # clk_en, rx_en and tx_en set, cal clear
        expected = 0x2C | ((outputs["cal_fail"] >> index) & 1) | (((outputs["train_fail"] >> index) & 1) << 1)
        if status != expected:
            problems.append(f"lane {index}: STATUS reads {status:#x}, not {expected:#x}")

    # override lane 3's half-rate code, trims and gain
    code = field_of(outputs["dly_code"], lane, 8)
    target = (code + 40) % SWEEP_HALF
    await harness.write(lane_register(lane, LANE_HALF), target)
    await harness.write(lane_register(lane, LANE_TRIM), 0x25 | (0x07 << 8))
    await harness.write(lane_register(lane, LANE_GAIN), 1)
    await harness.words(3 * 40 + 8)
    now = harness.outputs()
    if field_of(now["dly_code"], lane, 8) != target or harness.line_codes[lane] != target:
        problems.append(f"lane {lane}: code {field_of(now['dly_code'], lane, 8)} after override to {target}")
    if field_of(now["trim_a"], lane, 6) != 0x25 or field_of(now["trim_b"], lane, 6) != 0x07:
        problems.append(f"lane {lane}: trims do not follow the override")
    if field_of(now["la_gain"], lane, 2) != 1:
        problems.append(f"lane {lane}: la_gain does not follow the override")
    for other in range(LANES):
        if other != lane and field_of(now["dly_code"], other, 8) != field_of(outputs["dly_code"], other, 8):
            problems.append(f"lane {other}: code moved with lane {lane}'s override")
    half_read = await harness.read(lane_register(lane, LANE_HALF))
    if half_read != (1 << 15) | target:
        problems.append(f"lane {lane}: HALF reads {half_read:#06x}")

    # and put the trained values back
    await harness.write(lane_register(lane, LANE_HALF), code)
    await harness.write(lane_register(lane, LANE_TRIM),
                        field_of(outputs["trim_a"], lane, 6) | (field_of(outputs["trim_b"], lane, 6) << 8))
    await harness.write(lane_register(lane, LANE_GAIN), field_of(outputs["la_gain"], lane, 2))
    await harness.wait_settled()
    if harness.outputs() != outputs:
        problems.append("the codes did not return to their trained values")
    errors = await errors_in_active(CHECK_WORDS // 2)
    problems += [f"lane {index}: {errors[index]} errored words after the override" for index in WORKING_LANES
                 if errors[index]]
    assert not problems, "; ".join(problems)


async def read_full(lane):
    value = await session.harness.read(lane_register(lane, LANE_FULL))
    return value & 0xFF, bool(value & FULL_REJECTED), bool(value & FULL_VALID)


@cocotb.test()
async def register_range(dut):
    """A full-rate code beyond the sweep is refused and flagged, and the next code taken clears the flag."""
    harness = session.harness
    harness.attach()
    problems = []
    outputs = harness.outputs()
    trained, rejected, valid = await read_full(RANGE_LANE)
    if rejected or not valid:
        problems.append(f"lane {RANGE_LANE}: FULL reads rejected {rejected}, valid {valid} before any write")
    for code in (SWEEP_FULL, 255):
        await harness.write(lane_register(RANGE_LANE, LANE_FULL), code)
        now = await read_full(RANGE_LANE)
        if now != (trained, True, True):
            problems.append(f"lane {RANGE_LANE}: FULL reads {now} after writing {code}")
    legal = (trained + 9) % SWEEP_FULL
    for code in (legal, trained):
        await harness.write(lane_register(RANGE_LANE, LANE_FULL), code)
        now = await read_full(RANGE_LANE)
        if now != (code, False, True):
            problems.append(f"lane {RANGE_LANE}: FULL reads {now} after writing {code}")

    # the flag is left set for the retrain in dead_clock to clear
    await harness.write(lane_register(RANGE_LANE, LANE_FULL), SWEEP_FULL + 72)
    if (await read_full(RANGE_LANE)) != (trained, True, True):
        problems.append(f"lane {RANGE_LANE}: the last refused write was not flagged")
    if harness.outputs() != outputs:
        problems.append("an output moved with the full-rate writes at half rate")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def dead_clock(dut):
    """A lane whose rx_clk stops cannot answer, so calibration times out into FAIL."""
    harness = session.harness
    harness.attach()
    lane = 5
    dut.rx_stop.value = 1 << lane
    await harness.write(CONTROL, (1 << 2) | 1)
    await harness.wait_state("OFFSET_CAL", 8)
    await harness.wait_state("FAIL", 1000)
    problems = []
    state = await harness.read(STATE)
    if state & 7 != 6:
        problems.append(f"STATE reads {state:#x}")
    cal_fail = await harness.read(CAL_FAIL)
    if cal_fail != 1 << lane:
        problems.append(f"CAL_FAIL reads {cal_fail:#06x}, only lane {lane} did not answer")
    _, rejected, _ = await read_full(RANGE_LANE)
    if rejected:
        problems.append(f"lane {RANGE_LANE}: the retrain left the refused-write flag set")
    await harness.words(16)
    if harness.state() != "FAIL":
        problems.append(f"the link left FAIL by itself, to {harness.state()}")
    dut.rx_stop.value = 0
    assert not problems, "; ".join(problems)


@cocotb.test()
async def reset_mid_training(dut):
    """A retrain leaves FAIL, and a reset in the middle of its sweep clears every output."""
    harness = session.harness
    harness.attach()
    await harness.write(CONTROL, (1 << 2) | 1)
    await harness.wait_state("DELAY_TRAIN", TRAIN_WORDS)
    while int(dut.u_dut.sweep_code.value) < 60:
        await harness.words(1)
    harness.dut.rst_n.value = 0
    await harness.words(3)
    outputs = harness.outputs()
    problems = []
    expected = {"dly_code": 0, "trim_a": 0, "trim_b": 0, "la_gain": 0xAAAAAAAA, "cal_fail": 0,
                "train_fail": 0}
    for name, value in expected.items():
        if outputs[name] != value:
            problems.append(f"{name} is {outputs[name]:#x} in reset")
    for name in ("tx_en", "rx_en", "cal", "clk_en", "dly_load", "half_rate"):
        if int(getattr(dut, name).value) != 0:
            problems.append(f"{name} is set in reset")
    harness.dut.rst_n.value = 1
    await session.train(half_rate=False)
    problems += check_training(False, SKEW_LANES[::3])[0]
    trained = session.trained[False]
    for lane in SKEW_LANES:
        code = field_of(trained["dly_code"], lane, 8)
        if code != sweep_centre(session.sweep_flags[False][lane]):
            problems.append(f"lane {lane}: code {code} after the reset, its own sweep gives "
                            f"{sweep_centre(session.sweep_flags[False][lane])}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def code_steps(dut):
    """Over every case above, the applied code moved one step at a time with a strobe after each."""
    problems = []
    for lane in range(LANES):
        record = session.harness.records[lane]
        if record.step_violations:
            problems.append(f"lane {lane}: {record.step_violations[:3]}")
        if record.code_changes < SWEEP_FULL:
            problems.append(f"lane {lane}: only {record.code_changes} code changes seen")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def active_words(dut):
    """Every case above entered ACTIVE after training, a rate change and a wake, at both rates.

    The errored rx_word counted from the first word of each such ACTIVE go to the bench's row.
    The training after the reset above gets as many words as a check after training.
    """
    await session.harness.words(CHECK_WORDS)
    windows = [{"from": window["from"], "half_rate": window["half_rate"], "words": window["words"],
                "errors": {str(lane): count for lane, count in window["errors"].items()}}
               for window in session.harness.active_check.windows]
    Path(os.environ["LOGIC_ACTIVE_RESULT"]).write_text(json.dumps({"windows": windows}, indent=1) + "\n")
    seen = {(window["from"], window["half_rate"]) for window in windows}
    wanted = {(entry, half_rate) for entry in ActiveWordCheck.ENTRIES for half_rate in (False, True)}
    assert seen >= wanted, f"no ACTIVE entered from {sorted(wanted - seen)}"
