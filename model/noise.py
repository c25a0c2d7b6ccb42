import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 100e6
CARRIER_HZ = 2.78e9
LOW_HZ = 10e3
HIGH_HZ = 50e6
OFFSET_HZ = 100e3
POINTS_PER_DECADE = 20

# the chirp band of each corner from bench vco, with vtune in the middle of its range
CHIRP_BAND = {"tt": 4, "ss_hot": 1, "ff_cold": 7}
VTUNE = 0.9
PSTEP = 4
NOMINAL_PERIOD = 1 / 2.8e9
STEPS_PER_CYCLE = 200
WARMUP = 7e-9
KICKS = 20
CYCLES_PER_KICK = 8
KICK_CHARGE = 20e-15
# half cycles from the kick to the crossings that fit the phase, past the one the kick can overlap
# and past the amplitude's recovery
FIT_BEFORE = (-8, -1)
FIT_AFTER = (8, 16)
HARMONICS = 4
BIAS_POINTS = 16
FLICKER_HZ = 10e3
# the tail's slow noise is taken through the pushing from a bias step this large, not through the cycle's sensitivity
PUSH = 0.05
PUSH_TIMES = (15e-9, 25e-9)
PUSH_WINDOW = 4e-9
FREQUENCY_STEPS = 50
# the proportional varactors are 8 units on each side against the tuning varactor's 180
PROPORTIONAL_WEIGHT = 8 / 180

# TDC side
MINIMUM_CYCLES = 16384
# Hann segments of 4096 cycles overlapping by half, so 24.4 kHz bins averaged over seven segments or more
SEGMENT_CYCLES = 4096
# a line of the whole run's spectrum is a tone where it stands 14.8 dB over the median of the 128 bins around
# it, which noise alone passes about once in 10^9 bins. a pass takes out at most 32 lines
TONE_MARGIN = 30
TONE_NEIGHBOURS = 64
TONE_PASSES = 6
TONE_LIMIT = 32
# lines closer than the window's main lobe are reported as one tone
TONE_LOBE_BINS = 2

# detector side
TUNE_CODE_VOLTS = 0.9
VARACTOR_LOAD = "1p"
DETECTOR_BIAS = "20u"
# the pump is on for the reset pulse, and one side of it for the modulator's residual, a third of a period on average
RESIDUAL_PERIODS = 1 / 3


class SimulationError(RuntimeError):
    pass


def integrate(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a spectrum taken as a power law between its points, so 1/f^n segments are exact."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a density is negative or not finite")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError("the band reaches outside the spectrum")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(frequency, phase_density, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """Rms jitter from a single-sided phase spectrum in rad^2/Hz."""
    return math.sqrt(integrate(frequency, phase_density, low, high)) / (2 * math.pi * carrier_hz)


def dbc(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


def zero_crossings(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    sign = value >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), v1 > v0


def line_fit(crossings, index):
    basis = np.stack([np.ones(len(index)), index, (-1.0) ** index], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, crossings[index], rcond=None)
    return coefficients


def line_value(coefficients, index):
    return coefficients[0] + coefficients[1] * index + coefficients[2] * (-1.0) ** index


def impulse_sensitivity(time, value, kick_centres, charge):
    """Phase step per coulomb of each kick, in rad/C, against the kick's place in the cycle.

    The phase is 0 at a rising zero crossing of the waveform, and a kick that advances the waveform
    has a positive sensitivity. Rising and falling crossings are fitted with a line and an alternating
    term, because the waveform's offset moves the two apart. The step is taken where the amplitude has
    settled, at the first crossing of the window after the kick, so the slower drift that follows is
    left to the pushing and varactor figures.
    """
    crossings, rising = zero_crossings(time, value)
    phases, steps = [], []
    for centre in kick_centres:
        first_after = int(np.searchsorted(crossings, centre))
        before = np.arange(first_after + FIT_BEFORE[0], first_after + FIT_BEFORE[1])
        after = np.arange(first_after + FIT_AFTER[0], first_after + FIT_AFTER[1])
        if before[0] < 0 or after[-1] >= len(crossings):
            raise ValueError("a kick lies too near either end of the run")
        line_before = line_fit(crossings, before)
        line_after = line_fit(crossings, after)
        period = 2 * line_before[1]
        shift = line_value(line_after, after[0]) - line_value(line_before, after[0])
        last_rise = crossings[before][rising[before]][-1]
        phases.append(((centre - last_rise) / period) % 1.0)
        steps.append(-2 * math.pi * shift / period / charge)
    return np.array(phases), np.array(steps)


def fourier_fit(phase, value, harmonics=HARMONICS):
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phase), np.sin(2 * math.pi * k * phase)]
    basis = np.stack(columns, axis=1)
    if len(phase) < basis.shape[1] + 4:
        raise ValueError("too few kicks for the fit")
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(value, dtype=float), rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    result = np.full_like(phase, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * k - 1] * np.cos(2 * math.pi * k * phase)
        result += coefficients[2 * k] * np.sin(2 * math.pi * k * phase)
    return result


