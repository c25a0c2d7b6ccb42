REFERENCE_HZ = 100e6
FRACTION_BITS = 16
SLOPE_BITS = 24

# writable
CONTROL = 0x00
START_INTEGER = 0x01
START_FRACTION = 0x02
SLOPE = 0x03
RAMP = 0x04
CANCEL_START = 0x05
MODE = 0x06

# read only
STATUS = 0x10
READ = {
    "band": 0x11,
    "step": 0x12,
    # accumulator gain as madrona_loop takes it, in accumulator LSBs a cycle (65536 for one tune DAC code)
    "integral_gain": 0x13,
    # 256 for one
    "cancel_gain": 0x14,
    # accumulator change for the trim's 4 MHz word step, in units of 1/2048 of a tune DAC code
    "tuning_gain": 0x15,
    # accumulator change for two taps forced high against low, in units of 1/2048 of a tune DAC code
    "proportional": 0x16,
    # accumulator bits 25 to 10
    "accumulator": 0x17,
    # first pole of the DAC path replica, 64 for one
    "replica": 0x18,
    # band search counts of divider edges in 280 cycles at N = 28, at the lowest and highest tune codes
    "count_low": 0x19,
    "count_high": 0x1A,
    "word_integer": 0x1B,
    "word_fraction": 0x1C,
    # reference cycles of the last acquire, from its start to its exit
    "acquire_cycles": 0x1D,
}

CONTROL_RUN = 0x1
CONTROL_DITHER = 0x2

MODES = {"cw": 0, "triangle": 1, "sawtooth": 2}

STATES = ("idle", "start", "search", "acquire", "fractional", "trim", "lock", "fail")

TUNING_STEP_HZ = 4e6
# the size step of rtl/sequencer.sv: each size code's step against code 4 in 32nds, the live taps that it may take
# with any code, and the limit on the whole path in tuning readings, 1/64 of the 4 MHz step each
SIZE_WEIGHTS = {1: 9, 2: 17, 3: 25, 4: 32, 5: 39, 6: 46, 7: 52}
SIZE_LIVE_TAPS = (8, 7, 6, 5)
SIZE_LIMIT = 27.625
PROPORTIONAL_LIMIT_HZ = SIZE_LIMIT / 64 * TUNING_STEP_HZ
INTEGRAL_TARGET_HZ = 5e3
TRIM_STEP_CODE = 4
BAND_COUNT_CYCLES = 280
BAND_COUNT_MODULUS = 28


def word(frequency_hz):
    value = round(frequency_hz / REFERENCE_HZ * (1 << FRACTION_BITS))
    if not 16 << FRACTION_BITS <= value < 32 << FRACTION_BITS:
        raise ValueError(f"{frequency_hz / 1e9:.4f} GHz is outside the divider's range")
    return value


def frequency(word_integer, word_fraction):
    return (word_integer + word_fraction / (1 << FRACTION_BITS)) * REFERENCE_HZ


def _start(frequency_hz):
    value = word(frequency_hz)
    return [(START_INTEGER, value >> FRACTION_BITS), (START_FRACTION, value & 0xFFFF)]


def _ramp(start_hz, span_hz, ramp_s):
    cycles = round(ramp_s * REFERENCE_HZ)
    if not 8 <= cycles <= 0xFFFF:
        raise ValueError(f"a ramp of {ramp_s * 1e6:.3f} us is outside 8 to 65535 reference cycles")
    slope = round(span_hz / cycles / REFERENCE_HZ * (1 << SLOPE_BITS))
    if not 1 <= slope <= 0xFFFF:
        raise ValueError(f"a slope of {span_hz / cycles / 1e3:.3f} kHz a cycle is out of range")
    word(start_hz + span_hz)
    return [(SLOPE, slope), (RAMP, cycles)]


def slope_hz(slope):
    """Frequency change a reference cycle for a SLOPE value."""
    return slope / (1 << SLOPE_BITS) * REFERENCE_HZ


def start(dither=True):
    return [(CONTROL, CONTROL_RUN | (CONTROL_DITHER if dither else 0))]


def stop():
    return [(CONTROL, 0)]


def cw(frequency_hz):
    return _start(frequency_hz) + [(MODE, MODES["cw"])]


def triangle(start_hz, span_hz, period_s):
    return _start(start_hz) + _ramp(start_hz, span_hz, period_s / 2) + [(MODE, MODES["triangle"])]


def sawtooth(start_hz, span_hz, ramp_s):
    return _start(start_hz) + _ramp(start_hz, span_hz, ramp_s) + [(MODE, MODES["sawtooth"])]


def status(value):
    if not 0 <= value <= 0xFFFF:
        raise ValueError(f"status {value} is not a 16-bit value")
    state = (value >> 4) & 0xF
    return {
        "lock": bool(value & 1),
        "lol": bool(value & 2),
        "cal_fail": bool(value & 4),
        "learning": bool(value & 8),
        "state": STATES[state] if state < len(STATES) else f"unknown {state}",
    }


def tuning_gain_hz_per_code(value):
    """Oscillator gain, Hz a tune DAC code, from the tuning_gain register."""
    if value <= 0:
        raise ValueError("the tuning gain has not been measured")
    return TUNING_STEP_HZ * 2048 / value
