import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, registers  # noqa: E402

CARRIER_HZ = 2.8e9
INDUCTANCE = 1.25e-9
BANK_F = 40e-15


def varactor(vtune):
    return 0.45e-12 + 0.35e-12 / (1 + math.exp((vtune - 0.9) / 0.18))


def tank_hz(band, vtune):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (1.6e-12 + band * BANK_F + varactor(vtune))))


def lc_fits(**changes):
    # a tank whose bank adds capacitance, the known answer for every band's curve
    points = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
    values = dict(corner="tt", vdd=1.8, band=4, vtune_points=points,
                  curve_hz=[tank_hz(4, v) for v in points], band_vtune=[0.2, 1.6],
                  band_low_hz=[tank_hz(b, 0.2) for b in range(16)],
                  band_high_hz=[tank_hz(b, 1.6) for b in range(16)],
                  step_codes=list(range(8)), step_hz=[k * 0.6e6 for k in range(8)],
                  step_reference_hz=tank_hz(4, 0.9), dac_zero_v=0.0, dac_lsb_v=1.758e-3,
                  dac_tau_s=[20e-9, 3e-9], pump_fc_per_ps=0.25, cancel_lsb_fc=1.4, tdc_full_scale_ps=80.0,
                  detector_release_ns=0.6, made_by="tests")
    values.update(changes)
    return loop.Fits(**values)


def test_curve_through_points_and_bands_from_their_ends():
    fits = lc_fits()
    oscillator = loop.Oscillator(fits)
    for vtune, frequency in zip(fits.vtune_points, fits.curve_hz):
        assert oscillator.frequency(4, vtune) == pytest.approx(frequency, rel=1e-12)
    for band in (0, 7, 15):
        assert oscillator.frequency(band, 0.2) == pytest.approx(tank_hz(band, 0.2), rel=1e-9)
        assert oscillator.frequency(band, 1.6) == pytest.approx(tank_hz(band, 1.6), rel=1e-9)
        # between the ends, from the chosen band's shape
        assert oscillator.frequency(band, 0.9) == pytest.approx(tank_hz(band, 0.9), rel=2e-4)
    assert oscillator.frequency(3, 0.9) > oscillator.frequency(4, 0.9) > oscillator.frequency(5, 0.9)


def test_tap_step_and_tuning_gain():
    fits = lc_fits()
    oscillator = loop.Oscillator(fits)
    assert oscillator.tap_hz(4) == pytest.approx(2.4e6 / 8)
    assert oscillator.tap_hz(2) == pytest.approx(1.2e6 / 8)
    base = oscillator.frequency(4, 0.9)
    assert oscillator.frequency(4, 0.9, taps=8, step_code=4) - base == pytest.approx(
        2.4e6 * (base / fits.step_reference_hz) ** 3)
    slope = (tank_hz(4, 0.91) - tank_hz(4, 0.89)) / 0.02
    assert oscillator.gain(4, 0.9) == pytest.approx(slope, rel=0.05)
    assert oscillator.gain(4, 0.9) > 0


def test_fits_round_trip(tmp_path):
    fits = lc_fits()
    path = tmp_path / "fits.json"
    fits.save(path)
    again = loop.Fits.load(path)
    assert again == fits


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pump_fc_per_ps"),
    lambda data: data.update(tdc_full_scale_ps=float("nan")),
    lambda data: data.update(band_low_hz=data["band_low_hz"][:15]),
    lambda data: data.update(cancel_lsb_fc=-1.4),
    lambda data: data.update(dac_tau_s=[20e-9]),
    lambda data: data.update(unknown=1),
    lambda data: data.update(step_hz="garbled"),
    lambda data: data.pop("detector_release_ns"),
    lambda data: data.update(detector_release_ns=5.2),
    lambda data: data.update(detector_release_ns=-0.6),
])
def test_missing_or_garbled_fit_fails(tmp_path, change):
    path = tmp_path / "fits.json"
    lc_fits().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        loop.Fits.load(path)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError):
        loop.Fits.load(path)


def test_falling_curve_fails():
    with pytest.raises(ValueError):
        lc_fits(curve_hz=[3e9 - k * 1e7 for k in range(10)])


