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
SETTLING_STEP_NS = 0.1
LOCK_WINDOW_US = 0.5
LEVELS = ("tdc", "divider", "coil")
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


def compile_logic(corner, preset, sampled, cancel_gain=256, accumulator=None, ramp=0, slope=0, ramp_start=0):
    vvp = corner.directory / f"loop_cosim_{'sampled' if sampled else 'direct'}.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_cosim.sv")]
    parameters = {"INTEGER": INTEGER, "FRACTION": FRACTION, "GAIN": preset.gain,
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


def main():
    # the settling run yields the cores to the ten-cycle runs, the longest of a signoff run
    os.nice(5)
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks run as stand-ins, from " + ", ".join(STAND_INS))
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in the same folder")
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
    vvp = compile_logic(corner, preset, sampled=True, cancel_gain=cancel_gain)
    figures.update(settling(corner, preset, vvp, behavioural, arguments.stop_us, arguments.reuse))
    others = ", ".join(sorted(behavioural)) + " as stand-ins and the rest" if behavioural else "every other block"
    print("# lock_held and every settling figure come from the settling run: oscillator and divider in the phase")
    print(f"# domain, fitted at this corner, with {others} on transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
