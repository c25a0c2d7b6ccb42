import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from model import overload

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
TAPS = 8
BANDS = 16
STEP_CODES = 8
DAC_CODES = 1024
# the tune delta-sigma takes the accumulator's top 18 bits and gives a 10-bit code, so one code is 2^16
ACCUMULATOR_PER_CODE = 2 ** 16
DIVIDER_BASE = 16
CANCEL_BITS = 7
# the frequency in each reference cycle is held over these parts of it, to follow the tune filter
SUBSTEPS = 4


@dataclass
class Fits:
    corner: str
    vdd: float
    band: int
    vtune_points: list
    curve_hz: list
    band_vtune: list
    band_low_hz: list
    band_high_hz: list
    step_codes: list
    step_hz: list
    step_reference_hz: float
    dac_zero_v: float
    dac_lsb_v: float
    dac_tau_s: list
    pump_fc_per_ps: float
    cancel_lsb_fc: float
    tdc_full_scale_ps: float
    detector_release_ns: float
    made_by: str = ""
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        numbers = {name: value for name, value in asdict(self).items() if name not in ("corner", "made_by", "sources")}
        for name, value in numbers.items():
            values = np.atleast_1d(np.asarray(value, dtype=float))
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise ValueError(f"fit {name} is empty or not finite")
        if len(self.band_low_hz) != BANDS or len(self.band_high_hz) != BANDS:
            raise ValueError(f"every one of the {BANDS} bands needs both ends")
        if len(self.vtune_points) != len(self.curve_hz) or len(self.vtune_points) < 4:
            raise ValueError("the chosen band's curve needs four points or more")
        if np.any(np.diff(self.vtune_points) <= 0) or np.any(np.diff(self.curve_hz) <= 0):
            raise ValueError("the chosen band's curve must rise with vtune")
        if len(self.step_codes) != len(self.step_hz) or np.any(np.diff(self.step_codes) <= 0):
            raise ValueError("the proportional steps need rising codes, one step each")
        if len(self.dac_tau_s) != 2 or min(self.dac_tau_s) <= 0:
            raise ValueError("the tune filter needs two positive time constants")
        if min(self.pump_fc_per_ps, self.cancel_lsb_fc, self.tdc_full_scale_ps, self.dac_lsb_v) <= 0:
            raise ValueError("pump, cancellation, tdc and tune dac gains must be positive")
        if not 0 < self.detector_release_ns < PERIOD / 2 * 1e9:
            raise ValueError("the detector must leave its hold within half a period of the falling edge")

    @classmethod
    def load(cls, path):
        with open(path) as source:
            try:
                data = json.load(source)
            except json.JSONDecodeError as error:
                raise ValueError(f"{path} is not JSON: {error}") from None
        names = set(cls.__dataclass_fields__)
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path} has unknown fits " + ", ".join(sorted(unknown)))
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError(f"{path}: {error}") from None

    def save(self, path):
        self.check()
        with open(path, "w") as target:
            json.dump(asdict(self), target, indent=1)
            target.write("\n")


def monotone_slopes(x, y):
    # Fritsch and Carlson, so the curve between points never turns back
    secants = np.diff(y) / np.diff(x)
    slopes = np.concatenate([[secants[0]], (secants[:-1] + secants[1:]) / 2, [secants[-1]]])
    for k, secant in enumerate(secants):
        if secant == 0:
            slopes[k] = slopes[k + 1] = 0
            continue
        alpha, beta = slopes[k] / secant, slopes[k + 1] / secant
        radius = math.hypot(alpha, beta)
        if radius > 3:
            slopes[k] = 3 * alpha / radius * secant
            slopes[k + 1] = 3 * beta / radius * secant
    return slopes


