import os
from pathlib import Path

import cocotb
import numpy as np

from model import cosim, registers
from model import loop as loop_model
from tests.logic import checks

ROOT = Path(__file__).resolve().parent.parent.parent
FITS = Path(os.environ.get("LOGIC_FITS", ROOT / "tests" / "cases" / "fits_tt.json"))
PERIOD = loop_model.PERIOD
CYCLES_PER_US = round(1e-6 / PERIOD)

# the specification's limits that the logic answers for
COLD_START_US = 40
RELOCK_US = 4
RELOCK_HZ = 200e3
LINEARITY_HZ = 100e3

# the bench's own tolerances
LOCKED_HZ = 50e3
TUNING_GAIN_SPREAD = 0.15
# the choices lie up to 13% apart below the limit and the readings a few percent off
PROPORTIONAL_PATH_SPREAD = 0.25
CANCEL_GAIN_SPREAD = 0.10

# blocks of the lock detector's window, one bit for each of its 64 cycles. the full block has a zero every
# 16 cycles, so its runs stay below the 24 that trip the overload detector
BLOCK = 64
FULL = [int(k % 16 != 0) for k in range(BLOCK)]
EMPTY = [1 - bit for bit in FULL]
HALF = [k % 2 for k in range(BLOCK)]
# 24 ones, which trip the overload detector, and 8 more spread through the rest of the block
TRIPPED = [int(k < 24 or k % 5 == 3) for k in range(BLOCK)]


class Failures:
    """Collects every failed check of a case, so that one case reports all it found."""

    def __init__(self, dut):
        self.log = dut._log
        self.failed = []

    def check(self, ok, what):
        self.log.info(("pass " if ok else "FAIL ") + what)
        if not ok:
            self.failed.append(what)

    def done(self):
        assert not self.failed, "; ".join(self.failed)


async def begin(dut, writes):
    """Resets the logic and writes its registers, with the cancellation's start gain matched to the
    model's pump at the first start word, as the chip team writes it for each corner."""
    harness = cosim.Harness(dut, loop_model.Loop(loop_model.Fits.load(FITS)))
    await harness.reset()
    harness.clear_trace()
    values = dict(writes)
    if registers.START_INTEGER in values:
        matched = checks.matched_cancel_gain(harness.loop.fits, target_of(writes))
        writes = [(registers.CANCEL_START, round(matched))] + list(writes)
    for address, value in writes:
        await harness.write(address, value)
    return harness


async def read(harness, name):
    return await harness.read(registers.READ[name])


async def status(harness):
    return registers.status(await harness.read(registers.STATUS))


async def run_until(harness, condition, limit_us, step=50):
    """Runs until condition(harness) holds, checked every step cycles; returns the cycles run or None."""
    run = 0
    while run < limit_us * CYCLES_PER_US:
        await harness.run(step)
        run += step
        if condition(harness):
            return run
    return None


def locked(harness):
    return harness.outputs["lock"] == 1


def tail(harness, name, cycles):
    return np.asarray(harness.rows[name][-cycles:], dtype=float)


def target_of(writes):
    values = dict(writes)
    return registers.frequency(values[registers.START_INTEGER], values[registers.START_FRACTION])


