"""Writes power_vdr.png, output power and PAE against drain supply from the model bench at the four corners.

    python3 doc/plots/plot_power_vdr.py build/signoff/antil [doc/plots/power_vdr.png]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model_tables import CORNERS, TableError, corner_folder, read_model_curves


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_power_vdr.py SIGNOFF_OUT [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/power_vdr.png"
    try:
        curves = {corner: read_model_curves(corner_folder(sys.argv[1], corner) / "model_curves.csv")
                  for corner in CORNERS}
    except TableError as error:
        sys.exit(str(error))

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        for source, style in (("model", {"linewidth": 1, "label": corner}),
                              ("transistors", {"marker": "o", "linestyle": "none"})):
            vdr, pout, pae = zip(*curves[corner][source])
            power.plot(vdr, pout, color=colour, **style)
            efficiency.plot(vdr, pae, color=colour, **style)
    power.set_ylabel("output power (dBm)")
    efficiency.set_ylabel("PAE (%)")
    for axis in (power, efficiency):
        axis.set_xlabel("drain supply VDR (V)")
        axis.grid(True, linewidth=0.3)
    power.legend(fontsize=8)
    figure.suptitle("model bench, lines from the model, markers from the transistors with the driver core extracted",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
