"""Start-up time of the driver from its raw file."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure.frequency import amplitude, first_reach
from measure.rawfile import read_raw, vector

SETTLED_WINDOW = 20e-9


def main():
    plots = read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "startup.raw"))
    time = plots["time"]
    tank = vector(plots, "tp") - vector(plots, "tn")
    settled = amplitude(time, tank, time[-1] - SETTLED_WINDOW)
    print(f"settled_amplitude_v = {settled:.4g}")
    print(f"startup_ns = {first_reach(time, tank, 0.9 * settled) * 1e9:.4g}")


if __name__ == "__main__":
    main()