class Curve:
    """Monotone cubic through the points, straight beyond the ends."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.slopes = monotone_slopes(self.x, self.y)

    def __call__(self, value):
        x, y, m = self.x, self.y, self.slopes
        if value <= x[0]:
            return y[0] + m[0] * (value - x[0])
        if value >= x[-1]:
            return y[-1] + m[-1] * (value - x[-1])
        k = min(int(np.searchsorted(x, value)) - 1, len(x) - 2)
        width = x[k + 1] - x[k]
        t = (value - x[k]) / width
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * width * m[k]
                + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * width * m[k + 1])

    def slope(self, value, delta=1e-4):
        return (self(value + delta) - self(value - delta)) / (2 * delta)


class Oscillator:
    """Tuning curves of every band, with every tap low, and the proportional step of each size code.

    The chosen band's curve is measured at every point. Another band differs from it by its bank capacitance,
    so 1/f^2 of a band is a straight function of 1/f^2 of the chosen band, fixed by that band's two ends.
    """

    def __init__(self, fits):
        self.fits = fits
        self.curve = Curve(fits.vtune_points, fits.curve_hz)
        low, high = fits.band_vtune
        chosen_low, chosen_high = self.curve(low) ** -2, self.curve(high) ** -2
        self.scale, self.offset = [], []
        for band_low, band_high in zip(fits.band_low_hz, fits.band_high_hz):
            scale = (band_low ** -2 - band_high ** -2) / (chosen_low - chosen_high)
            self.scale.append(scale)
            self.offset.append(band_low ** -2 - scale * chosen_low)
        self.shift_hz = 0.0

    def frequency(self, band, vtune, taps=0, step_code=0):
        chosen = self.curve(vtune) ** -2
        base = (self.scale[band] * chosen + self.offset[band]) ** -0.5
        return base + taps * self.tap_hz(step_code, base) + self.shift_hz

    def tap_hz(self, step_code, base_hz=None):
        # one tap of the measured whole path, scaled as the cube of the frequency for another band or vtune
        step = float(np.interp(step_code, self.fits.step_codes, self.fits.step_hz, left=0.0)) / TAPS
        if base_hz is None:
            return step
        return step * (base_hz / self.fits.step_reference_hz) ** 3

    def gain(self, band, vtune):
        delta = 1e-4
        return (self.frequency(band, vtune + delta) - self.frequency(band, vtune - delta)) / (2 * delta)

    def vtune_for(self, band, frequency_hz, taps=TAPS // 2, step_code=4):
        low, high = -0.5, self.fits.vdd + 0.5
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle, taps, step_code) < frequency_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def matrix_exponential(matrix):
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class TuneFilter:
    """Tune DAC and its two RC poles, exact for a code held over each part of a cycle."""

    def __init__(self, fits, substeps=SUBSTEPS):
        first, second = fits.dac_tau_s
        self.matrix = np.array([[-1 / first, 0.0], [1 / second, -1 / second]])
        self.input = np.array([1 / first, 0.0])
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = self.matrix * PERIOD / substeps
        augmented[:2, 2] = self.input * PERIOD / substeps
        exponential = matrix_exponential(augmented)
        self.transition = exponential[:2, :2]
        self.driven = exponential[:2, 2]
        self.zero, self.lsb = fits.dac_zero_v, fits.dac_lsb_v
        self.substeps = substeps
        self.state = np.zeros(2)

    def level(self, code):
        return self.zero + self.lsb * code

    def settle(self, code):
        self.state[:] = self.level(code)

    def cycle(self, code):
        # vtune at the middle of each part of the cycle
        target = self.level(code)
        middles = []
        for _ in range(self.substeps):
            start = self.state[1]
            self.state = self.transition @ self.state + self.driven * target
            middles.append((start + self.state[1]) / 2)
        return middles

    def response(self, z):
        # from the code held over a cycle to vtune averaged over the next
        whole = matrix_exponential(np.block([[self.matrix * PERIOD, self.input[:, None] * PERIOD],
                                             [np.zeros((1, 3))]]))
        transition, driven = whole[:2, :2], whole[:2, 2]
        integral = np.zeros((4, 4))
        integral[:2, :2] = self.matrix * PERIOD
        integral[:2, 2] = self.input * PERIOD
        integral[3, 1] = 1.0
        exponential = matrix_exponential(integral)
        state_average = np.array([exponential[3, 0], exponential[3, 1]])
        input_average = exponential[3, 2]
        resolvent = np.linalg.solve(z * np.eye(2) - transition, driven)
        return self.lsb * (state_average @ resolvent + input_average)


class Detector:
    """Phase-frequency detector, pump and cancellation DAC into the TDC, its sampled third-order modulator.

    Charge is counted between the quantizer's decisions, in units of the modulator's full scale.
    """

    def __init__(self, fits):
        self.fits = fits
        self.modulator = overload.Modulator()
        self.full_scale_fc = fits.pump_fc_per_ps * fits.tdc_full_scale_ps
        self.state = np.zeros(3)
        self.previous_bit, self.bit = 1.0, 1.0
        self.up_since = None
        self.down_since = None
        self.window_error_s = 0.0
        self.held = False
        self.release_time = 0.0

    def reference_edge(self, time):
        self.edge(time, reference=True)

    def divider_edge(self, time):
        self.edge(time, reference=False)

    def hold(self, cycle_start, held):
        """The TDC's reset over the reference cycle that starts at cycle_start, which also holds the detector.

        The hold clears both pulses at once, and the detector leaves it on the falling edge after the reset ends.
        """
        if held:
            self.up_since = self.down_since = None
            self.held = True
        elif self.held:
            self.held = False
            self.release_time = cycle_start + PERIOD / 2 + self.fits.detector_release_ns * 1e-9

    def edge(self, time, reference):
        # the hold loses every edge until the detector's release
        if self.held or time < self.release_time:
            return
        # tri-state detector: the first edge opens its pulse, the second closes both
        if reference:
            if self.down_since is not None:
                self.close(time, -1, self.down_since)
                self.down_since = None
            elif self.up_since is None:
                self.up_since = time
        else:
            if self.up_since is not None:
                self.close(time, 1, self.up_since)
                self.up_since = None
            elif self.down_since is None:
                self.down_since = time

    def close(self, time, sign, since):
        self.window_error_s += sign * (time - since)

    def decide(self, time, cancel_code, dither, reset):
        # pulses still open at the decision count up to it and go on into the next window
        error = self.window_error_s
        if self.up_since is not None:
            error += time - self.up_since
            self.up_since = time
        if self.down_since is not None:
            error -= time - self.down_since
            self.down_since = time
        self.window_error_s = 0.0
        # the hold also closes the cancellation's window, which opens on the rising edge before the decision
        if self.held or self.release_time > time - PERIOD / 2:
            cancel_code = 0
        charge = self.fits.pump_fc_per_ps * error * 1e12 + self.fits.cancel_lsb_fc * cancel_code
        level = charge / self.full_scale_fc
        modulator = self.modulator
        if reset:
            self.state = np.zeros(3)
        else:
            self.state = (modulator.first @ self.state + modulator.first_previous * self.previous_bit
                          + modulator.first_current * self.bit)
            self.state[0] += modulator.charge * level
            self.state = modulator.late @ self.state + modulator.late_input * self.bit
            self.state = np.clip(self.state, -modulator.clamp, modulator.clamp)
        self.previous_bit = self.bit
        offset = overload.DITHER if dither else -overload.DITHER
        self.bit = 1.0 if self.state[2] + offset >= 0 else -1.0
        return int(self.bit > 0), error, level


class Loop:
    """The sampled loop around the logic: oscillator, divider, detector, TDC and tune DAC.

    The logic's outputs are applied once a reference cycle, just after its rising edge, and the divider's
    edges fall where the oscillator's phase reaches each modulus that the logic's MASH gives.
    """

    def __init__(self, fits, vtune=0.0):
        self.fits = fits
        self.oscillator = Oscillator(fits)
        self.tune = TuneFilter(fits)
        self.detector = Detector(fits)
        self.tune.state[:] = vtune
        self.cycle_start = 0.0
        self.parts = []
        self.phase_at_start = 0.0
        self.cycles_at_start = 0.0
        self.modulus = None
        self.average_hz = 0.0
        self.vtune = vtune

    def shift_tuning(self, shift_hz):
        self.oscillator.shift_hz = shift_hz

    def gained(self, time):
        # oscillator cycles from the start of this reference cycle to time
        width = PERIOD / len(self.parts)
        offset = time - self.cycle_start
        return sum(frequency * min(max(offset - k * width, 0.0), width) for k, frequency in enumerate(self.parts))

    def begin(self, time, band, step_code, taps, dac_code):
        # the oscillator's frequency in each part of the reference cycle that starts at time
        if self.parts:
            gained = self.gained(time)
            self.phase_at_start += gained
            self.cycles_at_start += gained
        self.cycle_start = time
        middles = self.tune.cycle(dac_code)
        self.parts = [self.oscillator.frequency(band, vtune, taps, step_code) for vtune in middles]
        self.average_hz = float(np.mean(self.parts))
        self.vtune = float(np.mean(middles))
        return self.average_hz

    def total_cycles(self, time):
        return self.cycles_at_start + self.gained(time)

    def next_divider_edge(self):
        # time of the next divider edge inside this reference cycle, or None
        if self.modulus is None:
            return None
        remaining = self.modulus - self.phase_at_start
        width = PERIOD / len(self.parts)
        reached = 0.0
        for k, frequency in enumerate(self.parts):
            if reached + frequency * width >= remaining:
                return self.cycle_start + k * width + max(remaining - reached, 0.0) / frequency
            reached += frequency * width
        return None

    def divider_fired(self, time, modulus):
        # the edge closes the divider's count, and the modulus presented before it sets the next count
        if self.modulus is None:
            self.phase_at_start = -self.gained(time)
        else:
            self.phase_at_start -= self.modulus
        self.modulus = modulus
        self.detector.divider_edge(time)

    def reference_edge(self, time):
        self.detector.reference_edge(time)

    def hold(self, frequency_hz):
        """Run the oscillator at frequency_hz over the whole cycle begun last, as a phase held to the reference."""
        self.parts = [float(frequency_hz)] * len(self.parts)
        self.average_hz = float(frequency_hz)

    def place_divider(self, edge):
        """Move the oscillator's phase so that the next divider edge falls at edge, in this cycle or the next,
        with the frequency held over the cycle. Gives how far the edge moved, in seconds."""
        if self.modulus is None or len(set(self.parts)) != 1:
            raise RuntimeError("the divider is placed only while the oscillator is held and counting")
        frequency = self.parts[0]
        before = self.cycle_start + (self.modulus - self.phase_at_start) / frequency
        phase = self.modulus - frequency * (edge - self.cycle_start)
        self.cycles_at_start += phase - self.phase_at_start
        self.phase_at_start = phase
        return edge - before

    def decide(self, time, cancel_code, dither, reset):
        return self.detector.decide(time, cancel_code, dither, reset)

    def hold_detector(self, cycle_start, held):
        self.detector.hold(cycle_start, held)


def matched_cancel_gain(fits, frequency_hz):
    """The cancellation gain, 256 for one, whose charge meets the pump's for an error of one oscillator period."""
    if frequency_hz <= 0:
        raise ValueError("the frequency must be positive")
    pump_fc = fits.pump_fc_per_ps * 1e12 / frequency_hz
    return 4 * pump_fc / fits.cancel_lsb_fc


