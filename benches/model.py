import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lms_case  # noqa: E402
from loop import Corner, run_ngspice  # noqa: E402
from model import cosim, measure, noise, registers  # noqa: E402
from model import loop as loop_model  # noqa: E402

JOBS = 2
BANDS = loop_model.BANDS
BAND_VTUNE = (0.2, 1.6)
CURVE_VTUNE = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
STEP_VTUNE = 0.9
STEP_LOW_CODE = 4
CHIRP_LOW_HZ, CHIRP_HIGH_HZ = 2.74e9, 2.86e9
# the tank's first cycles run fast as its swing grows, so every run is counted over the same later cycles
CYCLES = (6, 14, "tran 6.4p 6.5n 0 6.4p")
OFFSET_PS = 40
CANCEL_CODE = 32
PERIOD_S = 10e-9
BIAS_UA = 20

CW_CASES = {"cw2p76": 2.76e9, "cw2p80": 2.80e9, "cw2p84": 2.84e9}
CASES = (*CW_CASES, "triangle")
CHIRP_START_HZ = 2.75e9
CHIRP_SPAN_HZ = 100e6
TRIANGLE_PERIOD_S = 200e-6
SAWTOOTH_RAMP_S = 50e-6
LOCK_LIMIT_CYCLES = 20000
NOISE_CYCLES = 16384
WORD_LAGS = range(5)
# the noise run starts once the lms has trained past its last change of step, 32,768 cycles after the
# fractional step, which comes 1,500 to 2,500 cycles before the lock flag
SETTLE_CYCLES = 32000
LMS_CASES = {"lms_training": "lms_", "lms_training_above": "lms_above_"}
TRIANGLE_PERIODS = 3
SAWTOOTH_RAMPS = 6
POLL_CYCLES = 10
AVERAGE_CYCLES = 20
TURNAROUND_SHARE = 0.05
RELOCK_HZ = 200e3
# the codes of the tune DAC bench's step across the chirp band
TUNE_STEP_CODES = (384, 640)


