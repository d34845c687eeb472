"""Total injection lock range around the calibrated centre.

The range printed is the distance between the two outermost carriers at which
lock was simulated. Adler's relation, from the phase of two locked runs, only
chooses where those carriers are placed. Its estimate reads low at this
injection ratio, so the first carrier of each side is placed beyond it and the
next ones step inwards until one locks.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import Bench, search_code
from measure.lock import adler_half_range, is_locked, relative_phase
from measure.netlist import peak_terminal_voltage
from measure.rawfile import vector
from measure.waveform import MeasureError

STOP = 120e-9
LOCK_FROM = 60e-9
PROBE_DETUNING = 8e6
EDGE_FRACTIONS = (1.3, 1.1, 0.9, 0.7)
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class Runs:
    def __init__(self, bench, code, saves, core):
        self.bench, self.code, self.saves, self.core = bench, code, saves, core
        self.locked = []
        self.stress = (0.0, None)

    def run(self, name, carrier_hz):
        plots = self.bench.operate(name, self.code, carrier_hz, STOP, self.saves)
        time = plots["time"]
        tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
        locked, drift = is_locked(time, tank, vector(plots, "rfin"), carrier_hz, LOCK_FROM)
        print(f"run {name}: carrier {carrier_hz / 1e9:.6f} GHz, drift {drift:+.3f} rad, locked {int(locked)}")
        if locked:
            self.locked.append(carrier_hz)
        start = int((time < LOCK_FROM).sum())
        self.stress = max(self.stress, peak_terminal_voltage(plots, self.core, start), key=lambda item: item[0])
        return locked, plots


def steady_phase(plots, carrier_hz):
    time = plots["time"]
    tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
    _, phases = relative_phase(time, tank, vector(plots, "rfin"), carrier_hz, LOCK_FROM)
    return float(np.mean(phases[-3:]))


def main():
    bench = Bench()
    code, f_free = search_code(bench, bench.fc)
    core = bench.devices("xcore", LV_MODELS)
    nodes = sorted({node for _, terminals in core for node in terminals if node != "0"})
    saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)"] + [f"v({node})" for node in nodes if node not in ("xdut.tp", "xdut.tn", "rfin")]
    runs = Runs(bench, code, saves, core)

    # adler estimate from two locked runs either side of the centre
    above_locked, above = runs.run("adler_above", f_free + PROBE_DETUNING)
    below_locked, below = runs.run("adler_below", f_free - PROBE_DETUNING)
    if above_locked and below_locked:
        turn = steady_phase(above, f_free + PROBE_DETUNING) - steady_phase(below, f_free - PROBE_DETUNING)
        turn = (turn + math.pi) % (2 * math.pi) - math.pi
        half = adler_half_range(PROBE_DETUNING, turn / 2)
    else:
        half = PROBE_DETUNING
    print(f"lock_range_adler_mhz = {2 * half / 1e6:.4g}")

    # outermost locked carrier on each side
    for side, label in ((1, "upper"), (-1, "lower")):
        for fraction in EDGE_FRACTIONS:
            locked, _ = runs.run(f"edge_{label}_{round(100 * fraction)}", f_free + side * fraction * half)
            if locked:
                break
    if not runs.locked:
        raise MeasureError("no carrier locked the driver")
    lock_range = max(runs.locked) - min(runs.locked)
    if max(runs.locked) <= f_free or min(runs.locked) >= f_free:
        print("note: lock was simulated on one side of the centre only")
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")
    print(f"lock_range_mhz = {lock_range / 1e6:.4g}")
    print(f"lv_peak_v = {runs.stress[0]:.4g}")
    print(f"worst lv device: {runs.stress[1]}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    main()
