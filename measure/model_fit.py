"""Parameters of the real-number model from locked transistor runs."""

import math

from .waveform import MeasureError

LOAD_OHM = 50.0


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a finite number")


def _two_points(points):
    """Two (vdr, value) points at distinct drain voltages, lower one first."""
    try:
        (v1, y1), (v2, y2) = points
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a line needs exactly two (vdr, value) points: {points!r}") from error
    _finite(v1, y1, v2, y2)
    if v1 == v2:
        raise MeasureError(f"both points at {v1} V")
    return ((v1, y1), (v2, y2)) if v1 < v2 else ((v2, y2), (v1, y1))


def peak_from_power(power_w, load_ohm=LOAD_OHM):
    _finite(power_w)
    if not power_w > 0:
        raise MeasureError("output power must be positive")
    return math.sqrt(2.0 * load_ohm * power_w)


def amplitude_line(points):
    """Slope and knee of the output peak voltage against drain supply, from two (vdr, pout_w) points."""
    (v1, p1), (v2, p2) = _two_points(points)
    a1, a2 = peak_from_power(p1), peak_from_power(p2)
    slope = (a2 - a1) / (v2 - v1)
    if not slope > 0:
        raise MeasureError("output amplitude does not rise with the drain supply")
    return slope, v1 - a1 / slope


def current_line(points):
    """Offset and slope of the drain supply current, from two (vdr, current) points."""
    (v1, i1), (v2, i2) = _two_points(points)
    if not (i1 > 0 and i2 > 0):
        raise MeasureError("drain current must be positive while transmitting")
    slope = (i2 - i1) / (v2 - v1)
    return i1 - slope * v1, slope


class Fit:
    """The transmitting figures as the real-number model computes them."""

    def __init__(self, amplitude_slope, knee_v, drain_offset_a, drain_slope, core_power_w, predriver_power_w,
                 pin_dbm):
        _finite(amplitude_slope, knee_v, drain_offset_a, drain_slope, core_power_w, predriver_power_w, pin_dbm)
        self.amplitude_slope, self.knee_v = amplitude_slope, knee_v
        self.drain_offset_a, self.drain_slope = drain_offset_a, drain_slope
        self.core_power_w, self.predriver_power_w = core_power_w, predriver_power_w
        self.pin_dbm = pin_dbm

    def amplitude_v(self, vdr):
        return self.amplitude_slope * max(vdr - self.knee_v, 0.0)

    def pout_w(self, vdr):
        return self.amplitude_v(vdr) ** 2 / (2.0 * LOAD_OHM)

    def pdc_w(self, vdr):
        return self.core_power_w + self.predriver_power_w + vdr * (self.drain_offset_a + self.drain_slope * vdr)

    def pae_pct(self, vdr):
        return 100.0 * (self.pout_w(vdr) - 1e-3 * 10 ** (self.pin_dbm / 10)) / self.pdc_w(vdr)


def adler_phase(f_free, f_carrier, f_lock):
    """Steady phase of the oscillator against the carrier on the stable branch of Adler's equation."""
    _finite(f_free, f_carrier, f_lock)
    if not f_lock > 0:
        raise MeasureError("lock range must be positive")
    ratio = (f_free - f_carrier) / f_lock
    if abs(ratio) > 1:
        raise MeasureError(f"{f_carrier:g} Hz lies outside the lock range around {f_free:g} Hz")
    return math.asin(ratio)


def lock_from_phases(f_free, f_carrier, delta_hz, phase_step_rad, iterations=200):
    """One-sided lock range from the change of the locked phase when the carrier moves by delta_hz.

    The phase change asin((f_free - fc - delta)/f_lock) - asin((f_free - fc)/f_lock)
    has the opposite sign of delta and shrinks in magnitude as f_lock grows, so it
    is solved by bisection from the smallest range that holds both carriers.
    """
    _finite(f_free, f_carrier, delta_hz, phase_step_rad)
    if delta_hz == 0:
        raise MeasureError("the carrier step must not be zero")
    if phase_step_rad == 0 or math.copysign(1, phase_step_rad) == math.copysign(1, delta_hz):
        raise MeasureError(f"a carrier step of {delta_hz:+g} Hz moved the phase by {phase_step_rad:+g} rad, "
                           "against Adler's equation")

    def step(f_lock):
        return adler_phase(f_free, f_carrier + delta_hz, f_lock) - adler_phase(f_free, f_carrier, f_lock)

    low = max(abs(f_free - f_carrier), abs(f_free - f_carrier - delta_hz))
    if low == 0:
        low = abs(delta_hz) * 1e-9
    if abs(phase_step_rad) > abs(step(low)):
        raise MeasureError(f"a phase step of {phase_step_rad:+g} rad is larger than any lock range allows")
    high = 2 * low
    while abs(step(high)) > abs(phase_step_rad):
        high *= 2
        if high > 1e6 * low + 1e12:
            raise MeasureError("no lock range is wide enough for so small a phase step")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if abs(step(middle)) > abs(phase_step_rad):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def wrapped(phase_rad):
    """Phase in (-pi, pi]."""
    _finite(phase_rad)
    value = math.remainder(phase_rad, 2 * math.pi)
    return math.pi if value == -math.pi else value


def parameters_text(values, corner):
    """The model's parameter overrides as an include for a module's parameter list."""
    if not values:
        raise MeasureError("no parameter to write")
    lines = [f"// generated by bench/model.py from the transistor runs at corner {corner}"]
    names = list(values)
    for index, name in enumerate(names):
        _finite(values[name])
        comma = "," if index < len(names) - 1 else ""
        lines.append(f".{name}({values[name]:.9g}){comma}")
    return "\n".join(lines) + "\n"
