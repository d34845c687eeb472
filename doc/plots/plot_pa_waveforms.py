"""Writes pa_waveforms.png from the pa.raw files of two pa bench runs.

    python3 doc/plots/plot_pa_waveforms.py SLOW_HOT/pa.raw FAST_COLD/pa.raw
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.rawfile import read_raw, vector

SHOWN = 1.2e-9
TRACES = (("xdut.dp", "drain dp"), ("xdut.gp", "switch gate gp"), ("xdut.xpa.assist_p", "assisting gate on dp"))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pa_waveforms.py SLOW_HOT_RAW FAST_COLD_RAW")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    for axis, path, corner in zip(axes, sys.argv[1:], ("slow_hot, 0.8 V", "fast_cold, 0.8 V")):
        plots = read_raw(path)
        time = plots["time"]
        window = time >= time[-1] - SHOWN
        for node, label in TRACES:
            axis.plot((time[window] - time[window][0]) * 1e12, vector(plots, node)[window], linewidth=1, label=label)
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    figure.suptitle("pa bench, driver core extracted, 1.85 GHz, end of the run", fontsize=9)
    axes[0].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/plots/pa_waveforms.png")


if __name__ == "__main__":
    main()