def signed(code, bits):
    return code - (1 << bits) if code >= 1 << (bits - 1) else code


MODULATOR = []


def modulator_transfer(z):
    # bit against the level at the detector, the quantizer taken at a gain of one
    if not MODULATOR:
        MODULATOR.append(overload.Modulator())
    modulator = MODULATOR[0]
    first, previous, current = modulator.first, modulator.first_previous, modulator.first_current
    late, late_input, charge = modulator.late, modulator.late_input, modulator.charge
    # the state after each decision, with the bit read from its third state
    output = np.array([0.0, 0.0, 1.0])
    matrix = z * np.eye(3) - late @ first - np.outer(late @ previous / z + late @ current + late_input, output)
    solved = np.linalg.solve(matrix, z * late @ np.array([charge, 0.0, 0.0]))
    return output @ solved


def centre_taps(live):
    """Taps high on average with this many live taps, the newest, and half the forced ones high, rounded down."""
    if not 1 <= live <= TAPS:
        raise ValueError(f"{live} live taps of {TAPS}")
    return live / 2 + (TAPS - live) // 2


def trim_point(fits, trim):
    oscillator = Oscillator(fits)
    band, step_code = int(trim["band"]), float(trim["step"])
    live = int(trim.get("taps", TAPS))
    vtune = oscillator.vtune_for(band, trim["frequency_hz"], centre_taps(live), step_code)
    if not 0 <= vtune <= fits.vdd:
        raise ValueError(f"band {band} reaches {trim['frequency_hz'] / 1e9:.4f} GHz only at {vtune:.2f} V")
    base = oscillator.frequency(band, vtune)
    return oscillator, band, step_code, vtune, base


