import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fits, measure  # noqa: E402

REFERENCE_HZ = 100e6
INTEGER = 27
FRACTION = round(0.8 * 65536)
WORD = INTEGER + FRACTION / 65536
CARRIER_HZ = WORD * REFERENCE_HZ
FIRST_BAND = 8
FIRST_PSTEP = 4
BAND_STEP_HZ = 27e6
PROPORTIONAL_HZ = 2.3e6
INTEGRAL_HZ_PER_CYCLE = 10e3
INITIAL_PHASE_PS = 30.0
# the tune DAC's ladder starts from code 0 in the operating point, and the reset lasts until its filter settles
RESET_RELEASE_NS = 80
TEN_CYCLE_RELEASE_NS = 10
SETTLING_STEP_NS = 0.1
STEPS_PER_CYCLE = 50
LOCK_WINDOW_US = 0.5
REFERENCE_BUFFER_NS = 0.1
MODULUS_SAMPLE_NS = 2.0
TEN_CYCLES = 10
LEVELS = ("tdc", "divider", "coil")
# the cancellation's gain at each corner, 256 for one, from bench tdc_fractional until the LMS trains it
CANCEL_GAIN = {"tt": 192, "ss_hot": 169, "ff_cold": 253}
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BIAS = {"pump": 0, "cancel": 1, "tdc": range(2, 9), "vco": 9, "buffer_out": 10, "buffer_divider": 11, "divider": 12}

OUTPUTS = (
    ["loop_hold"]
    + [f"band{i}" for i in range(3, -1, -1)]
    + [f"pstep{i}" for i in range(2, -1, -1)]
    + [f"ptap{i}" for i in range(7, -1, -1)]
    + [f"code{i}" for i in range(9, -1, -1)]
    + [f"mod{i}" for i in range(3, -1, -1)]
    + [f"cancel{i}" for i in range(6, -1, -1)]
    + ["dither", "tdc_rst"]
    + [f"e{i}" for i in range(17, -1, -1)]
)
BUFFERED = [name for name in OUTPUTS if not name.startswith("e")]
PTAPS = " ".join(f"ptap{i}" for i in range(7, -1, -1))
CODES = " ".join(f"code{i}" for i in range(9, -1, -1))
CANCEL = " ".join(f"cancel{i}" for i in range(6, -1, -1))
ERRORS = " ".join(f"e{i}" for i in range(17, -1, -1))
BANDS = " ".join(f"band{i}" for i in range(3, -1, -1))
PSTEPS = " ".join(f"pstep{i}" for i in range(2, -1, -1))
MODS = " ".join(f"mod{i}" for i in range(3, -1, -1))


