import types

import numpy as np
import pytest

from benches import tdc_fractional as bench

PERIOD = 10e-9
PATTERN = np.array([-0.8, 0.4, -0.4, 0.8, 0.0])  # the MASH 1-1 error at N = 27.8


def reference_edges(cycles, first=5.05e-9):
    rising = first + PERIOD * np.arange(cycles)
    return rising, rising + PERIOD / 2


def test_offset_names():
    assert [bench.offset_name(o) for o in (-80, 0, 20.0)] == ["m80", "0", "p20"]
    with pytest.raises(ValueError):
        bench.offset_name(12.5)


def test_reference_cycles_start_after_release_and_window_between_falling_edges():
    rising, falling = reference_edges(40)
    starts, bounds = bench.reference_cycles(rising, falling, release=65.2e-9, settle=5, count=10)
    # the first edge after the release is 75.05 ns, five are left to settle
    assert starts[0] == pytest.approx(125.05e-9)
    assert len(starts) == 10 and len(bounds) == 11
    assert bounds[0] == pytest.approx(120.05e-9) and bounds[1] == pytest.approx(130.05e-9)
    assert np.all(bounds[:-1] < starts) and np.all(starts < bounds[1:])
    # the falling edges taken for rising ones start every cycle half a period off
    swapped, _ = bench.reference_cycles(falling, rising, release=65.2e-9, settle=5, count=10)
    assert swapped[0] == pytest.approx(120.05e-9) and abs(swapped[0] - starts[0]) > 1e-9


def test_reference_cycles_from_a_release_on_the_falling_edge():
    # the logic releases the tdc on the falling edge after its hold ends, which gives the same cycles as a
    # release just after the rising edge before it
    rising, falling = reference_edges(40)
    on_falling, _ = bench.reference_cycles(rising, falling, release=falling[6], settle=5, count=10)
    after_rising, _ = bench.reference_cycles(rising, falling, release=rising[6] + 0.2e-9, settle=5, count=10)
    assert np.array_equal(on_falling, after_rising)
    assert on_falling[0] == pytest.approx(rising[12])


def test_reference_cycles_fail_when_short_or_swapped():
    rising, falling = reference_edges(20)
    with pytest.raises(ValueError):
        bench.reference_cycles(rising, falling, 65e-9, 5, 20)
    with pytest.raises(ValueError):
        bench.reference_cycles(rising[::-1], falling, 65e-9, 5, 5)
    # two rising edges with no falling edge between them
    with pytest.raises(ValueError):
        bench.reference_cycles(rising, falling[::2], 65e-9, 2, 5)
    with pytest.raises(ValueError):
        bench.reference_cycles([], falling, 65e-9, 2, 5)


def test_regress_slope_and_intercept():
    errors = np.tile(PATTERN, 4)
    slope, intercept = bench.regress(errors, 3.0 + 92.0 * errors)
    assert slope == pytest.approx(92.0) and intercept == pytest.approx(3.0)
    slope, _ = bench.regress(errors, -46.0 * errors)
    assert slope == pytest.approx(-46.0)


def test_regress_fails_on_bad_input():
    errors = np.tile(PATTERN, 4)
    with pytest.raises(ValueError):
        bench.regress(errors, errors[:-1])
    with pytest.raises(ValueError):
        bench.regress(np.zeros(20), np.ones(20))
    with pytest.raises(ValueError):
        bench.regress(errors, np.where(errors > 0, np.nan, 1.0))
    with pytest.raises(ValueError):
        bench.regress(errors[:3], errors[:3])


def codes_at(errors, gain):
    return np.clip(-np.floor(np.round(errors * 65536) * gain / 2 ** 18 + 0.5), -64, 63)


def test_charge_balance_ratio_matched_gain_and_residual():
    errors = np.tile(PATTERN, 4)
    codes = codes_at(errors, 256)
    pump = 0.5 + 92.0 * errors
    cancel = 1.25 * codes
    figures = bench.charge_balance(errors, codes, pump, cancel, 256)
    slope = 1.25 * np.polyfit(errors, codes, 1)[0]
    assert slope == pytest.approx(-80.0, rel=0.01)
    assert figures["pump_fc_per_error"] == pytest.approx(92.0)
    assert figures["cancel_fc_per_error"] == pytest.approx(slope)
    assert figures["pump_to_cancel_ratio"] == pytest.approx(-92.0 / slope)
    assert figures["cancel_fc_per_code"] == pytest.approx(1.25)
    assert figures["cancel_gain_matched"] == pytest.approx(256 * 92.0 / (64 * 1.25))
    assert figures["residual_fc_per_error"] == pytest.approx(92.0 + slope)
    fc_per_ps = 92.0 / bench.PERIOD_PS
    assert figures["pump_fc_per_ps"] == pytest.approx(fc_per_ps)
    assert figures["residual_ps_rms"] == pytest.approx(np.std(pump + cancel) / fc_per_ps)
    # codes clipped at a high gain leave the matched gain where it was, and the ratio shows the clipping
    high = codes_at(errors, 400)
    clipped = bench.charge_balance(errors, high, pump, 1.25 * high, 400)
    assert clipped["cancel_gain_matched"] == pytest.approx(256 * 92.0 / (64 * 1.25))
    assert clipped["pump_to_cancel_ratio"] > 92.0 / (1.25 * 64 * 400 / 256)
    # equal and opposite: no residual, and unity gain
    balanced = bench.charge_balance(errors, codes, 92.0 * errors, -92.0 * errors, 256)
    assert balanced["residual_ps_rms"] == pytest.approx(0.0, abs=1e-9)
    assert balanced["pump_to_cancel_ratio"] == pytest.approx(1.0)


