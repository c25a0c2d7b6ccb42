import argparse
import concurrent.futures
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, fits, measure  # noqa: E402
from model import loop as loop_model  # noqa: E402

REFERENCE_HZ = 100e6
INTEGER = 27
FRACTION = round(0.8 * 65536)
WORD = INTEGER + FRACTION / 65536
CARRIER_HZ = WORD * REFERENCE_HZ
# the step run's word lies 0.5 MHz above the preset's, so that run holds a frequency step for the model
STEP_FRACTION = round(0.805 * 65536)
STEP_CARRIER_HZ = (INTEGER + STEP_FRACTION / 65536) * REFERENCE_HZ
FIRST_BAND = 8
FIRST_PSTEP = 4
BAND_STEP_HZ = 27e6
PROPORTIONAL_HZ = 2.3e6
INTEGRAL_HZ_PER_CYCLE = 10e3
INITIAL_PHASE_PS = 30.0
# the tune DAC's ladder starts from code 0 in the operating point, and the reset lasts until its filter settles
RESET_RELEASE_NS = 80
SETTLING_STEP_NS = 0.1
LOCK_WINDOW_US = 0.5
LEVELS = ("tdc", "divider", "coil")
# the model's trajectory and the run's are compared after a moving average over this many cycles
AVERAGE_CYCLES = 8
MODEL_START = "LOOP_MODEL_START"
RELEASE_LIMIT_CYCLES = 20
# the logic's outputs move one clock to output after its clock edge: the kit's dfxtp_1 at its least transition and
# load, in the Liberty nearest each corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
CLOCK_TO_OUTPUT_NS = {"tt": 0.27, "ss_hot": 0.57, "ff_cold": 0.17}
# the cancellation's gain at each corner, 256 for one, from bench tdc_fractional until the LMS trains it
CANCEL_GAIN = {"tt": 185, "ss_hot": 142, "ff_cold": 252}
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
    + [f"a{i}" for i in range(25, 9, -1)]
)
# the modulator's error and the accumulator reach only the phase-domain divider and the bench
UNBUFFERED = ("e", "a")
BUFFERED = [name for name in OUTPUTS if not name.startswith(UNBUFFERED)]
PTAPS = " ".join(f"ptap{i}" for i in range(7, -1, -1))
CODES = " ".join(f"code{i}" for i in range(9, -1, -1))
CANCEL = " ".join(f"cancel{i}" for i in range(6, -1, -1))
ERRORS = " ".join(f"e{i}" for i in range(17, -1, -1))
BANDS = " ".join(f"band{i}" for i in range(3, -1, -1))
PSTEPS = " ".join(f"pstep{i}" for i in range(2, -1, -1))
MODS = " ".join(f"mod{i}" for i in range(3, -1, -1))
ACCUMULATOR = tuple(f"v(a{i})" for i in range(25, 9, -1))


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


FIT_POINTS = (0.6, 0.8, 1.0, 1.2, 1.4)


