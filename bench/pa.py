"""Output power, PAE, stress and DC power of the whole IP, locked at the carrier."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import TANK_FLOOR_V, Bench, search_code, settled_time, settling
from measure.frequency import amplitude
from measure.fundamental import dbm, fundamental_power_w, ripple_pct, total_power_w
from measure.lock import is_locked
from measure.rawfile import vector
from measure.switching import channel_loss_w, closing_voltage, conduction_deg, peak_difference, resistor_loss_w
from measure.waveform import MeasureError, extremes, headroom, mean_over, worst

MEASURED = 10e-9
LOCK_FROM = 20e-9
HV_MODELS = {"sg13_hv_nmos"}
OUTPUT_DEVICES = ("switch_p", "switch_n", "assist_p", "assist_n")

# a switch gate above this level counts as conducting
CONDUCTION_LEVEL_V = 0.7


def main():
    bench = Bench()
    code, f_free = search_code(bench, bench.fc)
    stop = settled_time()
    saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)", "v(out)", "i(vvdd)", "i(vvpd)", "i(vvdr)",
             "v(vdd)", "v(vpd)", "v(vdr)", "v(xdut.xen.sense)"]
    switches = bench.devices("xpa", HV_MODELS)
    found = {name.split(".xm_")[-1]: (name, terminals) for name, terminals in switches}
    if not set(OUTPUT_DEVICES) <= set(found):
        raise MeasureError(f"output devices found: {sorted(found)}")
    output = {device: found[device][1] for device in OUTPUT_DEVICES}
    currents = {device: f"@n.{found[device][0]}.nsg13_hv_nmos[ids]" for device in OUTPUT_DEVICES}
    lumped = bench.coils()
    nodes = {node for _, terminals in switches for node in terminals if node != "0"}
    nodes |= {node for name, _, end, _ in lumped for node in (f"{name}.mid", end) if node != "0"}
    plots = bench.operate("pa", code, bench.fc, stop,
                          saves + [f"v({node})" for node in sorted(nodes)] + list(currents.values()))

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

    print(f"settle_db = {settling(time, vector(plots, 'out'), bench.fc, stop):.4g}")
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
    vds = max(peak_difference(time, level(d), level(s), time[0]) for _, (d, g, s, b) in switches)
    vdg = max(peak_difference(time, level(d), level(g), time[0]) for _, (d, g, s, b) in switches)

    print(f"pout_dbm = {dbm(p_out):.4g}")
    for name, power in supplies.items():
        print(f"p_{name}_mw = {power * 1e3:.4g}")
    print(f"pdc_mw = {p_dc * 1e3:.4g}")
    print(f"pae_pct = {100 * (p_out - p_in) / p_dc:.4g}")
    gate_swing = 2 * amplitude(time, vector(plots, "xdut.gp"), start)
    print(f"gate_swing_pct = {100 * gate_swing / float(os.environ['SIGNOFF_VPD']):.4g}")
    print(f"vds_peak_v = {vds:.4g}")
    print(f"vdg_peak_v = {vdg:.4g}")

    # switch timing over the measured window
    gates = {side: output[f"switch_{side}"][1] for side in "pn"}
    levels = [extremes(time, level(gates[side]), start, stop) for side in "pn"]
    print(f"gate_peak_v = {max(high for _, high in levels):.4g}")
    print(f"gate_trough_v = {min(low for low, _ in levels):.4g}")
    conduction = {side: conduction_deg(time, level(gates[side]), CONDUCTION_LEVEL_V, start, stop) for side in "pn"}
    print(f"conduction_deg = {worst(conduction)[1]:.4g}")
    closing = {side: closing_voltage(time, level(gates[side]), level(output[f"switch_{side}"][0]),
                                     CONDUCTION_LEVEL_V, start, stop) for side in "pn"}
    print(f"closing_v = {worst(closing)[1]:.4g}")
    vgs = max(peak_difference(time, level(g), level(s), time[0]) for d, g, s, b in output.values())
    print(f"vgs_peak_v = {vgs:.4g}")

    # where the drain power goes
    losses, drain_side = {}, []
    for device, (d, g, s, b) in output.items():
        losses[device] = channel_loss_w(time, vector(plots, f"i({currents[device]})"), level(d), level(s), start, stop)
        drain_side.append(device)
    for name, _, end, ohms in lumped:
        label = name.split(".")[-1].removeprefix("xl_").removeprefix("x")
        losses[label] = resistor_loss_w(time, vector(plots, f"{name}.mid"), level(end), ohms, start, stop)
        if name.startswith("xdut.xon."):
            drain_side.append(label)
    losses["load"] = total_power_w(time, vector(plots, "out"), start, stop, 50.0)
    drain_side.append("load")
    for name, power in losses.items():
        print(f"loss_{name}_mw = {power * 1e3:.4g}")
    accounted = sum(losses[name] for name in drain_side)
    print(f"loss_sum_mw = {accounted * 1e3:.4g}")
    print(f"loss_share_pct = {100 * accounted / supplies['vdr']:.4g}")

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