def test_charge_balance_fails_on_wrong_signs_or_lengths():
    errors = np.tile(PATTERN, 4)
    codes = codes_at(errors, 256)
    with pytest.raises(ValueError):
        bench.charge_balance(errors, codes, 92.0 * errors, -1.25 * codes, 256)
    with pytest.raises(ValueError):
        bench.charge_balance(errors, codes, -92.0 * errors, 1.25 * codes, 256)
    with pytest.raises(ValueError):
        bench.charge_balance(errors, codes, 92.0 * errors, 1.25 * codes[1:], 256)
    with pytest.raises(ValueError):
        bench.charge_balance(errors, codes[1:], 92.0 * errors, 1.25 * codes, 256)


def test_bit_mean():
    assert bench.bit_mean([1, 1, 1, 0]) == pytest.approx(0.5)
    assert bench.bit_mean([0, 0, 0, 1]) == pytest.approx(-0.5)
    for bad in ([], [0, 2, 1], [0.5, 1], [np.nan, 1]):
        with pytest.raises(ValueError):
            bench.bit_mean(bad)


def test_peak_differential_takes_the_largest_magnitude_of_p_minus_n():
    p = np.array([0.9, 1.0, 0.7, 0.9])
    n = np.array([0.9, 0.8, 1.05, 0.9])
    assert bench.peak_differential(p, n) == pytest.approx(0.35)
    assert bench.peak_differential(n, p) == pytest.approx(0.35)
    with pytest.raises(ValueError):
        bench.peak_differential(p, n[:-1])
    with pytest.raises(ValueError):
        bench.peak_differential([], [])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert bench.worst({"a": 0.2, "b": -0.6}) == ("b", -0.6)
    assert bench.worst({"b": -0.6, "a": 0.2}) == ("b", -0.6)
    assert bench.worst({"a": 0.7, "b": -0.6}) == ("a", 0.7)
    with pytest.raises(ValueError):
        bench.worst({})
    with pytest.raises(ValueError):
        bench.worst({"a": float("nan")})


def test_tracks_on_the_line_only_unclamped_and_inside_the_limit():
    assert bench.tracks(40, 0.5, False, 0.0, 1 / 80)
    assert bench.tracks(40, 0.3, False, -0.1, 0.01)
    assert not bench.tracks(40, 0.5, True, 0.0, 1 / 80)
    assert not bench.tracks(40, -0.5, False, 0.0, 1 / 80)
    assert not bench.tracks(40, 0.25, False, 0.0, 1 / 80)
    assert not bench.tracks(80, 1.0, False, 0.0, 1 / 80)
    with pytest.raises(ValueError):
        bench.tracks(40, float("nan"), False, 0.0, 1 / 80)


OFFSETS = [-80, -60, -40, -20, 0, 20, 40, 60, 80]


def test_stable_input_is_the_largest_magnitude_tracked_on_both_sides():
    ideal = [o / 80 for o in OFFSETS]
    means = list(ideal)
    means[0], means[-1] = -1.0, 1.0
    clamped = [True] + [False] * 7 + [True]
    assert bench.stable_input(OFFSETS, means, clamped) == 60
    # a lower gain and an offset are on the line through zero and the innermost pair
    shifted = [-0.1 + 0.01 * o for o in OFFSETS[1:-1]]
    assert bench.stable_input(OFFSETS[1:-1], shifted, [False] * 7) == 60
    # one side failing caps both, whichever side fails
    means_low = list(means)
    means_low[2] = -1.0
    assert bench.stable_input(OFFSETS, means_low, clamped) == 20
    means_high = list(means)
    means_high[6] = 0.1
    assert bench.stable_input(OFFSETS, means_high, clamped) == 20
    # a clamp on an offset that is otherwise on the line
    assert bench.stable_input(OFFSETS, ideal, [False] * 7 + [True, False]) == 40
    # an innermost pair off the line through zero, or not following the offset at all
    assert bench.stable_input(OFFSETS, [m + (0.4 if o == 20 else 0) for o, m in zip(OFFSETS, ideal)],
                              [False] * 9) == 0
    assert bench.stable_input([-20, 0, 20], [1, 1, -1], [False] * 3) == 0
    assert bench.stable_input([-20, 0, 20], [-1, -1, -1], [False] * 3) == 0


