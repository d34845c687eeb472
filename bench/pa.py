"""Output power, PAE, stress and DC power of the whole IP, locked at the carrier."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import TANK_FLOOR_V, Bench, search_code
from measure.frequency import amplitude
from measure.fundamental import dbm, fundamental_power_w, ripple_pct
from measure.lock import LOCK_DRIFT_RAD, WINDOW_CYCLES, is_locked
from measure.rawfile import vector
from measure.waveform import MeasureError, headroom, mean_over

STOP = 40e-9
LONGEST = 120e-9
MEASURED = 10e-9
LOCK_FROM = 20e-9
HV_MODELS = {"sg13_hv_nmos"}

# phase limit the span must allow, well above the integrator's phase error
WANTED_LIMIT_RAD = 0.05


def run_length(f_free, fc):
    """Long enough that a tank running free at f_free would drift past the wanted limit."""
    distance = abs(f_free - fc)
    span = 3 * min(WANTED_LIMIT_RAD, LOCK_DRIFT_RAD) / (2 * math.pi * max(distance, 1.0))
    # whole 0.1 ns, so the transient ends exactly where the windows are read
    return math.ceil(min(LONGEST, max(STOP, LOCK_FROM + WINDOW_CYCLES / fc + span)) * 1e10 - 1e-6) / 1e10


def main():
    bench = Bench()
    code, f_free = search_code(bench, bench.fc)
    stop = run_length(f_free, bench.fc)
    saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)", "v(out)", "i(vvdd)", "i(vvpd)", "i(vvdr)",
             "v(vdd)", "v(vpd)", "v(vdr)", "v(xdut.xen.sense)"]
    switches = bench.devices("xpa", HV_MODELS)
    nodes = sorted({node for _, terminals in switches for node in terminals if node != "0"})
    plots = bench.operate("pa", code, bench.fc, stop, saves + [f"v({node})" for node in nodes])

    time = plots["time"]
    tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
    lock = is_locked(time, tank, vector(plots, "rfin"), bench.fc, LOCK_FROM, TANK_FLOOR_V, f_free)
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")
    print(f"run_ns = {stop * 1e9:.4g}")
    print(f"phase_drift_rad = {lock.drift:.4g}")
    print(f"phase_limit_rad = {lock.limit:.4g}")
    print(f"locked = {int(lock.locked)}")
    if not lock.locked:
        raise MeasureError("the driver did not lock, so no output figure is printed")

    start = stop - MEASURED
    p_out = fundamental_power_w(time, vector(plots, "out"), bench.fc, 50.0, round(MEASURED * bench.fc), stop)
    supplies = {name: -mean_over(time, vector(plots, f"i({source})"), start, stop) * volts
                for name, source, volts in (("vdd", "vvdd", bench.vdd),
                                            ("vpd", "vvpd", float(os.environ["SIGNOFF_VPD"])),
                                            ("vdr", "vvdr", float(os.environ["SIGNOFF_VDR"])))}
    p_dc = sum(supplies.values())
    p_in = 1e-3 * 10 ** (bench.pin_dbm / 10)

    # stress over the whole run, turn-on included
    def level(node):
        return np.zeros(time.size) if node == "0" else vector(plots, node)
    vds = max(float(np.max(np.abs(level(d) - level(s)))) for _, (d, g, s, b) in switches)
    vdg = max(float(np.max(np.abs(level(d) - level(g)))) for _, (d, g, s, b) in switches)

    print(f"pout_dbm = {dbm(p_out):.4g}")
    for name, power in supplies.items():
        print(f"p_{name}_mw = {power * 1e3:.4g}")
    print(f"pdc_mw = {p_dc * 1e3:.4g}")
    print(f"pae_pct = {100 * (p_out - p_in) / p_dc:.4g}")
    gate_swing = 2 * amplitude(time, vector(plots, "xdut.gp"), start)
    print(f"gate_swing_pct = {100 * gate_swing / float(os.environ['SIGNOFF_VPD']):.4g}")
    print(f"vds_peak_v = {vds:.4g}")
    print(f"vdg_peak_v = {vdg:.4g}")

    # rails at the carrier, inside the package pins
    cycles = round(MEASURED * bench.fc)
    ripples = {rail: ripple_pct(time, vector(plots, rail), bench.fc, cycles, stop) for rail in ("vdd", "vpd", "vdr")}
    for rail, ripple in ripples.items():
        print(f"ripple_{rail}_pct = {ripple:.4g}")
    print(f"ripple_pct = {max(ripples.values()):.4g}")
    print(f"detector_margin_v = {headroom(time, vector(plots, 'xdut.xen.sense'), bench.vdd / 2, LOCK_FROM, stop):.4g}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    main()
