"""Writes tuning_corners.png from the model bench's tuning tables at the four corners.

    python3 doc/plots/plot_tuning_corners.py build/signoff/antil [doc/plots/tuning_corners.png]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model_tables import CODES, CORNERS, TableError, corner_folder, read_tuning_table


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_tuning_corners.py SIGNOFF_OUT [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/tuning_corners.png"
    try:
        tables = {corner: read_tuning_table(corner_folder(sys.argv[1], corner) / "tuning_table.csv")
                  for corner in CORNERS}
    except TableError as error:
        sys.exit(str(error))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        frequencies, simulated = tables[corner]
        colour = f"C{index}"
        axis.plot(range(CODES), frequencies, color=colour, linewidth=1, label=corner)
        axis.plot(list(simulated), list(simulated.values()), color=colour, marker="o", markersize=4, linestyle="none")
    axis.axhspan(1.85, 1.91, color="0.88", label="carrier band")
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("bank code")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title("model bench tuning tables, markers at the codes simulated on transistors\n"
                   "(driver core extracted, other blocks schematic)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
