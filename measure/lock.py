"""Injection-lock detection from the oscillator and injection waveforms."""

import math
from typing import NamedTuple

import numpy as np

from .fundamental import phasor
from .waveform import MeasureError, check_waveform

WINDOW_CYCLES = 8
LOCK_DRIFT_RAD = 0.35

# below this the phase limit is lost in the integrator's own phase error
LEAST_DRIFT_RAD = 0.01


class Lock(NamedTuple):
    locked: bool
    drift: float
    limit: float
    bound_hz: float
    least_amplitude: float


def relative_phase(time, output, injection, frequency, start, window_cycles=WINDOW_CYCLES):
    """Window ends, unwrapped phase of the output against the injection, and the output's fundamental amplitude."""
    check_waveform(time, output, injection)
    if not frequency > 0:
        raise MeasureError("carrier frequency must be positive")
    window = window_cycles / frequency
    ends = []
    end = time[-1]
    while end - window >= max(start, time[0]) - 1e-15:
        ends.append(end)
        end -= window
    if len(ends) < 3:
        raise MeasureError("fewer than three windows after the start time")
    ends.reverse()
    phases = []
    amplitudes = []
    for stop in ends:
        out = phasor(time, output, frequency, window_cycles, stop)
        inj = phasor(time, injection, frequency, window_cycles, stop)
        if abs(out) == 0 or abs(inj) == 0:
            raise MeasureError("no carrier in one of the windows")
        phases.append(np.angle(out / inj))
        amplitudes.append(abs(out))
    return np.array(ends), np.unwrap(np.array(phases)), np.array(amplitudes)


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
    _, phases, _ = relative_phase(time, output, injection, frequency, start, window_cycles)
    return worst_drift(phases[1:] - phases[0])


def is_locked(time, output, injection, frequency, start, floor, free_hz, limit=LOCK_DRIFT_RAD):
    """Lock of the output to the injection over the windows after start.

    The output's fundamental must reach floor in every window. A tank running
    free at free_hz drifts by 2 pi T |free_hz - frequency| over the span T, so
    the phase limit is cut until the detector's bound, limit / (2 pi T), is a
    third of that distance; a span too short for that fails.
    """
    if not floor > 0:
        raise MeasureError("amplitude floor must be positive")
    ends, phases, amplitudes = relative_phase(time, output, injection, frequency, start)
    span = ends[-1] - ends[0]
    distance = abs(free_hz - frequency)
    limit = min(limit, 2 * math.pi * span * distance / 3)
    if limit < LEAST_DRIFT_RAD:
        raise MeasureError(f"a span of {span * 1e9:.3g} ns cannot tell lock from a tank "
                           f"{distance / 1e6:.3g} MHz off the carrier")
    drift = worst_drift(phases[1:] - phases[0])
    least = float(amplitudes.min())
    locked = abs(drift) < limit and least >= floor
    return Lock(bool(locked), float(drift), limit, limit / (2 * math.pi * span), least)


def proven_edge(detuning_hz, lock):
    """Distance from the free-running frequency that a locked run proves to lie inside the lock range.

    Just outside the range the phase lingers near its edge and can drift less
    than the limit over the span, so the detector's bound is taken off.
    """
    if not lock.locked:
        raise MeasureError("a run that slipped proves no edge")
    return abs(detuning_hz) - lock.bound_hz


def lock_range(upper_edge_hz, lower_edge_hz):
    """Total lock range from the proven edges on either side of the free-running frequency."""
    if upper_edge_hz is None or lower_edge_hz is None:
        raise MeasureError("lock was proven on one side of the centre only")
    if upper_edge_hz <= 0 or lower_edge_hz <= 0:
        raise MeasureError("a proven edge does not clear the free-running frequency")
    return upper_edge_hz + lower_edge_hz