async def cold_start_to_lock(harness, failures, target_hz, end_hz, limit_us=COLD_START_US, cancellation=False):
    """Runs from the start write to the lock flag and checks what the calibration left, and the
    cancellation's gain when asked."""
    loop = harness.loop
    cycles = await run_until(harness, locked, limit_us + 20, step=20)
    lock_us = None if cycles is None else cycles / CYCLES_PER_US
    harness.dut._log.info(f"lock after {lock_us} us")
    failures.check(lock_us is not None and lock_us <= limit_us, f"lock within {limit_us} us of the start, at {lock_us} us")
    failures.check(not any(harness.rows["lol"]), "no loss of lock on the way")
    failures.check(not any(harness.rows["cal_fail"]), "no calibration failure")
    if lock_us is None:
        return False

    fits = loop.fits
    band = await read(harness, "band")
    expected = checks.expected_band(loop.oscillator, target_hz, end_hz, fits.dac_lsb_v, fits.dac_zero_v)
    failures.check(expected is not None and abs(band - expected) <= 1, f"band {band} against {expected} from the model")

    # the trim's readings against the model at the locked tune voltage
    vtune = loop.vtune
    tuning = await read(harness, "tuning_gain")
    gain_hz_per_code = loop.oscillator.gain(band, vtune) * fits.dac_lsb_v
    expected_tuning = registers.TUNING_STEP_HZ / gain_hz_per_code * 2048
    failures.check(abs(tuning / expected_tuning - 1) <= TUNING_GAIN_SPREAD,
                   f"tuning gain {tuning} against {expected_tuning:.0f} from the model")

    # the trim takes the size code and the live taps together, so their whole path is judged against the limit
    step = await read(harness, "step")
    live = cosim.live_taps(harness.dut)
    path = live * loop.oscillator.tap_hz(step, loop.oscillator.frequency(band, vtune))
    failures.check(abs(path / registers.PROPORTIONAL_LIMIT_HZ - 1) <= PROPORTIONAL_PATH_SPREAD,
                   f"whole path of {path / 1e6:.2f} MHz, size code {step} with {live} live taps, against the size "
                   f"step's limit of {registers.PROPORTIONAL_LIMIT_HZ / 1e6:.2f} MHz in the model")

    if cancellation:
        # the lms starts from the matched gain and trains, and must stay near it through the sequence
        cancel = await read(harness, "cancel_gain")
        matched = checks.matched_cancel_gain(fits, target_hz)
        failures.check(abs(cancel / matched - 1) <= CANCEL_GAIN_SPREAD,
                       f"cancellation gain {cancel} against {matched:.0f} matched to the pump")
    return True


class ForcedBlocks:
    """Stands in for the loop model's decision and gives the logic the bits of each block in turn, counted
    from the lock detector's first block after a clear. The model's own bit follows once they run out."""

    def __init__(self, harness, blocks):
        self.detector = harness.dut.control.detector
        self.decide = harness.loop.decide
        self.blocks = blocks
        self.block = None
        harness.loop.decide = self

    def __call__(self, time, cancel_code, dither, reset):
        bit, error, level = self.decide(time, cancel_code, dither, reset)
        position = int(self.detector.cycle.value)
        if self.block is None and position == 0 and int(self.detector.filled.value) == 0:
            self.block = 0
        elif self.block is not None and position == 0:
            self.block += 1
        if self.block is not None and self.block < len(self.blocks):
            bit = self.blocks[self.block][position]
        return bit, error, level

    @property
    def done(self):
        return self.block is not None and self.block >= len(self.blocks)


@cocotb.test()
async def cold_start(dut):
    """Cold start to lock at a fractional CW frequency."""
    failures = Failures(dut)
    writes = registers.cw(2.7813e9)
    harness = await begin(dut, writes + registers.start())
    target = target_of(writes)
    if await cold_start_to_lock(harness, failures, target, target, cancellation=True):
        await harness.run(3 * CYCLES_PER_US)
        error = np.mean(tail(harness, "frequency", 2 * CYCLES_PER_US)) - target
        failures.check(abs(error) <= LOCKED_HZ, f"frequency {error / 1e3:.1f} kHz from the target")
    failures.done()


