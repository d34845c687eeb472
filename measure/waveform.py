"""Reading ngspice wrdata files and picking whole carrier cycles."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written as `wrdata path v1 v2 ...` (time, value pairs per vector)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if table.shape[0] < 4:
        raise MeasureError(f"{path}: only {table.shape[0]} rows")
    time = table[:, 0]
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    check_waveform(time, *signals.values())
    return time, signals


def check_waveform(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasureError("waveform has fewer than four points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not finite and strictly increasing")
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError("value and time differ in length")
        if not np.all(np.isfinite(value)):
            raise MeasureError("waveform holds a non-finite value")


def check_window(time, start, stop):
    """A window must lie inside the data and run forwards."""
    slack = 1e-6 * (time[-1] - time[0])
    if not start < stop:
        raise MeasureError(f"window from {start:g} s to {stop:g} s runs backwards")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")


def whole_cycles(time, frequency, cycles=None, end=None):
    """Start and stop of the last whole number of carrier cycles before `end`."""
    if not frequency > 0:
        raise MeasureError("carrier frequency must be positive")
    stop = time[-1] if end is None else end
    check_window(time, time[0], stop)
    stop = min(stop, time[-1])
    available = math.floor((stop - time[0]) * frequency * (1 + 1e-9))
    if cycles is None:
        cycles = available
    if cycles < 1 or cycles > available:
        raise MeasureError(f"{cycles} cycles asked, {available} available")
    return stop - cycles / frequency, stop


def resample(time, value, start, stop, points):
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def mean_over(time, value, start, stop, points=4096):
    """Time average of a waveform between start and stop."""
    check_waveform(time, value)
    check_window(time, start, stop)
    _, samples = resample(time, value, start, stop, points)
    return float(np.mean(samples))


def extremes(time, value, start, stop):
    """Lowest and highest value inside the window, at the simulator's own points."""
    check_waveform(time, value)
    check_window(time, start, stop)
    time = np.asarray(time)
    window = np.asarray(value)[(time >= start) & (time <= stop)]
    if window.size < 2:
        raise MeasureError("too few points in the window")
    return float(window.min()), float(window.max())


def headroom(time, value, limit, start, stop):
    """How far a waveform stays below `limit` between start and stop (negative once it reaches it)."""
    return limit - extremes(time, value, start, stop)[1]


def worst(figures):
    """(name, value) of the highest of {name: figure}."""
    if not figures:
        raise MeasureError("no figure to pick from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite figure")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]
