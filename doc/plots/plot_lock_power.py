"""Writes lock_power.png from the lock bench's runs in a sign-off output folder.

    python3 doc/plots/plot_lock_power.py build/signoff/antil [doc/plots/lock_power.png]

The committed lock_power.png comes from the lock bench of the whole CI run (signoff run signoff/antil.toml) at the
four corners, 1.88 GHz, -6 and -12 dBm, with the driver core extracted and the other blocks as schematics.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
POWERS = (-12, -6)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_fc_(?P<fc>[0-9.e+]+)_pin_dbm_(?P<pin>-?[0-9.]+)$")
RUN = re.compile(r"^run (?P<name>\w+): carrier (?P<carrier>[0-9.]+) GHz, .* locked (?P<locked>[01])$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>-?[0-9.]+(e[-+]?[0-9]+)?)$")


class LockLogError(Exception):
    pass


def read_lock_log(path):
    """Figures and runs that bench/lock.py printed into one command.log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LockLogError(f"{path}: {error.strerror}") from error
    figures, runs = {}, []
    for line in lines:
        run = RUN.match(line)
        if run:
            runs.append((run["name"], float(run["carrier"]), run["locked"] == "1"))
            continue
        figure = FIGURE.match(line)
        if figure:
            figures[figure["name"]] = float(figure["value"])
    for name in ("f_free_ghz", "lock_range_mhz"):
        if name not in figures:
            raise LockLogError(f"{path}: no line '{name} = number'")
    if not runs:
        raise LockLogError(f"{path}: no run line")
    return figures, runs


def read_lock_runs(signoff_out):
    """Every corner at every power, each as (figures, runs)."""
    found = {}
    for folder in sorted(Path(signoff_out, "spec", "lock").glob("*_pin_dbm_*")):
        name = FOLDER.match(folder.name)
        if not name:
            raise LockLogError(f"{folder}: not a lock point folder")
        found[name["corner"], float(name["pin"])] = read_lock_log(folder / "command.log")
    missing = [f"{corner} at {power} dBm" for corner in CORNERS for power in POWERS if (corner, power) not in found]
    if missing:
        raise LockLogError(f"{signoff_out}: no lock run for {', '.join(missing)}")
    return found


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_lock_power.py SIGNOFF_OUT [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/lock_power.png"
    try:
        found = read_lock_runs(sys.argv[1])
    except LockLogError as error:
        sys.exit(str(error))

    figure, (total, runs) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for index, corner in enumerate(CORNERS):
        # corners lie on top of each other, so each is moved sideways a little
        shift = (index - 1.5) * 0.25
        colour = f"C{index}"
        total.plot([power + shift for power in POWERS], [found[corner, power][0]["lock_range_mhz"] for power in POWERS],
                   marker="o", color=colour, linewidth=1, label=corner)
        for power in POWERS:
            figures, corner_runs = found[corner, power]
            for _, carrier, locked in corner_runs:
                detuning = (carrier - figures["f_free_ghz"]) * 1e3
                runs.plot(power + shift, detuning, marker="o", markersize=5, color=colour, linestyle="none",
                          markerfacecolor=colour if locked else "none")
            edges = [sign * figures[name] for sign, name in ((1, "upper_edge_mhz"), (-1, "lower_edge_mhz"))
                     if name in figures]
            runs.plot([power + shift] * len(edges), edges, marker="_", markersize=12, color="k", linestyle="none")
    total.set_ylim(bottom=0)
    total.set_xticks(POWERS)
    total.set_xlabel("available input power (dBm)")
    total.set_ylabel("lock range, proven lower bound (MHz)")
    total.legend(loc="lower right", fontsize=8)
    runs.axhline(0, color="0.6", linewidth=0.5)
    runs.set_xticks(POWERS)
    runs.set_xlabel("available input power (dBm)")
    runs.set_ylabel("carrier less free-running (MHz)")
    runs.set_title("runs, filled when locked, and the proven edges (bars)", fontsize=9)
    for axis in (total, runs):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("lock bench, 1.88 GHz, driver core extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
