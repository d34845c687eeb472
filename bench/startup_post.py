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
    reach, settled = startup_time(time, tank, SETTLED_WINDOW, TANK_FLOOR_V)
    print(f"settled_amplitude_v = {settled:.4g}")
    print(f"startup_ns = {reach * 1e9:.4g}")
    for figure, node, rail in STAGES:
        swing = 2 * amplitude(time, vector(plots, node), time[-1] - SETTLED_WINDOW)
        print(f"{figure} = {100 * swing / float(os.environ[rail]):.4g}")


if __name__ == "__main__":
    main()
