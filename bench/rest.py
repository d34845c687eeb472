"""Supply currents and switch gates of the whole IP in each supply and enable state."""

import os
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import ROOT, Bench, expand
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, check_waveform, check_window, mean_over, worst

# a switch gate this far above VSS leaves the switch fully off
GATE_OFF_V = 0.1
# VDD below this counts as absent
VDD_ABSENT_V = 0.7
SETTLE_LIMIT = 100e-9
AVERAGED = 20e-9
EVENT = 25e-9
FALL = 10e-9
STEP = "20p"
# the largest step, so that a ringing tank is followed through the long quiet stretches
MAX_STEP = "50p"
PINS = ("b5", "b4", "b3", "b2", "b1", "b0", "osc_en", "inj_en", "pa_en", "ps_en")
SAVES = ["i(vvdd)", "i(vdig)", "i(vvpd)", "i(vvdr)", "v(vdd)", "v(xdut.gp)", "v(xdut.gn)"]


@dataclass
class Case:
    name: str
    high: tuple
    stop: float
    ibias: float = 100e-6
    vpd: bool = True
    vdd_falls: bool = False
    falling_pins: tuple = ()
    rising_pins: tuple = ()
    ramp: bool = False


CASES = [
    Case("off", (), 30e-9),
    # a running TSPC chain has no operating point, so the prescaler starts after it
    Case("calibration", ("b5", "osc_en"), 30e-9, rising_pins=("ps_en",)),
    Case("no_bias", ("b5", "osc_en", "inj_en", "pa_en"), EVENT + SETTLE_LIMIT + AVERAGED, ibias=0.0),
    Case("osc_falls", ("b5", "osc_en", "pa_en"), EVENT + SETTLE_LIMIT + AVERAGED, falling_pins=("osc_en",)),
    Case("vdd_falls", ("b5", "osc_en", "pa_en"), EVENT + FALL + SETTLE_LIMIT + AVERAGED, vdd_falls=True),
    Case("vdd_ramp", ("b5", "osc_en", "inj_en", "pa_en"), 30e-9, ramp=True),
    Case("vpd_absent", ("b5", "osc_en", "pa_en"), 30e-9, vpd=False),
]


def source(name, node, level, falls):
    """A bench source at level, falling to 0 V over FALL from EVENT when falls is set."""
    if not falls:
        return f"{name} {node} 0 {level}"
    return f"{name} {node} 0 pwl(0 {level} {EVENT:g} {level} {EVENT + FALL:g} 0)"


def rising(name, node, level):
    """A bench source rising to level just after the operating point, with a 50 ps edge."""
    return f"{name} {node} 0 pwl(0 0 0.5n 0 0.55n {level})"


