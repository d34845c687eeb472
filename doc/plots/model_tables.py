"""Readers of the tables that the model bench leaves in each corner's run folder."""

import csv
import math
from pathlib import Path

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
CODES = 64
SOURCES = ("transistors", "model")
FLAGS = {"1": True, "true": True, "0": False, "false": False}


class TableError(Exception):
    pass


def corner_folder(signoff_out, corner):
    """The model bench's run folder of one corner, named after the corner or after the corner and its point."""
    runs = Path(signoff_out, "spec", "model")
    if (runs / corner).is_dir():
        return runs / corner
    points = [folder for folder in runs.glob(f"{corner}_*") if folder.is_dir() and "_sample_" not in folder.name]
    if len(points) != 1:
        raise TableError(f"{runs}: {len(points)} run folders of {corner}, 1 expected")
    return points[0]


def number(text, path, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{path}, line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}, line {line}: '{text}' is not finite")
    return value


def rows(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or [name.strip() for name in reader.fieldnames] != list(columns):
                raise TableError(f"{path}: columns {reader.fieldnames}, {','.join(columns)} expected")
            return [(index + 2, {key.strip(): (value or "").strip() for key, value in row.items() if key})
                    for index, row in enumerate(reader)]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error


def read_tuning_table(path):
    """Frequency of every code in GHz, and the simulated codes with their simulated frequency."""
    table = {}
    simulated = {}
    for line, row in rows(path, ("code", "f_ghz", "simulated", "f_simulated_ghz")):
        code = int(number(row["code"], path, line))
        if code in table or not 0 <= code < CODES:
            raise TableError(f"{path}, line {line}: code {row['code']} repeated or outside 0 to {CODES - 1}")
        table[code] = number(row["f_ghz"], path, line)
        flag = FLAGS.get(row["simulated"].lower())
        if flag is None:
            raise TableError(f"{path}, line {line}: simulated is '{row['simulated']}', not 0 or 1")
        if flag:
            simulated[code] = number(row["f_simulated_ghz"], path, line)
        elif row["f_simulated_ghz"]:
            raise TableError(f"{path}, line {line}: a simulated frequency on a code that was not simulated")
    if len(table) != CODES:
        raise TableError(f"{path}: {len(table)} codes, {CODES} expected")
    if not simulated:
        raise TableError(f"{path}: no simulated code")
    return [table[code] for code in range(CODES)], simulated


def read_model_curves(path):
    """Points (vdr, pout_dbm, pae_pct) of each source, in order of drain supply."""
    curves = {source: [] for source in SOURCES}
    for line, row in rows(path, ("source", "vdr", "pout_dbm", "pae_pct")):
        if row["source"] not in curves:
            raise TableError(f"{path}, line {line}: source '{row['source']}', not {' or '.join(SOURCES)}")
        curves[row["source"]].append(tuple(number(row[key], path, line) for key in ("vdr", "pout_dbm", "pae_pct")))
    if not curves["transistors"]:
        raise TableError(f"{path}: no transistor point")
    if len(curves["model"]) < 2:
        raise TableError(f"{path}: {len(curves['model'])} model points, a sweep expected")
    return {source: sorted(points) for source, points in curves.items()}