def rising_fits():
    # a curve that rises with vtune, as the oscillator's does
    points = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
    curve = [2.70e9 + 0.1e9 * v for v in points]
    return lc_fits(curve_hz=curve, band_low_hz=[2.72e9 + 0.03e9 * (4 - b) for b in range(16)],
                   band_high_hz=[2.86e9 + 0.03e9 * (4 - b) for b in range(16)], step_reference_hz=2.79e9)


def test_open_loop_gain_against_hand_calculation():
    fits = rising_fits()
    low_hz = 2e4
    z = np.exp(2j * np.pi * low_hz * loop.PERIOD)

    # proportional path alone: eight taps of half a step per unit bit, through 1/(z - 1)
    transfer = loop.closed_loop_transfer(fits, dict(band=4, step=4, integral_gain=0, frequency_hz=CARRIER_HZ))
    tap_hz = transfer.tap_hz
    expected = 8 * tap_hz / 2 / (fits.tdc_full_scale_ps * 1e-12) * loop.PERIOD / CARRIER_HZ / (
        2 * np.pi * low_hz * loop.PERIOD)
    assert abs(transfer.open_loop(z)) == pytest.approx(expected, rel=0.01)
    assert tap_hz == pytest.approx(2.4e6 / 8, rel=0.02)

    # integral path alone: gain/2^16 codes a cycle, through the DAC and the tuning gain, twice integrated
    gain = 1000
    transfer = loop.closed_loop_transfer(fits, dict(band=4, step=0, integral_gain=gain, frequency_hz=CARRIER_HZ))
    assert transfer.tuning_gain == pytest.approx(0.1e9, rel=0.01)
    per_cycle_hz = gain / 2 ** 16 * fits.dac_lsb_v * 0.1e9
    expected = (per_cycle_hz / (fits.tdc_full_scale_ps * 1e-12) * loop.PERIOD / CARRIER_HZ
                / (2 * np.pi * low_hz * loop.PERIOD) ** 2)
    assert abs(transfer.open_loop(z)) == pytest.approx(expected, rel=0.02)

    # twice integrated, so the loop gain at low frequency is real and negative
    assert np.real(transfer.open_loop(np.exp(2j * np.pi * 1e3 * loop.PERIOD))) < 0


