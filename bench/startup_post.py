"""Start-up time of the driver, and the swing of the self-biased pre-driver stages, from the raw file."""

import os
import sys

sys.path.insert(0, os.getcwd())

from bench.antil_runs import TANK_FLOOR_V
from measure.frequency import amplitude, startup_time
from measure.rawfile import read_raw, vector

SETTLED_WINDOW = 20e-9

# the first lv stage and the hv stage after its ac coupling, both self-biased
STAGES = (("lv_stage_swing_pct", "xpdp.stage1", "SIGNOFF_VDD"), ("hv_stage_swing_pct", "xpdp.stage4", "SIGNOFF_VPD"))


def main():
    plots = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"))
    time = plots["time"]
    tank = vector(plots, "tp") - vector(plots, "tn")

    # a dead tank is a figure of its own, judged by the startup_amplitude row
    settled = amplitude(time, tank, time[-1] - SETTLED_WINDOW)
    print(f"settled_amplitude_v = {settled:.4g}")
    if settled < TANK_FLOOR_V:
        print(f"no start-up: the settled amplitude is under the {TANK_FLOOR_V:g} V floor")
        return

    reach, _ = startup_time(time, tank, SETTLED_WINDOW, TANK_FLOOR_V)
    print(f"startup_ns = {reach * 1e9:.4g}")
    for figure, node, rail in STAGES:
        swing = 2 * amplitude(time, vector(plots, node), time[-1] - SETTLED_WINDOW)
        print(f"{figure} = {100 * swing / float(os.environ[rail]):.4g}")


if __name__ == "__main__":
    main()
