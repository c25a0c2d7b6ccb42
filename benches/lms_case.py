import json
import os
from pathlib import Path

import cocotb

from model import cosim, registers
from model import loop as loop_model

FREQUENCY_HZ = 2.78e9
START_SHARE = 0.7
TRAIN_CYCLES = 40000
LOCK_LIMIT_CYCLES = 20000
POLL_CYCLES = 10
READ_CYCLES = 1000


async def lock(harness):
    """Poll the status until the lock flag, and give the cycle it was seen at."""
    for _ in range(LOCK_LIMIT_CYCLES // POLL_CYCLES):
        await harness.run(POLL_CYCLES)
        state = registers.status(await harness.read(registers.STATUS))
        if state["cal_fail"]:
            raise AssertionError(f"calibration failed in state {state['state']}")
        if state["lock"]:
            return harness.cycle
    raise AssertionError(f"no lock within {LOCK_LIMIT_CYCLES} cycles, the sequencer is in {state['state']}")


async def train(dut, name, share):
    """Cold start in CW with the start gain a share of the matched one, then train for a fixed count after lock."""
    fits = loop_model.Fits.load(os.environ["MODEL_FITS"])
    results = Path(os.environ["MODEL_RESULTS"])
    harness = cosim.Harness(dut, loop_model.Loop(fits))
    # the harness counts its cycles from time zero, so each case needs a simulator of its own
    if harness.now_ps() != 0:
        raise AssertionError(f"{name} must run alone in its simulator, which is at {harness.now_ps()} ps")
    await harness.reset()
    matched = loop_model.matched_cancel_gain(fits, FREQUENCY_HZ)
    start = round(share * matched)
    for address, value in [(registers.CANCEL_START, start), *registers.cw(FREQUENCY_HZ)]:
        await harness.write(address, value)
    begun = harness.cycle
    for address, value in registers.start():
        await harness.write(address, value)
    locked = await lock(harness)
    gains = [await harness.read(registers.READ["cancel_gain"])]
    for _ in range(TRAIN_CYCLES // READ_CYCLES):
        await harness.run(READ_CYCLES)
        harness.clear_trace()
        gains.append(await harness.read(registers.READ["cancel_gain"]))
    state = registers.status(await harness.read(registers.STATUS))
    if not state["lock"]:
        raise AssertionError(f"the lock flag fell while the lms trained, the sequencer is in {state['state']}")
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{name}.json").write_text(json.dumps({
        "frequency_hz": FREQUENCY_HZ, "matched_gain": matched, "start_gain": start, "trained_gain": gains[-1],
        "lock_cycles": locked - begun, "train_cycles": TRAIN_CYCLES, "read_cycles": READ_CYCLES,
        "gains": gains}, indent=1))


@cocotb.test()
async def lms_training(dut):
    await train(dut, "lms_training", START_SHARE)


@cocotb.test()
async def lms_training_above(dut):
    await train(dut, "lms_training_above", 2 - START_SHARE)


def figures(path):
    """The trained and matched cancellation gains, 256 for one, and the trained gain's error in percent."""
    values = json.loads(Path(path).read_text())
    matched = values["matched_gain"]
    trained = values["trained_gain"]
    return {"lms_trained_gain": trained, "lms_matched_gain": matched,
            "lms_error_pct": 100 * (trained - matched) / matched}