def closed_loop_transfer(fits, trim):
    """Linear closed loop at the trimmed size code and accumulator gain.

    trim holds band, step (size code), integral_gain (accumulator LSB a cycle per bit), frequency_hz and
    optionally taps, the number of live taps (eight when it is left out), and tap_scale, a factor on the
    fitted proportional step (one when it is left out).
    The returned function of frequency gives the complex transfers from "detector" (time error at the
    detector, s, to output phase, rad), "oscillator" (free-running phase to output phase) and "tune"
    (volts at vtune to output phase, rad).
    """
    oscillator, band, step_code, vtune, base = trim_point(fits, trim)
    live = int(trim.get("taps", TAPS))
    carrier = trim["frequency_hz"]
    tap_hz = oscillator.tap_hz(step_code, base) * float(trim.get("tap_scale", 1.0))
    tuning_gain = oscillator.gain(band, vtune)
    tune = TuneFilter(fits)
    full_scale = fits.tdc_full_scale_ps * 1e-12
    gain = float(trim["integral_gain"])

    def open_loop(z):
        # bit sampled at the next rising edge, then taps and accumulator hold it from that edge
        bit = modulator_transfer(z) / full_scale
        proportional = tap_hz / 2 * sum(z ** -k for k in range(live))
        integral = gain / ACCUMULATOR_PER_CODE / (1 - 1 / z) / z * tune.response(z) * tuning_gain
        frequency = bit * (proportional + integral) / z
        return frequency * PERIOD / carrier / (z - 1)

    def transfer(frequency_hz):
        frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        result = {"detector": [], "oscillator": [], "tune": []}
        for f in frequencies:
            z = np.exp(2j * np.pi * f * PERIOD)
            loop = open_loop(z)
            result["detector"].append(2 * np.pi * carrier * loop / (1 + loop))
            result["oscillator"].append(1 / (1 + loop))
            result["tune"].append(2 * np.pi * tuning_gain / (2j * np.pi * f) / (1 + loop))
        if np.ndim(frequency_hz) == 0:
            return {name: values[0] for name, values in result.items()}
        return {name: np.array(values) for name, values in result.items()}

    transfer.open_loop = open_loop
    transfer.tap_hz = tap_hz
    transfer.tuning_gain = tuning_gain
    transfer.carrier = carrier
    return transfer


def bandwidth(transfer, carrier=None, low_hz=1e4, high_hz=2e7, points=600):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the detector's transfer, relative to DC."""
    frequencies = np.geomspace(low_hz, high_hz, points)
    carrier = transfer.carrier if carrier is None else carrier
    magnitude = np.abs(transfer(frequencies)["detector"]) / (2 * np.pi * carrier)
    decibels = 20 * np.log10(magnitude)
    below = np.nonzero(decibels < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point in the range")
    k = below[0]
    fraction = (-3.0 - decibels[k - 1]) / (decibels[k] - decibels[k - 1])
    corner = math.exp(math.log(frequencies[k - 1]) + fraction * math.log(frequencies[k] / frequencies[k - 1]))
    return corner, float(max(np.max(decibels), 0.0))
