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
BAND = 8
PSTEP = 4
INITIAL_PHASE_PS = 30.0
INTEGRAL_HZ_PER_CYCLE = 10e3
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

OUTPUTS = (
    [f"band{i}" for i in range(3, -1, -1)]
    + [f"pstep{i}" for i in range(2, -1, -1)]
    + [f"ptap{i}" for i in range(7, -1, -1)]
    + [f"code{i}" for i in range(9, -1, -1)]
    + [f"mod{i}" for i in range(3, -1, -1)]
    + [f"cancel{i}" for i in range(6, -1, -1)]
    + ["dither", "tdc_rst"]
    + [f"e{i}" for i in range(17, -1, -1)]
)
BUFFERED = [name for name in OUTPUTS if not name.startswith("e")]


class Corner:
    def __init__(self):
        self.directory = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def run_ngspice(corner, name, body):
    deck = corner.directory / f"{name}.sp"
    log = corner.directory / f"{name}.log"
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    if "sky130_fd_sc_hd.spice" not in corner.header.read_text():
        includes.append(f".include {os.path.expandvars(STANDARD_CELLS)}")
    deck.write_text(f"{name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=corner.directory,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    seconds = time.time() - started
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {name}: " + "; ".join(errors[:3] or [result.stderr[-300:]]))
    return text, seconds


def fit_oscillator(corner, reuse):
    if reuse:
        text, seconds = (corner.directory / "oscillator_fit.log").read_text(), 0.0
    else:
        text, seconds = run_ngspice(corner, "oscillator_fit", oscillator_fit_deck())
    names = fits.tuning_names() + ["f_taps_high_ghz", "f_taps_low_ghz"]
    figures = measure.read_figures(text, names)
    fit = fits.OscillatorFit(fits.VTUNE_POINTS, [figures[n] * 1e9 for n in fits.tuning_names()],
                             figures["f_taps_high_ghz"] * 1e9, figures["f_taps_low_ghz"] * 1e9, CARRIER_HZ)
    return fit, seconds


def oscillator_fit_deck():
    body = (ROOT / "benches" / "vco_tune.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT", str(ROOT)).replace(".end\n", "\n")
    return body.replace(".param band_code=8 pstep_code=4", f".param band_code={BAND} pstep_code={PSTEP}")


def logic_outputs(vdd, load_nodes):
    lines = ["* logic outputs through kit buffers"]
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    analog = " ".join(name if name.startswith("e") else f"l_{name}" for name in OUTPUTS)
    lines.append(f"abridge_out [{digital}] [{analog}] bridge_out")
    for name in BUFFERED:
        lines.append(f"xbuffer_{name} l_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    for name in BUFFERED:
        if name not in load_nodes:
            lines.append(f"cload_{name} {name} 0 2f")
    lines.append(f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)")
    return lines


def cosimulation(corner, fit, preset):
    gain = round(INTEGRAL_HZ_PER_CYCLE / (fit.gain(fit.vtune_for(CARRIER_HZ - 4 * fit.tap_hz)) * corner.vdd / 1024) * 65536)
    vvp = corner.directory / "loop_cosim.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "loop_cosim.sv")]
    parameters = {"INTEGER": INTEGER, "FRACTION": FRACTION, "GAIN": gain, "PRESET": preset,
                  "BAND": BAND, "PSTEP": PSTEP, "DITHER": 1}
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(vvp)]
    command += [f"-Ploop_cosim.{key}={value}" for key, value in parameters.items()]
    subprocess.run(command + sources, check=True, capture_output=True, text=True)
    return vvp, gain


def settling_deck(corner, fit, vvp, theta0, blocks, stop_us):
    vdd = corner.vdd
    ptaps = " ".join(f"ptap{i}" for i in range(7, -1, -1))
    codes = " ".join(f"code{i}" for i in range(9, -1, -1))
    cancel = " ".join(f"cancel{i}" for i in range(6, -1, -1))
    errors = " ".join(f"e{i}" for i in range(17, -1, -1))
    # the tuning points are taken with every tap low, and the phase model counts taps from four
    f0 = fit.frequency(fit.middle) + 4 * fit.tap_hz
    c = fit.coefficients
    lines = [
        f".param vdd={vdd}",
        f".include {ROOT}/benches/behavioural.spice",
        "vsupply vdd 0 {vdd}",
        "* reference through its source impedance",
        "vreference reference_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
        "rreference reference_source reference_in 50",
        "xreference reference_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "* oscillator and divider in the phase domain",
        f"xoscillator vtune {ptaps} {errors} tdc_rst div_model vdd 0 osc_divider_phase fc={CARRIER_HZ} vmid={fit.middle}"
        f" f0={f0} k1={c[1]} k2={c[2]} k3={c[3]} ftap={fit.tap_hz} theta0={theta0} sawstart=0.05n",
        "xdivider div_model 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        "* reset",
        "* the reset is long enough for the tune filter to settle at its preset",
        "vreset reset_source 0 pwl(0 0 150n 0 150.1n {vdd})",
        "* logic",
        "abridge_in [ref div reset_source q] [d_ref d_div d_reset d_bit] bridge_in",
        f"acosim [d_ref d_div d_reset d_bit] [{' '.join('d_' + n for n in OUTPUTS)}] null cosim",
        f".model bridge_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=1e-12 fall_delay=1e-12)",
        f'.model cosim d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=1e-12)',
    ]
    lines += logic_outputs(vdd, set(f"ptap{i}" for i in range(8)) | set(f"code{i}" for i in range(10))
                           | set(f"cancel{i}" for i in range(7)) | {"dither", "tdc_rst"})
    lines += blocks(corner, ptaps, codes, cancel)
    lines += [
        ".options method=trap",
        f".tran 1n {stop_us}u 0 50p",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata settling.txt v(ref) v(q) v(xoscillator.theta) v(xoscillator.word) v(xoscillator.edge) v(vtune)",
        ".endc",
    ]
    return "\n".join(lines)


def behavioural_blocks(corner, ptaps, codes, cancel):
    return [
        "xpfd ref div up upb dn dnb win vdd 0 beh_pfd",
        "xpump up upb dn dnb charge_p charge_n pump_bias vdd 0 beh_charge_pump",
        f"xcancel {cancel} win charge_p charge_n cancel_bias vdd 0 beh_cancel_dac",
        "xtdc charge_p charge_n ref dither tdc_rst q qb vdd 0 beh_tdc",
        f"xtune {codes} vtune vdd 0 beh_tune_dac",
    ]


BIAS = {"pump": 0, "cancel": 1, "tdc": range(2, 9), "vco": 9, "buffer_out": 10, "buffer_divider": 11, "divider": 12}


def bias_cell():
    used = {BIAS["pump"], BIAS["cancel"], BIAS["vco"], BIAS["buffer_out"], BIAS["buffer_divider"], BIAS["divider"]}
    used |= set(BIAS["tdc"])
    outputs = " ".join(f"ibias{i}" if i in used else "0" for i in range(15, -1, -1))
    return [f"xbias vdd {outputs} vdd 0 bias"]


def transistor_blocks(corner, ptaps, codes, cancel):
    tdc_bias = " ".join(f"ibias{i}" for i in BIAS["tdc"])
    return bias_cell() + [
        "xpfd ref div up upb dn dnb win vdd 0 pfd",
        f"xpump up upb dn dnb charge_p charge_n ibias{BIAS['pump']} vdd 0 charge_pump",
        f"xcancel {cancel} win charge_p charge_n ibias{BIAS['cancel']} vdd 0 cancel_dac",
        "* the sense sources measure the charge that reaches the modulator",
        "vsense_p charge_p tdc_p 0",
        "vsense_n charge_n tdc_n 0",
        f"xtdc tdc_p tdc_n ref dither tdc_rst q qb {tdc_bias} vdd 0 tdc",
        f"xtune {codes} vtune vdd 0 tune_dac",
    ]


def settle(corner, blocks, stop_us, reuse):
    fit, fit_seconds = fit_oscillator(corner, reuse)
    vtune = fit.vtune_for(CARRIER_HZ - 4 * fit.tap_hz)
    preset = round(vtune / corner.vdd * 1024 * 65536)
    vvp, gain = cosimulation(corner, fit, preset)
    theta0 = -INITIAL_PHASE_PS * 1e-12 * CARRIER_HZ
    deck = settling_deck(corner, fit, vvp, theta0, blocks, stop_us)
    text, seconds = run_ngspice(corner, "settling", deck)
    table = measure.read_table(corner.directory / "settling.txt")
    t = table["time"]
    edges = measure.crossings(t, table["v(ref)"], corner.vdd / 2)
    edges = edges[edges > 300e-9]
    if len(edges) < 100:
        raise RuntimeError("the settling run is too short to judge lock")
    bit_values = measure.bits(t, table["v(q)"], edges, corner.vdd)
    theta = measure.sample(t, table["v(xoscillator.theta)"], edges)
    phase_ps = -(theta + theta0) / CARRIER_HZ * 1e12
    window = edges > edges[-1] - 1e-6
    held = measure.lock_held(bit_values[window], phase_ps[window])
    return {
        "loop.settling_lock_held": int(held),
        "loop.settling_phase_final_ps": float(np.mean(phase_ps[window])),
        "loop.settling_phase_rms_ps": float(np.std(phase_ps[window])),
        "loop.settling_time_us": measure.settling_time(edges, phase_ps, 20.0) * 1e6,
        "loop.settling_cpu_s": seconds,
        "loop.fit_cpu_s": fit_seconds,
        "loop.preset_vtune_v": vtune,
        "loop.integral_gain": gain,
    }, held


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--reuse-fit", action="store_true", help="read the oscillator fit of an earlier run")
    arguments = parser.parse_args()
    corner = Corner()
    blocks = behavioural_blocks
    figures, held = settle(corner, blocks, arguments.stop_us, arguments.reuse_fit)
    for name, value in figures.items():
        print(f"# {name} {value:.6g}")
    print(f"lock_held = {int(held)}")


if __name__ == "__main__":
    main()