def read_raw(path):
    """Vectors of an ngspice ascii raw file, real values only."""
    text = Path(path).read_text()
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise ValueError(f"{path} is not an ascii raw file")
    count, points = int(match.group(1)), int(match.group(2))
    header, values = text.split("\nValues:\n", 1)
    names = []
    for line in header.split("\nVariables:\n", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 2:
            name = fields[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} of {count} variables")
    numbers = values.split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path} holds {len(numbers)} numbers where {points * (count + 1)} belong")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not finite")
    return {name: table[:, i] for i, name in enumerate(names)}


def welch(samples, rate_hz, segment):
    """Single-sided density of a sampled series, Hann windows overlapping by half."""
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise ValueError("the series holds values that are not finite")
    segment = min(segment, len(samples))
    if segment < 64:
        raise ValueError("the series is too short for a spectrum")
    window = np.hanning(segment)
    scale = rate_hz * np.sum(window**2)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        chunk = samples[start:start + segment]
        power += np.abs(np.fft.rfft((chunk - np.mean(chunk)) * window)) ** 2
    power *= 2 / scale / len(starts)
    frequency = np.fft.rfftfreq(segment, 1 / rate_hz)
    return frequency[1:], power[1:]


def check_transfer(closed_loop, carrier_hz):
    """The detector path passes in band at 2 pi fc rad/s, the oscillator path passes out of band."""
    inside, outside = closed_loop(LOW_HZ), closed_loop(HIGH_HZ)
    for key in ("detector", "oscillator", "tune"):
        if key not in inside or key not in outside:
            raise ValueError(f"the closed loop gives no {key} transfer")
    scale = 2 * math.pi * carrier_hz
    if not 0.5 < abs(inside["detector"]) / scale < 2:
        raise ValueError("the detector transfer is not 2 pi fc in band")
    if abs(outside["detector"]) / scale > 0.2:
        raise ValueError("the detector transfer does not fall out of band")
    if abs(inside["oscillator"]) > 0.1:
        raise ValueError("the oscillator transfer is not suppressed in band")
    if not 0.5 < abs(outside["oscillator"]) < 2:
        raise ValueError("the oscillator transfer is not 1 out of band")


def transfers(closed_loop, frequency):
    result = {key: np.zeros(len(frequency), dtype=complex) for key in ("detector", "oscillator", "tune")}
    for i, f in enumerate(frequency):
        values = closed_loop(f)
        for key in result:
            result[key][i] = complex(values[key])
    for key, value in result.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"the {key} transfer is not finite")
    return result


def combine(frequency, sources, carrier_hz):
    """Figures from output phase spectra in rad^2/Hz, keyed by source."""
    if not sources:
        raise ValueError("no source to combine")
    total = sum(sources.values())
    breakdown = {name: jitter_seconds(frequency, density, carrier_hz) * 1e12 for name, density in sources.items()}
    return {
        "jitter_ps": jitter_seconds(frequency, total, carrier_hz) * 1e12,
        "pn_100k_dbc": float(dbc(np.exp(np.interp(math.log(OFFSET_HZ), np.log(frequency), np.log(total))))),
        "breakdown_ps": breakdown,
    }


class Deck:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = Path(header)
        self.netlist = Path(netlist)
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header.read_text(), re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"{header} sets no vdd")
        self.vdd = float(match.group(1))
        self.cpu_seconds = {}

    def run(self, name, body):
        includes = [f".include {self.header}", f".include {self.netlist}", f".include {ROOT}/spice/coil.spice"]
        if "sky130_fd_sc_hd.spice" not in self.header.read_text():
            includes.append(f".include {os.path.expandvars(STANDARD_CELLS)}")
        deck = self.directory / f"{name}.sp"
        log = self.directory / f"{name}.log"
        deck.write_text(f"{name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.directory,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        text = log.read_text() if log.exists() else ""
        # the varactor and resistor models overflow in early operating-point iterations, which ngspice recovers from
        errors = [line for line in text.splitlines() if (line.lower().startswith("error") or "fatal" in line.lower())
                  and "out of range for cosh" not in line and "out of range for ^" not in line]
        if result.returncode != 0 or errors or "Simulation interrupted" in text:
            raise SimulationError(f"ngspice failed on {name}: " + "; ".join(errors[:3] or [result.stderr[-300:]]))
        fallbacks = [line.strip() for line in text.splitlines()
                     if "stepping failed" in line.lower() or "transient op started" in line.lower()]
        if fallbacks:
            raise SimulationError(f"the operating point of {name} fell back: " + "; ".join(fallbacks[:3]))
        return text


def oscillator_lines(vdd, band, forced=None, bias="20u"):
    bands = " ".join(f"band{i}" for i in range(3, -1, -1))
    taps = " ".join(f"ptap{i}" for i in range(7, -1, -1))
    steps = " ".join(f"pstep{i}" for i in range(2, -1, -1))
    lines = [
        ".option method=trap",
        "vcore vddcore 0 {vdd}",
        "vsupply vdd 0 {vdd}",
        f"ibv vdd ibv {bias}",
        "ibo vdd ibo 20u",
        "ibd vdd ibd 20u",
        "xcoil tankp tankn vddcore coil",
        f"xvco outp outn tankp tankn vtune {bands} {taps} {steps} ibv vddcore 0 vco_core",
        "xout outp outn op on ibo vdd 0 cml_buf",
        "xdiv outp outn dp dn ibd vdd 0 cml_buf",
        "cop op 0 150f",
        "con on 0 150f",
        "cdp dp 0 40f",
        "cdn dn 0 40f",
        f"vvt vtsource 0 dc {VTUNE}",
        "rvt vtsource vtune 50",
        "vtap tap 0 dc 0",
    ]
    for i in range(4):
        lines += [f"vb{i} b{i} 0 dc {vdd * (band >> i & 1)}", f"rb{i} b{i} band{i} 50"]
    lines += [f"rt{i} tap ptap{i} 50" for i in range(8)]
    for i in range(3):
        lines += [f"vs{i} s{i} 0 dc {vdd * (PSTEP >> i & 1)}", f"rs{i} s{i} pstep{i} 50"]
    if forced:
        lines += [f"vforcep tankp 0 dc {forced[0]}", f"vforcen tankn 0 dc {forced[1]}"]
    else:
        lines.append(".ic v(tankp)=1.9 v(tankn)=1.7")
    return lines


def transient_control(stop, step, name, extra=()):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(tankp) v(tankn)",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        *extra,
        f"wrdata {name} v(tankp)-v(tankn) v(tankp) v(tankn)",
        ".endc",
    ]


