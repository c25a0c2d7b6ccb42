import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import (  # noqa: E402
    BANDS, BUFFERED, CANCEL, CANCEL_GAIN, CARRIER_HZ, CODES, ERRORS, INTEGRAL_HZ_PER_CYCLE, MODS, PSTEPS, PTAPS,
    REFERENCE_HZ, Corner, Preset, common, compile_logic, fallbacks, run_ngspice, word_at)
from model import measure  # noqa: E402

PERIOD_NS = 1e9 / REFERENCE_HZ
# the chip's reset falls between the first two reference edges, so the tdc leaves reset before the seventh
RESET_RELEASE_NS = 1.0
REFERENCE_DELAY_NS = 1.5
PHASE_PS = 45.0
CYCLES = 10
# at 10 ps the trapezoidal rule runs the oscillator about 0.27% slow, alike in every run of the bench, so the
# alignment takes it up
STEPS_PER_CYCLE = 35
# the first run measures the charge that the tank's start moves onto vtune, and the second starts without it.
# Both read the frequency over the same window after the start, since it drifts while the varactors' bias
# network settles.
ALIGNMENT_NS = (35.0, 20.0)
ALIGNMENT_WINDOW_NS = (15.0, 20.0)
OFFSET_GUESS_V = 0.047
PLACEMENT_TRIES = 2
# a code move after the placement run up to this change of frequency is placed by prediction, with no second run
PREDICTED_HZ = 1.5e6
# the bit settles within a few cycles of the release, through the modulator's signal transfer
MODULATOR_DELAY = 2
# the logic lets the tdc go just after the sixth reference edge, and the first judged edge follows
FIRST_EDGE = 6
MODULUS_SAMPLE_NS = 2.0
# the triangular chirp's ramp, 100 MHz in 100 us, which starts after the judged cycles for the power's cycles
CHIRP_HZ_PER_CYCLE = 100e6 / 10000
POWER_CYCLES = 3
SUPPLIES = ("oscillator", "buffer", "divider", "detector", "tdc", "tune")
ACCUMULATOR = " ".join(f"a{i}" for i in range(25, 9, -1))
MADRONA = ROOT / "spice" / "madrona.spice"
# the tank starts from a charge put into it, since a start from unequal coil nodes leaves the step on every node
# that a capacitor couples to the tank, and those drain through 100 kOhm for hundreds of ns
KICK = "ikick coil_n coil_p pulse(0 20m 0 10p 10p 30p 1)"


def subcircuits(text):
    """Ports and device lines of each subcircuit in a netlist."""
    found = {}
    for block in re.sub(r"\n\+", " ", text).split(".subckt ")[1:]:
        head, *body = block.split(".ends")[0].splitlines()
        name, *ports = head.split()
        found[name] = (ports, [line for line in body if line.strip() and not line.startswith("*")])
    return found


class Madrona:
    """The PLL's subcircuit as spice/madrona.spice holds it, for decks that run one of its halves alone.

    A half's deck instantiates the PLL's own lines for that half at its top level, with the port nets under the
    names the whole deck gives them, so its nodes take the whole deck's names once they are put under xpll.
    """

    def __init__(self):
        self.subcircuits = subcircuits(MADRONA.read_text())
        self.ports, self.lines = self.subcircuits["madrona"]
        self.instances = {line.split()[0]: line for line in self.lines}
        nets = set()
        for line in self.lines:
            nets.update(token for token in line.split()[1:-1] if "=" not in token)
        self.internal = nets - set(self.ports) - {"vss"}

    def whole(self, name):
        """A node or device name of a half's deck, as the whole deck names it."""
        kind, dot, rest = name.partition(".")
        if dot and kind in ("l", "c", "v", "r", "m", "x") and rest.split(".", 1)[0] in self.instances:
            return f"{kind}.xpll.{rest}"
        if name.split(".", 1)[0] in self.instances or name in self.internal:
            return f"xpll.{name}"
        return name

    def half(self, *instances, reference="reference_in"):
        lines = [f".include {MADRONA}"]
        for name in instances:
            line = re.sub(r"\breference\b", reference, self.instances[name])
            lines.append(re.sub(r"\bvss\b", "0", line))
        return lines

    def opened(self, instance, leave=()):
        """The lines of one of the PLL's instances at the top level, its ports on the nets it meets, less the
        devices in leave."""
        nets = self.instances[instance].split()
        ports, lines = self.subcircuits[nets[-1]]
        joined = dict(zip(ports, nets[1:-1]))
        joined["vss"] = "0"
        opened = []
        for line in lines:
            name, *rest = line.split()
            if name not in leave:
                opened.append(" ".join([name] + [joined.get(token, token) for token in rest]))
        return opened


