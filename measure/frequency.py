"""Oscillation frequency and amplitude from a transient waveform."""

import numpy as np

from .waveform import MeasureError, check_waveform


def rising_crossings(time, value, level=0.0):
    check_waveform(time, value)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, level=0.0, least_cycles=5):
    """Mean frequency over the whole cycles between rising crossings after start."""
    crossings = rising_crossings(time, value, level)
    crossings = crossings[crossings >= start]
    if crossings.size < least_cycles + 1:
        raise MeasureError(f"{crossings.size} rising crossings after {start:g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def amplitude(time, value, start):
    """Half the peak-to-peak swing after start."""
    check_waveform(time, value)
    window = np.asarray(value)[np.asarray(time) >= start]
    if window.size < 4:
        raise MeasureError("too few points after the start time")
    return 0.5 * float(window.max() - window.min())


def first_reach(time, value, level):
    """First time the magnitude of a waveform reaches level."""
    check_waveform(time, value)
    if not level > 0:
        raise MeasureError("level must be positive")
    index = np.nonzero(np.abs(np.asarray(value)) >= level)[0]
    if index.size == 0:
        raise MeasureError("waveform never reaches the level")
    return float(time[index[0]])
