import math
import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("figures missing from the run: " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError("figures not finite: " + ", ".join(bad))
    return found


def read_table(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [line.split() for line in table if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path} holds no table")
    width = len(names)
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path} has rows of the wrong width")
    data = np.array(rows, dtype=float)
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return np.interp(at, time, value)


def bits(time, value, at, vdd):
    levels = sample(time, value, at)
    unsettled = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(unsettled):
        raise ValueError("a digital signal is between levels where it is sampled")
    return (levels > vdd / 2).astype(int)


def cycle_counts(oscillator_edges, divider_edges):
    counts = []
    for start, stop in zip(divider_edges[:-1], divider_edges[1:]):
        counts.append(int(np.count_nonzero((oscillator_edges > start) & (oscillator_edges <= stop))))
    return np.array(counts)


def cycle_lengths(oscillator_edges, divider_edges):
    """Each divider cycle's length in oscillator periods, from the divider edges' places among the oscillator's.

    A count of oscillator edges moves by one between two cycles wherever a divider edge lies within a
    picosecond of an oscillator edge, while a length does not.
    """
    places = np.interp(divider_edges, oscillator_edges, np.arange(len(oscillator_edges)))
    if divider_edges[0] < oscillator_edges[0] or divider_edges[-1] > oscillator_edges[-1]:
        raise ValueError("a divider edge lies outside the oscillator's edges")
    return np.diff(places)


def lock_held(bit_values, phase_ps, bit_limit=0.25, phase_limit_ps=56.0):
    """The logic's lock flag, a bit mean within the limit, with the phase held about its mean.

    A static phase offset from pump or cancellation mismatch is a locked state, so the phase is judged
    by its swing about the window's mean, against the modulator's stable input.
    """
    if len(bit_values) < 48 or len(bit_values) != len(phase_ps):
        raise ValueError("too few cycles to judge lock")
    bit_mean = 2 * np.mean(bit_values) - 1
    swing = np.max(np.abs(phase_ps - np.mean(phase_ps)))
    return abs(bit_mean) <= bit_limit and swing <= phase_limit_ps


def settling_time(time, phase_ps, band_ps, final_ps=0.0):
    outside = np.nonzero(np.abs(phase_ps - final_ps) > band_ps)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        return math.inf
    return time[outside[-1] + 1]


def charge_per_cycle(time, current, edges):
    if len(edges) < 2:
        raise ValueError("at least two edges are needed")
    accumulated = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, time, accumulated))


def trajectory_error(model, reference, average=8):
    """Worst difference of two trajectories over the same cycles, after the same moving average, against the
    reference's peak: the percentage, the cycle that ends the worst average, and both peaks with their signs."""
    if model is None or reference is None:
        raise ValueError("a trajectory is missing")
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape:
        raise ValueError(f"trajectories of {model.shape} and {reference.shape} points cover different cycles")
    if len(reference) < 2 * average:
        raise ValueError("too few cycles to compare")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ValueError("a trajectory is not finite")
    kernel = np.ones(average) / average
    model = np.convolve(model, kernel, mode="valid")
    reference = np.convolve(reference, kernel, mode="valid")
    peak = float(reference[np.argmax(np.abs(reference))])
    if peak == 0:
        raise ValueError("the reference has no response")
    difference = np.abs(model - reference)
    worst = int(np.argmax(difference))
    return {"error_pct": 100 * float(difference[worst]) / abs(peak), "worst_cycle": worst + average - 1,
            "model_peak": float(model[np.argmax(np.abs(model))]), "reference_peak": peak}
