"""Runs bench/lock_edges.py at each corner and input power and writes doc/lock_edges.md and doc/lock_edges.csv."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CONFIG = "bench/lock_edges.toml"
BENCH = "lock_edges"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
POWERS = (-6, -12)
FC_HZ = 1.88e9
COLUMNS = ("corner", "pin_dbm", "code", "f_free_ghz", "upper_low_mhz", "upper_high_mhz", "lower_low_mhz",
           "lower_high_mhz", "status")
EDGES = COLUMNS[4:8]
FIGURE = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)$")
STATUS = re.compile(r"^status: (.+)$")
SIGNOFF_LINE = re.compile(rf"^{BENCH} (\w+) fc=\S+ pin_dbm=(-?[0-9.]+): (.*)$")
BOUND = re.compile(r"^run \w+: .*, bound ([0-9.]+) MHz, .*$")
WIDTH = 115


class EdgesError(Exception):
    pass


class Point(NamedTuple):
    corner: str
    pin_dbm: float
    code: int | None
    f_free_ghz: float | None
    upper_low_mhz: float | None
    upper_high_mhz: float | None
    lower_low_mhz: float | None
    lower_high_mhz: float | None
    status: str

    @property
    def ok(self):
        return self.status == "ok"

    def total(self):
        """Low and high end of the total lock range."""
        return self.upper_low_mhz + self.lower_low_mhz, self.upper_high_mhz + self.lower_high_mhz


def failed(corner, pin_dbm, status):
    return Point(corner, pin_dbm, None, None, None, None, None, None, " ".join(status.replace(",", " ").split()))


def check_point(point):
    """The point itself if its figures are whole and each edge's low end lies below its high end."""
    if not point.ok:
        return point
    if point.code is None or not 0 <= point.code <= 63:
        raise EdgesError(f"{point.corner} at {point.pin_dbm:g} dBm: code {point.code} outside 0 to 63")
    values = [point.f_free_ghz] + [getattr(point, name) for name in EDGES]
    if any(value is None or not math.isfinite(value) or value <= 0 for value in values):
        raise EdgesError(f"{point.corner} at {point.pin_dbm:g} dBm: a figure is missing or not positive")
    if not (point.upper_low_mhz < point.upper_high_mhz and point.lower_low_mhz < point.lower_high_mhz):
        raise EdgesError(f"{point.corner} at {point.pin_dbm:g} dBm: an edge's low end is not below its high end")
    return point


def parse_log(corner, pin_dbm, text, signoff_message=None):
    """One point from what bench/lock_edges.py printed, failed when its figures are not all there."""
    figures, status = {}, None
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
        found = STATUS.match(line.strip())
        if found:
            status = found[1]
    if status is not None:
        return failed(corner, pin_dbm, status)
    if signoff_message is not None and "=" not in signoff_message:
        return failed(corner, pin_dbm, signoff_message)
    missing = [name for name in ("code", "f_free_ghz") + EDGES if name not in figures]
    if missing:
        return failed(corner, pin_dbm, f"no {missing[0]} in the log")
    point = Point(corner, pin_dbm, int(figures["code"]), figures["f_free_ghz"],
                  *(figures[name] for name in EDGES), "ok")
    try:
        return check_point(point)
    except EdgesError as error:
        return failed(corner, pin_dbm, str(error).split(": ", 1)[1])


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def write_edges(path, points):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle, lineterminator="\n")
        table.writerow(COLUMNS)
        for point in points:
            code = "" if point.code is None else str(point.code)
            table.writerow([point.corner, f"{point.pin_dbm:g}", code, number(point.f_free_ghz, 6)]
                           + [number(getattr(point, name), 4) for name in EDGES] + [point.status])


