"""Switch timing and power losses of the output stage over a window of whole carrier cycles."""

import numpy as np

from .frequency import rising_crossings
from .waveform import MeasureError, check_waveform, check_window, resample

POINTS = 8192


def _window(time, start, stop, *values):
    check_waveform(time, *values)
    check_window(time, start, stop)
    return [resample(time, value, start, stop, POINTS)[1] for value in values]


def conduction_deg(time, gate, level, start, stop):
    """Share of the window that the gate spends above `level`, in degrees of a cycle."""
    (samples,) = _window(time, start, stop, gate)
    return 360.0 * float(np.mean(samples > level))


def closing_voltage(time, gate, drain, level, start, stop):
    """Mean drain voltage at the gate's rising crossings of `level` inside the window."""
    check_waveform(time, gate, drain)
    check_window(time, start, stop)
    crossings = rising_crossings(time, gate, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} rising gate crossings of {level:g} V in the window")
    return float(np.mean(np.interp(crossings, time, drain)))


def channel_loss_w(time, current, drain, source, start, stop):
    """Mean of channel current times drain-source voltage."""
    current, drain, source = _window(time, start, stop, current, drain, source)
    return float(np.mean(current * (drain - source)))


def resistor_loss_w(time, first, second, ohms, start, stop):
    """Mean power in a resistor from the voltages at its two ends."""
    if not ohms > 0:
        raise MeasureError("resistance must be positive")
    first, second = _window(time, start, stop, first, second)
    return float(np.mean((first - second) ** 2)) / ohms



def peak_difference(time, first, second, since):
    """Largest |first - second| from `since` to the end, at the simulator's own points."""
    check_waveform(time, first, second)
    check_window(time, since, time[-1])
    after = np.asarray(time) >= since
    return float(np.max(np.abs(np.asarray(first)[after] - np.asarray(second)[after])))
