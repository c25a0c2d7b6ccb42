import math
import os

import numpy as np
import pytest

from model import noise

CARRIER_HZ = 2.78e9


def stand_in(swapped=False):
    """Type II loop at the architecture's loop parameters: -3 dB at 1.1 MHz, damping 0.8, 300 MHz/V."""
    damping = 0.8
    natural = 2 * math.pi * 1.1e6 / math.sqrt(1 + 2 * damping**2 + math.sqrt((1 + 2 * damping**2) ** 2 + 1))

    def closed_loop(frequency_hz):
        s = 2j * math.pi * frequency_hz
        open_loop = (2 * damping * natural * s + natural**2) / s**2
        through = 2 * math.pi * CARRIER_HZ * open_loop / (1 + open_loop)
        error = 1 / (1 + open_loop)
        if swapped:
            through, error = error * 2 * math.pi * CARRIER_HZ, through / (2 * math.pi * CARRIER_HZ)
        return {"detector": through, "oscillator": error, "tune": 2 * math.pi * 300e6 / s * error}

    return closed_loop


def test_flat_spectrum_integrates_to_its_width():
    frequency = np.logspace(3, 8, 57)
    assert noise.integrate(frequency, np.full(57, 2e-12), 1e4, 5e7) == pytest.approx(2e-12 * (5e7 - 1e4), rel=1e-9)


def test_inverse_square_spectrum_integrates_exactly():
    frequency = np.logspace(3, 8, 11)
    density = 4e2 / frequency**2
    assert noise.integrate(frequency, density, 1e4, 5e7) == pytest.approx(4e2 * (1 / 1e4 - 1 / 5e7), rel=1e-9)


def test_jitter_of_flat_phase_noise():
    frequency = np.logspace(4, math.log10(5e7), 30)
    seconds = noise.jitter_seconds(frequency, np.full(30, 1e-12), CARRIER_HZ)
    assert seconds == pytest.approx(math.sqrt(1e-12 * (5e7 - 1e4)) / (2 * math.pi * CARRIER_HZ), rel=1e-9)


def test_integration_outside_the_spectrum_fails():
    frequency = np.logspace(5, 8, 10)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones(10), 1e4, 5e7)
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(3, 8, 10), np.full(10, np.nan), 1e4, 5e7)


def kicked_sine(steps_of, offset=0.0):
    period = 1 / 2.8e9
    spacing = (noise.CYCLES_PER_KICK + 1 / noise.KICKS) * period
    centres = 6 * period + np.arange(noise.KICKS) * spacing
    time = np.arange(0, centres[-1] + 12 * period, period / 200)
    phase = np.zeros_like(time)
    true_phases, true_steps = [], []
    total = 0.0
    for centre in centres:
        place = (centre / period + total / (2 * math.pi)) % 1.0
        step = steps_of(place) * noise.KICK_CHARGE
        true_phases.append(place)
        true_steps.append(step / noise.KICK_CHARGE)
        total += step
        phase[time >= centre] += step
    value = np.sin(2 * math.pi * time / period + phase) + offset
    return time, value, centres, np.array(true_phases), np.array(true_steps)


def test_impulse_sensitivity_of_a_known_waveform():
    def shape(x):
        return 6e11 * math.cos(2 * math.pi * x) + 1e11 * math.sin(4 * math.pi * x)

    time, value, centres, true_phases, true_steps = kicked_sine(shape)
    phases, steps = noise.impulse_sensitivity(time, value, centres, noise.KICK_CHARGE)
    assert np.allclose(phases, true_phases, atol=2e-3)
    assert np.allclose(steps, true_steps, atol=0.01 * 6e11)
    coefficients = noise.fourier_fit(phases, steps)
    assert coefficients[1] == pytest.approx(6e11, rel=0.02)
    assert coefficients[4] == pytest.approx(1e11, rel=0.05)


def test_impulse_sensitivity_keeps_its_sign_with_an_offset_waveform():
    time, value, centres, _, true_steps = kicked_sine(lambda x: 5e11 * math.cos(2 * math.pi * x), offset=0.05)
    _, steps = noise.impulse_sensitivity(time, value, centres, noise.KICK_CHARGE)
    assert np.allclose(steps, true_steps, atol=0.02 * 5e11)
    _, flipped = noise.impulse_sensitivity(time, -value, centres, noise.KICK_CHARGE)
    assert np.corrcoef(flipped, steps)[0, 1] > 0.99