def read_waveform(path):
    table = measure.read_table(path)
    names = list(table)
    if len(names) != 4:
        raise ValueError(f"{path} holds {len(names)} columns where 4 belong")
    return table[names[0]], table[names[1]], table[names[2]], table[names[3]]


def frequency_in(time, value, start, stop):
    crossings, rising = zero_crossings(time, value)
    edges = crossings[rising & (crossings > start) & (crossings < stop)]
    if len(edges) < 6:
        raise ValueError("the oscillator gives too few cycles to measure its frequency")
    return 1 / np.polyfit(np.arange(len(edges)), edges, 1)[0], edges


def oscillator_cycle(deck, band):
    """Period and bias points of the settled cycle, and the pushing by a step of the bias current.

    The pushing is read 10 ns after the step. The amplitude and the varactor's AC-coupled bias nodes
    are still moving then, so it is the pushing of the faster tail noise, and the slower part is
    uncertain.
    """
    first, stop = PUSH_TIMES
    bias = 20e-6
    current = f"pwl(0 {bias:.6e} {first:.6e} {bias:.6e} {first + 1e-10:.6e} {bias * (1 + PUSH):.6e})"
    step = NOMINAL_PERIOD / FREQUENCY_STEPS
    body = oscillator_lines(deck.vdd, band, bias=current) + transient_control(stop, step, "noise_cycle.txt")
    deck.run("noise_cycle", "\n".join(body))
    time, differential, positive, negative = read_waveform(deck.directory / "noise_cycle.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError("the cycle run stopped early")
    before, edges = frequency_in(time, differential, first - PUSH_WINDOW, first)
    during, _ = frequency_in(time, differential, stop - PUSH_WINDOW, stop)
    period = 1 / before
    start = edges[-2]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + phases * period
    settled = (time > first - PUSH_WINDOW) & (time < first)
    return {
        "period": period,
        "amplitude": float(np.max(np.abs(differential[settled]))),
        "positive": np.interp(at, time, positive),
        "negative": np.interp(at, time, negative),
        "phases": phases,
        "pushed_hz": during - before,
    }


def oscillator_kicks(deck, band, period):
    step = period / STEPS_PER_CYCLE
    spacing = (CYCLES_PER_KICK + 1 / KICKS) * period
    edge = period / 100
    width = period / 25
    current = KICK_CHARGE / (width + edge)
    stop = WARMUP + (KICKS - 1) * spacing + CYCLES_PER_KICK * period
    body = oscillator_lines(deck.vdd, band)
    body.append(f"ikick tankn tankp pulse(0 {current:.6e} {WARMUP:.6e} {edge:.6e} {edge:.6e} {width:.6e} {spacing:.6e})")
    body += transient_control(stop, step, "noise_kicks.txt")
    deck.run("noise_kicks", "\n".join(body))
    time, differential, _, _ = read_waveform(deck.directory / "noise_kicks.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError("the kick run stopped early")
    centres = WARMUP + np.arange(KICKS) * spacing + edge + width / 2
    return impulse_sensitivity(time, differential, centres, KICK_CHARGE)


def core_devices(netlist):
    """Drain and source of every transistor in the oscillator core, by instance name."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt vco_core"):
            inside = True
            lines.append(line)
        elif inside and lowered.startswith(".ends"):
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ValueError(f"{netlist} holds no vco_core")
    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:]:
        fields = line.split()
        if fields[0][0] in "xXmM" and len(fields) > 5 and "fet" in fields[5].lower():
            devices[fields[0].lower()] = (fields[1], fields[3])
    if not devices:
        raise ValueError("the oscillator core holds no transistor")
    return ports, devices


def core_node(name, ports):
    bands = [f"band{i}" for i in range(3, -1, -1)]
    taps = [f"ptap{i}" for i in range(7, -1, -1)]
    steps = [f"pstep{i}" for i in range(2, -1, -1)]
    outside = ["outp", "outn", "tankp", "tankn", "vtune", *bands, *taps, *steps, "ibv", "vddcore", "0"]
    if len(ports) != len(outside):
        raise ValueError("the oscillator core's ports are not the ones the noise decks drive")
    mapping = dict(zip((port.lower() for port in ports), outside))
    return mapping.get(name.lower(), f"xvco.{name.lower()}")


def bias_point_lines(vdd, band, frequency_hz, cycle, nodes):
    lines = oscillator_lines(vdd, band, forced=(cycle["positive"][0], cycle["negative"][0]))
    lines.append("bsense sense 0 v = (i(vforcep) - i(vforcen))/2")
    lines.append("bcommon common 0 v = i(vforcep) + i(vforcen)")
    lines += ["vreference reference 0 dc 0 ac 1", "rreference reference 0 1k noisy=0"]
    lines.append("bvaractor varactor 0 v = (v(xvco.tunep) + v(xvco.tunen))/2"
                 f" + {PROPORTIONAL_WEIGHT:.6f}*((v(xvco.propp) + v(xvco.propn))/2 - v(xvco.low))")
    lines += [f"iinject{k} 0 {node} dc 0 ac 0" for k, node in enumerate(nodes)]
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for j, (positive, negative) in enumerate(zip(cycle["positive"], cycle["negative"])):
        lines += [
            f"alter vforcep dc = {positive:.9f}",
            f"alter vforcen dc = {negative:.9f}",
            f"noise v(sense) vreference lin 2 {FLICKER_HZ:.6e} {frequency_hz:.6e} 1",
            "setplot noise1",
            f"write noise_bias{j}.raw",
            "destroy all",
        ]
        for k in range(len(nodes)):
            lines += [
                f"alter @iinject{k}[acmag] = 1",
                f"ac lin 1 {FLICKER_HZ:.6e} {FLICKER_HZ:.6e}",
                "let transfer = real(v(sense))",
                f'echo "transfer_{j}_{k} = $&transfer"',
                f"alter @iinject{k}[acmag] = 0",
                "destroy all",
            ]
    middle = (np.mean(cycle["positive"]), np.mean(cycle["negative"]))
    lines += [
        f"alter vforcep dc = {middle[0]:.9f}",
        f"alter vforcen dc = {middle[1]:.9f}",
        f"noise v(varactor) vreference dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e}",
        "setplot noise1",
        "write noise_varactor.raw",
        "destroy all",
        f"noise v(common) vreference dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e} 1",
        "setplot noise1",
        "write noise_tail.raw",
        "destroy all",
        "op",
        "let tail = -(i(vforcep) + i(vforcen))",
        'echo "tail_current = $&tail"',
        f"alter ibv dc = {20e-6 * (1 + PUSH):.6e}",
        "op",
        "let tail = -(i(vforcep) + i(vforcen))",
        'echo "tail_pushed = $&tail"',
        ".endc",
    ]
    return lines


FIRST_STAGE = ["xdividerhigh", "xdividerlow", "xcommonfilter", "xholdp", "xholdn", "xinputp", "xinputn", "xamplifier1",
               "xfeedback1p", "xfeedback1n", "xreset1p", "xreset1n", "xclamp1p", "xclamp1n", "cwire1p", "cwire1n"]


def first_stage_lines():
    """The first integrator of spice/tdc.spice, taken line by line so that it follows the modulator's netlist."""
    found = {}
    for line in (ROOT / "spice" / "tdc.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in FIRST_STAGE:
            found[fields[0].lower()] = line.split("$")[0].rstrip()
    missing = [name for name in FIRST_STAGE if name not in found]
    if missing:
        raise ValueError("spice/tdc.spice no longer holds " + ", ".join(missing))
    return [".subckt noise_integrator inp inn state1p state1n ibias1 rst vdd vss",
            *(found[name] for name in FIRST_STAGE), ".ends noise_integrator"]


def detector_lines(vdd):
    half = vdd / 2
    lines = first_stage_lines() + [
        "vsupply vdd 0 {vdd}",
        f"ipumpbias vdd pumpbias {DETECTOR_BIAS}",
        f"idacbias vdd dacbias {DETECTOR_BIAS}",
        f"iotabias vdd otabias {DETECTOR_BIAS}",
        "vreference reference 0 dc 0 ac 1",
        "rreference reference 0 1k noisy=0",
        "* pump and feedback DAC into a held virtual ground",
        f"vup up 0 dc {vdd}",
        "vupb upb 0 dc 0",
        f"vdn dn 0 dc {vdd}",
        "vdnb dnb 0 dc 0",
        "xpump up upb dn dnb groundp groundn pumpbias vdd 0 charge_pump",
        f"vq q 0 dc {vdd}",
        "vqb qb 0 dc 0",
        "xdac q qb groundp groundn dacbias vdd 0 fb_dac",
        f"vgroundp groundp 0 dc {half}",
        f"vgroundn groundn 0 dc {half}",
        "bsense sense 0 v = (i(vgroundp) - i(vgroundn))/2",
        "* first integrator alone, held at its operating point by noiseless resistors below 10 kHz",
        "xintegrator inp inn statep staten otabias 0 vdd 0 noise_integrator",
        "rdcp inp staten 10meg noisy=0",
        "rdcn inn statep 10meg noisy=0",
        "itest inn inp dc 0 ac 1",
        "* detector and pump for the reset pulse, edges behind 50 ohm and a kit buffer",
        "vedge edgesource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)",
        "redgeref edgesource edgeref 50",
        "redgediv edgesource edgediv 50",
        "xrefbuffer edgeref 0 0 vdd vdd pulseref sky130_fd_sc_hd__buf_2",
        "xdivbuffer edgediv 0 0 vdd vdd pulsediv sky130_fd_sc_hd__buf_2",
        "xpfd pulseref pulsediv 0 pulseup pulseupb pulsedn pulsednb pulsewin vdd 0 pfd",
        f"ipulsebias vdd pulsebias {DETECTOR_BIAS}",
        "xpulsepump pulseup pulseupb pulsedn pulsednb pulsep pulsen pulsebias vdd 0 charge_pump",
        f"vpulsep pulsep 0 dc {half}",
        f"vpulsen pulsen 0 dc {half}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "let current = (i(vgroundp) - i(vgroundn))/2",
        'echo "pump_both = $&current"',
        "alter vdn dc = 0",
        f"alter vdnb dc = {vdd}",
        "op",
        "let current = i(vgroundp)",
        'echo "pump_up = $&current"',
        f"alter vdn dc = {vdd}",
        "alter vdnb dc = 0",
        "alter vup dc = 0",
        f"alter vupb dc = {vdd}",
        "op",
        "let current = -i(vgroundn)",
        'echo "pump_down = $&current"',
        "alter vdn dc = 0",
        f"alter vdnb dc = {vdd}",
        "destroy all",
        f"noise v(sense) vreference dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e} 1",
        "setplot noise1",
        "write noise_detector_off.raw",
        "destroy all",
        f"alter vup dc = {vdd}",
        "alter vupb dc = 0",
        f"alter vdn dc = {vdd}",
        "alter vdnb dc = 0",
        f"noise v(sense) vreference dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e} 1",
        "setplot noise1",
        "write noise_detector_on.raw",
        "destroy all",
        f"noise v(statep,staten) itest dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e}",
        "setplot noise1",
        "write noise_integrator.raw",
        "destroy all",
        "tran 2p 14n 11n 5p",
        "let high = integ(v(pulseup) gt v(vdd)/2)",
        "let width = high[length(high) - 1]",
        'echo "reset_width = $&width"',
        ".endc",
    ]
    return lines


def tune_lines(vdd):
    code = round(TUNE_CODE_VOLTS / vdd * 1024)
    codes = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    lines = ["vsupply vdd 0 {vdd}", "vreference reference 0 dc 0 ac 1", "rreference reference 0 1k noisy=0"]
    for bit in range(10):
        lines.append(f"vcode{bit} source{bit} 0 dc {vdd if code >> bit & 1 else 0}")
        lines.append(f"xdrive{bit} source{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        f"xtune {codes} vtune vdd 0 tune_dac",
        f"cvtune vtune 0 {VARACTOR_LOAD}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"noise v(vtune) vreference dec {POINTS_PER_DECADE} {LOW_HZ / 2:.6e} {HIGH_HZ * 2:.6e}",
        "setplot noise1",
        "write noise_tune.raw",
        ".endc",
    ]
    return lines


def density(raw, name, frequency):
    if name not in raw or "frequency" not in raw:
        raise ValueError(f"the noise run gives no {name}")
    values = raw[name] ** 2
    if np.any(values <= 0):
        raise ValueError(f"{name} holds a density that is not positive")
    return np.exp(np.interp(np.log(frequency), np.log(raw["frequency"]), np.log(values)))


def device_density(raw, instance, frequency):
    """Sum of the device totals under one instance, leaving out each device's own components."""
    keys = set(raw)
    names = [name for name in raw if name.startswith("onoise.") and f".{instance}." in name
             and name.rsplit(".", 1)[0] not in keys]
    if not names or "frequency" not in raw:
        raise ValueError(f"the noise run gives no device under {instance}")
    total = sum(raw[name] ** 2 for name in names)
    if np.any(total <= 0):
        raise ValueError(f"the devices under {instance} give a density that is not positive")
    return np.exp(np.interp(np.log(frequency), np.log(raw["frequency"]), np.log(total)))


def oscillator_noise(deck, band, cycle, netlist):
    """Noise of the core at the cycle's bias points, and of its slow nodes at the mean point.

    The flicker of a transistor on the tank goes through the cycle's sensitivity. The tail's and the
    bias mirror's go through the pushing instead, which also holds the amplitude's effect on the
    varactors, so they are left out here.
    """
    ports, devices = core_devices(netlist)
    tank = {"tankp", "tankn"}
    on_tank = {instance: {core_node(name, ports) for name in pair} for instance, pair in devices.items()}
    on_tank = {instance: pair for instance, pair in on_tank.items() if pair & tank}
    nodes = sorted(set().union(*on_tank.values()) - {"0", "vddcore"})
    text = deck.run("noise_bias", "\n".join(bias_point_lines(deck.vdd, band, 1 / cycle["period"], cycle, nodes)))
    names = [f"transfer_{j}_{k}" for j in range(BIAS_POINTS) for k in range(len(nodes))]
    transfer = measure.read_figures(text, names)

    def node_transfer(j, name):
        node = core_node(name, ports)
        return 0.0 if node in ("0", "vddcore") else transfer[f"transfer_{j}_{nodes.index(node)}"]

    white = np.zeros(BIAS_POINTS)
    amplitudes = {}
    for j in range(BIAS_POINTS):
        raw = read_raw(deck.directory / f"noise_bias{j}.raw")
        if "onoise_spectrum" not in raw or len(raw["onoise_spectrum"]) != 2:
            raise ValueError(f"bias point {j} gives no output noise at both frequencies")
        white[j] = raw["onoise_spectrum"][1] ** 2
        for name, values in raw.items():
            parts = name.split(".")
            if name.startswith("onoise.") and parts[-1] == "1overf" and len(parts) > 3 and parts[2] == "xvco":
                instance = parts[3]
                if instance not in devices:
                    raise ValueError(f"the noise run names {instance}, which the core does not hold")
                if instance not in on_tank:
                    continue
                drain, source = devices[instance]
                gain = node_transfer(j, source) - node_transfer(j, drain)
                amplitudes.setdefault(instance, np.zeros(BIAS_POINTS))[j] = (
                    math.copysign(math.sqrt(values[0] ** 2 * FLICKER_HZ), gain))
    if not amplitudes or np.any(white <= 0):
        raise ValueError("the bias points give no flicker noise or a white density that is not positive")
    tail = measure.read_figures(text, ["tail_current", "tail_pushed"])
    return {"white": white, "amplitudes": amplitudes, "tail": tail,
            "varactor": read_raw(deck.directory / "noise_varactor.raw"),
            "tail_noise": read_raw(deck.directory / "noise_tail.raw")}


def local_floor(power):
    padded = np.pad(power, TONE_NEIGHBOURS, mode="reflect")
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * TONE_NEIGHBOURS + 1)
    return np.median(windows, axis=1)


def tone_frequency(weighted, k, zoom=16):
    """Frequency of the line at bin k, in cycles a sample, from the windowed transform padded zoom times."""
    length = len(weighted)
    power = np.abs(np.fft.rfft(weighted, zoom * length)) ** 2
    best = int(np.argmax(power[zoom * k - zoom:zoom * k + zoom + 1])) + zoom * k - zoom
    best = min(max(best, 1), len(power) - 2)
    left, middle, right = np.log(power[best - 1:best + 2] + 1e-300)
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (best + float(np.clip(shift, -1, 1))) / (zoom * length)


def remove_tones(samples):
    """The series with its tones taken out, and each line as (cycles a sample, peak amplitude).

    Each pass finds the local peaks of the whole run's Hann spectrum that stand TONE_MARGIN over their
    neighbours, fits them together by least squares at their interpolated frequencies and subtracts them.
    Lines still standing out after the last pass stay in the series, so they count as noise.
    """
    residual = np.asarray(samples, dtype=float) - np.mean(samples)
    length = len(residual)
    window = np.hanning(length)
    index = np.arange(length)
    lines = []
    for _ in range(TONE_PASSES):
        weighted = residual * window
        power = np.abs(np.fft.rfft(weighted)) ** 2
        # the first two bins hold what is left of the run's mean and trend, so they neither count nor set a floor
        ratio = power[2:] / np.maximum(local_floor(power[2:]), 1e-300)
        peaks = np.nonzero((ratio[1:-1] >= TONE_MARGIN) & (ratio[1:-1] > ratio[:-2]) & (ratio[1:-1] >= ratio[2:]))[0]
        if peaks.size == 0:
            break
        peaks = peaks[np.argsort(ratio[peaks + 1])[::-1][:TONE_LIMIT]] + 3
        frequencies = [tone_frequency(weighted, int(k)) for k in peaks]
        angles = 2 * math.pi * np.outer(index, frequencies)
        basis = np.concatenate([np.cos(angles), np.sin(angles)], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, residual, rcond=None)
        residual = residual - basis @ coefficients
        amplitudes = np.hypot(coefficients[:len(peaks)], coefficients[len(peaks):])
        lines += list(zip(frequencies, amplitudes.tolist()))
    return residual, lines


def merge_tones(tones, length, rate_hz):
    """Tones within the main lobe of each other as one, at the strongest one's frequency, in Hz and s rms."""
    merged = []
    for frequency, amplitude in sorted(tones, key=lambda tone: -tone[1]):
        for entry in merged:
            if abs(entry["cycles"] - frequency) * length <= TONE_LOBE_BINS:
                entry["power"] += amplitude**2 / 2
                break
        else:
            merged.append({"cycles": frequency, "power": amplitude**2 / 2})
    return sorted(({"hz": entry["cycles"] * rate_hz, "rms_s": math.sqrt(entry["power"])} for entry in merged),
                  key=lambda tone: tone["hz"])


def tdc_line(tdc_phase, frequency):
    """Density of the TDC side's time error in s^2/Hz with its tones taken out, the tones, and what is missing.

    The tones are taken out of the series before the density is averaged, so the density holds the noise
    alone and each tone is returned in Hz and seconds rms.
    """
    if tdc_phase is None:
        return None, [], "TDC side: no sample-level time error was given, so its quantization is not in the total"
    samples = np.asarray(tdc_phase, dtype=float)
    if samples.ndim != 1 or len(samples) < MINIMUM_CYCLES:
        raise ValueError(f"the sample-level time error must be a run of {MINIMUM_CYCLES} cycles or more")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the sample-level time error holds values that are not finite")
    residual, found = remove_tones(samples)
    tones = merge_tones(found, len(samples), REFERENCE_HZ)
    bins, power = welch(residual, REFERENCE_HZ, SEGMENT_CYCLES)
    result = np.exp(np.interp(np.log(frequency), np.log(bins), np.log(np.maximum(power, 1e-300))))
    if bins[0] > frequency[0]:
        return result, tones, f"TDC side: the time error resolves {bins[0]:.0f} Hz, and is held flat below it"
    return result, tones, None


def tone_dbc(rms_s, carrier_hz):
    """Level of each sideband of a tone of the time error, in dBc."""
    return 10 * math.log10((2 * math.pi * carrier_hz * rms_s) ** 2 / 2)


def devices(directory, header, netlist, corner):
    """Device noise of the corner's oscillator, detector side and tune DAC, from .noise and impulse sensitivity,
    free of any loop, so that one set of runs serves every trimmed loop of a bench."""
    if corner not in CHIRP_BAND:
        raise ValueError(f"no chirp band is known for corner {corner}")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = Deck(directory, header, netlist)
    band = CHIRP_BAND[corner]
    frequency = np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 150)

    # oscillator
    cycle = oscillator_cycle(deck, band)
    phases, steps = oscillator_kicks(deck, band, cycle["period"])
    coefficients = fourier_fit(phases, steps)
    sensitivity = fourier_value(coefficients, cycle["phases"])
    core = oscillator_noise(deck, band, cycle, netlist)
    tail_step = core["tail"]["tail_pushed"] - core["tail"]["tail_current"]
    if tail_step <= 0:
        raise SimulationError("a larger bias gives no more tail current")
    pushing = cycle["pushed_hz"] / tail_step
    white_coefficient = float(np.mean(sensitivity**2 * core["white"]))
    flicker_coefficient = float(sum(np.mean(sensitivity * a) ** 2 for a in core["amplitudes"].values()))
    omega = 2 * math.pi * frequency

    # pump, first integrator and feedback DAC
    text = deck.run("noise_detector", "\n".join(detector_lines(deck.vdd)))
    figures = measure.read_figures(text, ["pump_up", "pump_down", "reset_width"])
    pump = (figures["pump_up"] - figures["pump_down"]) / 2
    if pump <= 0 or figures["reset_width"] <= 0:
        raise SimulationError("the pump gives no current or the detector no reset pulse")
    on_fraction = (figures["reset_width"] + RESIDUAL_PERIODS * cycle["period"] / 2) * REFERENCE_HZ
    on = read_raw(directory / "noise_detector_on.raw")
    off = read_raw(directory / "noise_detector_off.raw")
    currents = {
        "pump": (on_fraction * device_density(on, "xpump", frequency)
                 + (1 - on_fraction) * device_density(off, "xpump", frequency)),
        "feedback_dac": device_density(off, "xdac", frequency),
        "integrator": density(read_raw(directory / "noise_integrator.raw"), "inoise_spectrum", frequency),
    }

    # tune DAC and filter
    deck.run("noise_tune", "\n".join(tune_lines(deck.vdd)))
    return {
        "corner": corner,
        "frequency": frequency,
        "oscillator_hz": 1 / cycle["period"],
        "amplitude_v": cycle["amplitude"],
        "coefficients": coefficients,
        "thermal_free": white_coefficient / omega**2,
        "flicker_free": flicker_coefficient / omega**2 / frequency,
        "tail_free": pushing**2 * device_density(core["tail_noise"], "xvco", frequency) / frequency**2,
        "varactor_volts": density(core["varactor"], "onoise_spectrum", frequency),
        "tail_step_a": tail_step,
        "pushing_hz_per_a": pushing,
        "currents": currents,
        "pump_current_a": pump,
        "reset_width_s": figures["reset_width"],
        "pump_on_fraction": on_fraction,
        "tune_volts": density(read_raw(directory / "noise_tune.raw"), "onoise_spectrum", frequency),
        "cpu_seconds_by_deck": dict(deck.cpu_seconds),
    }


def through_loop(device, closed_loop, tdc_phase=None):
    """Integrated jitter and phase noise of one closed loop from the corner's device noise and the loop's own
    TDC-side time error."""
    frequency = device["frequency"]
    oscillator_hz = device["oscillator_hz"]
    check_transfer(closed_loop, CARRIER_HZ)
    loop = transfers(closed_loop, frequency)
    tdc_seconds, tones, note = tdc_line(tdc_phase, frequency)
    varactor_volts = device["varactor_volts"]
    varactor_free = varactor_volts * np.abs(loop["tune"] / loop["oscillator"]) ** 2
    suppression = np.abs(loop["oscillator"]) ** 2
    parts = {"thermal": device["thermal_free"] * suppression, "flicker": device["flicker_free"] * suppression,
             "tail_pushing": device["tail_free"] * suppression,
             "varactor_bias": varactor_volts * np.abs(loop["tune"]) ** 2}
    detector_parts = {name: value / (device["pump_current_a"] * REFERENCE_HZ) ** 2 * np.abs(loop["detector"]) ** 2
                      for name, value in device["currents"].items()}
    sources = {
        "oscillator": sum(parts.values()),
        "detector": sum(detector_parts.values()),
        "tune": device["tune_volts"] * np.abs(loop["tune"]) ** 2,
    }
    if tdc_seconds is not None:
        sources["tdc"] = (2 * math.pi * oscillator_hz) ** 2 * tdc_seconds
    in_band = [tone for tone in tones if LOW_HZ <= tone["hz"] <= HIGH_HZ]
    strongest = max(in_band, key=lambda tone: tone["rms_s"], default=None)
    left_out = [note] if note else []
    left_out += [
        "cancellation DAC: it dispenses charge from a switched capacitor, whose sampled noise .noise cannot give",
        "divider, buffers and reference input: no deck of theirs is in the estimate",
        "tune DAC's delta-sigma quantization: it is the sample-level model's to give",
        "bias cell: the core, pump and DACs run from ideal 20 uA sources",
    ]
    result = combine(frequency, sources, oscillator_hz)
    result["oscillator_parts_ps"] = {name: jitter_seconds(frequency, value, oscillator_hz) * 1e12
                                     for name, value in parts.items()}
    result["detector_parts_ps"] = {name: jitter_seconds(frequency, value, oscillator_hz) * 1e12
                                   for name, value in detector_parts.items()}
    free = device["thermal_free"] + device["flicker_free"] + device["tail_free"] + varactor_free
    coefficients = device["coefficients"]
    result.update({
        "corner": device["corner"],
        "source": "model estimate from .noise and impulse sensitivity, not from a noisy simulation",
        "left_out": left_out,
        "oscillator_hz": oscillator_hz,
        "amplitude_v": device["amplitude_v"],
        "tail_step_a": device["tail_step_a"],
        "pushing_hz_per_a": device["pushing_hz_per_a"],
        "sensitivity_rms_rad_per_c": float(np.sqrt(np.mean(fourier_value(coefficients, np.arange(64) / 64) ** 2))),
        "sensitivity_dc_rad_per_c": float(coefficients[0]),
        "free_running_1m_dbc": float(dbc(np.interp(1e6, frequency, free))),
        "pump_current_a": device["pump_current_a"],
        "reset_width_s": device["reset_width_s"],
        "pump_on_fraction": device["pump_on_fraction"],
        "tones": [{"khz": tone["hz"] / 1e3, "dbc": tone_dbc(tone["rms_s"], oscillator_hz)} for tone in in_band],
        "tone_khz": strongest["hz"] / 1e3 if strongest else None,
        "tone_dbc": tone_dbc(strongest["rms_s"], oscillator_hz) if strongest else None,
        "jitter_tones_ps": math.sqrt(sum(tone["rms_s"] ** 2 for tone in in_band)) * 1e12,
        "cpu_seconds": sum(device["cpu_seconds_by_deck"].values()),
        "cpu_seconds_by_deck": device["cpu_seconds_by_deck"],
        "frequency_hz": frequency.tolist(),
        "spectra_dbc": {name: dbc(value).tolist() for name, value in {**sources, **parts}.items()},
        "free_running_dbc": dbc(free).tolist(),
        "total_dbc": dbc(sum(sources.values())).tolist(),
    })
    return result


def estimate(directory, header, netlist, corner, closed_loop, tdc_phase=None):
    """Integrated jitter and phase noise of the closed loop, estimated from .noise and impulse sensitivity."""
    if corner not in CHIRP_BAND:
        raise ValueError(f"no chirp band is known for corner {corner}")
    # a short or garbled time error fails before any deck runs
    tdc_line(tdc_phase, np.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 150))
    return through_loop(devices(directory, header, netlist, corner), closed_loop, tdc_phase)
