"""Both edges of the injection lock range around the calibrated centre, each bracketed within 1 MHz.

Each side steps from an estimate, outwards while its runs lock and inwards while they slip, then
bisects between the furthest locked run and the nearest slipped one. An edge lies above the locked
detuning less the detector's bound and at or below the slipped detuning.
"""

import itertools
import os
import sys
from typing import NamedTuple

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bench.antil_runs import TANK_FLOOR_V, Bench, search_code
from measure.lock import is_locked
from measure.rawfile import vector
from measure.waveform import MeasureError

# windows from 70 to 220 ns give a detector's bound of 0.39 MHz.
# a run just inside an edge comes within the phase limit of its lock point about 1 / (0.35 pi f_lock)
# after start-up (40 ns at 22 MHz), so the windows start late enough not to take it for a slip
STOP = 220e-9
LOCK_FROM = 70e-9
WIDTH_HZ = 1e6

# three halvings of the step leave 0.55 MHz between the runs, the rest of the width is the bound
FIRST_DETUNING_HZ = 44e6
STEP_HZ = 4.4e6
RUNS_A_SIDE = 10
SIDES = ((1, "upper"), (-1, "lower"))


class Edge(NamedTuple):
    low_hz: float
    high_hz: float
    runs: int


def first_detuning(pin_dbm):
    """Estimate of the edge, falling below -6 dBm with the source EMF to the 0.8 as the lock bench's placement does."""
    return FIRST_DETUNING_HZ * min(1.0, 10 ** ((pin_dbm + 6) / 20)) ** 0.8


def bracket_edge(locks, start_hz, step_hz=STEP_HZ, width_hz=WIDTH_HZ, runs=RUNS_A_SIDE):
    """Bracket of one edge, at most width_hz wide, from locks(detuning_hz) returning a measure.lock.Lock."""
    locked = low = slipped = None
    detuning = start_hz
    for count in range(1, runs + 1):
        lock = locks(detuning)
        if lock.bound_hz >= width_hz:
            raise MeasureError(f"detector's bound {lock.bound_hz / 1e6:.3g} MHz is not under the width")
        if lock.locked:
            locked, low = detuning, detuning - lock.bound_hz
        else:
            slipped = detuning
        if locked is not None and slipped is not None:
            if slipped - low <= width_hz:
                return Edge(low, slipped, count)
            detuning = (locked + slipped) / 2
        elif locked is not None:
            detuning += step_hz
        else:
            detuning -= step_hz
            if detuning <= 0:
                raise MeasureError(f"no lock down to {slipped / 1e6:.4g} MHz")
    if slipped is None:
        raise MeasureError(f"no slip in {runs} runs up to {locked / 1e6:.4g} MHz")
    if locked is None:
        raise MeasureError(f"no lock in {runs} runs down to {slipped / 1e6:.4g} MHz")
    raise MeasureError(f"bracket {low / 1e6:.4g} to {slipped / 1e6:.4g} MHz after {runs} runs")


class Runs:
    def __init__(self, bench, code, f_free):
        self.bench, self.code, self.f_free = bench, code, f_free

    def locks(self, side, label):
        count = itertools.count()

        def run(detuning_hz):
            name = f"{label}_{next(count)}"
            carrier = self.f_free + side * detuning_hz
            saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)"]
            try:
                plots = self.bench.operate(name, self.code, carrier, STOP, saves)
            except MeasureError as error:
                raise MeasureError(f"ngspice failed at {detuning_hz / 1e6:.4g} MHz: {error}") from error
            tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
            lock = is_locked(plots["time"], tank, vector(plots, "rfin"), carrier, LOCK_FROM, TANK_FLOOR_V, self.f_free)
            print(f"run {name}: carrier {carrier / 1e9:.6f} GHz, detuning {side * detuning_hz / 1e6:+.4f} MHz, "
                  f"drift {lock.drift:+.4f} rad, limit {lock.limit:.3f} rad, bound {lock.bound_hz / 1e6:.3f} MHz, "
                  f"least {lock.least_amplitude:.3f} V, locked {int(lock.locked)}")
            return lock

        return run


def search_edges(runs, pin_dbm):
    """Each side's edge, or the words on why it has none."""
    edges = {}
    for side, label in SIDES:
        try:
            edges[label] = bracket_edge(runs.locks(side, label), first_detuning(pin_dbm))
        except MeasureError as error:
            edges[label] = f"{label} edge {error}"
    return edges


def measure_point(bench):
    """Code search and both edges at the bench's corner and input power; prints the figures, 1 on a failure."""
    try:
        code, f_free = search_code(bench, bench.fc)
    except MeasureError as error:
        print(f"status: code search failed ({error})")
        return 1
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")

    edges = search_edges(Runs(bench, code, f_free), bench.pin_dbm)
    failures = [edge for edge in edges.values() if isinstance(edge, str)]
    for label, edge in edges.items():
        if not isinstance(edge, str):
            print(f"{label}_low_mhz = {edge.low_hz / 1e6:.4f}")
            print(f"{label}_high_mhz = {edge.high_hz / 1e6:.4f}")
    print(f"ngspice_runs = {bench.runs}")
    if failures:
        print("status: " + " and ".join(failures))
        return 1
    print(f"lock_range_low_mhz = {(edges['upper'].low_hz + edges['lower'].low_hz) / 1e6:.4f}")
    print(f"lock_range_high_mhz = {(edges['upper'].high_hz + edges['lower'].high_hz) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.stdout.reconfigure(line_buffering=True)
    sys.exit(measure_point(Bench()))
