"""Training of 16 model lanes at both rates, with idle and wake, for the model bench."""

import gc
import json
import os
from pathlib import Path

import cocotb

from harness import (CONTROL, LANE_WAKE, LANES, SpanHarness, field_of, lane_register, trim_value)
from model.link import LinkParameters
from reference import LaneSetup

TRAIN_WORDS = 8000
CHECK_WORDS = 128
IDLE_WORDS = 32
WAKE_WORDS = 600


def lane_setups(path):
    data = json.loads(Path(path).read_text())
    if isinstance(data, dict):
        data = data.get("lanes")
    if not isinstance(data, list) or len(data) != LANES:
        raise ValueError(f"{path} must list {LANES} lanes")
    return [LaneSetup(float(lane["skew_ps"]), float(lane["offset_a_mv"]), float(lane["offset_b_mv"]),
                      int(lane["seed"])) for lane in data]


async def errors_after(harness, words):
    mark = harness.mark()
    await harness.words(words)
    return [harness.errors_since(lane, mark) for lane in range(LANES)]


async def train(harness, half_rate):
    if half_rate:
        await harness.write(CONTROL, 1)
    await harness.wait_state("DELAY_TRAIN", TRAIN_WORDS)
    await harness.wait_state("ACTIVE", TRAIN_WORDS)
    await harness.wait_settled()
    return harness.outputs(), await errors_after(harness, CHECK_WORDS)


async def idle_and_wake(harness, half_rate):
    """Worst working lane's wake time in word clocks.

    A link that does not come back, or has no lane that trained, gets the time-out (WAKE_WORDS),
    because the RTL counts no wake for a failed lane and its register then reads 0.
    """
    status = harness.outputs()
    failed = status["cal_fail"] | status["train_fail"]
    working = [lane for lane in range(LANES) if not failed >> lane & 1]
    await harness.write(CONTROL, (1 << 1) | int(half_rate))
    await harness.wait_state("IDLE", 8)
    await harness.words(IDLE_WORDS)
    await harness.write(CONTROL, int(half_rate))
    await harness.wait_state("WAKE", 8)
    for _ in range(WAKE_WORDS):
        if harness.state() in ("ACTIVE", "FAIL"):
            break
        await harness.words(1)
    if harness.state() != "ACTIVE" or not working:
        return WAKE_WORDS, [1] * LANES
    cycles = [await harness.read(lane_register(lane, LANE_WAKE)) for lane in working]
    errors = await errors_after(harness, CHECK_WORDS)
    return max(cycles), errors


@cocotb.test()
async def training(dut):
    """Offset calibration and delay search at both rates, then idle and wake at both rates."""
    parameters = LinkParameters.from_json(os.environ["LOGIC_PARAMETERS"])
    setups = lane_setups(os.environ["LOGIC_LANES"])
    harness = SpanHarness(dut, [setup.lane(parameters) for setup in setups])

    # The objects made so far live to the end of the run, so the collector need not walk them.
    gc.freeze()
    await harness.start()
    result_path = Path(os.environ["LOGIC_TRAINING_RESULT"])

    # A link that never reaches ACTIVE has failed on every lane, and says where it stopped.
    try:
        full, errors_full = await train(harness, half_rate=False)
        half, errors_half = await train(harness, half_rate=True)
        wake_half, errors_wake_half = await idle_and_wake(harness, half_rate=True)
        await harness.write(CONTROL, 0)
        await harness.wait_state("ACTIVE", 2000)
        await harness.wait_settled()
        wake_full, errors_wake_full = await idle_and_wake(harness, half_rate=False)
    except AssertionError as error:
        result = {"training_failures": LANES, "wake_full_cycles": WAKE_WORDS, "wake_half_cycles": WAKE_WORDS,
                  "lanes": [], "lane0_errors_per_code": {}, "stopped": str(error)}
        result_path.write_text(json.dumps(result, indent=1) + "\n")
        return

    lanes = []
    failures = 0
    for lane in range(LANES):
        errors = (errors_full[lane] + errors_half[lane] + errors_wake_half[lane]
                  + errors_wake_full[lane])
        failed = bool((full["cal_fail"] | half["cal_fail"]) >> lane & 1) or \
            bool((full["train_fail"] | half["train_fail"]) >> lane & 1) or errors > 0
        failures += failed
        lanes.append({
            "trim_a": trim_value(field_of(half["trim_a"], lane, 6)),
            "trim_b": trim_value(field_of(half["trim_b"], lane, 6)),
            "trim_a_code": field_of(half["trim_a"], lane, 6),
            "trim_b_code": field_of(half["trim_b"], lane, 6),
            "dly_full": field_of(full["dly_code"], lane, 8),
            "dly_half": field_of(half["dly_code"], lane, 8),
            "la_gain": field_of(half["la_gain"], lane, 2),
            "cal_fail": bool((full["cal_fail"] | half["cal_fail"]) >> lane & 1),
            "train_fail": bool((full["train_fail"] | half["train_fail"]) >> lane & 1),
            "errored_words": errors,
        })
    trace = {"full": [0] * 128, "half": [0] * 256}
    for half_rate, code, count in harness.trace:
        trace["half" if half_rate else "full"][code] = count
    result = {
        "training_failures": failures,
        "wake_full_cycles": wake_full,
        "wake_half_cycles": wake_half,
        "lanes": lanes,
        "lane0_errors_per_code": trace,
    }
    result_path.write_text(json.dumps(result, indent=1) + "\n")