@cocotb.test()
async def cal_fail(dut):
    """A target below every band: the search can't succeed, so cal_fail rises and the loop stays held."""
    failures = Failures(dut)
    harness = await begin(dut, registers.cw(2.30e9) + registers.start())
    cycles = await run_until(harness, lambda h: h.outputs["cal_fail"] == 1, 30)
    failures.check(cycles is not None, f"cal_fail within 30 us, at {None if cycles is None else cycles / CYCLES_PER_US} us")
    state = await status(harness)
    failures.check(state["cal_fail"] and state["state"] == "fail", f"status {state}")
    await harness.run(5 * CYCLES_PER_US)
    failures.check(all(tail(harness, "tdc_rst", 5 * CYCLES_PER_US) == 1), "tdc held in reset after the failure")
    failures.check(not any(harness.rows["lock"]), "never locked")
    failures.check(all(tail(harness, "cal_fail", 5 * CYCLES_PER_US) == 1), "cal_fail stays high")

    # a second start with a target inside the bands succeeds after run is cleared
    for address, value in registers.stop() + registers.cw(2.80e9) + registers.start():
        await harness.write(address, value)
    cycles = await run_until(harness, locked, COLD_START_US + 20)
    failures.check(cycles is not None, "locks once restarted at 2.8 GHz")
    failures.done()


@cocotb.test()
async def cw(dut):
    """CW at a fractional frequency held for 20 us."""
    failures = Failures(dut)
    writes = registers.cw(2.8137e9)
    harness = await begin(dut, writes + registers.start())
    target = target_of(writes)
    if await cold_start_to_lock(harness, failures, target, target):
        harness.clear_trace()
        await harness.run(20 * CYCLES_PER_US)
        trace = harness.trace
        error = np.mean(trace["frequency"]) - target
        _, averages = checks.averaged(trace["time"], trace["frequency"])
        wander = np.sqrt(np.mean((averages - target) ** 2))
        failures.check(abs(error) <= 10e3, f"mean frequency {error / 1e3:.2f} kHz from the target over 20 us")
        failures.check(wander <= LOCKED_HZ, f"rms of the 0.2 us averages {wander / 1e3:.1f} kHz")
        failures.check(all(trace["lock"] == 1) and not any(trace["lol"]), "lock held, no loss of lock")
        failures.check(abs(np.mean(trace["bit"]) - 0.5) < 0.05, f"bit mean {2 * np.mean(trace['bit']) - 1:+.3f}")
    failures.done()


