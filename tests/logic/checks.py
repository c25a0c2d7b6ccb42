import numpy as np

from model import loop as loop_model

# chirp linearity and relock are judged on the frequency averaged over 0.2 us, twenty reference cycles
AVERAGE_CYCLES = 20


def averaged(time, values, cycles=AVERAGE_CYCLES):
    """Means over whole blocks of cycles, each with the time of its middle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be one-dimensional and of one length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise ValueError("time and values must be finite")
    blocks = len(values) // cycles
    if blocks == 0:
        raise ValueError(f"fewer than {cycles} samples")
    shape = (blocks, cycles)
    return time[:blocks * cycles].reshape(shape).mean(axis=1), values[:blocks * cycles].reshape(shape).mean(axis=1)


def linearity(time, frequency, start, stop, exclude=0.05):
    """Rms deviation from a straight line of the averaged frequency between start and stop, less exclude of
    the span at each end, with the line's slope."""
    if not stop > start:
        raise ValueError("a ramp must end after it starts")
    middle, mean = averaged(time, frequency)
    margin = exclude * (stop - start)
    kept = (middle >= start + margin) & (middle <= stop - margin)
    if np.count_nonzero(kept) < 3:
        raise ValueError("fewer than three averages on the ramp")
    slope, offset = np.polyfit(middle[kept], mean[kept], 1)
    residual = mean[kept] - (slope * middle[kept] + offset)
    return float(np.sqrt(np.mean(residual ** 2))), float(slope)


def settling(time, frequency, target, tolerance, start):
    """Time from start until the averaged frequency stays within tolerance of target, a function of time
    or a number, to the end of the record. Infinite when it never does."""
    middle, mean = averaged(time, frequency)
    after = middle >= start
    if np.count_nonzero(after) == 0:
        raise ValueError("no average after the start")
    goal = target(middle[after]) if callable(target) else np.full(np.count_nonzero(after), float(target))
    outside = np.nonzero(np.abs(mean[after] - goal) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(goal) - 1:
        return float("inf")
    return float(middle[after][outside[-1] + 1] - start)


def first(time, flags):
    """Time of the first true flag, or None."""
    flags = np.asarray(flags, dtype=bool)
    hits = np.nonzero(flags)[0]
    return float(np.asarray(time)[hits[0]]) if hits.size else None


def flybacks(time, frequency, drop_hz, within=10):
    """Times where the frequency falls by more than drop_hz within a number of samples, which covers
    the tune filter's settling."""
    middle, mean = averaged(time, frequency, 1)
    if len(mean) <= within:
        raise ValueError(f"fewer than {within + 1} samples")
    steps = np.nonzero(mean[within:] - mean[:-within] < -drop_hz)[0]
    # one flyback spans several of these, so keep the first of each group
    keep = [k for n, k in enumerate(steps) if n == 0 or k - steps[n - 1] > 100]
    return [float(middle[k + 1]) for k in keep]


def expected_band(oscillator, target_hz, end_hz, dac_lsb_v, dac_zero_v, margin_hz=40e6):
    """The band that a search at exact counts would pick, the highest in frequency whose lowest code is
    the margin or more below the target and whose highest code reaches the margin above the end."""
    low = dac_zero_v
    high = dac_zero_v + 1023 * dac_lsb_v
    bands = []
    for band in range(loop_model.BANDS):
        bottom = oscillator.frequency(band, low, loop_model.TAPS // 2, 4)
        top = oscillator.frequency(band, high, loop_model.TAPS // 2, 4)
        if bottom <= target_hz - margin_hz:
            bands.append((bottom, top, band))
    if not bands:
        return None
    bottom, top, band = max(bands)
    return band if top >= end_hz + margin_hz else None


matched_cancel_gain = loop_model.matched_cancel_gain
