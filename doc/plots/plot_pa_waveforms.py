"""Writes pa_waveforms.png from the pa.raw files of two pa bench runs, titled by their run folders.

    python3 doc/plots/plot_pa_waveforms.py build/signoff/antil/spec/pa/RUN/pa.raw build/signoff/antil/spec/pa/RUN/pa.raw
"""

import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.rawfile import read_raw, vector

SHOWN = 1.2e-9
TRACES = (("xdut.dp", "drain dp"), ("xdut.gp", "switch gate gp"), ("xdut.xpa.assist_p", "assisting gate on dp"))


def title(path):
    """slow_hot_fc_1910000000.0_pin_dbm_-6_vdr_0.8 reads as slow_hot, 1.91 GHz, 0.8 V."""
    match = re.fullmatch(r"(\w+?)_fc_([0-9.e+]+)_pin_dbm_(-?[0-9.]+)_vdr_([0-9.]+)", Path(path).parent.name)
    if not match:
        sys.exit(f"{path}: not in a pa run folder")
    corner, fc, _, vdr = match.groups()
    return f"{corner}, {float(fc) / 1e9:.2f} GHz, {float(vdr)} V"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pa_waveforms.py RAW RAW")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    for axis, path in zip(axes, sys.argv[1:]):
        corner = title(path)
        plots = read_raw(path)
        time = plots["time"]
        window = time >= time[-1] - SHOWN
        for node, label in TRACES:
            axis.plot((time[window] - time[window][0]) * 1e12, vector(plots, node)[window], linewidth=1, label=label)
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    figure.suptitle("pa bench, driver core extracted, end of the run", fontsize=9)
    axes[0].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/plots/pa_waveforms.png")


if __name__ == "__main__":
    main()