def read_edges(path):
    """Every point of a lock_edges.csv, checked; a garbled line raises EdgesError."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise EdgesError(f"{path}: {error.strerror}") from error
    if not rows or tuple(rows[0]) != COLUMNS:
        raise EdgesError(f"{path}: the header is not {','.join(COLUMNS)}")
    points, seen = [], set()
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise EdgesError(f"{path}:{line}: {len(row)} fields, not {len(COLUMNS)}")
        corner, pin, code, f_free, *edges, status = row
        try:
            pin_dbm = float(pin)
            if not status:
                raise ValueError("no status")
            if status == "ok":
                point = Point(corner, pin_dbm, int(code), float(f_free), *(float(edge) for edge in edges), status)
            elif any([code, f_free, *edges]):
                raise ValueError("a failed point carries figures")
            else:
                point = Point(corner, pin_dbm, None, None, None, None, None, None, status)
            check_point(point)
        except (ValueError, EdgesError) as error:
            raise EdgesError(f"{path}:{line}: {error}") from error
        if not corner or (corner, pin_dbm) in seen:
            raise EdgesError(f"{path}:{line}: no corner, or the point is repeated")
        seen.add((corner, pin_dbm))
        points.append(point)
    return points


def edge_text(low, high):
    """A bracket to 0.1 MHz, widened outwards so that rounding never narrows it."""
    return f"{math.floor(low * 10 + 1e-6) / 10:.1f} to {math.ceil(high * 10 - 1e-6) / 10:.1f}"


def record(points, command, exit_status, commit, bench, bounds):
    """The record's text; bench holds the settings of bench/lock_edges.py."""
    bound = f"{min(bounds):.2f} to {max(bounds):.2f} MHz" if bounds else "unknown, as no run finished"
    method = (
        "The driver core is extracted from its layout and the other blocks are schematics. At each point "
        "bench/lock_edges.py searches the calibrated code for 1.88 GHz as the lock bench does, then brackets each "
        "edge between a detuning that locks and one that slips and bisects until the bracket is at most "
        f"{bench.WIDTH_HZ / 1e6:g} MHz wide. Each side starts at {bench.first_detuning(-6) / 1e6:.3g} MHz from the "
        f"free-running frequency at -6 dBm and {bench.first_detuning(-12) / 1e6:.3g} MHz at -12 dBm, steps by "
        f"{bench.STEP_HZ / 1e6:g} MHz until one run locks and one slips, and has at most {bench.RUNS_A_SIDE} runs. "
        f"Each run is {bench.STOP * 1e9:.0f} ns long and lock is judged from {bench.LOCK_FROM * 1e9:.0f} ns, which gave a detector's "
        f"bound of {bound} in these runs. The low end of a bracket is the locked detuning less that bound, and the "
        "high end is the detuning that slipped. Edges are distances from the free-running frequency of the "
        "calibrated code in calibration state, and the total is the sum of both edges. The same figures are in "
        "doc/lock_edges.csv, to four decimals, and the table widens each bracket outwards to 0.1 MHz.")
    lines = [
        "# Lock edges", "",
        textwrap.fill(f"Generated by bench/lock_edges_record.py (`make lock-edges`) on commit {commit}. It ran",
                      WIDTH),
        "", f"    {command}", "",
        textwrap.fill(f"with exit status {exit_status}. {method}", WIDTH), "",
        "| Corner | Input power | Code | Free-running | Upper edge | Lower edge | Total | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        if point.ok:
            upper = edge_text(point.upper_low_mhz, point.upper_high_mhz)
            lower = edge_text(point.lower_low_mhz, point.lower_high_mhz)
            lines.append(f"| {point.corner} | {point.pin_dbm:g} dBm | {point.code} | {point.f_free_ghz:.4f} GHz "
                         f"| {upper} MHz | {lower} MHz | {edge_text(*point.total())} MHz | ok |")
        else:
            lines.append(f"| {point.corner} | {point.pin_dbm:g} dBm | | | | | | failed |")
    failures = [point for point in points if not point.ok]
    lines.append("")
    if failures:
        lines += ["These points failed:", ""]
        lines += [f"- {point.corner} at {point.pin_dbm:g} dBm: {point.status}" for point in failures]
    else:
        lines.append("No point failed.")
    return "\n".join(lines) + "\n"


def simulate(corners, powers, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--at", f"fc={FC_HZ / 1e9:g}e9",
               "--at", "pin_dbm=" + ",".join(f"{power:g}" for power in powers), "--samples", "0",
               "-j", str(jobs), "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    messages = {}
    for line in (result.stdout + result.stderr).splitlines():
        found = SIGNOFF_LINE.match(line.strip())
        if found:
            messages[found[1], float(found[2])] = found[3]
    return " ".join(command), result.returncode, messages


def collect(corners, powers, out, messages):
    """Every point, and the detector's bound of every run."""
    points, bounds = [], []
    for corner in corners:
        for power in powers:
            log = os.path.join(out, "spec", BENCH, f"{corner}_fc_{FC_HZ:.1f}_pin_dbm_{float(power):.1f}",
                               "command.log")
            message = messages.get((corner, float(power)))
            if not os.path.exists(log):
                points.append(failed(corner, power, message or "no log: the point did not run"))
                continue
            with open(log, errors="replace") as handle:
                text = handle.read()
            points.append(parse_log(corner, power, text, message))
            bounds += [float(found[1]) for found in map(BOUND.match, text.splitlines()) if found]
    return points, bounds


def current_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip().replace("-dirty", " with uncommitted changes")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=len(CORNERS) * len(POWERS))
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--pin-dbm", default=",".join(str(power) for power in POWERS))
    parser.add_argument("--out", default="build/lock_edges")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(argv)
    corners = options.corner.split(",")
    powers = [float(power) for power in options.pin_dbm.split(",")]

    # the bench needs PDK_ROOT on import, and the lock plot imports this module without it
    from bench import lock_edges

    commit = current_commit()
    command, exit_status, messages = simulate(corners, powers, options.jobs, options.out)
    points, bounds = collect(corners, powers, os.path.join(ROOT, options.out), messages)
    write_edges(os.path.join(options.doc, "lock_edges.csv"), points)
    with open(os.path.join(options.doc, "lock_edges.md"), "w") as handle:
        handle.write(record(points, command, exit_status, commit, lock_edges, bounds))
    failures = [point for point in points if not point.ok]
    print(f"{len(failures)} of {len(points)} points failed; see {os.path.join(options.doc, 'lock_edges.md')}")
    return 1 if failures or exit_status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
