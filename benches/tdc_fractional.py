import argparse
import concurrent.futures
import math
import resource
import sys
import types
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import (BIAS, BUFFERED, CANCEL, CANCEL_GAIN, CARRIER_HZ, ERRORS, Corner, bias_cell,  # noqa: E402
                          common, compile_logic, run_ngspice, word_at)
from model import measure  # noqa: E402

UNITY_GAIN = 256  # the cancel gain of rtl/cancel.sv that cancels one VCO period of error exactly
PERIOD_PS = 1e12 / CARRIER_HZ  # one unit of modulator error, one VCO period
REFERENCE_DELAY_NS = 5  # as the settling deck, so the phase model's sawtooth meets the reference edge
RELEASE_NS = 10  # logic reset release; the TDC leaves reset on the fourth reference edge after it syncs
SETTLE_CYCLES = 5
MEASURED_CYCLES = 20
STEP_HOLD_CYCLES = 5  # measured cycles at the step's first offset, after the cycles to settle
STEP_AFTER_CYCLES = 20  # cycles after the step, so a recovery of up to 12 cycles is seen
STEP_FROM_PS = 100.0
STEP_TO_PS = -40.0
RECOVERY_WINDOW = 8
RECOVERY_TOLERANCE = 0.1
FULL_SCALE_PS = 80.0  # 2 uA x 10 ns against 250 uA
TRACK_TOLERANCE = 0.15  # bit mean against the modulator's line, about 12 ps of input
TRACK_LIMIT = 0.95  # a bit mean beyond this is overload even on the line
CLAMP_LIMIT_A = 0.2e-6  # mean clamp current that counts as sitting at the clamp: 10% of the 2 uA feedback
STEP_GAIN_HZ_PER_V = 1e9  # phase model gain during the step's frequency pulse only
STEP_PULSE_NS = (6.5, 0.1, 0.9)  # start after the reference edge, ramp, flat top: inside the divider's low half
PHASE_TOLERANCE_PS = 0.5
PARALLEL = 3
# +-20 ps are left out by default to keep the bench near 30 CPU minutes a corner; --offsets adds them
OFFSETS = "-80,-60,-40,0,40,60,80"
KEPT = [f"cancel{i}" for i in range(6, -1, -1)] + ["dither", "tdc_rst"]
STATES = [("state1p", "state1n"), ("state2p", "state2n"), ("state3p", "state3n")]
# the start of a run is undefined when a node of its operating point lies this far outside the rails
RAIL_MARGIN_V = 0.3
# the phase model's nodes carry frequency, phase and time, not volts
PHASE_MODEL = "xoscillator."
CLAMPS = {index + 1: (f"@m.xtdc.xclamp{index + 1}p.msky130_fd_pr__nfet_01v8[id]",
                      f"@m.xtdc.xclamp{index + 1}n.msky130_fd_pr__nfet_01v8[id]") for index in range(3)}


def offset_name(offset_ps):
    value = float(offset_ps)
    if value != round(value):
        raise ValueError(f"offset {offset_ps} ps is not a whole number of ps")
    value = int(round(value))
    return f"m{-value}" if value < 0 else (f"p{value}" if value > 0 else "0")


# measurement functions