def second_order(natural_hz, zeta, carrier_hz=CARRIER_HZ):
    def transfer(frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        natural = 2 * np.pi * natural_hz
        closed = natural ** 2 / (s ** 2 + 2 * zeta * natural * s + natural ** 2)
        return {"detector": 2 * np.pi * carrier_hz * closed}

    transfer.carrier = carrier_hz
    return transfer


def test_live_taps_scale_the_proportional_path():
    fits = rising_fits()
    low_hz = 2e4
    z = np.exp(2j * np.pi * low_hz * loop.PERIOD)
    trim = dict(band=4, step=4, integral_gain=0, frequency_hz=CARRIER_HZ)
    eight = loop.closed_loop_transfer(fits, trim)
    assert loop.closed_loop_transfer(fits, dict(trim, taps=8)).open_loop(z) == pytest.approx(eight.open_loop(z))
    # six live taps and forced ones that keep the centre give three quarters of the path, at the same vtune
    six = loop.closed_loop_transfer(fits, dict(trim, taps=6))
    assert six.tap_hz == pytest.approx(eight.tap_hz)
    assert abs(six.open_loop(z)) == pytest.approx(0.75 * abs(eight.open_loop(z)), rel=0.01)
    assert loop.bandwidth(six)[0] < loop.bandwidth(eight)[0]
    assert loop.centre_taps(8) == 4 and loop.centre_taps(7) == 3.5 and loop.centre_taps(6) == 4
    with pytest.raises(ValueError):
        loop.centre_taps(9)


def test_bandwidth_and_peaking_of_known_transfers():
    # -3 dB at the natural frequency times sqrt(1 - 2 zeta^2 + sqrt(4 zeta^4 - 4 zeta^2 + 2))
    corner, peaking = loop.bandwidth(second_order(1e6, 0.5))
    assert corner == pytest.approx(1e6 * math.sqrt(0.5 + math.sqrt(1.25)), rel=0.005)
    assert peaking == pytest.approx(20 * math.log10(1 / (2 * 0.5 * math.sqrt(0.75))), abs=0.02)
    corner, peaking = loop.bandwidth(second_order(0.5e6, 1 / math.sqrt(2)))
    assert corner == pytest.approx(0.5e6, rel=0.005)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_model_transfers_at_their_ends():
    fits = rising_fits()
    transfer = loop.closed_loop_transfer(fits, dict(band=4, step=1, integral_gain=0, frequency_hz=CARRIER_HZ))
    crossover = 4 * transfer.tap_hz / (fits.tdc_full_scale_ps * 1e-12) / CARRIER_HZ / (2 * np.pi)
    assert abs(transfer.open_loop(np.exp(2j * np.pi * crossover * loop.PERIOD))) == pytest.approx(1, rel=0.01)
    values = transfer([1e4, 1e8 / 4])
    assert abs(values["detector"][0]) == pytest.approx(2 * np.pi * CARRIER_HZ, rel=0.01)
    assert abs(values["oscillator"][0]) < 0.1
    assert abs(values["oscillator"][1]) == pytest.approx(1, abs=0.2)
    assert abs(values["tune"][0]) < abs(2 * np.pi * transfer.tuning_gain / (2 * np.pi * 1e4))


def drive(model, cycles, band, step, gain, modulus, shift_at=None, shift_hz=0.0, code=None):
    """A stand-in for the logic: the FIR of eight taps, an accumulator with an ideal DAC, a fixed modulus."""
    bits = [1, 0] * 4
    accumulator = (code or 0.0) * loop.ACCUMULATOR_PER_CODE
    errors = []
    model.tune.settle(accumulator / loop.ACCUMULATOR_PER_CODE)
    for n in range(cycles):
        start = n * loop.PERIOD
        if n == shift_at:
            model.shift_tuning(shift_hz)
        model.reference_edge(start)
        model.begin(start, band, step, sum(bits[-8:]), accumulator / loop.ACCUMULATOR_PER_CODE)
        if n == 0:
            model.divider_fired(start, modulus)
        decided = False
        while True:
            edge = model.next_divider_edge()
            fall = start + loop.PERIOD / 2
            if not decided and (edge is None or edge > fall):
                bit, error, _ = model.decide(fall, 0, n % 2, False)
                errors.append(error)
                decided = True
                continue
            if edge is None:
                break
            model.divider_fired(edge, modulus)
        bits.append(bit)
        accumulator += gain if bit else -gain
    return np.array(errors)


def test_step_response_against_second_order():
    fits = rising_fits()
    full_scale = fits.tdc_full_scale_ps * 1e-12
    tuning_gain = 0.1e9
    zeta, natural = 0.7, 2 * np.pi * 100e3
    proportional = 2 * zeta * natural * CARRIER_HZ
    integral = natural ** 2 * CARRIER_HZ
    # proportional: 4 taps a unit bit; integral: gain/2^16 codes a cycle a unit bit
    tap_hz = proportional * full_scale / 4
    step_hz = tap_hz * 8
    gain = integral * loop.PERIOD * full_scale / (fits.dac_lsb_v * tuning_gain) * loop.ACCUMULATOR_PER_CODE
    fits = rising_fits()
    fits.step_codes, fits.step_hz = [0, 1], [0.0, step_hz]
    fits.step_reference_hz = CARRIER_HZ
    model = loop.Loop(fits)
    vtune = model.oscillator.vtune_for(4, CARRIER_HZ, taps=4, step_code=1)
    code = (vtune - fits.dac_zero_v) / fits.dac_lsb_v
    shift_hz = 50e3
    errors = drive(model, 2500, 4, 1, gain, CARRIER_HZ / loop.REFERENCE_HZ, 500, shift_hz, code)

    time = np.arange(2000) * loop.PERIOD
    damped = natural * math.sqrt(1 - zeta ** 2)
    expected = -shift_hz / CARRIER_HZ * np.exp(-zeta * natural * time) * np.sin(damped * time) / damped
    # the detector's error before the step is the loop's static offset
    offset = np.mean(errors[300:500])
    response = np.convolve(errors[500:] - offset, np.ones(20) / 20, mode="same")
    peak = np.argmin(expected)
    assert np.min(response) == pytest.approx(expected[peak], rel=0.15)
    assert np.argmin(response[:1500]) * loop.PERIOD == pytest.approx(time[peak], rel=0.15)
    assert np.max(np.abs(response[1500:1980])) < 0.15 * abs(expected[peak])


def bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import importlib

    return importlib.import_module("benches.model")


def triangle_blocks(periods=3, ripple_hz=(0.0,), blocks=1000):
    # blocks of 0.2 us, 100 MHz up and down in 200 us, a ripple on each ramp in turn
    frequency = []
    for ramp in range(2 * periods):
        position = np.arange(blocks // 2) / (blocks // 2)
        line = 2.75e9 + 100e6 * (position if ramp % 2 == 0 else 1 - position)
        ripple = ripple_hz[ramp % len(ripple_hz)] * math.sqrt(2) * np.sin(2 * np.pi * 7 * position)
        frequency.append(line + ripple)
    return np.concatenate(frequency)


def test_chirp_rms_of_a_known_ripple():
    model = bench()
    rms, ramps = model.chirp_rms(triangle_blocks(ripple_hz=(40e3,)))
    assert ramps >= 2
    assert rms == pytest.approx(40e3, rel=0.08)
    straight, _ = model.chirp_rms(triangle_blocks())
    assert straight < 1e3


def test_chirp_rms_takes_the_worst_ramp_in_either_order():
    model = bench()
    first, _ = model.chirp_rms(triangle_blocks(ripple_hz=(20e3, 60e3)))
    second, _ = model.chirp_rms(triangle_blocks(ripple_hz=(60e3, 20e3)))
    assert first == pytest.approx(60e3, rel=0.08)
    assert second == pytest.approx(60e3, rel=0.08)


def test_chirp_rms_leaves_out_the_turnarounds():
    model = bench()
    frequency = triangle_blocks()
    turns = model.turnarounds(frequency)
    assert np.all(np.abs(np.array(turns) - 500 * np.round(np.array(turns) / 500)) <= 2)
    # an error within 4% of each end is left out, one at 10% is not
    spoiled = frequency.copy()
    for turn in turns:
        spoiled[turn - 15:turn + 15] += 1e6
    assert model.chirp_rms(spoiled)[0] < 1e3
    spoiled[turns[3] + 50] += 1e6
    assert model.chirp_rms(spoiled)[0] > 20e3


def test_chirp_rms_without_ramps_fails():
    model = bench()
    with pytest.raises(ValueError):
        model.chirp_rms(np.full(3000, 2.8e9))
    with pytest.raises(ValueError):
        model.ramp_rms(np.arange(100.0), 10, 20)


def test_time_error_follows_a_chirping_word():
    model = bench()
    # a word rising 10 kHz a cycle, an oscillator that counts it with a 2 ps sine and a constant offset
    cycles = 4096
    words = np.round((27.5 + 1e4 * np.arange(cycles) / 1e8) * 65536).astype(int)
    frequency = words / 65536 * 1e8
    counted = np.concatenate([[0.0], np.cumsum(words[:-1] / 65536)])
    wander = 2e-12 * np.sin(2 * np.pi * np.arange(cycles) / 256)
    error = model.time_error(counted + 0.3 + wander * frequency, words)
    assert np.std(error) == pytest.approx(np.std(wander), rel=0.02)
    # a word that reaches the count two cycles late
    late = np.concatenate([[0.0, 0.0], counted[:-2]])
    error = model.time_error(late + wander * frequency, words)
    assert np.std(error) == pytest.approx(np.std(wander), rel=0.02)
    with pytest.raises(ValueError):
        model.time_error(counted[:-1], words)


def sawtooth_blocks(ramps=4, tau_s=1e-6, blocks=250, error_hz=1e6):
    frequency = []
    for _ in range(ramps):
        time = np.arange(blocks) * 0.2e-6
        frequency.append(2.75e9 + 100e6 * time / 50e-6 + error_hz * np.exp(-time / tau_s))
    return np.concatenate(frequency)


def test_relock_of_a_known_settling():
    model = bench()
    frequency = sawtooth_blocks()
    drops = model.flybacks(frequency, 50e6)
    assert drops == [250, 500, 750]
    # a fall spread over two blocks counts once, from its first block
    spread = frequency.copy()
    spread[500] = spread[499] - 40e6
    assert model.flybacks(spread, 50e6) == [250, 500, 750]
    spread[500] = spread[499] - 70e6
    assert model.flybacks(spread, 50e6) == [250, 500, 750]
    # within 200 kHz once exp(-t / 1 us) is below 0.2, after 1.61 us
    blocks = model.relock_blocks(frequency, 250, 500, 200e3)
    assert 1.6e-6 <= blocks * 0.2e-6 <= 1.8e-6
    slow = model.relock_blocks(sawtooth_blocks(tau_s=2e-6), 250, 500, 200e3)
    assert 3.2e-6 <= slow * 0.2e-6 <= 3.4e-6


def test_relock_that_never_settles_fails():
    model = bench()
    frequency = sawtooth_blocks(tau_s=1e-3)
    with pytest.raises(ValueError):
        model.relock_blocks(frequency + np.where(np.arange(len(frequency)) % 250 == 248, 1e6, 0.0), 250, 500, 200e3)


def test_detector_pulses_in_both_orders():
    detector = loop.Detector(lc_fits())
    detector.reference_edge(0.0)
    detector.divider_edge(30e-12)
    _, late, level = detector.decide(5e-9, 0, True, False)
    assert late == pytest.approx(30e-12)
    assert level == pytest.approx(30 / 80)
    detector.divider_edge(10e-9 - 20e-12)
    detector.reference_edge(10e-9)
    _, early, level = detector.decide(15e-9, 0, True, False)
    assert early == pytest.approx(-20e-12)
    assert level == pytest.approx(-20 / 80)
    # the cancellation's charge adds at its LSB a code
    detector.reference_edge(20e-9)
    detector.divider_edge(20e-9 + 40e-12)
    _, _, level = detector.decide(25e-9, -7, True, False)
    assert level == pytest.approx((0.25 * 40 - 1.4 * 7) / (0.25 * 80))


def test_detector_counts_a_missing_divider_edge_across_decisions():
    detector = loop.Detector(lc_fits())
    detector.reference_edge(0.0)
    _, first, _ = detector.decide(5e-9, 0, True, False)
    detector.reference_edge(10e-9)
    _, second, _ = detector.decide(15e-9, 0, True, False)
    detector.divider_edge(17e-9)
    _, third, _ = detector.decide(25e-9, 0, True, False)
    assert (first, second, third) == pytest.approx((5e-9, 10e-9, 2e-9))


def test_hold_loses_every_edge_and_releases_after_the_falling_edge():
    detector = loop.Detector(lc_fits())
    # a pulse open when the hold begins is cleared, and no edge counts while it lasts
    detector.reference_edge(0.0)
    detector.hold(0.0, True)
    detector.divider_edge(2e-9)
    _, held, _ = detector.decide(5e-9, 0, True, True)
    assert held == 0.0
    # the reset ends on the rising edge at 10 ns, which is lost with the divider edge 1 ns after it, and the
    # detector takes edges again from 15.6 ns
    detector.reference_edge(10e-9)
    detector.hold(10e-9, False)
    detector.divider_edge(11e-9)
    _, first, level = detector.decide(15e-9, 20, True, False)
    assert (first, level) == (0.0, 0.0)
    # so a divider edge 1 ns late reads late, and not 9 ns early
    detector.reference_edge(20e-9)
    detector.divider_edge(21e-9)
    _, late, _ = detector.decide(25e-9, 0, True, False)
    assert late == pytest.approx(1e-9)


def test_release_reads_an_early_divider_edge_early():
    detector = loop.Detector(lc_fits())
    detector.hold(0.0, True)
    detector.hold(10e-9, False)
    # the release is at 15.6 ns, so a divider edge at 16 ns, 4 ns before the next reference edge, reads early
    detector.decide(15e-9, 0, True, False)
    detector.divider_edge(16e-9)
    detector.reference_edge(20e-9)
    _, early, _ = detector.decide(25e-9, 0, True, False)
    assert early == pytest.approx(-4e-9)


def test_edge_before_the_release_is_lost():
    detector = loop.Detector(lc_fits())
    detector.hold(0.0, True)
    detector.hold(10e-9, False)
    detector.decide(15e-9, 0, True, False)
    detector.divider_edge(15.5e-9)
    detector.reference_edge(20e-9)
    _, open_pulse, _ = detector.decide(25e-9, 0, True, False)
    assert open_pulse == pytest.approx(5e-9)


def test_hold_closes_the_cancellation_window_of_its_release():
    detector = loop.Detector(lc_fits())
    detector.hold(0.0, True)
    detector.hold(10e-9, False)
    _, _, closed = detector.decide(15e-9, -7, True, False)
    _, _, opened = detector.decide(25e-9, -7, True, False)
    assert closed == 0.0
    assert opened == pytest.approx(-1.4 * 7 / (0.25 * 80))


def test_modulator_bits_follow_the_level():
    detector = loop.Detector(lc_fits())
    bits = []
    for n in range(2000):
        detector.reference_edge(n * 10e-9)
        detector.divider_edge(n * 10e-9 + 24e-12)
        bits.append(detector.decide(n * 10e-9 + 5e-9, 0, n % 3 == 0, False)[0])
    assert 2 * np.mean(bits[200:]) - 1 == pytest.approx(24 / 80, abs=0.02)


def test_tune_filter_step_against_two_poles():
    fits = lc_fits()
    tune = loop.TuneFilter(fits, substeps=1)
    first, second = fits.dac_tau_s
    levels = []
    for _ in range(30):
        tune.cycle(100)
        levels.append(tune.state[1])
    time = np.arange(1, 31) * loop.PERIOD
    expected = 1 - (first * np.exp(-time / first) - second * np.exp(-time / second)) / (first - second)
    assert np.allclose(np.array(levels) / (100 * fits.dac_lsb_v), expected, atol=1e-9)
    assert abs(tune.response(np.exp(2j * np.pi * 1e2 * loop.PERIOD))) == pytest.approx(fits.dac_lsb_v, rel=1e-4)


def test_two_poles_of_a_known_settling(tmp_path):
    model = bench()
    time = np.arange(0, 280e-9, 50e-12)
    after = np.clip(time - 30.3e-9, 0, None)
    first, second = 36e-9, 4e-9
    settled = 1 - (first * np.exp(-after / first) - second * np.exp(-after / second)) / (first - second)
    # the tank's ripple at twice the carrier, which the 1 ns means take out
    settled += 0.05 * np.sin(2 * np.pi * 5.6e9 * time)
    path = tmp_path / "tune_step.txt"
    np.savetxt(path, np.column_stack([time, settled]), header="time settled", comments="")
    poles, error = model.two_poles(path, 30.3e-9)
    assert poles[0] == pytest.approx(first, rel=0.02)
    assert poles[1] == pytest.approx(second, rel=0.05)
    assert error < 0.005


def test_size_choice_of_the_sequencer_bench():
    # the readings of tests/rtl/sequencer_test.sv, where the logic takes code 3 with seven live taps
    model = bench()
    choices, _ = model.size_choices(4915 * 32, 32770 * 32)
    assert choices[model.size_choice(4915 * 32, 32770 * 32)][1:] == (3, 7)


def test_size_choice_keeps_the_lower_code_of_equal_paths():
    # code 5 with eight live taps and code 7 with six both weigh 312 two-tap readings
    model = bench()
    choices, _ = model.size_choices(1000, 312000 / registers.SIZE_LIMIT)
    assert choices[model.size_choice(1000, 312000 / registers.SIZE_LIMIT)][1:] == (5, 8)
    assert len({path for path, _, _ in choices}) == len(choices)


def test_step_bandwidths_bracket_the_choice():
    model = bench()
    fits = lc_fits()
    two_taps, tuning = 4915 * 32 + 16, 32770 * 32 + 16
    choices, _ = model.size_choices(two_taps, tuning)
    path, code, live = choices[model.size_choice(two_taps, tuning)]
    run = {"codes": {"band": 4, "step": code, "taps": live, "proportional": 4915, "tuning_gain": 32770},
           "points": [{"frequency_hz": fits.step_reference_hz, "integral_gain": 500}]}
    top, bottom, peak = model.step_bandwidths(fits, run)
    own = loop.bandwidth(loop.closed_loop_transfer(fits, {"band": 4, "step": code, "taps": live,
                                                          "integral_gain": 500,
                                                          "frequency_hz": fits.step_reference_hz}))[0]
    assert bottom[0] < own < top[0]
    assert 0 < peak < 3
    wrong = dict(run, codes=dict(run["codes"], step=code + 1))
    with pytest.raises(RuntimeError, match="no longer follows"):
        model.step_bandwidths(fits, wrong)
