"""Centre error after the calibration logic's full-window search on this sample's tuning curve."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.antil_runs import ROOT, Bench
from measure.waveform import MeasureError

BITS = (1, 2, 4, 8, 16, 32)
FIT_CODE = 63
CHECKS = (15, 21, 31, 42)
CHANNELS = 301
FIRST_CARRIER = 1.85e9
CHANNEL_SPACING = 0.2e6
LINE = re.compile(r"^channel (\d+) carrier ([\d.]+) target (\d+) code (\d+) fail ([01])$")


def bit_capacitances(measured):
    """Code 0's 1/f^2 and each bit's own share of it, relative to code 0."""
    for code in (0,) + BITS:
        if code not in measured:
            raise MeasureError(f"code {code} was not simulated")
        if not measured[code] > 0:
            raise MeasureError(f"code {code} has no positive frequency")
    base = measured[0] ** -2
    steps = {weight: measured[weight] ** -2 / base - 1.0 for weight in BITS}
    for weight, step in steps.items():
        if not step > 0:
            raise MeasureError(f"bit of weight {weight} does not lower the frequency")
    return base, steps


def bit_shares(measured, curvature=0.0):
    """Code 0's 1/f^2 and each bit's share of it, such that share + curvature share^2 is its own step."""
    base, steps = bit_capacitances(measured)
    shares = {}
    for weight, step in steps.items():
        if curvature == 0.0:
            shares[weight] = step
        else:
            root = 1.0 + 4.0 * curvature * step
            if not root > 0:
                raise MeasureError(f"curvature {curvature:g} has no share for bit of weight {weight}")
            shares[weight] = (math.sqrt(root) - 1.0) / (2.0 * curvature)
    return base, shares


def summed_table(measured, curvature=0.0):
    """Every code's frequency from code 0 and each bit alone.

    The bits add as capacitance, so their steps are summed in 1/f^2 relative to
    code 0. On the transistors the whole bank reads about 1% more than that sum,
    which curvature adds as the square of the summed share.
    """
    base, shares = bit_shares(measured, curvature)
    table = []
    for code in range(64):
        share = sum(shares[weight] for weight in BITS if code & weight)
        relative = 1.0 + share + curvature * share**2
        if not relative > 0:
            raise MeasureError(f"curvature {curvature:g} gives no frequency at code {code}")
        table.append((base * relative) ** -0.5)
    return table


def fitted_curvature(measured, code=FIT_CODE, iterations=200):
    """Curvature that makes the sum meet the simulated frequency at one full-bank code."""
    _, steps = bit_capacitances(measured)
    if code not in measured or not measured[code] > 0:
        raise MeasureError(f"fit code {code} was not simulated")

    def excess(curvature):
        return measured[code] - summed_table(measured, curvature)[code]

    low = -0.999 / (4.0 * max(steps.values()))
    high = 10.0
    if excess(low) * excess(high) > 0:
        raise MeasureError(f"no curvature between {low:.3g} and {high:g} meets code {code}")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def worst_deviation(table, measured, codes):
    """Largest distance between the summed and the simulated frequency, and its code."""
    if not codes:
        raise MeasureError("no check code")
    worst = None
    for code in codes:
        if code not in measured:
            raise MeasureError(f"check code {code} was not simulated")
        deviation = abs(table[code] - measured[code])
        if worst is None or deviation > worst[0]:
            worst = (deviation, code)
    return worst


def parse_channels(text):
    """Carrier, final code and FAIL of each channel, in channel order, from the search's output."""
    channels = []
    for line in text.splitlines():
        if not line.startswith("channel "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable channel line: {line!r}")
        number, carrier, code = int(match[1]), float(match[2]), int(match[4])
        if number != len(channels):
            raise MeasureError(f"channel {number} out of order")
        expected = FIRST_CARRIER + CHANNEL_SPACING * number
        if abs(carrier - expected) > 1.0:
            raise MeasureError(f"channel {number} at {carrier} Hz, expected {expected} Hz")
        if code > 63:
            raise MeasureError(f"channel {number} ended on code {code}")
        channels.append((carrier, code, int(match[5])))
    if len(channels) != CHANNELS:
        raise MeasureError(f"the search reported {len(channels)} of {CHANNELS} channels")
    return channels


def worst_channel(table, channels):
    """Largest distance of the calibrated free-running frequency from its carrier: error, carrier, code."""
    if not channels:
        raise MeasureError("no channel")
    worst = None
    for carrier, code, _ in channels:
        error = abs(table[code] - carrier)
        if worst is None or error > worst[0]:
            worst = (error, carrier, code)
    return worst


def failed_channels(channels):
    return sum(fail for _, _, fail in channels)


def search_every_channel(folder, table):
    """Run the logic's full-window search over every channel in Icarus on this table."""
    path = os.path.join(folder, "tuning_table.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{table[code]:.6f}\n" for code in range(64))
    binary = os.path.join(folder, "trim_search.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "bench", "trim_search.sv"),
                    os.path.join(ROOT, "rtl", "antil_cal.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+table={path}"], capture_output=True, text=True,
                            check=True, timeout=1800)
    return parse_channels(result.stdout)


def main():
    bench = Bench()
    codes = [0, *BITS, FIT_CODE, *CHECKS]
    measured = bench.free_run(codes, tag="trim")
    for code in codes:
        print(f"code {code}: {measured[code] / 1e9:.6f} GHz")

    curvature = fitted_curvature(measured)
    table = summed_table(measured, curvature)
    print(f"curvature fitted at code {FIT_CODE}: {curvature:.4g}")
    for weight in BITS:
        print(f"bit {weight.bit_length() - 1} step: {(measured[0] - measured[weight]) / 1e6:.4g} MHz from code 0")
    for code in CHECKS:
        print(f"check code {code}: summed {table[code] / 1e9:.6f} GHz, simulated {measured[code] / 1e9:.6f} GHz")
    deviation, deviation_code = worst_deviation(table, measured, CHECKS)
    print(f"largest deviation of the sum at code {deviation_code}")

    channels = search_every_channel(bench.folder, table)
    error, carrier, code = worst_channel(table, channels)
    print(f"worst channel: {carrier / 1e9:.4f} GHz on code {code}")
    print(f"search_error_mhz = {error / 1e6:.4g}")
    print(f"sum_deviation_mhz = {deviation / 1e6:.4g}")
    print(f"failed_channels = {failed_channels(channels)}")
    print(f"centre_error_mhz = {(error + deviation) / 1e6:.4g}")


if __name__ == "__main__":
    main()
