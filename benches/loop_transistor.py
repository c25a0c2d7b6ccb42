import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import CANCEL_GAIN, CARRIER_HZ, CODES, ERRORS, LOCK_WINDOW_US, Corner, Preset, word_at  # noqa: E402
from benches.ten_cycle import ACCUMULATOR, Run, cpu_seconds, release_state_mv  # noqa: E402
from model import measure  # noqa: E402

CYCLES = 80


def cycles(run):
    """Phase, bit, taps, code and vtune of each reference cycle after the first judged edge, up to the first edge
    that has no divider edge of its own."""
    table, vdd = run.table, run.start.corner.vdd
    t = table["time"]
    reference = measure.crossings(t, table["v(xpll.reference_pfd)"], vdd / 2)
    reference = reference[(reference > run.first - 1e-9) & (reference < t[-1] - 10e-9)]
    divider = measure.crossings(t, table["v(div)"], vdd / 2)
    nearest = np.array([np.argmin(np.abs(divider - edge)) for edge in reference])
    # a lost or extra count leaves two reference edges on one divider edge, or skips one
    kept = len(nearest)
    slips = np.flatnonzero(np.diff(nearest) != 1)
    if len(slips):
        kept = slips[0] + 1
    reference, nearest = reference[:kept], nearest[:kept]
    errors = word_at(table, ERRORS.split(), divider[nearest] - 0.2e-9, vdd, signed=True) / 65536
    after = reference + 1e-9
    vtune = table["v(xpll.vtune)"]
    return {
        "time_us": reference * 1e6,
        "phase_ps": (divider[nearest] - reference - errors / CARRIER_HZ) * 1e12,
        "bit": measure.bits(t, table["v(q)"], reference + 9.8e-9, vdd),
        "taps": sum(measure.bits(t, table[f"v(ptap{i})"], after, vdd) for i in range(8)),
        "code": word_at(table, CODES.split(), after, vdd),
        "accumulator": word_at(table, ACCUMULATOR.split(), after, vdd) * 1024 / 65536,
        "vtune_mv": np.array([np.mean(vtune[(t >= start) & (t < start + 10e-9)]) for start in reference]) * 1e3,
    }, len(slips) > 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the first judged edge")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in the same folder")
    arguments = parser.parse_args()
    corner = Corner()
    before = cpu_seconds()
    preset = Preset(corner, arguments.reuse)
    cancel_gain = CANCEL_GAIN[corner.name]
    run = Run(corner, preset, cancel_gain, arguments.cycles, arguments.reuse, chirp_cycles=0, open_drift=False)
    cycle, slipped = cycles(run)
    names = list(cycle)
    rows = np.column_stack([cycle[name] for name in names])
    np.savetxt(corner.directory / "cycles.csv", rows, delimiter=",", header=",".join(names), comments="",
               fmt="%.6g")
    window = cycle["time_us"] > cycle["time_us"][-1] - LOCK_WINDOW_US
    if not slipped and cycle["time_us"][-1] - cycle["time_us"][0] < LOCK_WINDOW_US:
        raise RuntimeError("the run is too short to judge lock")
    held = not slipped and measure.lock_held(cycle["bit"][window], cycle["phase_ps"][window])
    figures = {
        "preset_band": preset.band,
        "preset_pstep": preset.pstep,
        "preset_code": run.start.code,
        "cancel_gain": cancel_gain,
        "release_state_mv": release_state_mv(run),
        "judged_cycles": len(cycle["phase_ps"]),
        "count_slipped": int(slipped),
        "lock_held": int(held),
        "phase_first_ps": cycle["phase_ps"][0],
        "phase_mean_ps": float(np.mean(cycle["phase_ps"][window])),
        "phase_swing_ps": float(np.max(np.abs(cycle["phase_ps"][window] - np.mean(cycle["phase_ps"][window])))),
        "phase_rms_ps": float(np.std(cycle["phase_ps"][window])),
        "bit_mean": float(2 * np.mean(cycle["bit"][window]) - 1),
        "taps_mean": float(np.mean(cycle["taps"][window])),
        "vtune_drift_mv": float(cycle["vtune_mv"][-1] - cycle["vtune_mv"][0]),
        "simulated_us": float(run.table["time"][-1] * 1e6),
        "run_cpu_s": run.run_seconds,
        "cpu_s": cpu_seconds() - before,
    }
    print("# every figure comes from one run of the whole PLL of spice/madrona.spice on transistors, started as the")
    print("# ten-cycle run starts, and lock is judged as in the settling run over its last 0.5 us")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
