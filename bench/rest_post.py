"""Drain current of the rest bench, PA_EN low and tank stopped."""

import os
import sys

sys.path.insert(0, os.getcwd())

from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, mean_over

SETTLED = 15e-9
STATES = ("disabled", "stopped")


def drain_current_ma(time, current, start, stop):
    """Mean current drawn from the drain supply, in mA (the source current is negative when it supplies)."""
    return -1e3 * mean_over(time, current, start, stop)


def worst(currents):
    """The state that draws the most drain current."""
    if not currents:
        raise MeasureError("no rest state was read")
    return max(currents.items(), key=lambda item: item[1])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    currents = {}
    for state in STATES:
        plots = read_raw(os.path.join(folder, f"rest_{state}.raw"))
        time = plots["time"]
        currents[state] = drain_current_ma(time, vector(plots, "i(vvdr)"), SETTLED, time[-1])
        gate = max(float(abs(vector(plots, node)[time >= SETTLED]).max()) for node in ("xdut.gp", "xdut.gn"))
        print(f"idrain_{state}_ma = {currents[state]:.4g}")
        print(f"gate_{state}_v = {gate:.4g}")
    state, current = worst(currents)
    print(f"rest_current_ma = {current:.4g}")
    print(f"worst rest state: {state}")


if __name__ == "__main__":
    main()