class Preset:
    """Band, step size and codes that the band search and trim would leave, found from the oscillator's own runs."""

    def __init__(self, corner, reuse):
        tuning, seconds = self.tuning(corner, reuse)
        self.band, self.pstep = tuning["band"], tuning["pstep"]
        self.cpu_seconds = seconds

        # the tuning points are taken with every tap low, and the loop holds four taps high on average
        tap_hz = (tuning["high"] - tuning["low"]) / 8
        self.fit = fits.OscillatorFit(FIT_POINTS, tuning["tuning"], tuning["high"], tuning["low"],
                                      CARRIER_HZ - 4 * tap_hz)
        self.vtune = self.fit.vtune_for(CARRIER_HZ - 4 * self.fit.tap_hz)
        zero, lsb, dac_seconds = self.tune_dac(corner, round(self.vtune / corner.vdd * 1024), reuse)
        self.cpu_seconds += dac_seconds
        self.zero, self.lsb = zero, lsb
        self.accumulator = round((self.vtune - zero) / lsb * 65536)
        self.vtune_held = zero + lsb * (self.accumulator >> 16)
        self.dac_step_hz = self.fit.gain(self.vtune) * lsb
        self.gain = round(INTEGRAL_HZ_PER_CYCLE / self.dac_step_hz * 65536)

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
    def tuning(corner, reuse):
        """The oscillator bench's circuit in one session: the band and size code from band 8 at 0.9 V, then the
        chosen band's curve near the middle of the range."""
        deck = (ROOT / "benches" / "vco_tune.sp").read_text().split("\n", 1)[1]
        if ".control" not in deck or "vvt vtsource" not in deck or "vtap tap" not in deck:
            raise RuntimeError("benches/vco_tune.sp no longer has the sources that the preset drives")
        circuit = deck.replace("$ROOT", str(ROOT)).split(".control")[0]
        names = [f"f_fit{index}" for index in range(len(FIT_POINTS))] + ["f_taps_low", "f_taps_high"]
        lines = [circuit, ".control", "set num_threads=1", "setplot new", "set results = $curplot",
                 f"let frequency = vector({len(names) + 2})*0", "let run = 0"]

        def codes(band, step):
            return [f"let bit{b} = supply*(floor({band}/{2 ** b}) - 2*floor({band}/{2 ** (b + 1)}))" for b in range(4)] + [
                f"alter vb{b} dc = $&bit{b}" for b in range(4)] + [
                f"let step{b} = supply*(floor({step}/{2 ** b}) - 2*floor({step}/{2 ** (b + 1)}))" for b in range(3)] + [
                f"alter vs{b} dc = $&step{b}" for b in range(3)]

        def oscillator(tune, taps):
            return [
                f"let tune = {tune}", f"let taps = supply*{taps}", "alter vvt dc = $&tune", "alter vtap dc = $&taps",
                "tran 6.4p 13n 0 6.4p",
                "* frequency from rising zero crossings of the tank after 5 ns",
                "let vd = v(tankp) - v(tankn)", "let last = length(vd) - 1", "let before = last - 1",
                "let va = vd[0,$&before]", "let vb = vd[1,$&last]", "let ta = time[0,$&before]",
                "let tb = time[1,$&last]", "let crossing = (va lt 0) * (vb ge 0) * (ta gt 5n)",
                "let tc = ta - va*(tb - ta)/(vb - va + 1e-30)", "let count = mean(crossing)*length(crossing)",
                "let first = vecmin(crossing*tc + (1 - crossing))", "let final = vecmax(crossing*tc)",
                f"let f = ((count - 1)/(final - first) - {CARRIER_HZ})/1e6", "set fvalue = \"$&f\"", "set tranplot = $curplot",
                "setplot $results", "destroy $tranplot", "let frequency[$&run] = $fvalue", "let run = run + 1"]

        # band 8 and size code 4, every tap low and then high
        lines += codes(8, 4) + oscillator(0.9, 0) + oscillator(0.9, 1)
        lines += [
            f"let band = 8 + floor(frequency[0]/{BAND_STEP_HZ / 1e6} + 0.5)",
            "if band lt 0", "let band = 0", "end", "if band gt 15", "let band = 15", "end",
            f"let pstep = floor({4 * PROPORTIONAL_HZ / 8e6}/((frequency[1] - frequency[0])/8) + 0.5)",
            "if pstep lt 1", "let pstep = 1", "end", "if pstep gt 7", "let pstep = 7", "end",
            "echo preset_band = $&band", "echo preset_pstep = $&pstep"]
        lines += codes("band", "pstep")
        for tune in FIT_POINTS:
            lines += oscillator(tune, 0)
        lines += oscillator(0.9, 0) + oscillator(0.9, 1)
        # each frequency is kept as its offset from the carrier in MHz, since a string holds six digits
        for index, name in enumerate(names):
            lines += [f"let value = frequency[{index + 2}]", f"echo {name} = $&value"]
        lines.append(".endc")
        text, seconds = run_ngspice(corner, "oscillator_fit", "\n".join(lines), reuse)
        figures = measure.read_figures(text, names + ["preset_band", "preset_pstep"])
        return {
            "band": int(figures["preset_band"]),
            "pstep": int(figures["preset_pstep"]),
            "tuning": [CARRIER_HZ + 1e6 * figures[name] for name in names[:len(FIT_POINTS)]],
            "high": CARRIER_HZ + 1e6 * figures["f_taps_high"],
            "low": CARRIER_HZ + 1e6 * figures["f_taps_low"],
        }, seconds


