"""Pulse census of the control's windows: how often each rises through a level in each cycle."""

import numpy as np

from .errors import MeasureError


def rising_crossings(time, wave, level):
    """Times at which the wave rises through the level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("a pulse census needs one time and one wave vector of equal length")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("the wave is not finite or its time does not increase")
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def census(time, wave, level, edges):
    """Rising crossings in each interval between consecutive edges; one count an interval."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.diff(edges) > 0):
        raise MeasureError("the cycle edges must rise")
    if edges[-1] > float(np.asarray(time)[-1]):
        raise MeasureError(f"the run ends at {float(np.asarray(time)[-1]):.3e} s, before the last edge")
    crossings = rising_crossings(time, wave, level)
    counts, _ = np.histogram(crossings, bins=edges)
    return [int(count) for count in counts]


def extra_and_missing(counts, expected):
    """Pulses beyond the expected count, and expected pulses that never came, summed over cycles."""
    if len(counts) != len(expected):
        raise MeasureError(f"{len(counts)} counted cycles against {len(expected)} expected")
    extra = sum(max(0, count - want) for count, want in zip(counts, expected))
    missing = sum(max(0, want - count) for count, want in zip(counts, expected))
    return extra, missing
