"""Total injection lock range around the calibrated centre, as a proven lower bound.

Each side gets one locked run at a carrier placed from an estimate, and steps
inwards only when that run slips. The range printed is the sum of the edges
that the locked runs prove, each less the detector's bound.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.antil_runs import TANK_FLOOR_V, Bench, search_code
from measure.lock import is_locked, lock_range, proven_edge
from measure.netlist import peak_terminal_voltage
from measure.rawfile import vector
from measure.waveform import headroom

STOP = 90e-9
LOCK_FROM = 50e-9
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# placement only: 0.77 of Adler's half range f0 / 2Q x Iinj / Iosc at a loaded Q of 10.
# below -6 dBm the injection pair leaves saturation, and the lock runs at -12 dBm found
# their edges between 21 and 27 MHz, so the placement falls with the source EMF to the 0.8
FIRST_DETUNING_HZ = 36e6
INWARD_STEP_HZ = 3e6
TRIES = 4


def first_detuning(pin_dbm):
    return FIRST_DETUNING_HZ * min(1.0, 10 ** ((pin_dbm + 6) / 20)) ** 0.8


class Runs:
    def __init__(self, bench, code, f_free, saves, lv_devices):
        self.bench, self.code, self.f_free, self.saves, self.lv_devices = bench, code, f_free, saves, lv_devices
        self.stress = (0.0, None)
        self.detector_margin = None

    def run(self, name, detuning_hz):
        carrier = self.f_free + detuning_hz
        plots = self.bench.operate(name, self.code, carrier, STOP, self.saves)
        time = plots["time"]
        tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
        lock = is_locked(time, tank, vector(plots, "rfin"), carrier, LOCK_FROM, TANK_FLOOR_V, self.f_free)
        print(f"run {name}: carrier {carrier / 1e9:.6f} GHz, drift {lock.drift:+.4f} rad, "
              f"limit {lock.limit:.3f} rad, bound {lock.bound_hz / 1e6:.3f} MHz, locked {int(lock.locked)}")
        self.stress = max(self.stress, peak_terminal_voltage(plots, self.lv_devices), key=lambda item: item[0])
        if lock.locked:
            margin = headroom(time, vector(plots, "xdut.xen.sense"), self.bench.vdd / 2, LOCK_FROM, STOP)
            self.detector_margin = margin if self.detector_margin is None else min(self.detector_margin, margin)
        return lock

    def edge(self, side, label):
        detuning = first_detuning(self.bench.pin_dbm)
        for attempt in range(TRIES):
            lock = self.run(f"{label}_{attempt}", side * detuning)
            if lock.locked:
                return proven_edge(detuning, lock)
            detuning -= INWARD_STEP_HZ
        return None


def main():
    bench = Bench()
    code, f_free = search_code(bench, bench.fc)
    lv_devices = bench.devices(None, LV_MODELS)
    nodes = sorted({node for _, terminals in lv_devices for node in terminals if node != "0"})
    fixed = ["xdut.tp", "xdut.tn", "rfin", "xdut.xen.sense"]
    saves = [f"v({node})" for node in fixed] + [f"v({node})" for node in nodes if node not in fixed]
    runs = Runs(bench, code, f_free, saves, lv_devices)

    upper = runs.edge(1, "upper")
    lower = runs.edge(-1, "lower")
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")
    print(f"upper_edge_mhz = {upper / 1e6:.4g}" if upper is not None else "upper edge: no run locked")
    print(f"lower_edge_mhz = {lower / 1e6:.4g}" if lower is not None else "lower edge: no run locked")
    print(f"lv_peak_v = {runs.stress[0]:.4g}")
    print(f"worst lv device: {runs.stress[1]}")
    if runs.detector_margin is not None:
        print(f"detector_margin_v = {runs.detector_margin:.4g}")
    print(f"ngspice_runs = {bench.runs}")
    print(f"lock_range_mhz = {lock_range(upper, lower) / 1e6:.4g}")


if __name__ == "__main__":
    main()