def test_stable_input_fails_on_bad_lists():
    with pytest.raises(ValueError):
        bench.stable_input([0, 20, 40], [0, 0.25, 0.5], [False] * 3)
    with pytest.raises(ValueError):
        bench.stable_input([-20, 20], [-0.25, 0.25], [False] * 2)
    with pytest.raises(ValueError):
        bench.stable_input([-40, 0, 20], [-0.5, 0, 0.25], [False] * 3)
    with pytest.raises(ValueError):
        bench.stable_input([-20, 0, 20], [-0.25, 0], [False] * 3)
    with pytest.raises(ValueError):
        bench.stable_input([-20, 0, 20], [-0.25, 0, 0.25], [False] * 2)
    with pytest.raises(ValueError):
        bench.stable_input([-20, 0, 0, 20], [-0.25, 0, 0, 0.25], [False] * 4)
    with pytest.raises(ValueError):
        bench.stable_input([-20, 0, 20], [-0.25, np.nan, 0.25], [False] * 3)


def test_recovery_counts_cycles_from_the_step_to_the_first_settled_window():
    rng = np.random.default_rng(1)
    settled = (rng.random(30) < 0.25).astype(int)
    steps = settled.copy()
    steps[:8] = 1
    assert bench.recovery_cycles(steps, settled, 8) == 0
    late = settled.copy()
    late[:8 + 6] = 1
    # the first window that starts at or after cycle 14 matches exactly
    found = bench.recovery_cycles(late, settled, 8)
    assert 1 <= found <= 6
    assert all(abs(bench.bit_mean(late[s:s + 8]) - bench.bit_mean(settled[s:s + 8])) > 0.1
               for s in range(8, 8 + found))
    with pytest.raises(ValueError):
        bench.recovery_cycles(np.ones(30, dtype=int), settled, 8)
    with pytest.raises(ValueError):
        bench.recovery_cycles(steps, settled[:-1], 8)
    with pytest.raises(ValueError):
        bench.recovery_cycles(steps, settled, 30)


def test_clamp_mean_current_is_the_mean_magnitude_over_the_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 40e-9) & (time < 60e-9), -2e-6, 0.0)
    assert bench.clamp_mean_current(time, current, 20e-9, 80e-9) == pytest.approx(2e-6 * 20 / 60, rel=0.01)
    assert bench.clamp_mean_current(time, -current, 20e-9, 80e-9) == pytest.approx(2e-6 * 20 / 60, rel=0.01)
    with pytest.raises(ValueError):
        bench.clamp_mean_current(time, current, 80e-9, 20e-9)
    with pytest.raises(ValueError):
        bench.clamp_mean_current(time, current[:-1], 20e-9, 80e-9)
    with pytest.raises(ValueError):
        bench.clamp_mean_current(time, current, 20e-9, 200e-9)


def synthetic_table(cycles=40, gain=256, pump_fc=92.0, cancel_fc=-80.0, offset_ps=10.0, release=65.2e-9):
    """Waveforms as the frozen deck writes them, with charges set per cycle and the bit the sign of the error."""
    vdd = 1.8
    step = 0.01e-9
    time = np.arange(0, (cycles + 1) * PERIOD + 5e-9, step)
    phase = (time - 5.05e-9) % PERIOD
    table = {"time": time, "v(ref)": np.where(phase < PERIOD / 2, vdd, 0.0)}
    table["v(tdc_rst)"] = np.where(time < release, vdd, 0.0)
    cycle = np.floor((time - 0.05e-9) / PERIOD).astype(int)  # from one falling edge to the next
    errors = np.resize(PATTERN, cycles + 2)[cycle]
    words = np.round(errors * 65536).astype(int) & (2 ** 18 - 1)
    for bit in range(18):
        table[f"v(e{bit})"] = np.where(words >> bit & 1, vdd, 0.0)
    codes = -np.floor(np.round(errors * 65536) * gain / 2 ** 18 + 0.5).astype(int) & 127
    for bit in range(7):
        table[f"v(cancel{bit})"] = np.where(codes >> bit & 1, vdd, 0.0)
    # pulses of 1 ns at the rising edge, whose area is the charge per cycle
    pulse = (phase > 0.2e-9) & (phase < 1.2e-9)
    pump = (pump_fc * errors + 0.258 * offset_ps) * 1e-15 / 1e-9
    cancel = cancel_fc * errors * 1e-15 / 1e-9
    table["i(vsense_pump_p)"] = np.where(pulse, pump, 0.0)
    table["i(vsense_pump_n)"] = np.where(pulse, -pump, 0.0)
    table["i(vsense_cancel_p)"] = np.where(pulse, cancel, 0.0)
    table["i(vsense_cancel_n)"] = np.where(pulse, -cancel, 0.0)
    # the bit of a cycle is latched at its falling edge and is 1 for a positive error
    latched = np.floor((time - 5.05e-9 - PERIOD / 2) / PERIOD).astype(int)
    table["v(q)"] = np.where(np.resize(PATTERN, cycles + 3)[np.clip(latched, 0, None)] > 0, vdd, 0.0)
    table["v(xoscillator.theta)"] = np.zeros_like(time)
    for p, n in bench.STATES:
        table[f"v(xtdc.{p})"] = 0.9 + 0.1 * np.sin(time / 7e-9)
        table[f"v(xtdc.{n})"] = 0.9 - 0.1 * np.sin(time / 7e-9)
    table["v(tdc_p)"] = 0.9 + 0.01 * np.sin(time / 3e-9)
    table["v(tdc_n)"] = 0.9 - 0.01 * np.sin(time / 3e-9)
    for pair in bench.CLAMPS.values():
        for probe in pair:
            table[probe] = np.zeros_like(time)
    return table