def supplies(corner):
    return [f"vsupply_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]


def pll_line():
    return (f"xpll reference_in clock div q out_p out_n coil_p coil_n {BANDS} {PSTEPS} {PTAPS} {CODES} {MODS} "
            f"{CANCEL} dither tdc_rst " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 madrona")


def loads():
    return ["xcoil coil_p coil_n vdd_oscillator coil", "cpad_p out_p 0 150f", "cpad_n out_n 0 150f"]


def bias_loads(madrona, keep):
    """Diode loads on the bias outputs of the half that a deck leaves out."""
    used = {f"ibias{i}" for i in range(13)}
    half = set()
    for name in keep:
        half.update(madrona.instances[name].split()[1:-1])
    return [f"xbias_load_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1" for net in sorted(used - half)]


def frequency(time, differential, start, stop):
    edges = measure.crossings(time, differential, 0.0)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 10:
        raise RuntimeError("the oscillator does not run in the measured window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


class Start:
    """The preset tune code with the oscillator inside the frequency limit, and the reset state of every node."""

    def __init__(self, corner, preset, reuse):
        self.corner, self.preset, self.reuse = corner, preset, reuse
        self.madrona = Madrona()
        self.code, self.step_hz = self.align()

    def controls(self, code):
        """The logic's outputs while it holds the loop, as sources."""
        vdd = self.corner.vdd
        levels = {f"band{i}": self.preset.band >> i & 1 for i in range(4)}
        levels.update({f"pstep{i}": self.preset.pstep >> i & 1 for i in range(3)})
        levels.update({f"ptap{i}": 1 - i % 2 for i in range(8)})
        levels.update({f"code{i}": code >> i & 1 for i in range(10)})
        levels.update({f"mod{i}": (27 - 16) >> i & 1 for i in range(4)})
        return [f"vcontrol_{name} {name} 0 {vdd * level}" for name, level in levels.items()]

    def align(self):
        """The code whose frequency with vtune behind the tune DAC, as in the loop, lies half a code below N times
        the reference, from two short runs of the oscillator side, and the tuning gain between their codes.

        The tank's start moves charge onto the tuning node, which then drains through the tune DAC's filter for
        tens of ns, so the first run also measures the offset that vtune must start below its level to start
        settled. The placement run measures the loop's own oscillator side after these runs.
        """
        code, self.offset = self.preset.accumulator >> 16, OFFSET_GUESS_V
        gain = self.preset.dac_step_hz / self.preset.lsb
        measured = {}
        for attempt, length_ns in enumerate(ALIGNMENT_NS):
            level = self.preset.zero + self.preset.lsb * code
            # the divider is left out for its cost and because its operating point fails without a shunt, and its
            # clock input's load stands in
            lines = supplies(self.corner) + loads() + self.controls(code) + self.madrona.half("xbias")
            lines += self.madrona.opened("xsynthesizer", leave=("xdivider",)) + bias_loads(self.madrona, ("xsynthesizer",))
            lines += ["cdivider_p clock_p 0 40f", "cdivider_n clock_n 0 40f",
                      "xbias_load_divider ibias12 ibias12 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1"]
            lines += [
                KICK,
                f".ic v(vtune)={level - self.offset}",
                ".options method=trap",
                f".tran 1n {length_ns}n 0 {PERIOD_NS / CARRIER_HZ * REFERENCE_HZ / STEPS_PER_CYCLE:.4f}n",
                ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                f"wrdata alignment_{attempt}.txt v(out_p) v(out_n) v(vtune)", ".endc",
            ]
            run_ngspice(self.corner, f"alignment_{attempt}", "\n".join(lines), self.reuse)
            table = measure.read_table(self.corner.directory / f"alignment_{attempt}.txt")
            t, differential, vtune = table["time"], table["v(out_p)"] - table["v(out_n)"], table["v(vtune)"]
            if attempt == 0:
                # the offset left at the start, from its decay over 5 ns windows
                starts = np.arange(5.0, length_ns - 4.9, 5.0) * 1e-9
                excess = np.array([np.mean(vtune[(t >= start) & (t < start + 5e-9)]) for start in starts]) - level
                if np.all(excess > 1e-3) or np.all(excess < -1e-3):
                    _, intercept = np.polyfit(starts + 2.5e-9, np.log(np.abs(excess)), 1)
                    self.offset += np.sign(excess[0]) * np.exp(intercept)
                else:
                    self.offset += excess[0]
            # the frequency over the window, with vtune's remaining offset taken out at the fitted gain
            window = [edge * 1e-9 for edge in ALIGNMENT_WINDOW_NS]
            mean = np.mean(vtune[(t >= window[0]) & (t < window[1])])
            measured[code] = frequency(t, differential, *window) + gain * (level - mean)
            print(f"# alignment {attempt}: code {code}, {(measured[code] - CARRIER_HZ) / 1e6:+.3f} MHz from N times the "
                  f"reference, vtune {(mean - level) * 1e3:+.1f} mV from its level in the window", flush=True)
            step = self.preset.dac_step_hz
            if len(measured) > 1:
                (low, f_low), (high, f_high) = sorted(measured.items())
                step = (f_high - f_low) / (high - low)
            following = int(np.clip(code + round((CARRIER_HZ - step / 2 - measured[code]) / step), 0, 1023))
            if following == code or attempt == len(ALIGNMENT_NS) - 1:
                return following, step
            code = following

    def solve(self, part, lines):
        """Node voltages and inductor currents of an operating point, with a shunt on every node."""
        def once(guess=None):
            name = part + ("_seeded" if guess else "")
            nodeset = [f"v({node})={value:.10g}" for node, value in (guess or {}).items()]
            nodeset = [".nodeset " + " ".join(nodeset[i:i + 16]) for i in range(0, len(nodeset), 16)]
            text, _ = run_ngspice(self.corner, name, "\n".join(lines + nodeset + [
                ".control", "set num_threads=1", "op", f"print all > {name}.txt", ".endc"]), self.reuse,
                seed=not guess)
            nodes, inductors = {}, {}
            for line in (self.corner.directory / f"{name}.txt").read_text().splitlines():
                vector, equals, value = line.partition("=")
                vector = vector.strip()
                if not equals or not vector[:1].isalpha():
                    continue
                if vector.startswith("l") and vector.endswith("#branch"):
                    inductors[vector.removesuffix("#branch")] = float(value)
                # a name that ends in # is a kit cell's own node, and one with more after it is inside a device
                elif not any(mark in vector.rstrip("#") for mark in "#@()"):
                    nodes[vector] = float(value)
            return nodes, inductors, bool(fallbacks(text))

        nodes, inductors, fell_back = once()
        if fell_back:
            # at ff_cold the varactor models overflow in the first iterations and gmin stepping fails, so the
            # source-stepped solution only seeds a second solve, which must converge with no failed stepping
            nodes, inductors, _ = once(guess=nodes)
        return nodes, inductors

    def operating_point(self, vvp, name):
        """The state of every node while the logic holds the loop in reset, for runs that start with uic.

        The whole loop's operating point fails even with the logic's outputs held at their reset levels, while the
        oscillator side and the detector side each converge on their own once every node has a shunt to ground.
        The sides meet at div, which the detector side takes from the oscillator side, and at the bias cell's
        outputs, where each side loads the other side's outputs with stand-ins.
        """
        corner, madrona = self.corner, self.madrona
        lines = common(corner, vvp, REFERENCE_DELAY_NS, set(BUFFERED), RESET_RELEASE_NS, clock="clock")

        # reset levels of the logic's outputs
        bridge = next(line for line in lines if line.startswith("abridge_out"))
        outputs = bridge.split("[")[2].split("]")[0].split()
        deck = lines + ["vdivider_hold div 0 0", "vq_hold q 0 0", "vclock_hold clock 0 0", ".control",
                        "set num_threads=1", "tran 1p 1n", "set wr_singlescale", "set wr_vecnames",
                        f"wrdata {name}_logic.txt " + " ".join(f"v({node})" for node in outputs), ".endc"]
        run_ngspice(corner, f"{name}_logic", "\n".join(deck), self.reuse)
        table = measure.read_table(corner.directory / f"{name}_logic.txt")
        levels = {node: table[f"v({node})"][-1] for node in outputs}
        unknown = [node for node, level in levels.items() if 0.01 * corner.vdd < level < 0.99 * corner.vdd]
        if unknown:
            raise RuntimeError("the logic leaves " + ", ".join(unknown) + " unknown in reset")
        held = [line for line in lines if not line.startswith(("abridge", "acosim", ".model bridge", ".model cosim"))]
        held += [f"vlogic_{node} {node} 0 {corner.vdd if level > corner.vdd / 2 else 0}"
                 for node, level in levels.items()]
        held += supplies(corner)
        # the shunt stays out of the runs, where it would take out the varactors above 160 MHz: the kit's model
        # keeps their charge as the current of a one henry inductor, which the shunt bypasses
        held.append(".options rshunt=1e9")

        def converged(side, blocks):
            nodes, inductors = self.solve(f"{name}_{side}", held + blocks)
            return ({madrona.whole(node): value for node, value in nodes.items()},
                    {madrona.whole(inductor): current for inductor, current in inductors.items()})

        synthesizer = ("xbias", "xsynthesizer")
        detector = ("xbias", "xreference", "xreference_pfd", "xreference_tdc", "xdetector")
        # vtune starts below its level by the charge that the tank's start moves onto it, and since the varactor
        # model keeps its charge in an inductor's current, it is set in the operating point and not by .ic
        level = self.preset.zero + self.preset.lsb * self.code - self.offset
        oscillator, inductors = converged("oscillator", loads() + madrona.half(*synthesizer) + bias_loads(
            madrona, synthesizer[1:]) + ["vq_hold q 0 0", "vclock_hold clock 0 0", f"vtune_start vtune 0 {level}"])
        # the clock net is the reference buffer's own output on the detector side. the tdc's integrators start at
        # half the supply, because gmin stepping alone can reach a false solution that the kit's xhigh_po resistor
        # allows with volts below ground, as it did at ss_hot once the detector's hold had its latch
        integrators = ["xdetector.tdc_p", "xdetector.tdc_n", "xdetector.xtdc.common"] + [
            f"xdetector.xtdc.{node}{side}" for node in ("state1", "state2", "state3", "ground2", "ground3")
            for side in "pn"]
        detector_nodes, _ = converged("detector", madrona.half(*detector) + bias_loads(madrona, detector[1:]) + [
            f"vdivider_hold div 0 {oscillator['div']}",
            ".nodeset " + " ".join(f"v({node})={corner.vdd / 2}" for node in integrators)])
        false = [node for node in integrators
                 if not -0.05 <= detector_nodes[madrona.whole(node)] <= corner.vdd + 0.05]
        if false:
            raise RuntimeError("the detector side's operating point is false, with " + ", ".join(
                f"{node} at {detector_nodes[madrona.whole(node)]:.3f} V" for node in false))
        detector_bias = {madrona.whole(net) for line in madrona.half(*detector[1:]) for net in line.split()
                         if net.startswith("ibias")}
        loop = {node: value for node, value in oscillator.items() if node not in detector_bias}
        for node, value in detector_nodes.items():
            loop.setdefault(node, value)
        return {"oscillator": oscillator, "loop": loop, "inductors": inductors}


def reference_source(vdd, shift_ns, shift_edge, edges):
    """The reference with its edges moved by shift_ns from edge shift_edge on, while the logic still holds the
    loop, so the loop meets the first judged divider edge with the start's phase error."""
    points = ["0 0"]
    for k in range(edges):
        rise = REFERENCE_DELAY_NS + k * PERIOD_NS + (shift_ns if k >= shift_edge else 0.0)
        following = REFERENCE_DELAY_NS + (k + 1) * PERIOD_NS + (shift_ns if k + 1 >= shift_edge else 0.0)
        high = min(PERIOD_NS / 2 - 0.1, (following - rise) / 2 - 0.1)
        points += [f"{rise:.6f}n 0", f"{rise + 0.1:.6f}n {vdd}", f"{rise + 0.1 + high:.6f}n {vdd}",
                   f"{rise + 0.2 + high:.6f}n 0"]
    return "vreference reference_source 0 pwl(" + " ".join(points) + ")"


def deck(start, vvp, state, stop_ns, name, reference=None, whole=True):
    """The whole loop, or for the placement run the oscillator side with the logic, from the reset state."""
    corner, madrona = start.corner, start.madrona
    loaded = set(BUFFERED) if whole else {n for n in BUFFERED if n.startswith(("ptap", "band", "pstep", "mod", "code"))}
    lines = common(corner, vvp, reference or REFERENCE_DELAY_NS, loaded, RESET_RELEASE_NS, clock="clock")
    lines += supplies(corner) + loads()
    if whole:
        lines += [f".include {MADRONA}", pll_line()]
        nodes = dict(state["loop"])
        probes = ["xpll.reference_pfd", "xpll.vtune", "xpll.xdetector.xtdc.state1p", "xpll.xdetector.xtdc.state1n",
                  "q", "tdc_rst"]
    else:
        synthesizer = ("xbias", "xsynthesizer")
        lines += madrona.half("xbias", "xreference", "xreference_pfd", "xsynthesizer")
        lines += bias_loads(madrona, synthesizer[1:])
        # the bit toggles each cycle, so that taps and code stay at their preset once the logic lets the loop go
        lines.append(f"vq_toggle q 0 pulse(0 {{vdd}} {REFERENCE_DELAY_NS + PERIOD_NS / 2}n 50p 50p "
                     f"{PERIOD_NS - 0.05}n {2 * PERIOD_NS}n)")
        nodes = {node.removeprefix("xpll."): value for node, value in state["oscillator"].items()}
        probes = ["reference_pfd", "vtune", "tdc_rst"]
    lines.append(KICK)
    items = [f"v({node})={value:.10g}" for node, value in nodes.items()]
    inductors = state["inductors"] if whole else {
        inductor.replace(".xpll.", "."): current for inductor, current in state["inductors"].items()}
    step_ns = PERIOD_NS / (CARRIER_HZ / REFERENCE_HZ) / STEPS_PER_CYCLE
    lines += [
        "* the reset state of every node, since the whole loop's operating point does not converge",
        *[".ic " + " ".join(items[i:i + 16]) for i in range(0, len(items), 16)],
        "* d_cosim shows every output low until its first step, so each bridge output falls and rises once at the",
        "* start, and the kit buffers pass on a dip of under 0.2 V",
        "* the step is short enough that the detector's pulses are timed well at the default tolerance",
        ".options method=trap",
        f".tran 1n {stop_ns:.3f}n 0 {step_ns:.4f}n uic",
        ".control",
        "set num_threads=1",
        "* the inductors start at their reset currents, which in the varactor models are the varactors' charges",
        *[f"alter @{inductor}[ic] = {current:.10g}" for inductor, current in inductors.items()],
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(clock) v(div) v(out_p) v(out_n) "
        + " ".join(f"v({n})" for n in probes)
        + " " + " ".join(f"i(vsupply_{n})" for n in SUPPLIES) + " i(vsupply)"
        + " " + " ".join(f"v({n})" for n in (PTAPS + " " + MODS + " " + CODES + " " + ERRORS).split())
        + " " + " ".join(f"v({n})" for n in ACCUMULATOR.split()),
        ".endc",
    ]
    return "\n".join(lines)


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


class Run:
    """Every block on transistors from the reset state, the reference placed from a run of the oscillator side
    so that the loop meets its first judged divider edge late by the start's phase error."""

    def __init__(self, corner, preset, cancel_gain, cycles, reuse, chirp_cycles=POWER_CYCLES, open_drift=True):
        vdd = corner.vdd
        before = cpu_seconds()
        self.start = Start(corner, preset, reuse)
        ramp = round(CHIRP_HZ_PER_CYCLE / REFERENCE_HZ * 65536 * 256)
        slope = round(CHIRP_HZ_PER_CYCLE / preset.dac_step_hz * 65536)
        self.slope = slope
        step_hz = self.start.step_hz
        for placement_run in range(PLACEMENT_TRIES):
            code = self.start.code
            vvp = compile_logic(corner, preset, sampled=False, cancel_gain=cancel_gain, accumulator=code << 16,
                                ramp=ramp, slope=slope, ramp_start=cycles)
            name = f"placement_{placement_run}"
            state = self.start.operating_point(vvp, f"{name}_operating_point")

            # placement: the oscillator side is the same in the whole loop until the logic lets the tdc go. Beside
            # the first, the same deck runs on to the last judged cycle in a second process, so that it gives the
            # open loop's frequency over the window in which the whole loop's correction is judged without
            # holding up the runs that follow
            if placement_run == 0 and open_drift:
                stop_ns = REFERENCE_DELAY_NS + (FIRST_EDGE + cycles) * PERIOD_NS + 6
                opened = ThreadPoolExecutor(1).submit(
                    run_ngspice, corner, "placement_open",
                    deck(self.start, vvp, state, stop_ns, "placement_open", whole=False), reuse)
            stop_ns = REFERENCE_DELAY_NS + (FIRST_EDGE + 1) * PERIOD_NS + 6
            run_ngspice(corner, name, deck(self.start, vvp, state, stop_ns, name, whole=False), reuse)
            placement = measure.read_table(corner.directory / f"{name}.txt")
            t = placement["time"]
            releases = measure.crossings(t, placement["v(tdc_rst)"], vdd / 2, rising=False)
            references = measure.crossings(t, placement["v(reference_pfd)"], vdd / 2)
            if len(releases) == 0 or not np.any(references > releases[0]):
                raise RuntimeError("the tdc is not released within the placement run")
            first = references[references > releases[0]][0]
            hold_hz = frequency(t, placement["v(out_p)"] - placement["v(out_n)"], first - 20e-9, first)
            # the code and the accumulator's fraction that put the loop's mean frequency on N times the reference
            position = code + (CARRIER_HZ - hold_hz) / step_hz
            self.start.code = int(np.floor(position))
            self.fraction = position - self.start.code
            moved_hz = (self.start.code - code) * step_hz
            print(f"# placement {placement_run}: code {code}, held frequency {(hold_hz - CARRIER_HZ) / 1e6:+.3f} MHz "
                  f"from N times the reference, code {self.start.code} and fraction {self.fraction:.3f} to follow",
                  flush=True)
            if abs(moved_hz) <= PREDICTED_HZ:
                break
            if placement_run == PLACEMENT_TRIES - 1:
                raise RuntimeError(f"the placement runs leave the held frequency {(hold_hz - CARRIER_HZ) / 1e6:+.3f} "
                                   f"MHz from N times the reference at code {code}")
        self.hold_hz = hold_hz + moved_hz
        divider = measure.crossings(t, placement["v(div)"], vdd / 2)
        errors = word_at(placement, ERRORS.split(), divider - 0.2e-9, vdd, signed=True) / 65536
        # a moved code moves every divider edge by its share of the frequency's change since the start
        edges = (divider - errors / CARRIER_HZ) * (1 - moved_hz / CARRIER_HZ)
        nearest = np.argmin(np.abs(edges - first))
        if divider[nearest] > t[-1] - 1e-9:
            raise RuntimeError("the placement run ends before the first judged divider edge")
        shift_ns = (edges[nearest] - PHASE_PS * 1e-12 - first) * 1e9
        index = round((first * 1e9 - REFERENCE_DELAY_NS) / PERIOD_NS)
        self.release_ns, self.shift_ns = releases[0] * 1e9, shift_ns
        accumulator = (self.start.code << 16) + round(self.fraction * 65536)
        vvp = compile_logic(corner, preset, sampled=False, cancel_gain=cancel_gain, accumulator=accumulator,
                            ramp=ramp, slope=slope, ramp_start=cycles)
        if moved_hz:
            state = self.start.operating_point(vvp, "whole_operating_point")

        # the whole loop
        reference = reference_source(vdd, shift_ns, index - 2, index + cycles + chirp_cycles + 3)
        stop_ns = (first * 1e9 + shift_ns) + (cycles + chirp_cycles) * PERIOD_NS + 1.5
        text, self.run_seconds = run_ngspice(corner, "whole", deck(self.start, vvp, state, stop_ns, "whole", reference),
                                             reuse)
        self.table = measure.read_table(corner.directory / "whole.txt")
        if open_drift:
            opened.result()
            self.placement = measure.read_table(corner.directory / "placement_open.txt")
        self.first = first + shift_ns * 1e-9
        self.cycles, self.chirp_cycles = cycles, chirp_cycles
        self.cpu_seconds = cpu_seconds() - before

    def cycle_figures(self):
        """Phase, bit, taps, code and accumulator of each judged cycle, each read before the next reference edge
        or just after the logic takes the bit."""
        table, vdd, cycles = self.table, self.start.corner.vdd, self.cycles
        t = table["time"]
        reference = measure.crossings(t, table["v(xpll.reference_pfd)"], vdd / 2)
        reference = reference[reference > self.first - 1e-9][:cycles + self.chirp_cycles + 1]
        if len(reference) < cycles + self.chirp_cycles + 1:
            raise RuntimeError("the run has too few reference edges")
        chirp = reference[cycles:]
        reference = reference[:cycles + 1]
        divider = measure.crossings(t, table["v(div)"], vdd / 2)
        nearest = np.array([np.argmin(np.abs(divider - edge)) for edge in reference])
        if nearest[0] < 1 or np.any(np.diff(nearest) != 1):
            raise RuntimeError("a reference edge has no divider edge of its own")
        errors = word_at(table, ERRORS.split(), divider[nearest] - 0.2e-9, vdd, signed=True) / 65536
        phase_ps = (divider[nearest] - reference - errors / CARRIER_HZ) * 1e12
        before, after = reference[1:] - 0.2e-9, reference[1:] + 1e-9
        accumulator = word_at(table, ACCUMULATOR.split(), after, vdd) * 1024
        return {
            "reference": reference,
            "chirp": chirp,
            "accumulator_start": word_at(table, ACCUMULATOR.split(), reference[:1] + 1e-9, vdd)[0] * 1024,
            "divider": divider[nearest[0] - 1:nearest[-1] + 1],
            "phase_ps": phase_ps,
            "bits": measure.bits(t, table["v(q)"], before, vdd),
            "taps": sum(measure.bits(t, table[f"v(ptap{i})"], after, vdd) for i in range(8)),
            "codes": word_at(table, CODES.split(), after, vdd),
            "accumulator": accumulator,
        }


def release_state_mv(run):
    table, vdd = run.table, run.start.corner.vdd
    releases = measure.crossings(table["time"], table["v(tdc_rst)"], vdd / 2, rising=False)
    if len(releases) == 0:
        raise RuntimeError("the tdc is never released in the whole loop")
    state = table["v(xpll.xdetector.xtdc.state1p)"] - table["v(xpll.xdetector.xtdc.state1n)"]
    return float(np.interp(releases[0], table["time"], state)) * 1e3


def ten_cycles(run):
    """Count and correction over the judged cycles, printed cycle by cycle."""
    vdd = run.start.corner.vdd
    table = run.table
    t = table["time"]
    cycle = run.cycle_figures()
    oscillator = measure.crossings(t, table["v(out_p)"] - table["v(out_n)"], 0.0)

    # count: the modulus presented after one divider edge sets the cycle that starts at the next, and a cycle
    # whose length lies more than a quarter period from a whole count is a miss too
    divider = cycle["divider"]
    lengths = measure.cycle_lengths(oscillator, divider[1:])
    counts = np.rint(lengths)
    moduli = 16 + word_at(table, MODS.split(), divider[:-2] + MODULUS_SAMPLE_NS * 1e-9, vdd)
    count_error = int(np.sum(np.abs(counts - moduli)) + np.sum(np.abs(lengths - counts) > 0.25))

    # a late divider edge asks for a faster oscillator from both paths, and the chirp's first step at the last
    # edge is taken out of the accumulator
    reference, bits, taps = cycle["reference"], cycle["bits"], cycle["taps"]
    # the oscillator's change from the cycles before the first judged edge to the last three, against its change
    # over the same windows in the first placement run, where the loop is open, so that the drift common to both
    # runs and the code between them drop out
    windows = ((run.first - 20e-9, run.first), (reference[-4], reference[-1]))
    opened = run.placement
    if opened["time"][-1] < reference[-1]:
        raise RuntimeError("the placement run ends before the last judged cycle")
    closed_hz = [frequency(t, table["v(out_p)"] - table["v(out_n)"], *window) for window in windows]
    open_hz = [frequency(opened["time"], opened["v(out_p)"] - opened["v(out_n)"], *window) for window in windows]
    change_hz = (closed_hz[1] - closed_hz[0]) - (open_hz[1] - open_hz[0])
    integral = cycle["accumulator"][-1] - cycle["accumulator_start"] - run.slope
    sign = np.sign(cycle["phase_ps"][0])
    checks = {
        "detector": np.sign(2 * np.mean(bits[MODULATOR_DELAY:]) - 1) == sign,
        "proportional": np.sign(np.mean(taps[MODULATOR_DELAY:]) - 4) == sign,
        "integral": np.sign(integral) == sign,
        "oscillator": np.sign(change_hz) == sign,
    }
    for k in range(run.cycles):
        print(f"# cycle {k}: phase {cycle['phase_ps'][k]:.1f} ps, bit {bits[k]}, taps {taps[k]}, "
              f"code {cycle['codes'][k]}, accumulator {cycle['accumulator'][k] / 65536:.4f}")
    print("# checks: " + ", ".join(f"{name} {'right' if ok else 'wrong'}" for name, ok in checks.items()))
    return {
        "count_error": count_error,
        "correction_ok": int(all(checks.values())),
        "release_state_mv": release_state_mv(run),
        "phase_first_ps": cycle["phase_ps"][0],
        "phase_last_ps": cycle["phase_ps"][-1],
        "bit_mean": 2 * np.mean(bits[MODULATOR_DELAY:]) - 1,
        "taps_mean": np.mean(taps[MODULATOR_DELAY:]),
        "integral_change_lsb": integral / 65536,
        "frequency_change_khz": change_hz / 1e3,
        "open_drift_khz": (open_hz[1] - open_hz[0]) / 1e3,
    }


def power(run):
    """Supply power of each block over the cycles of the chirp."""
    table, vdd = run.table, run.start.corner.vdd
    reference = run.cycle_figures()["chirp"]
    window = (table["time"] >= reference[0]) & (table["time"] <= reference[-1])
    figures = {}
    for name in SUPPLIES + ("",):
        current = table[f"i(vsupply_{name})" if name else "i(vsupply)"]
        average = np.trapezoid(current[window], table["time"][window]) / (reference[-1] - reference[0])
        figures[f"power_{name or 'logic_drivers'}_mw"] = -average * vdd * 1e3
    return figures


def logic_power(corner):
    folder = corner.directory / "logic_power"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_power.py"), "--out", str(folder)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("the logic's power run failed: " + result.stdout[-300:] + result.stderr[-300:])
    measure.read_figures(result.stdout, ["logic_power_mw"])
    return {match.group(1): float(match.group(2)) for match in map(measure.FIGURE.match, result.stdout.splitlines())
            if match and match.group(1).startswith("logic_")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES, help="judged reference cycles")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in the same folder")
    parser.add_argument("--cancel-gain", type=int, help="the cancellation's gain, 256 for one, in place of the corner's")
    arguments = parser.parse_args()
    corner = Corner()
    before = cpu_seconds()
    preset = Preset(corner, arguments.reuse)
    cancel_gain = arguments.cancel_gain or CANCEL_GAIN[corner.name]
    run = Run(corner, preset, cancel_gain, arguments.cycles, reuse=arguments.reuse)
    figures = {
        "preset_band": preset.band,
        "preset_pstep": preset.pstep,
        "preset_code": run.start.code,
        "cancel_gain": cancel_gain,
        "hold_offset_mhz": (run.hold_hz - CARRIER_HZ) / 1e6,
        "release_ns": run.release_ns,
    }
    figures.update(ten_cycles(run))
    figures.update(power(run))
    analog = sum(value for name, value in figures.items() if name.startswith("power_"))
    figures["analog_power_mw"] = analog
    print("# count_error, correction_ok and every figure above come from the ten-cycle run, every block on")
    print("# transistors through spice/madrona.spice, started in lock with a phase error, and the power over the")
    print(f"# {POWER_CYCLES} cycles of a rising triangular chirp that follow")
    # the power row is set at the typical corner
    if corner.name == "tt":
        figures.update(logic_power(corner))
        figures["power_mw"] = analog + figures["logic_power_mw"]
    figures["run_cpu_s"] = run.run_seconds
    figures["cpu_s"] = cpu_seconds() - before
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
