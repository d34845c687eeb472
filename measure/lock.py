"""Injection-lock detection from the oscillator and injection waveforms."""

import math

import numpy as np

from .fundamental import phasor
from .waveform import MeasureError, check_waveform

WINDOW_CYCLES = 8
LOCK_DRIFT_RAD = 0.35


def relative_phase(time, output, injection, frequency, start, window_cycles=WINDOW_CYCLES):
    """Unwrapped phase of the output against the injection, one value per window of carrier cycles."""
    check_waveform(time, output, injection)
    period = 1.0 / frequency
    window = window_cycles * period
    ends = []
    end = time[-1]
    while end - window >= max(start, time[0]) - 1e-15:
        ends.append(end)
        end -= window
    if len(ends) < 3:
        raise MeasureError("fewer than three windows after the start time")
    ends.reverse()
    phases = []
    for stop in ends:
        out = phasor(time, output, frequency, window_cycles, stop)
        inj = phasor(time, injection, frequency, window_cycles, stop)
        if abs(out) == 0 or abs(inj) == 0:
            raise MeasureError("no carrier in one of the windows")
        phases.append(np.angle(out / inj))
    return np.array(ends), np.unwrap(np.array(phases))


def worst_drift(drifts):
    """The drift of largest magnitude, sign kept."""
    drifts = list(drifts)
    if not drifts:
        raise MeasureError("no drift to judge")
    worst = drifts[0]
    for drift in drifts[1:]:
        if abs(drift) > abs(worst):
            worst = drift
    return worst


def phase_drift(time, output, injection, frequency, start, window_cycles=WINDOW_CYCLES):
    """Worst phase movement between the first window after start and every later window (rad)."""
    _, phases = relative_phase(time, output, injection, frequency, start, window_cycles)
    return worst_drift(phases[1:] - phases[0])


def is_locked(time, output, injection, frequency, start, limit=LOCK_DRIFT_RAD):
    drift = phase_drift(time, output, injection, frequency, start)
    return abs(drift) < limit, drift


def adler_half_range(detuning_hz, phase_rad):
    """One-sided lock range from the steady phase error of a locked run at a known detuning."""
    sine = math.sin(phase_rad)
    if abs(sine) < 1e-3:
        raise MeasureError("phase too small to estimate the lock range")
    return abs(detuning_hz / sine)