def finite_array(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{name} is empty or not a sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    if length is not None and len(array) != length:
        raise ValueError(f"{name} has {len(array)} values where {length} are due")
    return array


def reference_cycles(rising, falling, release, settle, count):
    """Rising edges and charge windows of the cycles measured after the TDC's release.

    Cycle k begins at the k-th rising reference edge after the release. Its charge window runs from the falling
    edge before that rising edge to the falling edge after it, so that it holds the whole detector pulse of either
    sign and the whole cancellation window, and it ends where the next cancellation code is registered.
    """
    rising = finite_array(rising, "rising edges")
    falling = finite_array(falling, "falling edges")
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise ValueError("edges are not in time order")
    after = rising[rising > release]
    if len(after) < settle + count + 1:
        raise ValueError(f"the run holds {len(after)} cycles after the release, {settle + count + 1} are needed")
    starts = after[settle:settle + count]
    opens = np.array([falling[falling < r][-1] if np.any(falling < r) else np.nan for r in starts])
    closes = np.array([falling[falling > r][0] if np.any(falling > r) else np.nan for r in starts])
    if not np.all(np.isfinite(opens)) or not np.all(np.isfinite(closes)):
        raise ValueError("a measured cycle lacks a falling edge on either side")
    if np.any(closes[:-1] != opens[1:]):
        raise ValueError("the reference's rising and falling edges do not alternate")
    return starts, np.concatenate((opens[:1], closes))


def regress(errors, charges):
    """Least-squares slope and intercept of the charge per cycle against the modulator's error per cycle."""
    errors = finite_array(errors, "modulator errors")
    charges = finite_array(charges, "charges", len(errors))
    if len(errors) < 5:
        raise ValueError("too few cycles to regress")
    spread = np.std(errors)
    if spread < 0.1:
        raise ValueError("the modulator's error does not vary enough over the cycles to regress against")
    slope, intercept = np.polyfit(errors, charges, 1)
    return float(slope), float(intercept)


def charge_balance(errors, codes, pump_fc, cancel_fc, cancel_gain):
    """Pump and cancellation charge per unit of modulator error, from the same cycles, and what is left.

    The matched gain, in the logic's units where 256 is one, is the gain at which the cancellation's charge per unit
    error would equal the pump's. It comes from the cancellation's charge per code step, so that codes clipped at
    the ends of the 7-bit range or rounded do not bias it; the ratio is the one the run shows, clipping and all.
    """
    errors = finite_array(errors, "modulator errors")
    codes = finite_array(codes, "cancellation codes", len(errors))
    pump_fc = finite_array(pump_fc, "pump charges", len(errors))
    cancel_fc = finite_array(cancel_fc, "cancellation charges", len(errors))
    pump_slope, _ = regress(errors, pump_fc)
    cancel_slope, _ = regress(errors, cancel_fc)
    if pump_slope <= 0:
        raise ValueError("the pump's charge does not rise with the modulator's error")
    if cancel_slope >= 0:
        raise ValueError("the cancellation does not oppose the pump")
    lsb, _ = regress(codes, cancel_fc)
    if lsb <= 0:
        raise ValueError("the cancellation's charge does not follow its code")
    total = pump_fc + cancel_fc
    residual_slope, _ = regress(errors, total)
    # the residual in ps is the cycle's charge about its mean over the pump's own charge per ps
    pump_fc_per_ps = pump_slope / PERIOD_PS
    return {
        "pump_fc_per_error": pump_slope,
        "cancel_fc_per_error": cancel_slope,
        "pump_to_cancel_ratio": -pump_slope / cancel_slope,
        "cancel_fc_per_code": lsb,
        "cancel_gain_matched": UNITY_GAIN * pump_slope / (64 * lsb),
        "residual_fc_per_error": residual_slope,
        "residual_ps_rms": float(np.std(total) / pump_fc_per_ps),
        "pump_fc_per_ps": pump_fc_per_ps,
    }


def bit_mean(bit_values):
    values = finite_array(bit_values, "bits")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be 0 or 1")
    return float(2 * np.mean(values) - 1)


def peak_differential(positive, negative):
    positive = finite_array(positive, "positive side")
    negative = finite_array(negative, "negative side", len(positive))
    return float(np.max(np.abs(positive - negative)))


def worst(figures):
    """The name and value of the largest magnitude among named figures."""
    if not figures:
        raise ValueError("no figures to pick a worst from")
    values = {name: float(value) for name, value in figures.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a figure is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def tracks(offset_ps, mean, clamped, intercept, slope_per_ps):
    """Whether the bit mean lies on the modulator's line with no state at its clamp and short of full scale."""
    if not all(math.isfinite(value) for value in (offset_ps, mean, intercept, slope_per_ps)):
        raise ValueError("offset, bit mean or line not finite")
    return (abs(mean - intercept - slope_per_ps * offset_ps) <= TRACK_TOLERANCE and abs(mean) <= TRACK_LIMIT
            and not clamped)


def stable_input(offsets_ps, means, clamped, full_scale_ps=FULL_SCALE_PS):
    """The largest offset magnitude up to which the modulator tracks at every offset of either sign.

    The line runs through the bit mean at zero with the slope between the two offsets of the smallest magnitude
    listed with both signs, so a pump offset or a gain a little off full scale is no failure. A slope outside half
    to twice 1/full scale means that even those offsets are not tracked, and the range is zero. An offset that fails
    caps the range at the largest magnitude below it.
    """
    offsets = finite_array(offsets_ps, "offsets")
    means = finite_array(means, "bit means", len(offsets))
    if len(clamped) != len(offsets):
        raise ValueError("one clamp verdict per offset is needed")
    if len(set(offsets.tolist())) != len(offsets):
        raise ValueError("an offset is listed twice")
    pairs = sorted(m for m in set(np.abs(offsets).tolist()) if m > 0 and m in offsets and -m in offsets)
    if not np.any(offsets == 0) or not pairs:
        raise ValueError("the offsets must hold zero and a pair of equal magnitude and opposite sign")
    mean_at = dict(zip(offsets.tolist(), means.tolist()))
    inner = pairs[0]
    slope = (mean_at[inner] - mean_at[-inner]) / (2 * inner)
    intercept = mean_at[0.0]
    if not 0.5 / full_scale_ps <= slope <= 2 / full_scale_ps:
        return 0.0
    good = [tracks(o, m, c, intercept, slope) for o, m, c in zip(offsets, means, clamped)]
    stable = 0.0
    for magnitude in sorted(set(np.abs(offsets).tolist())):
        if not all(g for o, g in zip(offsets, good) if abs(o) <= magnitude):
            break
        stable = magnitude
    return stable


def recovery_cycles(step_bits, settled_bits, step_index, window=RECOVERY_WINDOW, tolerance=RECOVERY_TOLERANCE):
    """Cycles from the step to the first 8-cycle window whose bit mean is within the tolerance of its settled value.

    The settled value of a window is the bit mean of the static run at the step's final offset over the same
    cycles: both runs see the same MASH sequence and dither, and an 8-cycle mean moves in steps of 0.25, so a
    mean of the whole static run could sit out of reach of every window. No recovery within the run fails.
    """
    step_bits = finite_array(step_bits, "bits of the step run")
    settled_bits = finite_array(settled_bits, "bits of the settled run", len(step_bits))
    if not 0 < step_index < len(step_bits):
        raise ValueError("the step lies outside the run")
    for start in range(step_index, len(step_bits) - window + 1):
        stop = start + window
        if abs(bit_mean(step_bits[start:stop]) - bit_mean(settled_bits[start:stop])) <= tolerance:
            return start - step_index
    raise ValueError("the modulator did not recover within the run")


def clamp_mean_current(time, current, start, stop):
    """Mean magnitude of a clamp pair's current over a window, from the integral of its absolute value."""
    time = finite_array(time, "time")
    current = finite_array(current, "clamp current", len(time))
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window lies outside the run")
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, np.abs(current))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


# decks


def frozen_deck(corner, vvp, offset_ps, stop_ns, step_at_ns=None, step_to_ps=None):
    """The settling deck with the phase model's frequency at zero, or pulsed once to step the offset."""
    theta0 = -offset_ps * 1e-12 * CARRIER_HZ
    lines = common(corner, vvp, REFERENCE_DELAY_NS, set(BUFFERED))
    # only the cancellation code, dither and reset reach transistors; the other outputs drive nothing here
    dropped = {f"xbuffer_{name} " for name in BUFFERED if name not in KEPT}
    lines = [line for line in lines if not any(line.startswith(d) for d in dropped)]
    lines = [f"vreset reset_source 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.1}n {{vdd}})"
             if line.startswith("vreset ") else line for line in lines]
    if step_at_ns is None:
        gain, drive = 0.0, "vphase phase_drive 0 0"
    else:
        # the pulse moves the phase by its area times the gain, while the divider output is low
        cycles = (step_to_ps - offset_ps) * -1e-12 * CARRIER_HZ
        start, ramp, flat = STEP_PULSE_NS
        level = cycles / (STEP_GAIN_HZ_PER_V * (flat + ramp) * 1e-9)
        t0 = step_at_ns + start
        gain = STEP_GAIN_HZ_PER_V
        drive = (f"vphase phase_drive 0 pwl(0 0 {t0:.4f}n 0 {t0 + ramp:.4f}n {level:.9g} "
                 f"{t0 + ramp + flat:.4f}n {level:.9g} {t0 + 2 * ramp + flat:.4f}n 0)")
    carrier = f"{CARRIER_HZ:.10g}"
    taps = " ".join(["0"] * 8)
    tdc_bias = " ".join(f"ibias{i}" for i in BIAS["tdc"])
    unused = [BIAS["vco"], BIAS["buffer_out"], BIAS["buffer_divider"], BIAS["divider"]]
    lines += [
        "* oscillator frozen: zero frequency, so the phase holds theta0 while the divider follows the MASH",
        drive,
        f"xoscillator phase_drive {taps} {ERRORS} 0 div_model vdd 0 osc_divider_phase fc={carrier}"
        f" vmid=0 f0={carrier} k1={gain:g} k2=0 k3=0 ftap=0 theta0={theta0:.9g} sawstart=0.05n",
        "xdivider div_model 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "xtune " + " ".join(f"l_code{i}" for i in range(9, -1, -1)) + " vtune vdd 0 beh_tune_dac",
        "cvtune vtune 0 1p",
    ]

    lines += bias_cell()
    lines += [f"xbias_load{i} ibias{i} ibias{i} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1" for i in unused]
    lines += [
        "* pump and cancellation reach the TDC input through sense sources of their own",
        "xpfd ref_pfd div tdc_rst up upb dn dnb win vdd 0 pfd",
        f"xpump up upb dn dnb pump_p pump_n ibias{BIAS['pump']} vdd 0 charge_pump",
        f"xcancel {CANCEL} win cancel_p cancel_n ibias{BIAS['cancel']} vdd 0 cancel_dac",
        "vsense_pump_p pump_p tdc_p 0",
        "vsense_pump_n pump_n tdc_n 0",
        "vsense_cancel_p cancel_p tdc_p 0",
        "vsense_cancel_n cancel_n tdc_n 0",
        f"xtdc tdc_p tdc_n ref_tdc dither tdc_rst q qb {tdc_bias} vdd 0 tdc",
    ]
    vectors = ["v(ref)", "v(q)", "v(tdc_rst)", "v(xoscillator.theta)", "v(tdc_p)", "v(tdc_n)"]
    vectors += [f"v(xtdc.{node})" for pair in STATES for node in pair]
    vectors += ["i(vsense_pump_p)", "i(vsense_pump_n)", "i(vsense_cancel_p)", "i(vsense_cancel_n)"]
    vectors += [f"v({name})" for name in ERRORS.split() + CANCEL.split()]
    vectors += [probe for pair in CLAMPS.values() for probe in pair]
    middle = corner.vdd / 2
    integrators = ["tdc_p", "tdc_n", "xtdc.common"] + [f"xtdc.{node}" for pair in STATES for node in pair]
    integrators += [f"xtdc.ground{index}{side}" for index in (2, 3) for side in "pn"]
    lines += [
        "* a start near the common mode keeps the hold resistors' model from overflowing in the first iterations",
        "* and every integrator there too, because gmin stepping alone can reach a false solution that the kit's",
        "* xhigh_po resistor allows with over 12 V across it, where its body resistance turns negative",
        ".nodeset " + " ".join(f"v({node})={middle}" for node in integrators),
        ".options method=trap klu",
        ".save " + " ".join(vectors),
        f".tran 1n {stop_ns:.1f}n 0 0.1n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata {name}.txt " + " ".join(vectors),
        ".endc",
    ]
    return lines


# runs


class Run:
    """One frozen run read back: its cycles, bits, errors, charges, phases and peaks."""

    def __init__(self, corner, name, table, cancel_gain, count, offset_ps):
        vdd = corner.vdd
        t = table["time"]
        self.name = name
        # the first fall of the TDC's reset is its release; an overload reset from the logic may follow
        resets = measure.crossings(t, table["v(tdc_rst)"], vdd / 2, rising=False)
        if len(resets) == 0:
            raise ValueError(f"{name}: the TDC is never released")
        release = resets[0]
        self.overload_resets = len(measure.crossings(t, table["v(tdc_rst)"], vdd / 2))
        rising = measure.crossings(t, table["v(ref)"], vdd / 2)
        falling = measure.crossings(t, table["v(ref)"], vdd / 2, rising=False)
        self.starts, bounds = reference_cycles(rising, falling, release, SETTLE_CYCLES, count)
        self.bounds = bounds
        period = float(np.median(np.diff(rising)))
        # the quantizer latches on the falling edge inside the cycle; the bit is read a nanosecond before the next
        self.bits = measure.bits(t, table["v(q)"], self.starts + period - 1e-9, vdd)
        self.errors = word_at(table, ERRORS.split(), self.starts, vdd, signed=True) / 65536
        self.codes = word_at(table, CANCEL.split(), self.starts, vdd, signed=True)
        expected = -np.floor(self.errors * 65536 * cancel_gain / 2 ** 18 + 0.5).astype(int)
        if np.any(self.codes != np.clip(expected, -64, 63)):
            raise ValueError(f"{name}: the cancellation code does not follow the error at gain {cancel_gain}")
        self.clipped = expected != self.codes
        self.pump_fc = measure.charge_per_cycle(
            t, (table["i(vsense_pump_p)"] - table["i(vsense_pump_n)"]) / 2, bounds) * 1e15
        self.cancel_fc = measure.charge_per_cycle(
            t, (table["i(vsense_cancel_p)"] - table["i(vsense_cancel_n)"]) / 2, bounds) * 1e15
        # as settling() in loop.py: the phase is -(theta + theta0) / fc, and theta0 sets the starting offset
        theta = measure.sample(t, table["v(xoscillator.theta)"], self.starts)
        self.phase_ps = offset_ps - theta / CARRIER_HZ * 1e12
        self.table = table

    def window(self, cycles):
        """Peaks and clamp currents over the first cycles measured."""
        t = self.table["time"]
        start, stop = self.bounds[0], self.bounds[cycles]
        inside = (t >= start) & (t <= stop)
        vground_mv = peak_differential(self.table["v(tdc_p)"][inside], self.table["v(tdc_n)"][inside]) * 1e3
        states = {}
        clamps = {}
        for index, (p, n) in enumerate(STATES, start=1):
            states[index] = peak_differential(self.table[f"v(xtdc.{p})"][inside], self.table[f"v(xtdc.{n})"][inside])
            clamps[index] = sum(clamp_mean_current(t, self.table[probe], start, stop) for probe in CLAMPS[index])
        return vground_mv, states, clamps


def operating_point(text):
    """Node voltages of the transient's initial solution, from the table that ngspice prints in the log."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if "Initial Transient Solution" in line]
    if not starts:
        raise RuntimeError("the log holds no initial transient solution")
    nodes = {}
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields:
            if nodes:
                break
            continue
        # branch currents carry a # in their names
        if len(fields) != 2 or "#" in fields[0]:
            continue
        try:
            nodes[fields[0]] = float(fields[1])
        except ValueError:
            continue
    if not nodes:
        raise RuntimeError("the initial transient solution lists no node")
    return nodes


def outside_rails(nodes, vdd, margin=RAIL_MARGIN_V):
    """The nodes of a circuit's operating point that lie more than the margin outside the rails."""
    return {node: value for node, value in nodes.items()
            if not node.startswith(PHASE_MODEL) and not -margin <= value <= vdd + margin}


def simulate(corner, name, lines, reuse=False):
    body = "\n".join(lines).replace("{name}", name)
    if reuse:
        # an earlier run is read back only if it ran this very deck, so no figure comes from other settings
        deck = corner.directory / f"{name}.sp"
        if not deck.exists() or body not in deck.read_text():
            raise RuntimeError("no earlier run of the same deck to reuse")
    text, seconds = run_ngspice(corner, name, body, reuse)
    if "mismatched" in text.lower():
        raise RuntimeError("the logic's outputs do not match the deck's nodes")
    outside = outside_rails(operating_point(text), corner.vdd)
    if outside:
        named = sorted(outside.items(), key=lambda item: -max(-item[1], item[1] - corner.vdd))
        raise RuntimeError(f"the operating point has {len(outside)} nodes more than {RAIL_MARGIN_V} V outside the "
                           f"rails, so the run has no defined start: "
                           + ", ".join(f"{node} at {value:.3f} V" for node, value in named[:4])
                           + f" on a {corner.vdd} V supply")
    return measure.read_table(corner.directory / f"{name}.txt"), seconds


def release_estimate_ns():
    """The rising reference edge on which the logic ends its hold: two edges to sync the reset, four more to release it.

    The TDC's reset falls on the falling edge half a cycle later, so the first cycle measured from the release
    starts on the next rising edge.
    """
    first = REFERENCE_DELAY_NS + 0.05
    edges = first + 10 * np.arange(20)
    return float(edges[edges > RELEASE_NS][0] + 5 * 10)


def check_phase(run, expected_ps):
    error = np.max(np.abs(run.phase_ps - expected_ps))
    if not error <= PHASE_TOLERANCE_PS:
        raise ValueError(f"{run.name}: the phase is {error:.2f} ps off the offset it should hold")


def main():
    parser = argparse.ArgumentParser(description="Detector side of the loop at fractional N, open loop, with the oscillator frozen.")
    parser.add_argument("--cancel-gain", type=int, help="cancel gain, 256 for one, in place of the corner's")
    parser.add_argument("--offsets", default=OFFSETS, help="static phase offsets in ps, comma separated, with 0")
    parser.add_argument("--no-step", action="store_true", help="leave out the step run and its recovery")
    parser.add_argument("--reuse", action="store_true", help="read the runs of an earlier bench in the same folder")
    arguments = parser.parse_args()
    if arguments.cancel_gain is not None and not 0 < arguments.cancel_gain < 512:
        parser.error("the cancel gain is a 9-bit number")
    try:
        offsets = [float(o) for o in arguments.offsets.split(",") if o.strip()]
        names = {offset: offset_name(offset) for offset in offsets}
    except ValueError as error:
        parser.error(f"offsets: {error}")
    if len(set(offsets)) != len(offsets) or 0.0 not in offsets:
        parser.error("the offsets must be distinct and hold 0")
    step = not arguments.no_step
    if step and STEP_TO_PS not in offsets:
        offsets.append(STEP_TO_PS)
        names[STEP_TO_PS] = offset_name(STEP_TO_PS)
    corner = Corner()
    if arguments.cancel_gain is None:
        arguments.cancel_gain = CANCEL_GAIN[corner.name]
    logic = types.SimpleNamespace(gain=3840, accumulator=1 << 25, band=8, pstep=4)
    vvp = compile_logic(corner, logic, sampled=True, cancel_gain=arguments.cancel_gain)

    release = release_estimate_ns()
    step_cycles = STEP_HOLD_CYCLES + STEP_AFTER_CYCLES
    counts = {}
    jobs = {}
    for offset in offsets:
        name = f"frozen_{names[offset]}"
        # the static run at the step's end offset is as long as the step run, to give its settled bits
        counts[name] = step_cycles if step and offset == STEP_TO_PS else MEASURED_CYCLES
        stop = release + (SETTLE_CYCLES + counts[name] + 1) * 10 + 2
        jobs[name] = (frozen_deck(corner, vvp, offset, stop), offset)
    if step:
        stop = release + (SETTLE_CYCLES + step_cycles + 1) * 10 + 2
        # cycle k starts on the (k + 1)-th edge after the release edge, and the pulse lies in the last cycle held
        edge = release + (SETTLE_CYCLES + STEP_HOLD_CYCLES) * 10
        counts["frozen_step"] = step_cycles
        jobs["frozen_step"] = (frozen_deck(corner, vvp, STEP_FROM_PS, stop, edge, STEP_TO_PS), STEP_FROM_PS)

    tables = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        longest = sorted(jobs, key=lambda name: -counts[name])
        futures = {pool.submit(simulate, corner, name, jobs[name][0], arguments.reuse): name for name in longest}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                tables[name], _ = future.result()
            except Exception as error:  # every run is reported before the bench fails
                failures.append(f"{name}: {error}")
    if failures:
        raise SystemExit("tdc_fractional failed: " + "; ".join(sorted(failures)))

    figures = {"cancel_gain": arguments.cancel_gain}
    comments = [f"# frozen runs at cancel gain {arguments.cancel_gain} (256 for one), each {SETTLE_CYCLES} cycles "
                f"after the TDC's release to settle, then {MEASURED_CYCLES} cycles measured"]
    errors = []

    def attempt(what, compute):
        try:
            compute()
        except (ValueError, RuntimeError, KeyError) as error:
            errors.append(f"{what}: {error}")

    runs = {}

    def read(name, offset):
        run = Run(corner, name, tables[name], arguments.cancel_gain, counts[name], offset)
        expected = np.full(counts[name], offset)
        if name == "frozen_step":
            expected[STEP_HOLD_CYCLES:] = STEP_TO_PS
        check_phase(run, expected)
        runs[name] = run

    for name, (_, offset) in jobs.items():
        attempt(name, lambda: read(name, offset))
    window = slice(0, MEASURED_CYCLES)

    def balance():
        zero = runs["frozen_0"]
        figures.update(charge_balance(zero.errors[window], zero.codes[window], zero.pump_fc[window],
                                      zero.cancel_fc[window], arguments.cancel_gain))
        figures["cancel_codes_clipped"] = int(np.sum(zero.clipped[window]))
        vground_mv, states, _ = zero.window(MEASURED_CYCLES)
        figures["vground_peak_mv"] = vground_mv
        for index, value in states.items():
            figures[f"state{index}_peak_v"] = value
        comments.append("# pump, cancel and residual charges per unit error, their ratio, the cancellation's charge per "
                        "code step, the matched gain (256 for one, from the charge per code step),")
        comments.append("# the cycles whose code clipped, the residual, vground_peak_mv")
        comments.append("# and state1-3 peaks (differential) from frozen_0, the same cycles for every charge")

    attempt("charge balance", balance)
    ordered = sorted(offsets)
    means, clamped = [], []

    def static(offset):
        run = runs[f"frozen_{names[offset]}"]
        mean = bit_mean(run.bits[window])
        _, states, clamps = run.window(MEASURED_CYCLES)
        figures[f"bit_mean_{names[offset]}"] = mean
        figures[f"state_peak_{names[offset]}_v"] = worst({str(k): v for k, v in states.items()})[1]
        figures[f"clamp_current_{names[offset]}_ua"] = max(clamps.values()) * 1e6
        means.append(mean)
        clamped.append(max(clamps.values()) > CLAMP_LIMIT_A)

    for offset in ordered:
        attempt(f"offset {offset:g} ps", lambda: static(offset))
    comments.append("# bit_mean, state_peak (the largest of the three states) and clamp_current (the largest pair's "
                    "mean) at each offset from frozen_<offset>")
    if len(means) == len(ordered):
        if any(-o in ordered for o in ordered if o > 0):
            attempt("stable input", lambda: figures.update(stable_input_ps=stable_input(ordered, means, clamped)))
            comments.append("# stable_input_ps from the frozen runs at every offset listed: bit mean within "
                            f"{TRACK_TOLERANCE} of the line through 0 ps and the innermost pair, at most {TRACK_LIMIT}, "
                            f"no clamp above {CLAMP_LIMIT_A * 1e6:g} uA")
        else:
            comments.append("# stable_input_ps not asked: no two offsets of equal magnitude and opposite sign")
    if step:
        def recovery():
            figures["recovery_cycles"] = recovery_cycles(runs["frozen_step"].bits,
                                                         runs[f"frozen_{names[STEP_TO_PS]}"].bits, STEP_HOLD_CYCLES)
        attempt("recovery", recovery)
        comments.append(f"# recovery_cycles from frozen_step ({STEP_FROM_PS:+.0f} ps, then {STEP_TO_PS:+.0f} ps "
                        f"after {STEP_HOLD_CYCLES} measured cycles, moved by one pulse of the phase model's frequency)")
        comments.append(f"# against frozen_{names[STEP_TO_PS]} over the same cycles")
    attempt("overload resets", lambda: figures.update(
        overload_resets=sum(run.overload_resets for run in runs.values())))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["bench_runs"] = len(jobs)
    if arguments.reuse:
        comments.append("# the runs were read back from an earlier bench in this folder: bench_cpu_s counts only this reading")
    comments.append("# overload_resets counts the logic's TDC resets after the release in every run; bench_cpu_s is the "
                    "CPU time of all the bench's ngspice and iverilog runs")
    for line in comments:
        print(line)
    for name, value in figures.items():
        if not math.isfinite(value):
            errors.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}")
    if errors:
        print("tdc_fractional failed: " + "; ".join(errors), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
