"""Figures of the tuning bench from its raw files."""

import os
import sys

sys.path.insert(0, os.getcwd())

from bench.antil_runs import TANK_FLOOR_V
from measure.frequency import free_running
from measure.fundamental import dbm, total_power_w
from measure.netlist import devices, peak_terminal_voltage, top_instance
from measure.rawfile import read_raw, vector

SETTLED = 6e-9
LV_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = open(os.path.join(folder, "cells.spice")).read() + open(os.path.join(folder, "run.sp")).read()
    lv_devices = devices(netlist, ["xdut"], LV_MODELS, top_instance(netlist, "antil", "xdut"))
    figures = {}
    idle = []
    stress = []
    for code, name in ((0, "f_high_ghz"), (63, "f_low_ghz")):
        plots = read_raw(os.path.join(folder, f"tuning_code{code}.raw"))
        time = plots["time"]
        tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
        figures[name] = free_running(time, tank, SETTLED, TANK_FLOOR_V)[0] / 1e9
        idle.append(total_power_w(time, vector(plots, "out"), SETTLED, time[-1]))
        stress.append(peak_terminal_voltage(plots, lv_devices))
    figures["pout_idle_dbm"] = dbm(max(idle))
    peak, device = max(stress)
    figures["lv_peak_v"] = peak
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"worst lv device: {device}")


if __name__ == "__main__":
    main()