CORNER = types.SimpleNamespace(vdd=1.8)


def test_run_reads_errors_charges_bits_and_phase_per_cycle():
    run = bench.Run(CORNER, "synthetic", synthetic_table(), 256, 20, 10.0)
    assert run.starts[0] == pytest.approx(125.05e-9, abs=0.1e-9)
    expected = np.resize(PATTERN, 40)[12:32]
    assert np.allclose(run.errors, np.round(expected * 65536) / 65536)
    assert np.allclose(run.pump_fc, 92.0 * run.errors + 2.58, atol=0.3)
    assert np.allclose(run.cancel_fc, -80.0 * run.errors, atol=0.3)
    assert list(run.bits) == list((run.errors > 0).astype(int))
    assert np.allclose(run.phase_ps, 10.0)
    vground, states, clamps = run.window(20)
    assert vground == pytest.approx(20.0, rel=0.01)
    assert states[1] == pytest.approx(0.2, rel=0.01)
    assert clamps[3] == 0.0
    assert not np.any(run.clipped)
    figures = bench.charge_balance(run.errors, run.codes, run.pump_fc, run.cancel_fc, 256)
    # the synthetic cancellation gives 80 fC per unit error, 1.25 fC a code step
    assert figures["cancel_fc_per_code"] == pytest.approx(80.0 / 64, rel=0.03)
    assert figures["cancel_gain_matched"] == pytest.approx(256 * 92.0 / 80.0, rel=0.03)


def test_run_fails_on_a_code_from_another_gain_a_short_run_or_no_release():
    with pytest.raises(ValueError):
        bench.Run(CORNER, "synthetic", synthetic_table(gain=300), 256, 20, 10.0)
    with pytest.raises(ValueError):
        bench.Run(CORNER, "synthetic", synthetic_table(cycles=25), 256, 20, 10.0)
    with pytest.raises(ValueError):
        bench.Run(CORNER, "synthetic", synthetic_table(release=1e-6), 256, 20, 10.0)


def test_check_phase_holds_the_offset():
    run = types.SimpleNamespace(name="x", phase_ps=np.array([100.0, 100.2, -40.1, -39.9]))
    bench.check_phase(run, np.array([100, 100, -40, -40]))
    with pytest.raises(ValueError):
        bench.check_phase(run, np.array([100, 100, 100, -40]))
    with pytest.raises(ValueError):
        bench.check_phase(types.SimpleNamespace(name="x", phase_ps=np.array([np.nan])), np.array([0.0]))


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xtdc.state3p                           1.98053
xtdc.state3n                           3.39338
xtdc.xquantizer.gaten                 -9.49585
xoscillator.sawtooth                        -5
vsupply#branch                       0.0194275


No. of Data Rows : 9661
"""


def test_operating_point_reads_the_nodes_of_the_initial_solution():
    nodes = bench.operating_point(LOG)
    assert nodes["xtdc.state3n"] == pytest.approx(3.39338)
    assert "vsupply#branch" not in nodes and "Node" not in nodes and len(nodes) == 5
    with pytest.raises(RuntimeError):
        bench.operating_point("No. of Data Rows : 9661\n")


def test_outside_rails_flags_nodes_beyond_the_margin_but_not_the_phase_model():
    nodes = bench.operating_point(LOG)
    assert bench.outside_rails(nodes, 1.8) == {"xtdc.state3n": 3.39338, "xtdc.xquantizer.gaten": -9.49585}
    assert bench.outside_rails({"xtdc.state1p": -0.29, "xtdc.state1n": 2.09}, 1.8) == {}