def oscillator_deck(corner, runs, cycles=CYCLES):
    """The oscillator bench of vco_tune, with one transient for each (name, band, vtune, taps, step code)."""
    deck = (ROOT / "benches" / "vco_tune.sp").read_text().split("\n", 1)[1]
    deck = deck[:deck.index(".control")].replace("$ROOT", str(ROOT))
    if ".param band_code" not in deck or "vvt vtsource" not in deck:
        raise RuntimeError("benches/vco_tune.sp no longer has the sources that the fits set")
    vdd = corner.vdd
    lines = [deck, ".control", "set num_threads=1"]
    for name, band, vtune, taps, step in runs:
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0}")
        for bit in range(3):
            lines.append(f"alter vs{bit} dc = {vdd if step >> bit & 1 else 0}")
        first, last, transient = cycles
        lines += [f"alter vvt dc = {vtune}", f"alter vtap dc = {vdd if taps else 0}", transient,
                  f"meas tran first when v(tankp)=v(tankn) rise={first}",
                  f"meas tran last when v(tankp)=v(tankn) rise={last}",
                  f"let frequency = {last - first}/(last - first)",
                  f"echo \"{name} = $&frequency\"", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def band_runs(bands):
    return [(f"f_band{band}_{end}", band, vtune, False, STEP_LOW_CODE)
            for band in bands for end, vtune in zip(("low", "high"), BAND_VTUNE)]


def curve_runs(band, vdd):
    points = list(CURVE_VTUNE) + [vdd]
    return [(f"f_curve{k}", band, vtune, False, STEP_LOW_CODE) for k, vtune in enumerate(points)]


def step_runs(band):
    return [(f"f_taps_{level}{code}", band, STEP_VTUNE, level == "high", code)
            for code in range(1, loop_model.STEP_CODES) for level in ("low", "high")]


def block_deck(name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    return deck.replace("$ROOT", str(ROOT)).replace(".end\n", "\n")


def charge_deck(name, parameter, values, transient):
    """A block bench's circuit, with the differential charge of its last cycle at two values of a parameter."""
    deck = block_deck(name)
    if f".param {parameter}=" not in deck or "vgroundp" not in deck:
        raise RuntimeError(f"benches/{name}.sp no longer has the parameter and sources that the fits use")
    lines = [deck[:deck.index(".control")], ".control", "set num_threads=1"]
    for index, value in enumerate(values):
        lines += [f"alterparam {parameter} = {value}", "reset", transient,
                  "let chargep = integ(i(vgroundp))", "let chargen = integ(i(vgroundn))",
                  "let femto = (chargep[length(chargep)-1] - chargen[length(chargen)-1])/2*1e15",
                  f"echo \"charge{index} = $&femto\"", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def tune_dac_deck(corner, band):
    """The tune DAC bench's levels at the end codes and its step, with the running core at the band as its load."""
    deck = block_deck("tune_dac")
    circuit, control = deck[:deck.index(".control")], deck[deck.index(".control"):]
    start, stop = control.find("* step into the running core"), control.find("* ripple at twice the carrier")
    low, high = TUNE_STEP_CODES
    if (start < 0 or stop < start or ".param band_code=" not in circuit or "wrdata tune_step.txt" not in control
            or f"($out{high} - $out{low})" not in control):
        raise RuntimeError("benches/tune_dac.sp no longer has the step run that the fits use")
    circuit = re.sub(r"\.param band_code=\d+", f".param band_code={band}", circuit)
    lines = [circuit, ".control", "set num_threads=1", "op", "let level = v(vdd)", "set supply = \"$&level\""]
    for code in (0, *TUNE_STEP_CODES, loop_model.DAC_CODES - 1):
        lines += [f"alter vcode{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(10)]
        lines += ["op", "let level = v(vtune)", f"set out{code} = \"$&level\"", f"echo \"out_v_{code} = $&level\""]
    lines += [control[start:stop], ".endc"]
    return "\n".join(lines)


def two_poles(path, edge_s):
    """Two real poles fitted by least squares to the tune path's settling, taken in 1 ns means from the code's edge."""
    table = measure.read_table(path)
    time, settled = table["time"], table["settled"]
    kept = time > edge_s
    size = int(round(1e-9 / (time[1] - time[0])))
    count = int(np.sum(kept)) // size
    after = (time[kept][:count * size] - edge_s).reshape(count, size).mean(axis=1)
    level = settled[kept][:count * size].reshape(count, size).mean(axis=1)

    def response(first, second):
        return 1 - (first * np.exp(-after / first) - second * np.exp(-after / second)) / (first - second)

    def error(first, second):
        return np.sqrt(np.mean((response(first, second) - level) ** 2))

    # a coarse grid, then a finer one around its best, with the first pole the slower
    best = min(((first, second) for first in np.arange(5e-9, 80e-9, 1e-9) for second in np.arange(0.5e-9, 20e-9, 0.5e-9)
                if second < first), key=lambda poles: error(*poles))
    best = min(((first, second) for first in best[0] + np.arange(-1e-9, 1.01e-9, 0.05e-9)
                for second in best[1] + np.arange(-0.5e-9, 0.51e-9, 0.025e-9) if 0 < second < first),
               key=lambda poles: error(*poles))
    return [float(best[0]), float(best[1])], float(error(*best))


def release_deck():
    """The detector's release from its hold, the last run of bench pfd_cp."""
    deck = block_deck("pfd_cp")
    control = deck[deck.index(".control"):]
    start = control.find("* release")
    if start < 0 or ".param hold_end=" not in deck:
        raise RuntimeError("benches/pfd_cp.sp no longer has the release run that the fits use")
    return "\n".join([deck[:deck.index(".control")], ".control", "set num_threads=1", control[start:]])


def feedback_deck(corner):
    # the first feedback DAC of the TDC, its differential current for each bit
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        f"ibias vdd ibias {BIAS_UA}u",
        "vd d 0 {vdd}",
        "vdb db 0 0",
        "xdac d db outp outn ibias vdd 0 fb_dac",
        "vgroundp outp 0 0.9",
        "vgroundn outn 0 0.9",
        ".control",
        "set num_threads=1",
        "op",
        "let high = (i(vgroundp) - i(vgroundn))/2",
        "echo \"feedback_high = $&high\"",
        "alter vd dc = 0",
        f"alter vdb dc = {corner.vdd}",
        "op",
        "let low = (i(vgroundp) - i(vgroundn))/2",
        "echo \"feedback_low = $&low\"",
        ".endc",
    ])


def simulate(corner, jobs):
    """Run (name, deck) pairs two at a time, and give each one's figures and the CPU seconds."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run_ngspice, corner, name, deck) for name, deck in jobs}
        return {name: future.result()[0] for name, future in futures.items()}


def chirp_band(low_hz, high_hz):
    # the band with the widest margin around the chirp, as bench vco chooses it
    margins = [min(CHIRP_LOW_HZ - low, high - CHIRP_HIGH_HZ) for low, high in zip(low_hz, high_hz)]
    return int(np.argmax(margins))


def block_fits(corner):
    """Fits of the corner from its block benches."""
    half = BANDS // 2
    logs = simulate(corner, [
        ("model_bands_low", oscillator_deck(corner, band_runs(range(half)))),
        ("model_bands_high", oscillator_deck(corner, band_runs(range(half, BANDS)))),
        ("model_pfd_cp", charge_deck("pfd_cp", "offset", [-OFFSET_PS * 1e-12, OFFSET_PS * 1e-12],
                                     "tran 1p 21n 11n 5p")),
        ("model_cancel_dac", charge_deck("cancel_dac", "code", [-CANCEL_CODE, CANCEL_CODE], "tran 1p 31n 21n 10p")),
        ("model_feedback", feedback_deck(corner)),
        ("model_pfd_release", release_deck()),
    ])
    names = [name for name, *_ in band_runs(range(BANDS))]
    bands = measure.read_figures(logs["model_bands_low"] + logs["model_bands_high"], names)
    low_hz = [bands[f"f_band{band}_low"] for band in range(BANDS)]
    high_hz = [bands[f"f_band{band}_high"] for band in range(BANDS)]
    band = chirp_band(low_hz, high_hz)

    curve = curve_runs(band, corner.vdd)
    steps = step_runs(band)
    runs = curve + steps
    # the tune DAC's step into the running core at the band is the longest run, so it starts first
    logs.update(simulate(corner, [("model_tune_dac", tune_dac_deck(corner, band)),
                                  ("model_oscillator_first", oscillator_deck(corner, runs[0::2])),
                                  ("model_oscillator_second", oscillator_deck(corner, runs[1::2]))]))
    oscillator = logs["model_oscillator_first"] + logs["model_oscillator_second"]
    points = measure.read_figures(oscillator, [name for name, *_ in curve])
    # the band ends come from another deck, and mixed into the curve's flat bottom they can break its rise
    tuning = sorted((vtune, points[name]) for name, _, vtune, _, _ in curve)
    step_figures = measure.read_figures(oscillator, [name for name, *_ in steps])
    codes = range(1, loop_model.STEP_CODES)
    step_hz = [0.0] + [step_figures[f"f_taps_high{code}"] - step_figures[f"f_taps_low{code}"] for code in codes]
    taps_low = step_figures[f"f_taps_low{STEP_LOW_CODE}"]

    dac = measure.read_figures(logs["model_tune_dac"], ["out_v_0", "out_v_1023", "tune_edge_ns"])
    dac_tau_s, dac_fit_error = two_poles(corner.directory / "tune_step.txt", dac["tune_edge_ns"] * 1e-9)
    if dac_fit_error > 0.02:
        raise RuntimeError(f"the tune path's settling departs from two poles by {dac_fit_error:.1%} rms")
    pump = measure.read_figures(logs["model_pfd_cp"], ["charge0", "charge1"])
    pump_fc_per_ps = (pump["charge1"] - pump["charge0"]) / (2 * OFFSET_PS)
    cancel = measure.read_figures(logs["model_cancel_dac"], ["charge0", "charge1"])
    feedback = measure.read_figures(logs["model_feedback"], ["feedback_high", "feedback_low"])
    feedback_fc = (feedback["feedback_high"] - feedback["feedback_low"]) / 2 * PERIOD_S * 1e15
    release = measure.read_figures(logs["model_pfd_release"], ["pfd_release_ns"])
    return loop_model.Fits(
        corner=corner.name,
        vdd=corner.vdd,
        band=band,
        vtune_points=[vtune for vtune, _ in tuning],
        curve_hz=[frequency for _, frequency in tuning],
        band_vtune=list(BAND_VTUNE),
        band_low_hz=low_hz,
        band_high_hz=high_hz,
        step_codes=list(range(loop_model.STEP_CODES)),
        step_hz=step_hz,
        step_reference_hz=taps_low,
        dac_zero_v=dac["out_v_0"],
        dac_lsb_v=(dac["out_v_1023"] - dac["out_v_0"]) / (loop_model.DAC_CODES - 1),
        dac_tau_s=dac_tau_s,
        pump_fc_per_ps=pump_fc_per_ps,
        cancel_lsb_fc=(cancel["charge1"] - cancel["charge0"]) / (2 * CANCEL_CODE),
        tdc_full_scale_ps=abs(feedback_fc) / pump_fc_per_ps,
        detector_release_ns=release["pfd_release_ns"],
        made_by=f"python3 benches/model.py under signoff sim signoff/madrona.toml model --corner {corner.name}",
        sources={
            "bands": "benches/vco_tune.sp's oscillator at each band, vtune 0.2 and 1.6 V, every tap low",
            "curve": f"the same at band {band}, every tap low",
            "steps": f"the same at band {band} and {STEP_VTUNE} V, every tap high against low at each code",
            "tune_dac": f"benches/tune_dac.sp's end codes, and two poles fitted to its step from {TUNE_STEP_CODES[0]} to "
                        f"{TUNE_STEP_CODES[1]} into the running core at band {band}",
            "pump": f"benches/pfd_cp.sp at -{OFFSET_PS} and +{OFFSET_PS} ps",
            "cancel": f"benches/cancel_dac.sp at codes -{CANCEL_CODE} and +{CANCEL_CODE}",
            "tdc": "the first feedback DAC's charge a cycle against the pump's charge per ps",
            "release": "benches/pfd_cp.sp's release, from the falling edge after the hold ends",
        },
    )


def block_averages(values, size=AVERAGE_CYCLES):
    count = len(values) // size
    return np.asarray(values[:count * size], dtype=float).reshape(count, size).mean(axis=1)


def turnarounds(frequency, smooth=25, spacing=100):
    """Blocks where a triangular chirp turns, from the sign of its smoothed slope."""
    kernel = np.ones(smooth) / smooth
    smoothed = np.convolve(frequency, kernel, mode="same")
    slope = np.sign(np.diff(smoothed))
    turns = []
    for k in range(smooth, len(slope) - smooth):
        if slope[k] != 0 and slope[k - 1] != 0 and slope[k] != slope[k - 1]:
            if not turns or k - turns[-1] > spacing:
                turns.append(k)
    return turns


def ramp_rms(frequency, start, stop, share=TURNAROUND_SHARE):
    """rms deviation from a straight line of one ramp, less a share of its length at each end."""
    if stop - start < 20:
        raise ValueError("a ramp of under 20 points")
    margin = int(math.ceil(share * (stop - start)))
    points = np.arange(start + margin, stop - margin)
    values = np.asarray(frequency, dtype=float)[points]
    fitted = np.polyval(np.polyfit(points, values, 1), points)
    return float(np.sqrt(np.mean((values - fitted) ** 2)))


def chirp_rms(frequency, skip_ramps=2):
    """Worst ramp rms of a triangular chirp after the first ramps, from frequencies averaged over blocks."""
    turns = turnarounds(frequency)
    if len(turns) < skip_ramps + 2:
        raise ValueError(f"{len(turns)} turnarounds, too few for a ramp after {skip_ramps} ramps")
    ramps = list(zip(turns[skip_ramps:-1], turns[skip_ramps + 1:]))
    return max(ramp_rms(frequency, start, stop) for start, stop in ramps), len(ramps)


def flybacks(frequency, drop_hz, spacing=10):
    """First blocks after each fall of more than drop_hz, which may take two blocks."""
    frequency = np.asarray(frequency, dtype=float)
    found = []
    for k in range(1, len(frequency) - 1):
        if frequency[k - 1] - frequency[k + 1] > drop_hz and (not found or k - found[-1] > spacing):
            # the first block that has fallen by a tenth of the limit
            found.append(k if frequency[k - 1] - frequency[k] > drop_hz / 10 else k + 1)
    return found


def relock_blocks(frequency, start, stop, limit_hz, fit_share=0.5):
    """Blocks from a flyback at start until the frequency stays within limit_hz of the ramp's line."""
    fit_start = start + int((stop - start) * (1 - fit_share))
    points = np.arange(fit_start, stop - 1)
    line = np.polyfit(points, np.asarray(frequency, dtype=float)[points], 1)
    error = np.abs(np.asarray(frequency[start:stop], dtype=float) - np.polyval(line, np.arange(start, stop)))
    outside = np.nonzero(error > limit_hz)[0]
    if outside.size and outside[-1] >= len(error) - 2:
        raise ValueError("the ramp never settles within the limit")
    return int(outside[-1]) + 1 if outside.size else 0


async def start_and_lock(harness, mode, frequency_hz):
    """Cold start in a mode, with polls of the sequencer's state, until the lock flag."""
    await harness.reset()
    # the lms starts from the corner's matched gain, as the chip team writes it from the fits, and trains from there
    matched = round(loop_model.matched_cancel_gain(harness.loop.fits, frequency_hz))
    for address, value in [(registers.CANCEL_START, matched), *mode]:
        await harness.write(address, value)
    start = harness.cycle
    for address, value in registers.start():
        await harness.write(address, value)
    before = None
    for _ in range(LOCK_LIMIT_CYCLES // POLL_CYCLES):
        await harness.run(POLL_CYCLES)
        state = registers.status(await harness.read(registers.STATUS))
        if state["cal_fail"]:
            raise AssertionError(f"calibration failed in state {state['state']}")
        if state["state"] == "fractional":
            before = {name: await harness.read(registers.READ[name]) for name in ("step", "integral_gain")}
        if state["lock"]:
            break
    else:
        raise AssertionError(f"no lock within {LOCK_LIMIT_CYCLES} cycles, the sequencer is in {state['state']}")
    if before is None:
        raise AssertionError("the sequencer was never seen in its fractional state")
    # the status is read just after a rising edge, ahead of that cycle's row of the trace
    await harness.run(1)
    raised = np.nonzero(np.asarray(harness.trace["lock"]))[0]
    if raised.size == 0:
        raise AssertionError("the status shows lock, but the lock output never rose")
    first = int(raised[0])
    codes = {name: await harness.read(address) for name, address in registers.READ.items()}
    codes["taps"] = cosim.live_taps(harness.dut)
    return (first - start) * loop_model.PERIOD, codes, before


async def run_with_words(harness, cycles):
    """Run cycles, with the word that the divider counts in each."""
    words = []
    for _ in range(int(cycles)):
        await harness.start()
        words.append(int(harness.dut.word.value))
        await harness.step()
    return words


def time_error(cycles, words, lags=WORD_LAGS):
    """Output time error (s) against the count of the divider's word, with its offset and drift taken out.

    The word reaches the divider's count some cycles after it is read, through the crossing and the MASH's
    pipeline. In a chirp a wrong lag leaves a triangle of tens of ps, so the lag that fits best is taken.
    """
    words = np.asarray(words, dtype=float) / (1 << registers.FRACTION_BITS)
    counted = np.asarray(cycles, dtype=float)
    if len(counted) != len(words) or len(words) < 64 + max(lags):
        raise ValueError("the time error needs one word for each of 64 cycles or more")
    errors = []
    for lag in lags:
        applied = words[:len(words) - lag]
        ideal = np.concatenate([[0.0], np.cumsum(applied[:-1])])
        error = (counted[lag:] - counted[lag] - ideal) / (applied * loop_model.REFERENCE_HZ)
        index = np.arange(len(error))
        errors.append(error - np.polyval(np.polyfit(index, error, 1), index))
    return min(errors, key=np.std)


def scenario_setup(dut):
    fits = loop_model.Fits.load(os.environ["MODEL_FITS"])
    harness = cosim.Harness(dut, loop_model.Loop(fits))
    return harness, Path(os.environ["MODEL_RESULTS"])


def save_results(path, name, values):
    path.mkdir(parents=True, exist_ok=True)
    (path / f"{name}.json").write_text(json.dumps(values, indent=1))


async def cold_start(dut, name):
    harness, results = scenario_setup(dut)
    frequency_hz = CW_CASES[name]
    lock_time, codes, before = await start_and_lock(harness, registers.cw(frequency_hz), frequency_hz)
    await harness.run(SETTLE_CYCLES)
    harness.clear_trace()
    words = await run_with_words(harness, NOISE_CYCLES + max(WORD_LAGS))
    trace = harness.trace
    points = [{"frequency_hz": frequency_hz, "integral_gain": codes["integral_gain"]}]
    save_results(results, name, {"lock_time_s": lock_time, "codes": codes, "before": before, "points": points,
                                 "tdc_phase_s": time_error(trace["cycles"], words).tolist(),
                                 "bit_mean": float(np.mean(trace["bit"]))})


@cocotb.test()
async def cw2p76(dut):
    await cold_start(dut, "cw2p76")


@cocotb.test()
async def cw2p80(dut):
    await cold_start(dut, "cw2p80")


@cocotb.test()
async def cw2p84(dut):
    await cold_start(dut, "cw2p84")


@cocotb.test()
async def triangle(dut):
    harness, results = scenario_setup(dut)
    lock_time, codes, before = await start_and_lock(
        harness, registers.triangle(CHIRP_START_HZ, CHIRP_SPAN_HZ, TRIANGLE_PERIOD_S), CHIRP_START_HZ)
    harness.clear_trace()
    gains, words = [], []
    cycles = round(TRIANGLE_PERIODS * TRIANGLE_PERIOD_S / loop_model.PERIOD)
    for _ in range(cycles // 100):
        words += await run_with_words(harness, 100)
        gains.append(await harness.read(registers.READ["integral_gain"]))
    trace = harness.trace
    frequency = block_averages(trace["frequency"])
    rms, ramps = chirp_rms(frequency)
    samples = block_averages(trace["frequency"], 100)
    # the trimmed gain where the chirp passes its start, middle and end, in the last period
    last = samples[-len(samples) // TRIANGLE_PERIODS:]
    gains_last = np.asarray(gains[-len(last):])
    points = {}
    for name, target in (("start", CHIRP_START_HZ), ("middle", CHIRP_START_HZ + CHIRP_SPAN_HZ / 2),
                         ("end", CHIRP_START_HZ + CHIRP_SPAN_HZ)):
        nearest = int(np.argmin(np.abs(last - target)))
        points[name] = {"frequency_hz": target, "integral_gain": int(gains_last[nearest])}
    # the time error of the last cycles, in lock and past the learning ramps
    noise_cycles = NOISE_CYCLES + max(WORD_LAGS)
    save_results(results, "triangle", {"lock_time_s": lock_time, "codes": codes, "before": before,
                                       "points": list(points.values()), "chirp_rms_hz": rms, "ramps": ramps,
                                       "tdc_phase_s": time_error(trace["cycles"][-noise_cycles:],
                                                                 words[-noise_cycles:]).tolist(),
                                       "bit_mean": float(np.mean(trace["bit"][-NOISE_CYCLES:]))})

@cocotb.test()
async def sawtooth(dut):
    harness, results = scenario_setup(dut)
    lock_time, codes, _ = await start_and_lock(
        harness, registers.sawtooth(CHIRP_START_HZ, CHIRP_SPAN_HZ, SAWTOOTH_RAMP_S), CHIRP_START_HZ)
    harness.clear_trace()
    await harness.run(round(SAWTOOTH_RAMPS * SAWTOOTH_RAMP_S / loop_model.PERIOD))
    frequency = block_averages(harness.trace["frequency"])
    drops = flybacks(frequency, CHIRP_SPAN_HZ / 2)
    if len(drops) < 3:
        raise AssertionError(f"{len(drops)} flybacks seen, too few")
    # the first flyback follows the learning ramp, so it is left out
    # each ramp is judged up to 1 us before the next flyback, which the replica may start early
    margin = round(1e-6 / (AVERAGE_CYCLES * loop_model.PERIOD))
    times = [relock_blocks(frequency, start, stop - margin, RELOCK_HZ) * AVERAGE_CYCLES * loop_model.PERIOD
             for start, stop in zip(drops[1:-1], drops[2:])]
    save_results(results, "sawtooth", {"relock_s": max(times), "relocks_s": times, "lock_time_s": lock_time,
                                       "codes": codes})


def scenarios(directory, fits_path):
    """Build the logic and run the cocotb scenarios, two at a time."""
    build = directory / "logic"
    cosim.build(build)
    results = directory / "results"
    environment = {"MODEL_FITS": str(fits_path), "MODEL_RESULTS": str(results)}
    cases = ("triangle", "sawtooth", *CW_CASES)
    found = {}
    modules = {case: "benches.model" for case in cases}
    modules.update({case: "benches.lms_case" for case in LMS_CASES})
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {case: pool.submit(cosim.run, build, module, case, environment) for case, module in modules.items()}
        for case, future in futures.items():
            # a failed scenario gives none of its figures, so its rows fail for want of a value, while the rows
            # of the other scenarios are still judged
            try:
                future.result()
            except RuntimeError as error:
                print(f"# scenario {case} failed: {error}")
                continue
            if case in LMS_CASES:
                found[case] = lms_case.figures(results / f"{case}.json")
            else:
                found[case] = json.loads((results / f"{case}.json").read_text())
    return found


def bandwidths(fits, codes, points):
    """Worst -3 dB points and peaking over a case's points, with the codes given."""
    corners, peaks = [], []
    for point in points:
        trim = {"band": codes["band"], "step": codes["step"], "taps": codes["taps"],
                "integral_gain": point["integral_gain"], "frequency_hz": point["frequency_hz"]}
        corner, peak = loop_model.bandwidth(loop_model.closed_loop_transfer(fits, trim))
        corners.append(corner)
        peaks.append(peak)
    return min(corners), max(corners), max(peaks)


def size_choices(two_taps, tuning):
    """The size step's choices in rising order of whole path, as (path, size code, live taps), and its limit.

    The path is in two-tap readings and the limit in the same units, as rtl/sequencer.sv weighs them. Of two
    choices with the same path the step keeps the lower code, which it reaches first.
    """
    choices = {}
    for code in sorted(registers.SIZE_WEIGHTS, reverse=True):
        for live in registers.SIZE_LIVE_TAPS:
            choices[registers.SIZE_WEIGHTS[code] * live * two_taps] = (code, live)
    return sorted((path, *choice) for path, choice in choices.items()), registers.SIZE_LIMIT * tuning


def size_choice(two_taps, tuning):
    """Index of the choice that the size step takes, the largest path at or below the limit or the least path."""
    choices, limit = size_choices(two_taps, tuning)
    below = [index for index, choice in enumerate(choices) if choice[0] <= limit]
    return below[-1] if below else 0


def step_bandwidths(fits, run):
    """Worst bandwidth and peaking at the edges of the size step's choices next to a case's own.

    The registers keep the two readings less their five lowest bits, so the middle of those bits is taken. The fitted
    proportional step is scaled so that a choice's reading sits at an edge, as a reading a few percent off would put
    it: the case's choice and the next larger one at the limit, the largest path that the step accepts, and the case's
    choice and the next smaller one just short of the next larger choice, the least path that it takes. The integral
    gain follows the path, as the logic sets it.
    """
    codes = run["codes"]
    two_taps, tuning = codes["proportional"] * 32 + 16, codes["tuning_gain"] * 32 + 16
    choices, limit = size_choices(two_taps, tuning)
    index = [choice[1:] for choice in choices].index((codes["step"], codes["taps"]))
    taken = {size_choice(two_taps + low, tuning + high) for low in (-16, 15) for high in (-16, 15)}
    if index not in taken:
        raise RuntimeError(f"size code {codes['step']} with {codes['taps']} live taps is not the choice of the size "
                           "step in benches/model.py for the case's readings, so it no longer follows rtl/sequencer.sv")
    # a scale puts a choice's reading at the limit for its own path and just short of it for the next larger path
    edges = [("top", index, limit / choices[index][0])]
    if index > 0:
        edges.append(("bottom", index - 1, limit / choices[index][0]))
    if index + 1 < len(choices):
        edges += [("top", index + 1, limit / choices[index + 1][0]), ("bottom", index, limit / choices[index + 1][0])]
    found = {"top": [], "bottom": []}
    peaks = []
    for kind, number, scale in edges:
        path, code, live = choices[number]
        for point in run["points"]:
            trim = {"band": codes["band"], "step": code, "taps": live, "frequency_hz": point["frequency_hz"],
                    "integral_gain": point["integral_gain"] * path * scale / choices[index][0], "tap_scale": scale}
            corner, peak = loop_model.bandwidth(loop_model.closed_loop_transfer(fits, trim))
            found[kind].append((corner, code, live))
            peaks.append(peak)
    return max(found["top"]), min(found["bottom"]), max(peaks)


def noise_figures(device, fits, codes, point, tdc_phase):
    trim = {"band": codes["band"], "step": codes["step"], "taps": codes["taps"],
            "integral_gain": point["integral_gain"], "frequency_hz": point["frequency_hz"]}
    return noise.through_loop(device, loop_model.closed_loop_transfer(fits, trim), tdc_phase=np.asarray(tdc_phase))


def main():
    # the model's runs yield the cores to the ten-cycle runs, the longest of a signoff run
    os.nice(5)
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-fits", type=Path, help="write the corner's fits to this JSON file and stop")
    parser.add_argument("--fits", type=Path, help="take the fits from this JSON file in place of the block benches")
    arguments = parser.parse_args()
    corner = Corner()

    fits = loop_model.Fits.load(arguments.fits) if arguments.fits else block_fits(corner)
    fits_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if arguments.write_fits:
        fits.made_by = (f"MODEL_ARGS='--write-fits {arguments.write_fits}' "
                        f"signoff sim signoff/madrona.toml model --corner {corner.name}")
        fits.save(arguments.write_fits)
        print(f"fits_cpu_s = {fits_cpu.ru_utime + fits_cpu.ru_stime:.1f}")
        return 0
    fits_path = corner.directory / "fits.json"
    fits.save(fits_path)

    results = scenarios(corner.directory, fits_path)
    figures = {"fit_band": fits.band, "tdc_full_scale_ps": fits.tdc_full_scale_ps,
               "detector_release_ns": fits.detector_release_ns, "tune_tau_ns": fits.dac_tau_s[0] * 1e9,
               "tune_tau2_ns": fits.dac_tau_s[1] * 1e9}
    if "sawtooth" in results:
        figures["relock_us"] = results["sawtooth"]["relock_s"] * 1e6
        for number, relock in enumerate(results["sawtooth"]["relocks_s"], start=2):
            figures[f"relock_flyback{number}_us"] = relock * 1e6
        figures["sawtooth_lock_time_us"] = results["sawtooth"]["lock_time_s"] * 1e6
    if "triangle" in results:
        figures["chirp_rms_khz"] = results["triangle"]["chirp_rms_hz"] / 1e3
    cases = {}
    for name in CASES:
        run = results.get(name)
        if not run:
            print(f"# {name}: no figures, the case failed")
            continue
        codes, before = run["codes"], run["before"]
        after = bandwidths(fits, codes, run["points"])
        untrimmed = bandwidths(fits, dict(codes, step=before["step"], taps=loop_model.TAPS),
                               [dict(point, integral_gain=before["integral_gain"]) for point in run["points"]])
        top, bottom, step_peak = step_bandwidths(fits, run)
        cases[name] = {"lock_time_us": run["lock_time_s"] * 1e6, "band": codes["band"], "step": codes["step"],
                       "taps": codes["taps"], "integral_gain": codes["integral_gain"],
                       "cancel_gain": codes["cancel_gain"], "bw_min_mhz": after[0] / 1e6,
                       "bw_max_mhz": after[1] / 1e6, "peaking_db": after[2], "untrimmed_bw_min_mhz": untrimmed[0] / 1e6,
                       "untrimmed_bw_max_mhz": untrimmed[1] / 1e6, "untrimmed_peaking_db": untrimmed[2],
                       "limit_bw_max_mhz": top[0] / 1e6, "limit_step": top[1], "limit_taps": top[2],
                       "step_bw_min_mhz": bottom[0] / 1e6, "step_peaking_db": step_peak}
        case = cases[name]
        print(f"# {name}: band {case['band']}, size code {case['step']}, {case['taps']} live taps, integral gain "
              f"{case['integral_gain']}, cancellation gain {case['cancel_gain']}, {case['bw_min_mhz']:.3f} to "
              f"{case['bw_max_mhz']:.3f} MHz, peaking {case['peaking_db']:.2f} dB, cold start "
              f"{case['lock_time_us']:.2f} us; at the size step's limit {case['limit_bw_max_mhz']:.3f} MHz with size "
              f"code {top[1]} and {top[2]} live taps, short of the next choice {case['step_bw_min_mhz']:.3f} MHz with "
              f"size code {bottom[1]} and {bottom[2]} live taps, peaking {step_peak:.2f} dB")
    # a worst figure over the cases is given only when every case gave its own, and the cold start also waits
    # for the sawtooth's start
    if len(cases) == len(CASES):
        if "sawtooth" in results:
            figures["lock_time_us"] = max(max(case["lock_time_us"] for case in cases.values()),
                                          figures["sawtooth_lock_time_us"])
        for name, worst in (("bw_min_mhz", min), ("bw_max_mhz", max), ("peaking_db", max),
                            ("untrimmed_bw_min_mhz", min), ("untrimmed_bw_max_mhz", max),
                            ("untrimmed_peaking_db", max), ("limit_bw_max_mhz", max), ("step_bw_min_mhz", min),
                            ("step_peaking_db", max)):
            figures[name] = worst(case[name] for case in cases.values())
    print("# every figure comes from the loop model, fitted at this corner to the block benches on the schematic,")
    print("# with the oscillator's benches on the extracted core, and run through the logic in Icarus")
    print("# the cases are CW cold starts at 2.76, 2.80 and 2.84 GHz and a triangular chirp of 100 MHz in 200 us "
          "from 2.75 GHz")
    print("# lock_time_us: worst cold start to the lock flag over the cases and the sawtooth's start, band search and "
          "trim included")
    print("# relock_us: worst flyback of a 100 MHz sawtooth over 50 us, after trim, of relock_flyback*_us, the second")
    print("# flyback on, as the first follows the learning ramp")
    print("# chirp_rms_khz: worst ramp of the triangular chirp, after trim and learning")
    print("# bw_min_mhz, bw_max_mhz, peaking_db: worst over the cases after trim, CW at its frequency and the chirp "
          "at its start, middle and end")
    print("# untrimmed_bw_min_mhz, untrimmed_bw_max_mhz, untrimmed_peaking_db: the same with the codes the logic "
          "holds before its trim")
    print("# limit_bw_max_mhz: greatest bandwidth over the cases with the size step's reading at its limit, for each "
          "case's")
    print("# choice and the next larger one; step_bw_min_mhz: least bandwidth with the reading just short of the next "
          "larger")
    print("# choice, for each case's choice and the next smaller one; step_peaking_db: greatest peaking of both")
    print("# CASE_*: each case's codes after its trim and its own figures")
    print("# fit_band, tdc_full_scale_ps, detector_release_ns: from the block fits, the last the detector's release after the")
    print("# falling edge that follows the TDC's reset; tune_tau_ns, tune_tau2_ns: the tune path's poles with the running")
    print("# core as its load; fits_cpu_s and model_cpu_s: CPU time of the two parts")
    noises = {}
    # the device noise runs once a corner and serves every case's loop
    device = noise.devices(corner.directory / "noise", corner.header, corner.netlist, corner.name) if cases else None
    for name, run in results.items():
        if name not in cases:
            continue
        swing_ps = float(np.std(run["tdc_phase_s"])) * 1e12
        if swing_ps > fits.tdc_full_scale_ps:
            # a loop that drifts past the tdc's range is out of lock, whatever its flag says, and has no jitter
            print(f"# {name}: no jitter or phase noise figure, the loop drifted {swing_ps:.4g} ps rms in the noise "
                  "run after its lock flag rose, past the TDC's full scale")
            continue
        # the chirp's loop is taken at its middle
        point = run["points"][len(run["points"]) // 2]
        noises[name] = noise_figures(device, fits, run["codes"], point, run["tdc_phase_s"])
        cases[name].update(jitter_ps=noises[name]["jitter_ps"], pn_100k_dbc=noises[name]["pn_100k_dbc"])
    if len(noises) == len(CASES):
        noisiest = max(noises, key=lambda name: noises[name]["jitter_ps"])
        print("# jitter_ps, pn_100k_dbc: worst estimates over the cases in lock after trim, from .noise, impulse "
              "sensitivity and each case's TDC-side time error, never from a noiseless run")
        print(f"# jitter_*_ps by source: of the case with the most jitter, {noisiest}")
        figures["jitter_ps"] = noises[noisiest]["jitter_ps"]
        figures["pn_100k_dbc"] = max(estimate["pn_100k_dbc"] for estimate in noises.values())
        for source, value in noises[noisiest]["breakdown_ps"].items():
            figures[f"jitter_{source}_ps"] = value
        tone = noises[noisiest]
        if tone["tone_dbc"] is None:
            print(f"# no tone stands out of the TDC side's time error in {noisiest}")
        else:
            print(f"# tone_dbc, tone_khz: the strongest tone taken out of the TDC side's time error in {noisiest}, "
                  "which belongs to the spur figures, and jitter_tones_ps all of its tones together")
            figures.update(tone_dbc=tone["tone_dbc"], tone_khz=tone["tone_khz"], jitter_tones_ps=tone["jitter_tones_ps"])
    else:
        print("# no jitter or phase noise figure: not every case gave one")
    for case, prefix in LMS_CASES.items():
        if case not in results:
            continue
        print(f"# {prefix}trained_gain, {prefix}matched_gain, {prefix}error_pct: the cancellation gain that the lms "
              f"reached from {'70' if case == 'lms_training' else '130'}% of the matched gain, CW at 2.78 GHz, "
              f"{lms_case.TRAIN_CYCLES} cycles after lock, against the matched gain, 256 for one")
        figures.update({name.replace("lms_", prefix): value for name, value in results[case].items()})
    for name, case in cases.items():
        figures.update({f"{name}_{key}": value for key, value in case.items()})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["fits_cpu_s"] = fits_cpu.ru_utime + fits_cpu.ru_stime
    figures["model_cpu_s"] = usage.ru_utime + usage.ru_stime - figures["fits_cpu_s"]
    limit = re.search(r"ACQUIRE_LIMIT\s*=\s*(\d+);", (ROOT / "rtl" / "sequencer.sv").read_text())
    if limit is None:
        raise RuntimeError("rtl/sequencer.sv no longer gives ACQUIRE_LIMIT")
    acquire = [run["codes"]["acquire_cycles"] for run in results.values() if "codes" in run]
    if acquire:
        print("# acquire_cycles: the acquire's reference cycles to its exit, worst over the scenarios, against "
              "acquire_limit_cycles, the sequencer's ACQUIRE_LIMIT")
        figures["acquire_cycles"] = max(acquire)
        figures["acquire_limit_cycles"] = int(limit.group(1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
