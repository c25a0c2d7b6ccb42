import math
import shutil
from pathlib import Path

import cocotb
import numpy as np
import pytest

from model import cosim, fits, measure
from model import loop as loop_model

FITS = Path(__file__).resolve().parent / "cases" / "fits_tt.json"
WORD_HZ = (27 + 52756 / 65536) * loop_model.REFERENCE_HZ
PHASE_S = 30e-12


def square(frequency, stop, points_per_cycle=40, phase=0.0):
    time = np.arange(0, stop, 1 / frequency / points_per_cycle)
    return time, np.where(np.sin(2 * np.pi * frequency * time + phase) > 0, 1.8, 0.0)


def test_figures_are_read_by_name():
    text = "something\nf_low_ghz = 2.71\n  kvco = 1.2e8 \nother = 3\n"
    assert measure.read_figures(text, ["f_low_ghz", "kvco"]) == {"f_low_ghz": 2.71, "kvco": 1.2e8}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        measure.read_figures("f_low_ghz = 2.71\n", ["f_low_ghz", "kvco"])
    with pytest.raises(ValueError):
        measure.read_figures("kvco = nan\n", ["kvco"])
    with pytest.raises(ValueError):
        measure.read_figures("kvco = fast\n", ["kvco"])


def test_table_of_wrong_width_or_empty_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert list(measure.read_table(good)["v(a)"]) == [1.0, 2.0]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ValueError):
        measure.read_table(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(empty)


def test_crossings_find_rising_and_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time > 2e-9) & (time < 7e-9), 1.8, 0.0)
    rising = measure.crossings(time, value, 0.9)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert len(rising) == 1 and abs(rising[0] - 2.005e-9) < 0.01e-9
    assert len(falling) == 1 and abs(falling[0] - 7.005e-9) < 0.01e-9


def test_cycle_counts_give_the_ratio_and_catch_a_factor_of_two():
    oscillator = np.arange(1, 281) * (1 / 2.8e9)
    divider = np.array([0.0, 27, 55, 83, 110]) / 2.8e9 + 0.1e-12
    assert list(measure.cycle_counts(oscillator, divider)) == [27, 28, 28, 27]
    assert list(measure.cycle_counts(oscillator[::2], divider)) != [27, 28, 28, 27]


def test_bits_sampled_between_levels_fail():
    time = np.array([0, 1e-9, 2e-9])
    value = np.array([0, 0.9, 1.8])
    assert list(measure.bits(time, value, [0, 2e-9], 1.8)) == [0, 1]
    with pytest.raises(ValueError):
        measure.bits(time, value, [1e-9], 1.8)


def test_lock_judged_on_bit_mean_and_phase_swing():
    bits = np.tile([0, 1], 64)
    steady = 40 + 10 * np.sin(np.arange(128))
    assert measure.lock_held(bits, steady)
    assert not measure.lock_held(bits, np.linspace(-60, 60, 128))
    assert not measure.lock_held(np.ones(128), np.zeros(128))
    assert not measure.lock_held(np.r_[np.ones(84), np.zeros(44)], np.zeros(128))
    assert measure.lock_held(np.r_[np.ones(72), np.zeros(56)], np.zeros(128))
    with pytest.raises(ValueError):
        measure.lock_held(bits[:10], np.zeros(10))


def test_settling_time_is_the_last_entry_into_the_band():
    time = np.arange(10) * 1.0
    phase = np.array([50, 30, 5, 25, 3, 2, 1, 0, 1, 0])
    assert measure.settling_time(time, phase, 20) == 4.0
    assert measure.settling_time(time, phase[::-1], 20) == math.inf
    assert measure.settling_time(time, phase + 30, 20, final_ps=30) == 4.0


def test_oscillator_fit_recovers_a_known_curve():
    vtune = np.array(fits.VTUNE_POINTS)
    frequency = 2.7e9 + 120e6 * (vtune - 0.9) - 20e6 * (vtune - 0.9) ** 2
    fit = fits.OscillatorFit(vtune, frequency, 2.7012e9, 2.6988e9, 2.7e9)
    assert abs(fit.gain(0.9) - 120e6) < 1e3
    assert abs(fit.tap_hz - 0.3e6) < 1
    assert abs(fit.vtune_for(2.7e9) - 0.9) < 1e-6
    with pytest.raises(ValueError):
        fit.vtune_for(3.0e9)
    with pytest.raises(ValueError):
        fits.OscillatorFit(vtune, frequency, 2.7012e9, 2.6988e9, 3.0e9)


def test_oscillator_fit_refuses_a_falling_curve():
    vtune = np.array(fits.VTUNE_POINTS)
    with pytest.raises(ValueError):
        fits.OscillatorFit(vtune, 2.7e9 - 1e8 * vtune, 1, 0, 2.65e9)