RAW = """Title: test
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e4
\t2.0e-9
\t3.0e-9
 1\t1.0e6
\t2.0e-9
\t{last}
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW.format(last="1.5e-9"))
    raw = noise.read_raw(path)
    assert raw["onoise_spectrum"][1] == pytest.approx(1.5e-9)
    assert noise.density(raw, "onoise_spectrum", np.array([1e5]))[0] == pytest.approx(3e-9 * 1.5e-9)


@pytest.mark.parametrize("text", [RAW.format(last="garbled"), RAW.format(last=""), RAW.format(last="nan"),
                                  RAW.format(last="1e-9").replace("Values:", "Data:"), ""])
def test_garbled_or_missing_raw_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW.format(last="1.5e-9"))
    with pytest.raises(ValueError):
        noise.density(noise.read_raw(path), "onoise_total", np.array([1e5]))
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "absent.raw")


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        noise.Deck(tmp_path, header, tmp_path / "netlist.spice")


def detector_phase_noise(closed_loop, seconds=1e-30):
    frequency = np.logspace(4, math.log10(5e7), 150)
    loop = noise.transfers(closed_loop, frequency)
    return noise.combine(frequency, {"detector": seconds * np.abs(loop["detector"]) ** 2}, CARRIER_HZ)["pn_100k_dbc"]


def test_detector_noise_reaches_the_output_in_band():
    in_band = 10 * math.log10((2 * math.pi * CARRIER_HZ) ** 2 * 1e-30 / 2)
    assert detector_phase_noise(stand_in()) == pytest.approx(in_band, abs=0.5)


def test_oscillator_noise_is_suppressed_in_band():
    frequency = np.logspace(4, math.log10(5e7), 150)
    loop = noise.transfers(stand_in(), frequency)
    free = 1e2 / frequency**2
    result = noise.combine(frequency, {"oscillator": free * np.abs(loop["oscillator"]) ** 2}, CARRIER_HZ)
    assert result["pn_100k_dbc"] < 10 * math.log10(1e2 / 1e5**2 / 2) - 15


def test_swapped_transfer_is_caught():
    in_band = 10 * math.log10((2 * math.pi * CARRIER_HZ) ** 2 * 1e-30 / 2)
    assert abs(detector_phase_noise(stand_in(swapped=True)) - in_band) > 10
    noise.check_transfer(stand_in(), CARRIER_HZ)
    with pytest.raises(ValueError):
        noise.check_transfer(stand_in(swapped=True), CARRIER_HZ)


def test_white_time_error_gives_its_density_and_no_tone():
    frequency = np.logspace(4, math.log10(5e7), 150)
    samples = np.random.default_rng(1).normal(0, 0.5e-12, noise.MINIMUM_CYCLES)
    density, tones, note = noise.tdc_line(samples, frequency)
    assert np.median(density) == pytest.approx(2 * (0.5e-12) ** 2 / noise.REFERENCE_HZ, rel=0.1)
    assert math.sqrt(noise.integrate(frequency, density)) == pytest.approx(0.5e-12, rel=0.1)
    assert tones == []
    assert "held flat" in note


def tone_run(amplitudes, seed=2):
    index = np.arange(noise.MINIMUM_CYCLES)
    samples = np.random.default_rng(seed).normal(0, 0.5e-12, len(index))
    for hz, amplitude in amplitudes.items():
        samples += amplitude * np.cos(2 * math.pi * hz / noise.REFERENCE_HZ * index + 0.3)
    return samples


def test_tone_is_taken_out_of_the_density_and_reported():
    frequency = np.logspace(4, math.log10(5e7), 150)
    density, tones, _ = noise.tdc_line(tone_run({53.4e3: 5e-12}), frequency)
    assert len(tones) == 1
    assert tones[0]["hz"] == pytest.approx(53.4e3, abs=500)
    assert tones[0]["rms_s"] == pytest.approx(5e-12 / math.sqrt(2), rel=0.02)
    white = 2 * (0.5e-12) ** 2 / noise.REFERENCE_HZ
    near = (frequency > 3e4) & (frequency < 2e5)
    assert np.all(density[near] < 2 * white)


@pytest.mark.parametrize("levels", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_each_tone_keeps_its_own_level(levels):
    _, tones, _ = noise.tdc_line(tone_run({40e3: levels[0], 1.5e6: levels[1]}), np.logspace(4, math.log10(5e7), 150))
    assert [round(tone["hz"] / 1e3) for tone in tones] == [40, 1500]
    for tone, level in zip(tones, levels):
        assert tone["rms_s"] == pytest.approx(level / math.sqrt(2), rel=0.03)


def test_tone_level_in_dbc():
    # 1 ps rms at 2.78 GHz is 17.47 mrad rms, so each sideband is half its power
    assert noise.tone_dbc(1e-12, CARRIER_HZ) == pytest.approx(10 * math.log10(0.0174673**2 / 2), abs=0.01)
    assert noise.tone_dbc(2e-12, CARRIER_HZ) - noise.tone_dbc(1e-12, CARRIER_HZ) == pytest.approx(6.02, abs=0.01)


def test_missing_time_error_is_left_out_not_zero():
    density, tones, note = noise.tdc_line(None, np.logspace(4, 7, 10))
    assert density is None and tones == []
    assert "not in the total" in note


@pytest.mark.parametrize("samples", [np.zeros(10), np.zeros(noise.MINIMUM_CYCLES - 1),
                                     np.zeros((2, noise.MINIMUM_CYCLES)),
                                     np.concatenate([np.zeros(noise.MINIMUM_CYCLES - 1), [np.nan]])])
def test_short_or_garbled_time_error_fails(samples):
    with pytest.raises(ValueError):
        noise.tdc_line(samples, np.logspace(4, 7, 10))


def test_estimate_refuses_a_short_run_before_any_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(ValueError, match="cycles or more"):
        noise.estimate(tmp_path / "run", header, tmp_path / "netlist.spice", "tt", stand_in(), tdc_phase=np.zeros(4096))
    assert not list((tmp_path / "run").glob("*.sp"))


def test_core_devices_are_read_and_a_missing_core_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt vco_core a b\nX1 a g\n+ b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "X2 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    ports, devices = noise.core_devices(netlist)
    assert ports == ["a", "b"]
    assert devices == {"x1": ("a", "b")}
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        noise.core_devices(netlist)
    with pytest.raises(ValueError):
        noise.core_node("tail", ["a", "b"])