@cocotb.test()
async def triangle(dut):
    """Triangular chirp of 100 MHz, 200 us period, judged on its second period."""
    failures = Failures(dut)
    start_hz, span_hz, period_s = 2.75e9, 100e6, 200e-6
    harness = await begin(dut, registers.triangle(start_hz, span_hz, period_s) + registers.start())
    if await cold_start_to_lock(harness, failures, start_hz, start_hz + span_hz):
        # the chirp starts with the lock state, so the ramps are timed from its first rising frequency
        harness.clear_trace()
        await harness.run(round(2.2 * period_s / PERIOD))
        trace = harness.trace
        time, frequency = trace["time"], trace["frequency"]
        middle, averages = checks.averaged(time, frequency)
        peaks = middle[np.argmax(averages[: len(averages) // 2])], middle[len(averages) // 2 + np.argmax(averages[len(averages) // 2:])]
        valley = middle[np.argmin(np.where((middle > peaks[0]) & (middle < peaks[1]), averages, np.inf))]
        span = np.max(averages) - np.min(averages)
        failures.check(abs(span - span_hz) <= 0.02 * span_hz, f"span {span / 1e6:.2f} MHz")
        for name, first, last in (("falling", peaks[0], valley), ("rising", valley, peaks[1])):
            rms, slope = checks.linearity(time, frequency, first, last)
            harness.dut._log.info(f"{name} ramp {first * 1e6:.1f} to {last * 1e6:.1f} us, slope {slope / 1e9:.3f} MHz/us")
            failures.check(rms <= LINEARITY_HZ, f"{name} ramp rms deviation from a line {rms / 1e3:.1f} kHz")
        failures.check(not any(trace["lol"]) and all(trace["lock"] == 1), "lock held through the chirp")
    failures.done()


@cocotb.test()
async def sawtooth(dut):
    """Sawtooth of 100 MHz over 50 us, with the learning ramp and three flybacks after it."""
    failures = Failures(dut)
    start_hz, span_hz, ramp_s = 2.75e9, 100e6, 50e-6
    harness = await begin(dut, registers.sawtooth(start_hz, span_hz, ramp_s) + registers.start())
    if await cold_start_to_lock(harness, failures, start_hz, start_hz + span_hz):
        harness.clear_trace()
        await harness.run(round((2 * ramp_s + 3.3 * ramp_s) / PERIOD))
        trace = harness.trace
        time, frequency = trace["time"], trace["frequency"]
        found = checks.flybacks(time, frequency, 0.5 * span_hz)
        failures.check(len(found) == 4, f"{len(found)} flybacks, the learning ramp's and three more")
        for number, flyback in enumerate(found[1:4], start=1):
            following = [t for t in found if t > flyback]
            stop = following[0] if following else time[-1]
            # the ramp after the relock, as a line, is the target the relock must meet
            rms, slope = checks.linearity(time, frequency, flyback + 5e-6, stop - 1e-6, exclude=0.0)
            kept = (time > flyback + 5e-6) & (time < stop - 1e-6)
            offset = np.mean(frequency[kept] - slope * time[kept])
            relock = checks.settling(time[time < stop - 1e-6], frequency[time < stop - 1e-6],
                                     lambda t: slope * t + offset, RELOCK_HZ, flyback)
            failures.check(relock <= RELOCK_US * 1e-6, f"flyback {number}: relock to {RELOCK_HZ / 1e3:.0f} kHz "
                           f"in {relock * 1e6:.2f} us")
            failures.check(rms <= LINEARITY_HZ, f"flyback {number}: ramp rms deviation {rms / 1e3:.1f} kHz")
            failures.check(abs(slope * ramp_s - span_hz) <= 0.03 * span_hz, f"flyback {number}: ramp of "
                           f"{slope * ramp_s / 1e6:.2f} MHz")
        failures.check(not any(trace["lol"]) and all(trace["lock"] == 1), "lock held through the flybacks")
    failures.done()


@cocotb.test()
async def loss_of_lock(dut):
    """The tuning curve moves down by 60 MHz in lock: lol rises, the band search reruns and the loop relocks."""
    failures = Failures(dut)
    writes = registers.cw(2.7913e9)
    harness = await begin(dut, writes + registers.start())
    target = target_of(writes)
    if await cold_start_to_lock(harness, failures, target, target):
        first_band = await read(harness, "band")
        await harness.run(2 * CYCLES_PER_US)
        harness.clear_trace()
        harness.loop.shift_tuning(-60e6)
        cycles = await run_until(harness, lambda h: h.outputs["lol"] == 1, 10, step=10)
        failures.check(cycles is not None, f"lol within 10 us of the shift, at {None if cycles is None else cycles / CYCLES_PER_US} us")
        failures.check(harness.outputs["lock"] == 0, "lock dropped with lol")
        states = []
        for _ in range(100):
            await harness.run(1)
            states.append((await status(harness))["state"])
            if states[-1] == "search":
                break
        failures.check(states[-1] == "search" and harness.rows["tdc_rst"][-1] == 1,
                       f"band search rerun with the tdc held, through {' '.join(dict.fromkeys(states))}")
        cycles = await run_until(harness, locked, COLD_START_US + 10)
        failures.check(cycles is not None, "locks again")
        band = await read(harness, "band")
        expected = checks.expected_band(harness.loop.oscillator, target, target, harness.loop.fits.dac_lsb_v,
                                        harness.loop.fits.dac_zero_v)
        failures.check(expected is not None and abs(band - expected) <= 1,
                       f"band {first_band} before the shift, {band} after it, against {expected} from the model")
        if cycles is not None:
            await harness.run(3 * CYCLES_PER_US)
            error = np.mean(tail(harness, "frequency", 2 * CYCLES_PER_US)) - target
            failures.check(abs(error) <= LOCKED_HZ, f"frequency {error / 1e3:.1f} kHz from the target after relock")
            failures.check(harness.outputs["lol"] == 0, "lol cleared by the new lock")
    failures.done()


@cocotb.test()
async def writes_during_chirp(dut):
    """A new triangle written during a triangle, then CW, each taking effect at once without a loss of lock."""
    failures = Failures(dut)
    harness = await begin(dut, registers.triangle(2.75e9, 100e6, 200e-6) + registers.start())
    if await cold_start_to_lock(harness, failures, 2.75e9, 2.85e9):
        await harness.run(30 * CYCLES_PER_US)
        harness.clear_trace()

        # a narrower, faster triangle from a higher start, readable at once
        writes = registers.triangle(2.77e9, 60e6, 120e-6)
        for address, value in writes:
            await harness.write(address, value)
        for address, value in writes:
            readback = await harness.read(address)
            failures.check(readback == value, f"register {address:#04x} reads {readback}, written {value}")
        await harness.run(round(150e-6 / PERIOD))
        trace = harness.trace
        middle, averages = checks.averaged(trace["time"], trace["frequency"])
        settled = middle > middle[0] + 10e-6
        low, high = np.min(averages[settled]), np.max(averages[settled])
        failures.check(abs(low - 2.77e9) <= 1e6 and abs(high - 2.83e9) <= 1e6,
                       f"new triangle spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        failures.check(not any(trace["lol"]), "no loss of lock at the new triangle")

        # then CW in the middle of the band
        harness.clear_trace()
        writes = registers.cw(2.8013e9)
        for address, value in writes:
            await harness.write(address, value)
        await harness.run(15 * CYCLES_PER_US)
        error = np.mean(tail(harness, "frequency", 5 * CYCLES_PER_US)) - target_of(writes)
        failures.check(abs(error) <= LOCKED_HZ, f"CW {error / 1e3:.1f} kHz from its target after the write")
        failures.check(not any(harness.rows["lol"]) and harness.outputs["lock"] == 1, "lock held at CW")
    failures.done()


@cocotb.test()
async def saturated_block(dut):
    """From the trim's end, one block of the lock window nearly full and one nearly empty with a total near zero,
    then four calm blocks of which the first trips the overload detector: neither window raises the lock flag,
    and the flag rises once the loop's own bits return."""
    failures = Failures(dut)
    writes = registers.cw(2.7913e9)
    harness = await begin(dut, writes + registers.start())
    cycles = await run_until(harness, lambda h: int(h.dut.control.state.value) == registers.STATES.index("lock"),
                             COLD_START_US, step=1)
    failures.check(cycles is not None, f"trim done within {COLD_START_US} us")
    if cycles is None:
        failures.done()
    saturated = [FULL, EMPTY, HALF, HALF]
    calm = [TRIPPED, HALF, HALF, HALF]
    total = sum(map(sum, saturated))
    failures.check(abs(total - 2 * BLOCK) <= 4 and max(map(sum, saturated)) >= 60,
                   f"the saturated window holds {total} ones, blocks of {[sum(block) for block in saturated]}")
    forced = ForcedBlocks(harness, saturated + calm)
    harness.clear_trace()
    resets = []
    while not forced.done and len(resets) < 3 * len(forced.blocks) * BLOCK:
        await harness.run(1)
        resets.append((forced.block, int(dut.overload_reset.value)))
    # the flag follows a window's end by two cycles, so it would show in the next block's first cycles
    await harness.run(2)
    first = [reset for block, reset in resets if block is not None and block < len(saturated)]
    second = [reset for block, reset in resets if block is not None and len(saturated) <= block < len(forced.blocks)]
    failures.check(forced.done, f"forced blocks given, {forced.block} of {len(forced.blocks)}")
    failures.check(sum(first) == 0, f"{sum(first)} overload resets in the saturated window")
    failures.check(sum(second) >= 1, f"{sum(second)} overload resets in the calm blocks")
    failures.check(not any(harness.rows["lock"]), "no lock flag while a block saturates or the tdc resets")
    cycles = await run_until(harness, locked, 10, step=1)
    failures.check(cycles is not None, f"lock flag once the loop's bits return, after "
                   f"{None if cycles is None else cycles / CYCLES_PER_US} us")
    failures.check(not any(harness.rows["lol"]), "no loss of lock")
    failures.done()