def fixture(case, folder, vdd_level="{vdd}"):
    """Supplies through the package, the logic supply with VDD, and the pins from their levels through 1 kohm."""
    lines = [expand(os.path.join(ROOT, "bench", "package.sp")),
             expand(os.path.join(ROOT, "spice", "antil.sp")),
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             source("vvdd", "vdd_board", vdd_level, case.vdd_falls),
             f"vvpd vpd_board 0 {'{vpd}' if case.vpd else 0}",
             "vvdr vdr_board 0 {vdr}",
             "xpkg_vdd vdd_board vdd package",
             "xpkg_vpd vpd_board vpd package",
             "xpkg_vdr vdr_board vdr package",
             "vdig dvdd vdd_board 0",
             f"iib dvdd ibias {case.ibias:g}"]
    for pin in PINS:
        if pin in case.falling_pins:
            lines += [source(f"vpin_{pin}", f"s{pin}", "{vdd}", True), f"rpin_{pin} s{pin} {pin} 1k"]
        elif pin in case.rising_pins:
            lines += [rising(f"vpin_{pin}", f"s{pin}", "{vdd}"), f"rpin_{pin} s{pin} {pin} 1k"]
        else:
            lines.append(f"rpin_{pin} {'dvdd' if pin in case.high else '0'} {pin} 1k")
    path = os.path.join(folder, f"rest_fixture_{case.name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def supply_current(time, current, start, stop):
    """Mean current drawn from a supply over a window, in A (the source current is negative when it supplies)."""
    return -mean_over(time, current, start, stop)


def vdd_pin_current(plots):
    """Source current of the VDD pin alone: the board's VDD source less what it passes on to the logic supply,
    which feeds IBIAS and the pins (vdig runs from the logic supply to the board's VDD)."""
    return vector(plots, "i(vvdd)") - vector(plots, "i(vdig)")


def gate_settle(time, gates, since, level=GATE_OFF_V):
    """Time after `since` until every gate stays at or below `level`, or 0 when none is above it after `since`."""
    check_window(time, since, time[-1])
    above = np.zeros(np.asarray(time).size, dtype=bool)
    for gate in gates:
        check_waveform(time, gate)
        above |= np.asarray(gate) > level
    above &= np.asarray(time) >= since
    if above[-1]:
        raise MeasureError(f"a switch gate is still above {level:g} V at the end of the run")
    if not above.any():
        return 0.0
    last = np.nonzero(above)[0][-1]
    return float(time[last + 1] - since)


def falling_crossing(time, value, level):
    """The first time a waveform falls through level."""
    check_waveform(time, value)
    value = np.asarray(value)
    index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    if index.size == 0:
        raise MeasureError(f"the waveform never falls through {level:g} V")
    i = index[0]
    return float(time[i] + (value[i] - level) / (value[i] - value[i + 1]) * (time[i + 1] - time[i]))


def transient(bench, case, vdd_level="{vdd}"):
    bench.fixture = fixture(case, bench.folder, vdd_level)
    # the trapezoidal rule stalls on the drain node while a dying ring switches one side only at fast_cold
    body = ["vrfoff srf 0 0", "rrf srf rfin 50", ".options method=gear"]
    name = f"rest_{case.name}"

    def run(run_name, max_step):
        control = ["save " + " ".join(SAVES), f"tran {STEP} {case.stop:g} 0 {max_step}", f"write {run_name}.raw"]
        bench.simulate(run_name, {"code": 32}, body, control)
        return read_raw(os.path.join(bench.folder, f"{run_name}.raw"))

    return bench.retried(name, run, MAX_STEP)


def figures(plots, case):
    """Mean supply currents over the last AVERAGED of the run, the gates' settling and their peak there."""
    time = plots["time"]
    start, stop = time[-1] - AVERAGED, time[-1]
    result = {supply: supply_current(time, vector(plots, f"i(v{supply})"), start, stop) for supply in ("vpd", "vdr")}
    result["vdd"] = supply_current(time, vdd_pin_current(plots), start, stop)
    gates = [vector(plots, "xdut.gp"), vector(plots, "xdut.gn")]
    since = {"no_bias": 0.0, "osc_falls": EVENT}.get(case.name)
    if case.vdd_falls:
        since = falling_crossing(time, vector(plots, "vdd"), VDD_ABSENT_V)
    if since is not None:
        result["gate_settle"] = gate_settle(time, gates, since)
        if stop - since < SETTLE_LIMIT + AVERAGED - 1e-12:
            raise MeasureError(f"{case.name}: the run ends before the currents after the settling window")
    window = time >= start
    result["gate_peak"] = max(float(np.max(gate[window])) for gate in gates)
    return result


def ramp_worst(bench, case):
    """VDD swept from 0 to VDD_ABSENT_V with VPD and VDR up; the sweep's worst point by VDR current against its 1 mA."""
    bench.fixture = fixture(case, bench.folder)
    control = ["save " + " ".join(SAVES), f"dc vvdd 0 {VDD_ABSENT_V} 0.01", "write rest_vdd_sweep.raw"]
    bench.simulate("rest_vdd_sweep", {"code": 32}, ["vrfoff srf 0 0", "rrf srf rfin 50"], control)
    plots = read_raw(os.path.join(bench.folder, "rest_vdd_sweep.raw"), scale="v(v-sweep)")
    sweep = plots["v(v-sweep)"]
    vdr = -vector(plots, "i(vvdr)")
    vpd = -vector(plots, "i(vvpd)")
    # each current against its own limit, so the worse of the two picks the point
    score = np.maximum(vdr / 1e-3, vpd / 100e-6)
    index = int(np.argmax(score))
    return float(sweep[index]), {"vdr": float(vdr.max()), "vpd": float(vpd.max())}


def main():
    bench = Bench()
    results = {}
    for case in CASES:
        if case.ramp:
            point, swept = ramp_worst(bench, case)
            print(f"vdd_sweep_worst_v = {point:.4g}")
            print(f"vdd_sweep_vdr_ma = {swept['vdr'] * 1e3:.4g}")
            print(f"vdd_sweep_vpd_ua = {swept['vpd'] * 1e6:.4g}")
            plots = transient(bench, case, vdd_level=f"{point:.4g}")
        else:
            plots = transient(bench, case)
        results[case.name] = figures(plots, case)
        if case.ramp:
            for supply in ("vdr", "vpd"):
                results[case.name][supply] = max(results[case.name][supply], swept[supply])
        for key, value in results[case.name].items():
            scale, unit = {"gate_settle": (1e9, "ns"), "gate_peak": (1, "v")}.get(key, (1e6, "ua"))
            print(f"{case.name}_{key}_{unit} = {value * scale:.4g}")

    off = results["off"]
    print(f"off_vdd_ua = {off['vdd'] * 1e6:.4g}")
    print(f"off_vpd_ua = {off['vpd'] * 1e6:.4g}")
    print(f"off_vdr_ua = {off['vdr'] * 1e6:.4g}")
    print(f"off_gate_v = {off['gate_peak']:.4g}")
    print(f"calibration_vdr_ua = {results['calibration']['vdr'] * 1e6:.4g}")
    print(f"calibration_gate_v = {results['calibration']['gate_peak']:.4g}")

    dead = ("no_bias", "osc_falls")
    case, value = worst({name: results[name]["gate_settle"] for name in dead})
    print(f"dead_gate_ns = {value * 1e9:.4g}")
    case, value = worst({name: results[name]["vdr"] for name in dead})
    print(f"dead_vdr_ma = {value * 1e3:.4g}")
    print(f"worst dead-driver case for VDR: {case}")

    absent = ("vdd_falls", "vdd_ramp")
    print(f"vdd_absent_gate_ns = {results['vdd_falls']['gate_settle'] * 1e9:.4g}")
    print(f"vdd_absent_gate_v = {worst({name: results[name]['gate_peak'] for name in absent})[1]:.4g}")
    print(f"vdd_absent_vdr_ma = {worst({name: results[name]['vdr'] for name in absent})[1] * 1e3:.4g}")
    print(f"vdd_absent_vpd_ua = {worst({name: results[name]['vpd'] for name in absent})[1] * 1e6:.4g}")
    print(f"vpd_absent_vdr_ma = {results['vpd_absent']['vdr'] * 1e3:.4g}")

    case, value = worst({"calibration": results["calibration"]["vdr"], **{name: results[name]["vdr"] for name in dead}})
    print(f"rest_current_ma = {value * 1e3:.4g}")
    print(f"worst rest state: {case}")
    print(f"ngspice_runs = {bench.runs}")


if __name__ == "__main__":
    main()