def compile_logic(corner, preset, sampled, cancel_gain=256, accumulator=None, ramp=0, slope=0, ramp_start=0,
                  fraction=FRACTION, name=None):
    vvp = corner.directory / f"{name or 'loop_cosim_' + ('sampled' if sampled else 'direct')}.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_cosim.sv")]
    parameters = {"INTEGER": INTEGER, "FRACTION": fraction, "GAIN": preset.gain,
                  "PRESET": preset.accumulator if accumulator is None else accumulator,
                  "BAND": preset.band, "PSTEP": preset.pstep, "CANCEL": cancel_gain, "DITHER": 1,
                  "SAMPLED": int(sampled), "RAMP": ramp, "SLOPE": slope, "RAMP_START": ramp_start}
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(vvp)]
    command += [f"-Ploop_cosim.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + sources, check=True, capture_output=True, text=True)
    return vvp


def common(corner, vvp, reference, loaded, reset_release_ns=RESET_RELEASE_NS, clock="ref"):
    """The reference, the chip's reset and the logic with its output buffers. reference is the source's delay
    in ns, or a whole source line; with a clock other than ref the reference buffers are the PLL's own."""
    vdd = corner.vdd
    if not isinstance(reference, str):
        reference = f"vreference reference_source 0 pulse(0 {{vdd}} {reference}n 100p 100p 4.9n 10n)"
    lines = [
        f".param vdd={vdd}",
        f".include {ROOT}/benches/behavioural.spice",
        "vsupply vdd 0 {vdd}",
        "* reference through its source impedance",
        reference,
        "rreference reference_source reference_in 50",
    ]
    if clock == "ref":
        lines += [
            "* the detector, the modulator and the logic each take the reference from a buffer of their own,",
            "* so the modulator's clock load does not delay the detector's edge",
            "xreference reference_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
            "xreference_pfd reference_in 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2",
            "xreference_tdc reference_in 0 0 vdd vdd ref_tdc sky130_fd_sc_hd__buf_2",
        ]
    lines += [
        f"vreset reset_source 0 pwl(0 0 {reset_release_ns}n 0 {reset_release_ns + 0.1}n {{vdd}})",
        "* logic",
        f"abridge_in [{clock} div reset_source q] [d_ref d_div d_reset d_bit] bridge_in",
        f"acosim [d_ref d_div d_reset d_bit] [{' '.join('d_' + n for n in OUTPUTS)}] null cosim",
        f".model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f'.model cosim d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay={CLOCK_TO_OUTPUT_NS[corner.name]}e-9)',
        "* logic outputs through kit buffers",
        f"abridge_out [{' '.join('d_' + n for n in OUTPUTS)}] "
        f"[{' '.join(n if n.startswith(UNBUFFERED) else 'l_' + n for n in OUTPUTS)}] bridge_out",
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


def word_at(table, names, at, vdd, signed=False):
    value = np.zeros(len(at), dtype=int)
    for name in names:
        value = 2 * value + measure.bits(table["time"], table[f"v({name})"], at, vdd)
    if signed:
        value = np.where(value >= 2 ** (len(names) - 1), value - 2 ** len(names), value)
    return value


STAND_INS = ("pfd", "charge_pump", "cancel_dac", "tdc", "tune_dac")


def detector_blocks(behavioural):
    tdc_bias = " ".join(f"ibias{i}" for i in BIAS["tdc"])
    lines = bias_cell() + [
        "* the sense sources measure the charge that reaches the modulator",
        "vsense_p charge_p tdc_p 0",
        "vsense_n charge_n tdc_n 0",
    ]
    choices = {
        "pfd": ("xpfd ref_pfd div tdc_rst up upb dn dnb win vdd 0 beh_pfd",
                "xpfd ref_pfd div tdc_rst up upb dn dnb win vdd 0 pfd"),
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


def settling(corner, preset, vvp, behavioural, stop_us, reuse, name="settling", carrier_hz=CARRIER_HZ, recorded=()):
    """The loop from its reset with the oscillator and divider in the phase domain, judged over its last
    LOCK_WINDOW_US, and the run's table with its release time. recorded names vectors written beside the judged
    ones."""
    fit = preset.fit
    theta0 = -INITIAL_PHASE_PS * 1e-12 * carrier_hz
    f0 = fit.frequency(fit.middle) + 4 * fit.tap_hz
    c = fit.coefficients
    loaded = {f"ptap{i}" for i in range(8)} | {f"code{i}" for i in range(10)} | {f"cancel{i}" for i in range(7)}
    lines = common(corner, vvp, 5, loaded | {"dither", "tdc_rst"})
    lines += [
        "* oscillator and divider in the phase domain, fitted to this corner's oscillator runs",
        f"xoscillator vtune {PTAPS} {ERRORS} loop_hold div_model vdd 0 osc_divider_phase fc={carrier_hz}"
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
        f"wrdata {name}.txt v(ref) v(q) v(xoscillator.theta) v(vtune) v(loop_hold) i(vsense_p) i(vsense_n)"
        + "".join(f" {vector}" for vector in recorded),
        ".endc",
    ]
    text, seconds = run_ngspice(corner, name, "\n".join(lines), reuse)
    table = measure.read_table(corner.directory / f"{name}.txt")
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
    phase_ps = -(theta + theta0) / carrier_hz * 1e12
    window = edges > edges[-1] - LOCK_WINDOW_US * 1e-6
    charge = measure.charge_per_cycle(t, (table["i(vsense_p)"] - table["i(vsense_n)"]) / 2, edges)
    residual_ps = charge / 250e-6 * 1e12
    held = measure.lock_held(bit_values[window], phase_ps[window])
    figures = {
        "lock_held": int(held),
        "settling_phase_final_ps": float(np.mean(phase_ps[window])),
        "settling_phase_rms_ps": float(np.std(phase_ps[window])),
        "settling_time_us": measure.settling_time(edges, phase_ps, 20.0, np.mean(phase_ps[window])) * 1e6,
        "settling_residual_ps": float(np.sqrt(np.mean(residual_ps[window[:-1]] ** 2))),
        "settling_bit_mean": float(2 * np.mean(bit_values[window]) - 1),
        "settling_release_vtune_mv": float(release_error_mv),
        "settling_cpu_s": seconds,
    }
    return figures, table, release


def step_trajectory(corner, table, release):
    """The step run's phase and accumulator from the reference edge that releases the tdc, where theta is still
    held at zero."""
    t = table["time"]
    theta0 = -INITIAL_PHASE_PS * 1e-12 * STEP_CARRIER_HZ
    edges = measure.crossings(t, table["v(ref)"], corner.vdd / 2)
    released = edges[edges >= edges[edges < release][-1]]
    middles = np.minimum(released + 0.5 / REFERENCE_HZ, t[-1])
    return {
        "phase_ps": -(measure.sample(t, table["v(xoscillator.theta)"], released) + theta0) / STEP_CARRIER_HZ * 1e12,
        "accumulator": word_at(table, [f"a{i}" for i in range(25, 9, -1)], middles, corner.vdd),
    }


@cocotb.test()
async def step_response(dut):
    """The loop model around madrona_loop from the step run's reset, released as that run is."""
    start = json.loads(Path(os.environ[MODEL_START]).read_text())
    loop = loop_model.Loop(loop_model.Fits.load(start["fits"]))
    loop.shift_tuning(start["shift_hz"])
    harness = cosim.HeldHarness(dut, loop, start["word_hz"], start["phase_s"])
    for name, value in start["ports"].items():
        getattr(dut, name).value = value
    await harness.reset()
    for _ in range(RELEASE_LIMIT_CYCLES):
        if not harness.outputs["loop_hold"]:
            break
        await harness.step()
    else:
        raise AssertionError(f"the logic still holds the loop {RELEASE_LIMIT_CYCLES} cycles after its reset")
    release = len(harness.rows["time"])
    await harness.run(start["cycles"])
    trace = {name: np.asarray(values).tolist() for name, values in harness.trace.items()}
    trace["release"] = release
    trace["moves_s"] = harness.moves
    Path(start["results"]).write_text(json.dumps(trace))


def model_fits(corner, path):
    """The loop model's fits: from the file given, or from the block benches at this corner as bench model
    takes them, with their CPU seconds."""
    if path:
        return loop_model.Fits.load(path), path, 0.0
    from benches import model as model_bench

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = model_bench.block_fits(corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = corner.directory / "fits.json"
    found.save(path)
    return found, path, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def model_step(corner, preset, fits_path, cancel_gain, cycles, shift_hz=0.0, name="model_step"):
    """The loop model over the step run's cycles from the tdc's release, with its preset, word, codes,
    cancellation gain and starting phase, and the logic in Icarus. shift_hz moves every tuning curve."""
    directory = corner.directory / name
    build = cosim.build(directory / "logic", top="madrona_loop")
    ports = {"word_integer": INTEGER, "word_fraction": STEP_FRACTION, "gain": preset.gain,
             "preset": preset.accumulator, "cancel_gain": cancel_gain, "dither_enable": 1, "band_select": preset.band,
             "step_select": preset.pstep, "load": 0, "slope": 0, "tap_mask": 0, "tap_value": 0, "tdc_clear": 0,
             "slip_up": 0, "slip_down": 0}
    results = directory / "trace.json"
    start = {"fits": str(fits_path), "word_hz": STEP_CARRIER_HZ, "phase_s": INITIAL_PHASE_PS * 1e-12,
             "cycles": cycles, "shift_hz": shift_hz, "results": str(results), "ports": ports}
    (directory / "start.json").write_text(json.dumps(start, indent=1))
    cosim.run(build, "benches.loop", "step_response", {MODEL_START: str(directory / "start.json")},
              top="madrona_loop")
    trace = json.loads(results.read_text())
    release = trace["release"]
    counted = np.asarray(trace["cycles"][release:release + cycles])
    if len(counted) != cycles:
        raise RuntimeError(f"the model ran {len(counted)} of {cycles} cycles after its release")
    theta = counted - counted[0] - STEP_CARRIER_HZ / REFERENCE_HZ * np.arange(cycles)
    theta0 = -INITIAL_PHASE_PS * 1e-12 * STEP_CARRIER_HZ
    accumulator = np.asarray(trace["accumulator_value"][release:release + cycles]) >> 10
    return {"phase_ps": -(theta + theta0) / STEP_CARRIER_HZ * 1e12, "accumulator": accumulator,
            "moves_s": trace["moves_s"]}


def release_offsets(preset, model_fits_found):
    """Each side's oscillator at the preset's accumulator and four taps high, against the word's frequency."""
    fraction = preset.accumulator / 65536
    run_hz = preset.fit.frequency(preset.zero + preset.lsb * fraction) + 4 * preset.fit.tap_hz
    oscillator = loop_model.Oscillator(model_fits_found)
    vtune = model_fits_found.dac_zero_v + model_fits_found.dac_lsb_v * fraction
    model_hz = oscillator.frequency(preset.band, vtune, 4, preset.pstep)
    return run_hz - STEP_CARRIER_HZ, model_hz - STEP_CARRIER_HZ


def main():
    # the settling runs yield the cores to the ten-cycle runs, the longest of a signoff run
    os.nice(5)
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks run as stand-ins, from " + ", ".join(STAND_INS))
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--step-us", type=float, default=1.2, help="the step run's length")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in the same folder")
    parser.add_argument("--cancel-gain", type=int, help="the cancellation's gain, 256 for one, in place of the corner's")
    parser.add_argument("--fits", type=Path, help="the loop model's fits, from bench model's --write-fits, in place of "
                        "its block benches at the corner")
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
    vvp = compile_logic(corner, preset, sampled=True, cancel_gain=cancel_gain)
    step_vvp = compile_logic(corner, preset, sampled=True, cancel_gain=cancel_gain, fraction=STEP_FRACTION,
                             name="loop_cosim_step")

    # lock run and step run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        lock_run = pool.submit(settling, corner, preset, vvp, behavioural, arguments.stop_us, arguments.reuse)
        step_run = pool.submit(settling, corner, preset, step_vvp, behavioural, arguments.step_us, arguments.reuse,
                               "step_settling", STEP_CARRIER_HZ, ACCUMULATOR)
        found = lock_run.result()[0]
        step_found, step_table, step_release = step_run.result()
    figures.update(found)
    figures.update({f"step_{name}": value for name, value in step_found.items()})
    trajectory = step_trajectory(corner, step_table, step_release)

    model_fits_found, fits_path, figures["model_fits_cpu_s"] = model_fits(corner, arguments.fits)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model = model_step(corner, preset, fits_path, cancel_gain, len(trajectory["phase_ps"]))
    phase = measure.trajectory_error(model["phase_ps"], trajectory["phase_ps"], AVERAGE_CYCLES)
    integral = measure.trajectory_error(model["accumulator"] - model["accumulator"][0],
                                        trajectory["accumulator"] - trajectory["accumulator"][0], AVERAGE_CYCLES)
    step_offset, model_offset = release_offsets(preset, model_fits_found)
    # a second model run starts from the step run's frequency, to show how much of the error the start takes
    shifted = model_step(corner, preset, fits_path, cancel_gain, len(trajectory["phase_ps"]),
                         step_offset - model_offset, "model_step_shifted")
    shifted_phase = measure.trajectory_error(shifted["phase_ps"], trajectory["phase_ps"], AVERAGE_CYCLES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "model_error_pct": phase["error_pct"],
        "model_error_cycle": phase["worst_cycle"],
        "model_peak_ps": phase["model_peak"],
        "step_peak_ps": phase["reference_peak"],
        "model_accumulator_error_pct": integral["error_pct"],
        "model_accumulator_peak": integral["model_peak"],
        "step_accumulator_peak": integral["reference_peak"],
        "model_release_offset_mhz": model_offset / 1e6,
        "step_release_offset_mhz": step_offset / 1e6,
        "model_shifted_error_pct": shifted_phase["error_pct"],
        "model_shifted_error_cycle": shifted_phase["worst_cycle"],
        "model_shifted_peak_ps": shifted_phase["model_peak"],
        "model_divider_move_ps": abs(model["moves_s"][-1]) * 1e12,
        "model_cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
    })
    others = ", ".join(sorted(behavioural)) + " as stand-ins and the rest" if behavioural else "every other block"
    print("# lock_held and every settling figure come from the settling run: oscillator and divider in the phase")
    print(f"# domain, fitted at this corner, with {others} on transistors")
    print("# step_*: the step run, the same deck beside it with the word 0.5 MHz above the preset's, run to")
    print(f"# {arguments.step_us:g} us, judging no row")
    print("# model_error_pct: the loop model, fitted to the block benches, from the step run's state at the TDC's")
    print("# release over the same cycles, its phase trajectory against the run's after a")
    print(f"# {AVERAGE_CYCLES}-cycle moving average, worst point against the run's peak, with model_error_cycle")
    print("# counted from the release edge")
    print("# model_accumulator_*: the same for the accumulator's top 16 bits from their value at the release")
    print("# *_release_offset_mhz: each side's oscillator at the preset's accumulator and four taps, against the word")
    print("# model_shifted_*: the model again with its tuning curves moved by the difference of the two offsets,")
    print("# to show the start's share of the error; it judges no row")
    print("# model_divider_move_ps: the model's divider edge moved at the hold's last cycle, zero when the")
    print("# modulator's error word follows its moduli")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
