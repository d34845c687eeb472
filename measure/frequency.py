"""Oscillation frequency and amplitude from a transient waveform."""

import numpy as np

from .waveform import MeasureError, check_waveform, check_window

# a live tank holds at least this fraction of its first half's swing in its second half
LEAST_HELD = 0.9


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


def amplitude(time, value, start, stop=None):
    """Half the peak-to-peak swing between start and stop (the end of the data by default)."""
    check_waveform(time, value)
    time = np.asarray(time)
    stop = time[-1] if stop is None else stop
    check_window(time, start, stop)
    window = np.asarray(value)[(time >= start) & (time <= stop)]
    if window.size < 4:
        raise MeasureError("too few points in the window")
    return 0.5 * float(window.max() - window.min())


def free_running(time, value, start, floor):
    """Frequency of a live oscillation after start, and its amplitude.

    The amplitude must reach floor, and the second half of the window must hold
    its swing, so a decaying ring of a dead tank gives no frequency.
    """
    if not floor > 0:
        raise MeasureError("amplitude floor must be positive")
    middle = 0.5 * (start + time[-1])
    first = amplitude(time, value, start, middle)
    second = amplitude(time, value, middle)
    if min(first, second) < floor:
        raise MeasureError(f"tank amplitude {min(first, second):.3g} V is under the {floor:g} V floor")
    if second < LEAST_HELD * first:
        raise MeasureError(f"tank amplitude decays from {first:.3g} V to {second:.3g} V")
    return frequency(time, value, start), second


def first_reach(time, value, level):
    """First time the magnitude of a waveform reaches level."""
    check_waveform(time, value)
    if not level > 0:
        raise MeasureError("level must be positive")
    index = np.nonzero(np.abs(np.asarray(value)) >= level)[0]
    if index.size == 0:
        raise MeasureError("waveform never reaches the level")
    return float(time[index[0]])


def startup_time(time, value, settled_window, floor):
    """Time to 90% of the settled amplitude, and that amplitude.

    The settled amplitude is read over the last settled_window of the run, and
    a run whose settled amplitude is under floor did not start at all.
    """
    settled = amplitude(time, value, time[-1] - settled_window)
    if settled < floor:
        raise MeasureError(f"settled amplitude {settled:.3g} V is under the {floor:g} V floor, no oscillation")
    return first_reach(time, value, 0.9 * settled), settled
