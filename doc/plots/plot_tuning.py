"""Writes tuning.png from the tuning table that bench/trim.py leaves in its run folder.

    python3 doc/plots/plot_tuning.py RUN_FOLDER/tuning_table.txt "title"
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    table = sys.argv[1]
    frequencies = [float(line) / 1e9 for line in open(table) if line.strip()]
    if len(frequencies) != 64:
        sys.exit(f"{table}: {len(frequencies)} codes, 64 expected")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(range(64), frequencies, marker=".", linewidth=1)
    axis.axhspan(1.85, 1.91, color="0.85", label="carrier band")
    axis.set_xlabel("bank code")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.set_title(sys.argv[2] if len(sys.argv) > 2 else "tuning curve")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig("doc/plots/tuning.png")


if __name__ == "__main__":
    main()
