"""Loads and drives at the pins of antil, for the datasheet's integration data."""

import math
import re

import numpy as np

from .netlist import subcircuits
from .waveform import MeasureError, check_waveform

ANALOG_PORTS = {"vdd", "vss", "vpd", "vdr", "ibias", "rfin", "out", "psclk"}
DIGITAL_INPUT = re.compile(r"b\d+|\w+_en")
CARRIERS = (1.85e9, 1.88e9, 1.91e9)
CONDITIONS = ["code", "gate_mhz", "psclk_wire_ff", "psclk_test_kohm"]


def carrier_tag(carrier):
    return f"{carrier / 1e6:.0f}"


def figure_names(inputs):
    """Every figure that one run of the pins bench prints, in order."""
    names = list(CONDITIONS)
    for carrier in CARRIERS:
        tag = carrier_tag(carrier)
        names += [f"rfin_r_ohm_{tag}", f"rfin_x_ohm_{tag}", f"rfin_return_loss_db_{tag}"]
    for pin in inputs:
        names += [f"{pin}_low_ff", f"{pin}_high_ff"]
    names += ["psclk_rise_ps", "psclk_fall_ps", "psclk_high_ohm", "psclk_low_ohm",
              "ibias_v", "ibias_tail_ma", "ibias_least_v"]
    return names


def subcircuit_ports(text, name):
    blocks = subcircuits(text)
    if name not in blocks:
        raise MeasureError(f"no subcircuit {name}")
    return blocks[name][0]


def digital_inputs(ports):
    """The ports driven by the calibration logic; a port that is neither known nor a logic input fails."""
    inputs = []
    for port in ports:
        if port in ANALOG_PORTS:
            continue
        if not DIGITAL_INPUT.fullmatch(port):
            raise MeasureError(f"port {port} is neither a supply, an analog pin nor a logic input")
        inputs.append(port)
    if not inputs:
        raise MeasureError("no logic input among the ports")
    return inputs


def read_ac_table(path, count):
    """Frequencies and `count` complex vectors of a wrdata file written from an .ac plot."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] == 0 or table.shape[1] != 3 * count:
        raise MeasureError(f"{path}: {table.shape[1]} columns for {count} complex vectors")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    for index in range(count):
        if not np.array_equal(table[:, 3 * index], frequency):
            raise MeasureError(f"{path}: vector {index} has its own frequencies")
    if np.any(frequency <= 0):
        raise MeasureError(f"{path}: a frequency is not positive")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def admittance(voltage, current):
    """Current into a pin over its voltage."""
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if voltage.size == 0 or voltage.shape != current.shape or np.any(np.abs(voltage) == 0):
        raise MeasureError("pin voltage is missing or zero")
    return current / voltage


def input_impedance(voltage, current):
    result = 1.0 / admittance(voltage, current)
    if np.any(result.real < 0):
        raise MeasureError("input impedance has a negative real part")
    return result


def return_loss_db(impedance, reference=50.0):
    impedance = np.asarray(impedance, dtype=complex)
    reflection = np.abs((impedance - reference) / (impedance + reference))
    if np.any(reflection >= 1):
        raise MeasureError("no power enters the pin")
    return -20 * np.log10(reflection)


def capacitance(voltage, current, frequency):
    """Capacitance of a pin from its admittance; a pin that is not capacitive fails."""
    susceptance = admittance(voltage, current).imag
    if np.any(susceptance <= 0):
        raise MeasureError("pin admittance is not capacitive")
    return susceptance / (2 * math.pi * np.asarray(frequency, dtype=float))


def crossings(time, value, level, rising):
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, value, low, high):
    """Complete rising and falling edges as (start, stop) pairs between the two levels."""
    time = np.asarray(time, dtype=float)
    check_waveform(time, value)
    if not low < high:
        raise MeasureError("edge levels run backwards")
    events = sorted([(when, "up_low") for when in crossings(time, value, low, True)]
                    + [(when, "up_high") for when in crossings(time, value, high, True)]
                    + [(when, "down_high") for when in crossings(time, value, high, False)]
                    + [(when, "down_low") for when in crossings(time, value, low, False)])
    rises, falls = [], []
    start = None
    for when, kind in events:
        if kind in ("up_low", "down_high"):
            start = (when, kind)
        elif kind == "up_high" and start and start[1] == "up_low":
            rises.append((start[0], when))
            start = None
        elif kind == "down_low" and start and start[1] == "down_high":
            falls.append((start[0], when))
            start = None
        else:
            start = None
    return rises, falls


def transition_times(time, value, rail):
    """10 to 90% rise and fall times of the last complete edges of a rail-to-rail signal."""
    rises, falls = edges(time, value, 0.1 * rail, 0.9 * rail)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} complete rises and {len(falls)} falls")
    return rises[-1][1] - rises[-1][0], falls[-1][1] - falls[-1][0]


def settled_levels(time, value, rail):
    """Mean high and low levels over the middle half of the last complete high and low phases."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises, falls = edges(time, value, 0.1 * rail, 0.9 * rail)
    ordered = sorted([(start, stop, "rise") for start, stop in rises] + [(start, stop, "fall") for start, stop in falls])
    highs = [(first[1], second[0]) for first, second in zip(ordered, ordered[1:])
             if (first[2], second[2]) == ("rise", "fall")]
    lows = [(first[1], second[0]) for first, second in zip(ordered, ordered[1:])
            if (first[2], second[2]) == ("fall", "rise")]
    if not highs or not lows:
        raise MeasureError(f"{len(highs)} complete high and {len(lows)} low phases")
    levels = []
    for start, stop in (highs[-1], lows[-1]):
        middle = (time >= start + 0.25 * (stop - start)) & (time <= stop - 0.25 * (stop - start))
        if np.count_nonzero(middle) < 4:
            raise MeasureError("too few points in a settled phase")
        levels.append(float(np.mean(value[middle])))
    return levels[0], levels[1]


def output_resistance(loaded, unloaded, test_voltage, test_resistance):
    """Resistance of a driver whose level moves from `unloaded` to `loaded` under a resistor to `test_voltage`."""
    if not min(unloaded, test_voltage) < loaded < max(unloaded, test_voltage):
        raise MeasureError(f"loaded level {loaded:.4g} V does not lie between {unloaded:.4g} V and the test source")
    return test_resistance * (unloaded - loaded) / (loaded - test_voltage)


def compliance(voltage, current, tail, nominal=100e-6, share=0.9):
    """Pin voltage at the nominal bias current, the tail current there, and the least pin voltage that
    still gives `share` of that tail current, from a sweep of the current into the pin."""
    voltage, current, tail = (np.asarray(item, dtype=float) for item in (voltage, current, tail))
    check_waveform(current, voltage, tail)
    if not current[0] < nominal < current[-1]:
        raise MeasureError(f"the sweep does not reach {nominal:g} A")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("pin voltage does not rise with the current")
    pin = float(np.interp(nominal, current, voltage))
    held = float(np.interp(nominal, current, tail))
    if not held > 0:
        raise MeasureError("no tail current at the nominal bias")
    below = np.nonzero((tail < share * held) & (voltage < pin))[0]
    if below.size == 0:
        raise MeasureError(f"the tail current never falls under {share:.0%} of its nominal value")
    last = below[-1]
    least = float(np.interp(share * held, tail[last:last + 2], voltage[last:last + 2]))
    return pin, held, least