def test_charge_per_cycle_integrates_each_cycle():
    time = np.linspace(0, 30e-9, 3001)
    current = np.where((time % 10e-9) < 2e-9, 100e-6, 0.0)
    charge = measure.charge_per_cycle(time, current, np.array([0, 10e-9, 20e-9, 30e-9]) - 1e-9 + 1e-9)
    assert np.allclose(charge, 200e-15, rtol=0.02)
    assert np.allclose(measure.charge_per_cycle(time, -current, np.array([0, 10e-9])), -200e-15, rtol=0.02)
    with pytest.raises(ValueError):
        measure.charge_per_cycle(time, current, np.array([0.0]))


def test_cycle_lengths_hold_when_a_divider_edge_meets_an_oscillator_edge():
    period = 1 / 2.78e9
    oscillator = np.arange(200) * period
    # the divider's delay falls by 0.02 periods over a cycle, so its second edge lies just before an oscillator edge
    divider = np.array([3.01, 29.99, 59.01]) * period
    lengths = measure.cycle_lengths(oscillator, divider)
    assert list(np.rint(lengths)) == [27, 29]
    assert list(measure.cycle_counts(oscillator, divider)) == [26, 30]


def test_trajectory_error_is_the_worst_averaged_difference_against_the_peak():
    cycles = np.arange(120)
    reference = 40 * np.exp(-cycles / 30) * np.sin(cycles / 12)
    same = measure.trajectory_error(reference, reference)
    assert same["error_pct"] == 0
    assert same["model_peak"] == same["reference_peak"]
    scaled = measure.trajectory_error(1.1 * reference, reference, average=1)
    assert abs(scaled["error_pct"] - 10) < 1e-9
    assert scaled["worst_cycle"] == int(np.argmax(np.abs(reference)))
    negative = measure.trajectory_error(-reference, -reference)
    assert negative["reference_peak"] < 0


def test_trajectory_error_averages_a_single_cycle_away():
    reference = np.full(64, 20.0)
    model = reference.copy()
    model[40] += 16.0
    found = measure.trajectory_error(model, reference, average=8)
    assert abs(found["error_pct"] - 10) < 1e-9
    assert 40 <= found["worst_cycle"] <= 47


@pytest.mark.parametrize("model, reference", [
    (np.zeros(40), None),
    (np.ones(40), np.ones(41)),
    (np.ones(10), np.ones(10)),
    (np.r_[np.ones(39), np.nan], np.ones(40)),
    (np.ones(40), np.zeros(40)),
    (np.ones((2, 40)), np.ones((2, 40))),
])
def test_trajectory_error_refuses_what_it_cannot_compare(model, reference):
    with pytest.raises(ValueError):
        measure.trajectory_error(model, reference)


def test_placed_divider_edge_falls_where_it_is_placed():
    loop = loop_model.Loop(loop_model.Fits.load(FITS), vtune=0.9)
    loop.begin(0.0, 4, 4, 4, 512)
    loop.divider_fired(0.0, 27)
    loop.hold(WORD_HZ)
    target = loop_model.PERIOD - 0.3e-9
    move = loop.place_divider(target)
    assert abs(loop.next_divider_edge() - target) < 1e-15
    assert abs(move - (target - 27 / WORD_HZ)) < 1e-15
    loop.begin(loop_model.PERIOD, 4, 4, 4, 512)
    with pytest.raises(RuntimeError):
        loop.place_divider(1.5 * loop_model.PERIOD)


@cocotb.test()
async def held_divider_follows_the_error(dut):
    loop = loop_model.Loop(loop_model.Fits.load(FITS))
    harness = cosim.HeldHarness(dut, loop, WORD_HZ, PHASE_S)
    ports = {"word_integer": 27, "word_fraction": 52756, "gain": 1020, "preset": 33357677, "cancel_gain": 185,
             "dither_enable": 1, "band_select": 4, "step_select": 4, "load": 0, "slope": 0, "tap_mask": 0,
             "tap_value": 0, "tdc_clear": 0, "slip_up": 0, "slip_down": 0}
    for name, value in ports.items():
        getattr(dut, name).value = value
    await harness.reset()
    for _ in range(20):
        if not harness.outputs["loop_hold"]:
            break
        await harness.step()
    assert not harness.outputs["loop_hold"], "the logic never released the loop"
    # once the modulator runs, its error word puts each divider edge where the counted moduli do
    assert abs(harness.moves[-1]) < 1e-13
    assert max(abs(move) for move in harness.moves) > 100e-12
    held = [time for time, _ in harness.divider_edges if time < harness.cycle * loop_model.PERIOD]
    assert abs(held[-1] - round(held[-1] / loop_model.PERIOD) * loop_model.PERIOD) < 1e-9
    await harness.run(40)
    assert len(harness.trace["time"]) > 40


def test_held_harness_runs_the_loop_without_the_sequencer(tmp_path):
    assert shutil.which("iverilog"), "the harness needs Icarus"
    cosim.build(tmp_path / "logic", top="madrona_loop")
    assert cosim.run(tmp_path / "logic", "tests.test_measure", "held_divider_follows_the_error",
                     top="madrona_loop") == {"held_divider_follows_the_error": "passed"}
