"""Stress of the output devices when transmission ends: a reset of the logic, or OSC_EN falling alone."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import ROOT, TANK_FLOOR_V, Bench, expand, search_code, settled_time, settling, turn_on_steps
from bench.pa import HV_MODELS, LOCK_FROM, OUTPUT_DEVICES
from bench.rest import gate_settle
from measure.lock import is_locked
from measure.rawfile import read_raw, vector
from measure.switching import peak_difference
from measure.waveform import MeasureError, worst

# the logic holds its outputs low for two reference cycles (77 ns) after RST_N rises, so a
# reset pulse gives at least this long before OSC_EN returns
WATCH = 60e-9
EDGE = 100e-12
BITS = ("b5", "b4", "b3", "b2", "b1", "b0")
ENABLES = ("osc_en", "inj_en", "pa_en")

# the reset clears the bank and every enable on one edge
CASES = {"reset": BITS + ENABLES, "osc_falls": ("osc_en",)}


def pin_source(pin, high, event):
    """A logic pin from a kit buffer on the logic supply, its input a 100 ps edge at the event when it falls."""
    level = "{vdd}" if high else "0"
    if high and event is not None:
        wave = f"pwl(0 {{vdd}} {event:.6g} {{vdd}} {event + EDGE:.6g} 0)"
    else:
        wave = level
    return [f"vpin_{pin} s{pin} 0 {wave}", f"xbuf_{pin} {pin} s{pin} dvdd 0 sg13g2_buf_2"]


def fixture(folder, name, code, falling, event):
    lines = [expand(os.path.join(ROOT, "bench", "supplies.sp"))]
    for bit, pin in enumerate(reversed(BITS)):
        high = bool(code >> bit & 1)
        lines += pin_source(pin, high, event if pin in falling else None)
    for pin in ENABLES:
        lines += pin_source(pin, True, event if pin in falling else None)
    lines += pin_source("ps_en", False, None)
    path = os.path.join(folder, f"shutdown_fixture_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    bench = Bench()
    code, f_free = search_code(bench, bench.fc)
    event = settled_time()
    stop = event + WATCH
    found = {name.split(".xm_")[-1]: terminals for name, terminals in bench.devices("xpa", HV_MODELS)}
    if not set(OUTPUT_DEVICES) <= set(found):
        raise MeasureError(f"output devices found: {sorted(found)}")
    output = {device: found[device] for device in OUTPUT_DEVICES}
    nodes = sorted({node for terminals in output.values() for node in terminals if node != "0"})
    saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)", "v(out)"] + [f"v({node})" for node in nodes]
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")
    print(f"event_ns = {event * 1e9:.4g}")

    peaks = {"vds": {}, "vdg": {}}
    settled = {}
    for name, falling in CASES.items():
        def run(run_name, max_step):
            bench.fixture = fixture(bench.folder, run_name, code, falling, event)
            limit = "" if max_step is None else f" 0 {max_step}"
            control = ["save " + " ".join(saves), f"tran 10p {stop:.6g}{limit}", f"write {run_name}.raw"]
            bench.simulate(run_name, {"code": code}, bench.carrier(bench.fc) + turn_on_steps(), control)
            return read_raw(os.path.join(bench.folder, f"{run_name}.raw"))

        plots = bench.retried(f"shutdown_{name}", run, None)
        time = plots["time"]
        before = time <= event
        tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
        lock = is_locked(time[before], tank[before], vector(plots, "rfin")[before], bench.fc, LOCK_FROM,
                         TANK_FLOOR_V, f_free)
        print(f"{name}_locked = {int(lock.locked)}")
        if not lock.locked:
            raise MeasureError(f"{name}: the driver was not locked before the event")
        settled[name] = settling(time, vector(plots, "out"), bench.fc, event)
        print(f"{name}_settle_db = {settled[name]:.4g}")

        def level(node):
            return np.zeros(time.size) if node == "0" else vector(plots, node)
        peaks["vds"][name] = max(peak_difference(time, level(d), level(s), event) for d, g, s, b in output.values())
        peaks["vdg"][name] = max(peak_difference(time, level(d), level(g), event) for d, g, s, b in output.values())
        gates = [level(output[f"switch_{side}"][1]) for side in "pn"]
        print(f"{name}_vds_peak_v = {peaks['vds'][name]:.4g}")
        print(f"{name}_vdg_peak_v = {peaks['vdg'][name]:.4g}")
        print(f"{name}_gate_settle_ns = {gate_settle(time, gates, event) * 1e9:.4g}")

    print(f"settle_db = {worst(settled)[1]:.4g}")
    for figure, cases in peaks.items():
        case, value = worst(cases)
        print(f"{figure}_peak_v = {value:.4g}")
        print(f"worst case for {figure}: {case}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    main()