class Corner:
    def __init__(self):
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def run_ngspice(corner, name, body, reuse=False, seed=False):
    deck = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    if reuse and log.exists():
        return log.read_text(), 0.0
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS if f"spice/{level}.spice" not in body]
    if "sky130_fd_sc_hd.spice" not in corner.header.read_text():
        includes.append(f".include {os.path.expandvars(STANDARD_CELLS)}")
    deck.write_text(f"{name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=corner.directory,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.time() - started
    text = log.read_text() if log.exists() else ""
    # the varactor and resistor models overflow in early operating-point iterations, which ngspice recovers from
    errors = [line for line in text.splitlines() if (line.lower().startswith("error") or "fatal" in line.lower())
              and "out of range for cosh" not in line and "out of range for ^" not in line]
    if result.returncode != 0 or errors or "Simulation interrupted" in text:
        raise RuntimeError(f"ngspice failed on {name}: " + "; ".join(errors[:3] or [result.stderr[-300:]]))
    # a fallback operating point depends on incidental settings, so the run has no defined start
    if fallbacks(text) and not seed:
        raise RuntimeError(f"the operating point of {name} fell back: " + "; ".join(fallbacks(text)[:3]))
    return text, seconds


def fallbacks(text):
    return [line.strip() for line in text.splitlines()
            if "stepping failed" in line.lower() or "transient op started" in line.lower()]


class Preset:
    """Band, step size and codes that the band search and trim would leave, found from the oscillator's own runs."""

    def __init__(self, corner, reuse):
        first, first_seconds = self.tuning(corner, FIRST_BAND, FIRST_PSTEP, "oscillator_first", reuse)
        middle = np.interp(0.9, fits.VTUNE_POINTS, first["tuning"])
        self.band = int(np.clip(FIRST_BAND + round((middle - CARRIER_HZ) / BAND_STEP_HZ), 0, 15))
        tap_hz = (first["high"] - first["low"]) / 8
        self.pstep = int(np.clip(round(FIRST_PSTEP * PROPORTIONAL_HZ / (8 * tap_hz)), 1, 7))
        final, seconds = self.tuning(corner, self.band, self.pstep, "oscillator_fit", reuse)
        self.cpu_seconds = first_seconds + seconds

        # the tuning points are taken with every tap low, and the loop holds four taps high on average
        tap_hz = (final["high"] - final["low"]) / 8
        self.fit = fits.OscillatorFit(fits.VTUNE_POINTS, final["tuning"], final["high"], final["low"],
                                      CARRIER_HZ - 4 * tap_hz)
        self.vtune = self.fit.vtune_for(CARRIER_HZ - 4 * self.fit.tap_hz)
        zero, lsb, dac_seconds = self.tune_dac(corner, round(self.vtune / corner.vdd * 1024), reuse)
        self.cpu_seconds += dac_seconds
        self.accumulator = round((self.vtune - zero) / lsb * 65536)
        self.vtune_held = zero + lsb * (self.accumulator >> 16)
        dac_step_hz = self.fit.gain(self.vtune) * lsb
        self.gain = round(INTEGRAL_HZ_PER_CYCLE / dac_step_hz * 65536)

    @staticmethod
    def tune_dac(corner, code, reuse):
        """Static transfer of the tune DAC around a code, from two operating points."""
        codes = (code - 8, code + 8)
        lines = ["vsupply vdd 0 {vdd}"]
        for bit in range(10):
            lines.append(f"vcode{bit} source{bit} 0 0")
            lines.append(f"xdrive{bit} source{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
        lines += [f"xtune {CODES} vtune vdd 0 tune_dac", "cvtune vtune 0 1p", ".control", "set num_threads=1"]
        for index, value in enumerate(codes):
            for bit in range(10):
                lines.append(f"alter vcode{bit} dc = {corner.vdd if value >> bit & 1 else 0}")
            lines += ["op", f"echo tune_v{index} = $&v(vtune)"]
        lines.append(".endc")
        text, seconds = run_ngspice(corner, "tune_dac_transfer", "\n".join(lines), reuse)
        figures = measure.read_figures(text, ["tune_v0", "tune_v1"])
        lsb = (figures["tune_v1"] - figures["tune_v0"]) / (codes[1] - codes[0])
        return figures["tune_v0"] - lsb * codes[0], lsb, seconds

    @staticmethod
    def tuning(corner, band, pstep, name, reuse):
        deck = (ROOT / "benches" / "vco_tune.sp").read_text().split("\n", 1)[1]
        default = ".param band_code=8 pstep_code=4"
        if default not in deck:
            raise RuntimeError("benches/vco_tune.sp no longer sets band_code and pstep_code as expected")
        deck = deck.replace("$ROOT", str(ROOT)).replace(".end\n", "\n")
        deck = deck.replace(default, f".param band_code={band} pstep_code={pstep}")
        text, seconds = run_ngspice(corner, name, deck, reuse)
        figures = measure.read_figures(text, fits.tuning_names() + ["f_taps_high_ghz", "f_taps_low_ghz"])
        return {
            "tuning": [figures[n] * 1e9 for n in fits.tuning_names()],
            "high": figures["f_taps_high_ghz"] * 1e9,
            "low": figures["f_taps_low_ghz"] * 1e9,
        }, seconds


def compile_logic(corner, preset, sampled, cancel_gain=256):
    vvp = corner.directory / f"loop_cosim_{'sampled' if sampled else 'direct'}.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_cosim.sv")]
    parameters = {"INTEGER": INTEGER, "FRACTION": FRACTION, "GAIN": preset.gain, "PRESET": preset.accumulator,
                  "BAND": preset.band, "PSTEP": preset.pstep, "CANCEL": cancel_gain, "DITHER": 1,
                  "SAMPLED": int(sampled)}
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(vvp)]
    command += [f"-Ploop_cosim.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + sources, check=True, capture_output=True, text=True)
    return vvp


def common(corner, vvp, reference_delay_ns, loaded):
    vdd = corner.vdd
    lines = [
        f".param vdd={vdd}",
        f".include {ROOT}/benches/behavioural.spice",
        "vsupply vdd 0 {vdd}",
        "* reference through its source impedance",
        f"vreference reference_source 0 pulse(0 {{vdd}} {reference_delay_ns}n 100p 100p 4.9n 10n)",
        "rreference reference_source reference_in 50",
        "* the detector, the modulator and the logic each take the reference from a buffer of their own,",
        "* so the modulator's clock load does not delay the detector's edge",
        "xreference reference_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xreference_pfd reference_in 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2",
        "xreference_tdc reference_in 0 0 vdd vdd ref_tdc sky130_fd_sc_hd__buf_2",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {{vdd}})",
        "* logic",
        "abridge_in [ref div reset_source q] [d_ref d_div d_reset d_bit] bridge_in",
        f"acosim [d_ref d_div d_reset d_bit] [{' '.join('d_' + n for n in OUTPUTS)}] null cosim",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f'.model cosim d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=1e-12)',
        "* logic outputs through kit buffers",
        f"abridge_out [{' '.join('d_' + n for n in OUTPUTS)}] "
        f"[{' '.join(n if n.startswith('e') else 'l_' + n for n in OUTPUTS)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
    ]
    for name in BUFFERED:
        if name == "tdc_rst":
            # the logic's outputs are all low in the operating point, where the tdc's integrators have no
            # DC path unless they are reset, so the chip's reset also resets the tdc through a kit gate
            lines.append(f"xbuffer_{name} l_{name} reset_source 0 0 vdd vdd {name} sky130_fd_sc_hd__or2b_1")
            continue
        lines.append(f"xbuffer_{name} l_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        if name not in loaded:
            lines.append(f"cload_{name} {name} 0 2f")
    return lines


def bias_cell(loads=False, keep=()):
    used = {BIAS["pump"], BIAS["cancel"], BIAS["vco"], BIAS["buffer_out"], BIAS["buffer_divider"], BIAS["divider"]}
    used |= set(BIAS["tdc"])
    outputs = " ".join(f"ibias{i}" if i in used else "0" for i in range(15, -1, -1))
    lines = [f"xbias vdd {outputs} vdd 0 bias"]
    if loads:
        kept = {BIAS[block] for block in keep}
        for i in sorted(used - kept):
            lines.append(f"xbias_load{i} ibias{i} ibias{i} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1")
    return lines


def operating_point(corner, vvp, name, reuse):
    """The state of every node while the logic holds the loop in reset, for runs that start with uic.

    The whole loop's operating point fails even with the logic's outputs held at their reset levels, while the
    oscillator side and the detector side each converge on their own once every node has a shunt to ground.
    The sides meet at div, which the detector side takes from the oscillator side, and at the bias cell's outputs,
    where each side loads the other side's outputs with stand-ins whose values are left out of the whole loop.
    """
    lines = common(corner, vvp, 5, set(BUFFERED))

    # reset levels of the logic's outputs
    bridge = next(line for line in lines if line.startswith("abridge_out"))
    outputs = bridge.split("[")[2].split("]")[0].split()
    deck = lines + ["vdivider_hold div 0 0", "vq_hold q 0 0", ".control", "set num_threads=1", "tran 1p 1n",
                    "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {name}_logic.txt " + " ".join(f"v({node})" for node in outputs), ".endc"]
    run_ngspice(corner, f"{name}_logic", "\n".join(deck), reuse)
    table = measure.read_table(corner.directory / f"{name}_logic.txt")
    levels = {node: table[f"v({node})"][-1] for node in outputs}
    unknown = [node for node, level in levels.items() if 0.01 * corner.vdd < level < 0.99 * corner.vdd]
    if unknown:
        raise RuntimeError("the logic leaves " + ", ".join(unknown) + " unknown in reset")
    held = [line for line in lines if not line.startswith(("abridge", "acosim", ".model bridge", ".model cosim"))]
    held += [f"vlogic_{node} {node} 0 {corner.vdd if level > corner.vdd / 2 else 0}" for node, level in levels.items()]
    # the shunt stays out of the runs, where it would take out the varactors above 160 MHz: the kit's model
    # keeps their charge as the current of a one henry inductor, which the shunt bypasses
    held.append(".options rshunt=1e9")

    def solve(side, blocks, guess=None):
        part = f"{name}_{side}" + ("_seeded" if guess else "")
        nodeset = [f"v({node})={value:.10g}" for node, value in (guess or {}).items()]
        nodeset = [".nodeset " + " ".join(nodeset[i:i + 16]) for i in range(0, len(nodeset), 16)]
        text, _ = run_ngspice(corner, part, "\n".join(held + blocks + nodeset + [
            ".control", "set num_threads=1", "op", f"print all > {part}.txt", ".endc"]), reuse, seed=not guess)
        nodes, inductors = {}, {}
        for line in (corner.directory / f"{part}.txt").read_text().splitlines():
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

    def converged(side, blocks):
        nodes, inductors, fell_back = solve(side, blocks)
        if not fell_back:
            return nodes, inductors
        # at ff_cold the varactor models overflow in the first iterations and gmin stepping fails, so the
        # source-stepped solution only seeds a second solve, which must converge with no failed stepping
        nodes, inductors, _ = solve(side, blocks, guess=nodes)
        return nodes, inductors

    # oscillator side, then the detector side from its div
    detector_bias = {f"ibias{i}" for i in (BIAS["pump"], BIAS["cancel"], *BIAS["tdc"])}
    oscillator, inductors = converged("oscillator", oscillator_and_divider() + bias_cell(
        loads=True, keep=("vco", "buffer_out", "buffer_divider", "divider")) + ["vq_hold q 0 0"])
    detector_side = [line for line in detector_blocks(set()) if not line.startswith("xtune ")]
    detector_side += [line for line in bias_cell(loads=True)
                      if line.startswith("xbias_load") and line.split()[1] not in detector_bias]
    detector, _ = converged("detector", detector_side + [f"vdivider_hold div 0 {oscillator['div']}"])

    loop = {node: value for node, value in oscillator.items() if node not in detector_bias}
    for node, value in detector.items():
        loop.setdefault(node, value)
    return {"oscillator": oscillator, "loop": loop, "inductors": inductors}


STAND_INS = ("pfd", "charge_pump", "cancel_dac", "tdc", "tune_dac")


def detector_blocks(behavioural):
    tdc_bias = " ".join(f"ibias{i}" for i in BIAS["tdc"])
    lines = bias_cell() + [
        "* the sense sources measure the charge that reaches the modulator",
        "vsense_p charge_p tdc_p 0",
        "vsense_n charge_n tdc_n 0",
    ]
    choices = {
        "pfd": ("xpfd ref_pfd div up upb dn dnb win vdd 0 beh_pfd", "xpfd ref_pfd div up upb dn dnb win vdd 0 pfd"),
        "charge_pump": (f"xpump up upb dn dnb charge_p charge_n ibias{BIAS['pump']} vdd 0 beh_charge_pump",
                        f"xpump up upb dn dnb charge_p charge_n ibias{BIAS['pump']} vdd 0 charge_pump"),
        "cancel_dac": (f"xcancel {CANCEL} win charge_p charge_n ibias{BIAS['cancel']} vdd 0 beh_cancel_dac",
                       f"xcancel {CANCEL} win charge_p charge_n ibias{BIAS['cancel']} vdd 0 cancel_dac"),
        "tdc": ("xtdc tdc_p tdc_n ref_tdc dither tdc_rst q qb vdd 0 beh_tdc\n" + "\n".join(
            f"rtdc_bias{i} ibias{i} 0 30k" for i in BIAS["tdc"]),
                f"xtdc tdc_p tdc_n ref_tdc dither tdc_rst q qb {tdc_bias} vdd 0 tdc"),
        "tune_dac": (f"xtune {CODES} vtune vdd 0 beh_tune_dac", f"xtune {CODES} vtune vdd 0 tune_dac"),
    }
    for block, (stand_in, transistors) in choices.items():
        lines.append(stand_in if block in behavioural else transistors)
    return lines


def settling(corner, preset, vvp, behavioural, stop_us, reuse):
    fit = preset.fit
    theta0 = -INITIAL_PHASE_PS * 1e-12 * CARRIER_HZ
    f0 = fit.frequency(fit.middle) + 4 * fit.tap_hz
    c = fit.coefficients
    loaded = {f"ptap{i}" for i in range(8)} | {f"code{i}" for i in range(10)} | {f"cancel{i}" for i in range(7)}
    lines = common(corner, vvp, 5, loaded | {"dither", "tdc_rst"})
    lines += [
        "* oscillator and divider in the phase domain, fitted to this corner's oscillator runs",
        f"xoscillator vtune {PTAPS} {ERRORS} loop_hold div_model vdd 0 osc_divider_phase fc={CARRIER_HZ}"
        f" vmid={fit.middle} f0={f0} k1={c[1]} k2={c[2]} k3={c[3]} ftap={fit.tap_hz} theta0={theta0}"
        " sawstart=0.05n",
        "xdivider div_model 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
    ]
    lines += detector_blocks(behavioural)
    lines += [
        "* the tune filter starts at the preset code that the logic shows while it holds the loop",
        f".ic v(xtune.ladder)={preset.vtune_held} v(vtune)={preset.vtune_held}",
        "* the step is short enough that the detector's pulses are timed well at the default tolerance",
        ".options method=trap klu",
        f".tran 1n {stop_us}u 0 {SETTLING_STEP_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settling.txt v(ref) v(q) v(xoscillator.theta) v(vtune) v(loop_hold) i(vsense_p) i(vsense_n)",
        ".endc",
    ]
    text, seconds = run_ngspice(corner, "settling", "\n".join(lines), reuse)
    table = measure.read_table(corner.directory / "settling.txt")
    t = table["time"]

    # the tdc is released only from the preset tune voltage, so the start is the same in every run
    releases = measure.crossings(t, table["v(loop_hold)"], corner.vdd / 2, rising=False)
    if len(releases) == 0:
        raise RuntimeError("the tdc is never released")
    release = releases[0]
    release_error_mv = (np.interp(release, t, table["v(vtune)"]) - preset.vtune_held) * 1e3
    if abs(release_error_mv) > 0.5:
        raise RuntimeError(f"vtune is {release_error_mv:.2f} mV from its preset at the tdc's release")
    edges = measure.crossings(t, table["v(ref)"], corner.vdd / 2)
    edges = edges[edges > (RESET_RELEASE_NS + 120) * 1e-9]
    if edges[-1] - edges[0] < LOCK_WINDOW_US * 1e-6:
        raise RuntimeError("the settling run is too short to judge lock")
    bit_values = measure.bits(t, table["v(q)"], edges, corner.vdd)
    theta = measure.sample(t, table["v(xoscillator.theta)"], edges)
    phase_ps = -(theta + theta0) / CARRIER_HZ * 1e12
    window = edges > edges[-1] - LOCK_WINDOW_US * 1e-6
    charge = measure.charge_per_cycle(t, (table["i(vsense_p)"] - table["i(vsense_n)"]) / 2, edges)
    residual_ps = charge / 250e-6 * 1e12
    held = measure.lock_held(bit_values[window], phase_ps[window])
    return {
        "lock_held": int(held),
        "settling_phase_final_ps": float(np.mean(phase_ps[window])),
        "settling_phase_rms_ps": float(np.std(phase_ps[window])),
        "settling_time_us": measure.settling_time(edges, phase_ps, 20.0, np.mean(phase_ps[window])) * 1e6,
        "settling_residual_ps": float(np.sqrt(np.mean(residual_ps[window[:-1]] ** 2))),
        "settling_bit_mean": float(2 * np.mean(bit_values[window]) - 1),
        "settling_release_vtune_mv": float(release_error_mv),
        "settling_cpu_s": seconds,
    }


def oscillator_and_divider():
    tune = next(line for line in detector_blocks(set()) if line.startswith("xtune "))
    return [
        "* oscillator, coil, buffers, divider and tune DAC on transistors",
        "xcoil coilp coiln vdd coil",
        f"xvco outp outn coilp coiln vtune {BANDS} {PTAPS} {PSTEPS} ibias{BIAS['vco']} vdd 0 vco_core",
        f"xbuffer_out outp outn pad_p pad_n ibias{BIAS['buffer_out']} vdd 0 cml_buf",
        "cpad_p pad_p 0 150f",
        "cpad_n pad_n 0 150f",
        f"xbuffer_divider outp outn clock_p clock_n ibias{BIAS['buffer_divider']} vdd 0 cml_buf",
        f"xdivider clock_p clock_n {MODS} div ibias{BIAS['divider']} vdd 0 divider",
        tune,
    ]


def ten_cycle_deck(corner, vvp, start, reference_delay_ns, stop_ns, name, align=False):
    """The whole loop on transistors, or for the alignment run the oscillator side alone, from the state that
    operating_point gives.

    While the TDC is held in reset the taps and the tune code are constant, so the oscillator side runs exactly
    as in the whole loop, and the alignment run leaves out the detector side. After that the alignment run
    goes on as the free running oscillator.
    """
    loaded = set(BUFFERED) if not align else {
        n for n in BUFFERED if n.startswith(("ptap", "band", "pstep", "mod", "code"))}
    lines = common(corner, vvp, reference_delay_ns, loaded)
    lines[lines.index(next(line for line in lines if line.startswith("vreset")))] = (
        f"vreset reset_source 0 pwl(0 0 {TEN_CYCLE_RELEASE_NS}n 0 {TEN_CYCLE_RELEASE_NS + 0.1}n {{vdd}})")
    lines += oscillator_and_divider()
    if align:
        # the bit toggles each cycle, so that taps and code stay at their preset once the logic lets the loop go
        period_ns = 1e9 / REFERENCE_HZ
        lines += bias_cell(loads=True, keep=("vco", "buffer_out", "buffer_divider", "divider"))
        lines.append(f"vq_toggle q 0 pulse(0 {{vdd}} {reference_delay_ns + period_ns / 2}n 50p 50p "
                     f"{period_ns - 0.05}n {2 * period_ns}n)")
        nodes = dict(start["oscillator"])
    else:
        lines += [line for line in detector_blocks(set()) if not line.startswith("xtune ")]
        nodes = dict(start["loop"])
    # the tank is kicked so it starts at once
    nodes.update(coilp=corner.vdd + 0.2, coiln=corner.vdd - 0.2)
    items = [f"v({node})={value:.10g}" for node, value in nodes.items()]
    lines += [
        "* the reset state of every node, since the whole loop's operating point does not converge",
        *[".ic " + " ".join(items[i:i + 16]) for i in range(0, len(items), 16)],
        "* d_cosim shows every output low until its first step, so each bridge output falls and rises once at the",
        "* start, and the kit buffers pass on a dip of under 0.2 V",
        "* the step is short enough that the detector's pulses are timed well at the default tolerance",
        ".options method=trap",
        f".tran 1n {stop_ns}n 0 {1e9 / CARRIER_HZ / STEPS_PER_CYCLE:.4f}n uic",
        ".control",
        "set num_threads=1",
        "* the inductors start at their reset currents, which in the varactor models are the varactors' charges",
        *[f"alter @{inductor}[ic] = {current:.10g}" for inductor, current in start["inductors"].items()],
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(ref) v(div) v(outp) v(outn) v(q) v(tdc_rst) v(vtune) i(vsupply) "
        + " ".join(f"v({n})" for n in ["ptap7", "ptap6", "ptap5", "ptap4", "ptap3", "ptap2", "ptap1", "ptap0"])
        + " " + " ".join(f"v({n})" for n in MODS.split())
        + " " + " ".join(f"v({n})" for n in CODES.split())
        + " " + " ".join(f"v({n})" for n in ERRORS.split()),
        ".endc",
    ]
    return "\n".join(lines)


def word_at(table, names, at, vdd, signed=False):
    value = np.zeros(len(at), dtype=int)
    for name in names:
        value = 2 * value + measure.bits(table["time"], table[f"v({name})"], at, vdd)
    if signed:
        value = np.where(value >= 2 ** (len(names) - 1), value - 2 ** len(names), value)
    return value


def transistor_run(corner, vvp, cycles, name, reuse, free_running=False):
    """Every block on transistors, with the reference placed so the run starts in lock with a known phase error.

    With free_running the alignment run lasts as long as the loop's, so that it gives the free running
    oscillator over the same cycles.
    """
    vdd = corner.vdd
    period_ns = 1e9 / REFERENCE_HZ
    before = os.times()
    start = operating_point(corner, vvp, f"{name}_operating_point", reuse)

    # alignment run: the divider's edges before the loop acts do not depend on the reference phase
    first_ns = TEN_CYCLE_RELEASE_NS + 9 * period_ns
    stop = first_ns + ((cycles + 2.5) * period_ns if free_running else period_ns + 2)
    run_ngspice(corner, f"{name}_align", ten_cycle_deck(corner, vvp, start, 5, stop, f"{name}_align", align=True),
                reuse)
    free = measure.read_table(corner.directory / f"{name}_align.txt")
    divider = measure.crossings(free["time"], free["v(div)"], vdd / 2)
    first = divider[divider > first_ns * 1e-9][0]
    error = word_at(free, ERRORS.split(), [first - 0.2e-9], vdd, signed=True)[0] / 65536

    # the loop sees the divider edge less the modulator's error, which the cancellation takes out
    loop_edge = first - error / CARRIER_HZ
    reference_delay_ns = (loop_edge * 1e9 - INITIAL_PHASE_PS / 1000 - REFERENCE_BUFFER_NS) % period_ns
    stop = first * 1e9 + (cycles + 1.5) * period_ns
    run_ngspice(corner, name, ten_cycle_deck(corner, vvp, start, reference_delay_ns, stop, name), reuse)
    table = measure.read_table(corner.directory / f"{name}.txt")
    after = os.times()
    cpu_seconds = after.children_user + after.children_system - before.children_user - before.children_system
    return table, first, free, cpu_seconds


def loop_phases(table, vdd, start, cycles):
    """Phase error at each reference edge from the transistor waveforms, with the modulator's error taken out."""
    t = table["time"]
    reference = measure.crossings(t, table["v(ref)"], vdd / 2)
    divider = measure.crossings(t, table["v(div)"], vdd / 2)
    reference = reference[reference > start - 2e-9][:cycles]
    if len(reference) < cycles:
        raise RuntimeError("the transistor run has too few reference edges")
    nearest = divider[np.argmin(np.abs(divider[None, :] - reference[:, None]), axis=1)]
    errors = word_at(table, ERRORS.split(), nearest - 0.2e-9, vdd, signed=True) / 65536
    return reference, divider, (nearest - reference - errors / CARRIER_HZ) * 1e12


def ten_cycles(corner, preset, vvp, reuse):
    """Ten reference cycles on transistors alone, started in lock with a known phase error."""
    vdd = corner.vdd
    table, first, free, seconds = transistor_run(corner, vvp, TEN_CYCLES, "ten_cycle", reuse, free_running=True)
    t = table["time"]
    reference, divider, phase_ps = loop_phases(table, vdd, first, TEN_CYCLES + 1)
    divider = divider[divider > first - 1e-9][:TEN_CYCLES + 2]
    oscillator = measure.crossings(t, table["v(outp)"] - table["v(outn)"], 0.0)
    if len(divider) < TEN_CYCLES + 2:
        raise RuntimeError("the ten-cycle run has too few divider edges")

    # count: the modulus presented after one divider edge sets the cycle that starts at the next
    counts = measure.cycle_counts(oscillator, divider[1:])
    moduli = 16 + word_at(table, MODS.split(), divider[:-2] + MODULUS_SAMPLE_NS * 1e-9, vdd)
    count_error = int(np.sum(np.abs(counts - moduli)))

    # a late divider edge asks for a faster oscillator from both paths
    after = reference[:-1] + 1e-9
    bits = measure.bits(t, table["v(q)"], after, vdd)
    taps = sum(measure.bits(t, table[f"v(ptap{i})"], after, vdd) for i in range(8))
    codes = word_at(table, CODES.split(), after, vdd)
    late = oscillator[(oscillator > reference[-4]) & (oscillator < reference[-1])]
    late_hz = (len(late) - 1) / (late[-1] - late[0])

    # the free running oscillator over the same cycles, since vtune is still settling from the tank's start
    free_running = measure.crossings(free["time"], free["v(outp)"] - free["v(outn)"], 0.0)
    free_running = free_running[(free_running > reference[-4]) & (free_running < reference[-1])]
    free_hz = (len(free_running) - 1) / (free_running[-1] - free_running[0])
    sign = np.sign(phase_ps[0])
    checks = {
        "detector": np.sign(2 * np.mean(bits) - 1) == sign,
        "proportional": np.sign(np.mean(taps[2:]) - 4) == sign,
        "integral": np.sign(np.mean(codes[-3:]) - preset.accumulator / 65536) == sign,
        "oscillator": np.sign(late_hz - free_hz) == sign,
    }
    return {
        "count_error": count_error,
        "correction_ok": int(all(checks.values())),
        "ten_cycle_phase_first_ps": phase_ps[0],
        "ten_cycle_phase_last_ps": phase_ps[-1],
        "ten_cycle_bit_mean": 2 * np.mean(bits) - 1,
        "ten_cycle_taps_mean": np.mean(taps),
        "ten_cycle_code_change": np.mean(codes[-3:]) - preset.accumulator / 65536,
        "ten_cycle_frequency_change_khz": (late_hz - free_hz) / 1e3,
        "ten_cycle_cpu_s": seconds,
    }


def transistor_settling(corner, preset, vvp, cycles, reuse):
    """The whole loop on transistors from the same start, held long enough to settle."""
    vdd = corner.vdd
    table, first, _, seconds = transistor_run(corner, vvp, cycles, "transistor_settling", reuse)
    reference, divider, phase_ps = loop_phases(table, vdd, first, cycles)
    bits = measure.bits(table["time"], table["v(q)"], reference + 1e-9, vdd)
    window = reference > reference[-1] - LOCK_WINDOW_US * 1e-6
    return {
        "transistor_lock_held": int(measure.lock_held(bits[window], phase_ps[window])),
        "transistor_phase_first_ps": phase_ps[0],
        "transistor_phase_final_ps": float(np.mean(phase_ps[window])),
        "transistor_phase_rms_ps": float(np.std(phase_ps[window])),
        "transistor_settling_time_us": (measure.settling_time(reference, phase_ps, 20.0, np.mean(phase_ps[window]))
                                        - reference[0]) * 1e6,
        "transistor_cpu_s": seconds,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks run as stand-ins, from " + ", ".join(STAND_INS))
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in the same folder")
    parser.add_argument("--runs", default="settling")
    parser.add_argument("--cancel-gain", type=int, help="the cancellation's gain, 256 for one, in place of the corner's")
    arguments = parser.parse_args()
    behavioural = {block for block in arguments.behavioural.split(",") if block}
    if not behavioural <= set(STAND_INS):
        parser.error("unknown stand-in " + ", ".join(behavioural - set(STAND_INS)))
    corner = Corner()
    preset = Preset(corner, arguments.reuse)
    figures = {
        "preset_band": preset.band,
        "preset_pstep": preset.pstep,
        "preset_vtune_v": preset.vtune,
        "preset_gain": preset.gain,
        "fit_cpu_s": preset.cpu_seconds,
    }
    cancel_gain = arguments.cancel_gain or CANCEL_GAIN[corner.name]
    figures["cancel_gain"] = cancel_gain
    runs = arguments.runs.split(",")
    if "settling" in runs:
        vvp = compile_logic(corner, preset, sampled=True, cancel_gain=cancel_gain)
        figures.update(settling(corner, preset, vvp, behavioural, arguments.stop_us, arguments.reuse))
        others = ", ".join(sorted(behavioural)) + " as stand-ins and the rest" if behavioural else "every other block"
        print("# lock_held and every settling figure come from the settling run: oscillator and divider in the phase")
        print(f"# domain, fitted at this corner, with {others} on transistors")
    if "ten_cycle" in runs:
        vvp = compile_logic(corner, preset, sampled=False, cancel_gain=cancel_gain)
        figures.update(ten_cycles(corner, preset, vvp, arguments.reuse))
        print("# count_error, correction_ok and every ten_cycle figure come from the ten-cycle run, every block on")
        print("# transistors, started in lock with a phase error")
    if "transistor_settling" in runs:
        vvp = compile_logic(corner, preset, sampled=False, cancel_gain=cancel_gain)
        figures.update(transistor_settling(corner, preset, vvp, round(arguments.stop_us * 100), arguments.reuse))
        print("# every transistor figure comes from the whole loop on transistors, started as the ten-cycle run")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
