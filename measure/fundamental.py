"""Fundamental power of a carrier from a transient waveform."""

import math

import numpy as np

from .waveform import MeasureError, check_waveform, check_window, resample, whole_cycles

SAMPLES_PER_CYCLE = 64


def phasor(time, value, frequency, cycles=None, end=None):
    """Complex amplitude of the component at `frequency` over whole cycles (peak volts)."""
    check_waveform(time, value)
    start, stop = whole_cycles(time, frequency, cycles, end)
    count = round((stop - start) * frequency)
    grid, samples = resample(time, value, start, stop, count * SAMPLES_PER_CYCLE)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def fundamental_power_w(time, value, frequency, load_ohm=50.0, cycles=None, end=None):
    if not load_ohm > 0:
        raise MeasureError("load must be positive")
    amplitude = abs(phasor(time, value, frequency, cycles, end))
    return amplitude**2 / (2.0 * load_ohm)


def dbm(power_w):
    if not power_w > 0:
        raise MeasureError("power must be positive for dBm")
    return 10.0 * math.log10(power_w / 1e-3)


def fundamental_power_dbm(time, value, frequency, load_ohm=50.0, cycles=None, end=None):
    return dbm(fundamental_power_w(time, value, frequency, load_ohm, cycles, end))


def total_power_w(time, value, start, stop, load_ohm=50.0):
    """Mean-square power of every frequency into the load, including DC."""
    check_waveform(time, value)
    check_window(time, start, stop)
    grid, samples = resample(time, value, start, stop, 8192)
    return float(np.mean(samples**2)) / load_ohm


def ripple_pct(time, value, frequency, cycles=None, end=None):
    """Peak of a rail's component at `frequency`, in percent of its mean over the same whole cycles."""
    start, stop = whole_cycles(time, frequency, cycles, end)
    count = round((stop - start) * frequency)
    _, samples = resample(time, value, start, stop, count * SAMPLES_PER_CYCLE)
    level = float(np.mean(samples))
    peak = abs(phasor(time, value, frequency, cycles, end))
    if not level > peak:
        raise MeasureError("a rail must sit above VSS by more than its ripple")
    return 100.0 * peak / level


def settling_db(time, value, frequency, cycles, end, earlier):
    """Fundamental power over the last `cycles` before `end` less that over the same cycles ending `earlier` before, in dB."""
    if not earlier > 0:
        raise MeasureError("the earlier window must lie before the last")
    last = fundamental_power_dbm(time, value, frequency, 1.0, cycles, end)
    first = fundamental_power_dbm(time, value, frequency, 1.0, cycles, end - earlier)
    return last - first
