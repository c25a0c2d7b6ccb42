import math

import numpy as np
import pytest

from tests.logic import checks

PERIOD = 10e-9


def ramp(cycles, slope_hz=10e3, start_hz=2.75e9):
    time = np.arange(cycles) * PERIOD
    return time, start_hz + slope_hz * np.arange(cycles)


def test_averaged_blocks():
    time, values = np.arange(45) * PERIOD, np.arange(45, dtype=float)
    middle, mean = checks.averaged(time, values)
    assert len(mean) == 2
    assert mean[0] == pytest.approx(9.5) and mean[1] == pytest.approx(29.5)
    assert middle[0] == pytest.approx(9.5 * PERIOD)


@pytest.mark.parametrize("time, values", [
    (np.arange(10) * PERIOD, np.arange(10.0)),
    (np.arange(40) * PERIOD, np.arange(39.0)),
    (np.arange(40) * PERIOD, np.r_[np.arange(39.0), np.nan]),
])
def test_averaged_refuses_short_unequal_or_garbled(time, values):
    with pytest.raises(ValueError):
        checks.averaged(time, values)


def test_linearity_of_a_ramp_with_a_bow():
    time, frequency = ramp(10000)
    rms, slope = checks.linearity(time, frequency, time[0], time[-1])
    assert rms < 1.0
    assert slope == pytest.approx(1e12, rel=1e-6)
    # a bow of 300 kHz peak, half a sine over the ramp, leaves about 0.3 of its peak after the fit
    bowed = frequency + 300e3 * np.sin(np.pi * np.arange(10000) / 10000)
    rms, _ = checks.linearity(time, bowed, time[0], time[-1])
    assert 70e3 < rms < 110e3
    # a falling ramp gives a negative slope
    _, slope = checks.linearity(time, frequency[::-1], time[0], time[-1])
    assert slope == pytest.approx(-1e12, rel=1e-6)


def test_linearity_leaves_out_the_ends():
    time, frequency = ramp(10000)
    frequency[:300] += 5e6
    frequency[-300:] -= 5e6
    rms, _ = checks.linearity(time, frequency, time[0], time[-1])
    assert rms < 1.0
    rms, _ = checks.linearity(time, frequency, time[0], time[-1], exclude=0.0)
    assert rms > 100e3


def test_linearity_refuses_a_reversed_or_short_ramp():
    time, frequency = ramp(1000)
    with pytest.raises(ValueError):
        checks.linearity(time, frequency, time[-1], time[0])
    with pytest.raises(ValueError):
        checks.linearity(time, frequency, time[0], time[0] + 40 * PERIOD)


def test_settling_of_a_decay():
    time = np.arange(2000) * PERIOD
    frequency = 2.8e9 + 2e6 * np.exp(-time / 1e-6)
    # 2 MHz decays to 200 kHz after ln(10) us, within one average
    settled = checks.settling(time, frequency, 2.8e9, 200e3, 0.0)
    assert settled == pytest.approx(math.log(10) * 1e-6, abs=0.25e-6)
    # a target that moves with time, and one from below
    line = 2.8e9 + 1e12 * time
    settled = checks.settling(time, line - 2e6 * np.exp(-time / 1e-6), lambda t: 2.8e9 + 1e12 * t, 200e3, 0.0)
    assert settled == pytest.approx(math.log(10) * 1e-6, abs=0.25e-6)


def test_settling_never_and_at_once():
    time = np.arange(1000) * PERIOD
    assert checks.settling(time, np.full(1000, 2.8e9 + 1e6), 2.8e9, 200e3, 0.0) == math.inf
    assert checks.settling(time, np.full(1000, 2.8e9), 2.8e9, 200e3, 0.0) == 0.0
    with pytest.raises(ValueError):
        checks.settling(time, np.full(1000, 2.8e9), 2.8e9, 200e3, 1.0)


def test_first_flag():
    time = np.arange(5) * PERIOD
    assert checks.first(time, [0, 0, 1, 0, 1]) == pytest.approx(2 * PERIOD)
    assert checks.first(time, [0] * 5) is None


def test_flybacks_of_a_sawtooth():
    cycles = np.arange(20000)
    frequency = 2.75e9 + 20e3 * (cycles % 5000)
    found = checks.flybacks(cycles * PERIOD, frequency, 50e6)
    assert found == pytest.approx([4991 * PERIOD, 9991 * PERIOD, 14991 * PERIOD])
    # a flyback spread over five cycles by the tune filter is one flyback
    spread = np.convolve(np.r_[[frequency[0]] * 4, frequency], np.ones(5) / 5, mode="valid")
    assert len(checks.flybacks(cycles * PERIOD, spread, 50e6)) == 3
    # a rising step is no flyback, and a short record is refused
    assert checks.flybacks(cycles * PERIOD, 2.75e9 + 100e6 * (cycles > 7000), 50e6) == []
    with pytest.raises(ValueError):
        checks.flybacks(cycles[:5] * PERIOD, frequency[:5], 50e6)


class Oscillator:
    # band 0 is the highest in frequency, 30 MHz a band, 200 MHz across the tune range
    def frequency(self, band, vtune, taps, step):
        return 2.9e9 - 30e6 * band + 200e6 * vtune / 1.8


def test_expected_band_is_the_highest_low_enough():
    oscillator = Oscillator()
    # band b spans 2.9 - 0.03 b to 3.1 - 0.03 b GHz, and the margin is 40 MHz
    assert checks.expected_band(oscillator, 2.80e9, 2.90e9, 1.8 / 1024, 0.0) == 5
    assert checks.expected_band(oscillator, 2.821e9, 2.90e9, 1.8 / 1024, 0.0) == 4
    assert checks.expected_band(oscillator, 2.819e9, 2.90e9, 1.8 / 1024, 0.0) == 5
    assert checks.expected_band(oscillator, 2.80e9, 2.90e9, 1.8 / 1024, 0.0, margin_hz=10e6) == 4
    # a chirp whose end lies beyond the chosen band's top less the margin, and a target below every band
    assert checks.expected_band(oscillator, 2.80e9, 2.92e9, 1.8 / 1024, 0.0) is None
    assert checks.expected_band(oscillator, 2.3e9, 2.4e9, 1.8 / 1024, 0.0) is None


def test_matched_cancel_gain():
    class Fits:
        pump_fc_per_ps = 0.258
        cancel_lsb_fc = 1.40
    # one period at 2.8 GHz is 357 ps, 92.1 fC of pump charge, against 64 codes of 1.4 fC at a gain of one
    assert checks.matched_cancel_gain(Fits, 2.8e9) == pytest.approx(263.3, abs=0.2)
    assert checks.matched_cancel_gain(Fits, 2.7e9) > checks.matched_cancel_gain(Fits, 2.8e9)
    with pytest.raises(ValueError):
        checks.matched_cancel_gain(Fits, 0.0)
