"""Copies the model bench's fitted parameters of each corner into model/parameters/, with a lock exponent."""

import argparse
import csv
import math
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
NAME = "antil_model_parameters.svh"
PARAMETERS = ("F_CODE0", "SHARE0", "SHARE1", "SHARE2", "SHARE3", "SHARE4", "SHARE5", "CURVATURE", "LOCK_HZ",
              "AMPLITUDE_SLOPE", "KNEE_V", "DRAIN_OFFSET_A", "DRAIN_SLOPE", "CORE_POWER_W", "PREDRIVER_POWER_W",
              "PIN_DBM", "OUT_PHASE_RAD")
COLUMNS = ("corner", "pin_dbm", "code", "f_free_ghz", "upper_low_mhz", "upper_high_mhz", "lower_low_mhz",
           "lower_high_mhz", "status")
EDGES = ("upper_low_mhz", "upper_high_mhz", "lower_low_mhz", "lower_high_mhz")
HIGH_DBM = -6.0
LOW_DBM = -12.0

LINE = re.compile(r"^\.(\w+)\((-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\)(,?)$")


class InputError(Exception):
    pass


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what} is {text!r}, not a finite number")
    return value


# model bench's parameters

def read_parameters(path, corner):
    """The first line and the (name, value text) pairs of one fit, each expected parameter once."""
    try:
        with open(path) as handle:
            lines = handle.read().rstrip("\n").split("\n")
    except OSError as error:
        raise InputError(f"cannot read {path} ({error.strerror}), so the model bench may not have run at {corner}") \
            from None
    named = set(re.findall(r"\w+", lines[0])) & set(CORNERS)
    if not lines[0].startswith("//") or named != {corner}:
        raise InputError(f"{path}: the first line does not name the corner {corner} alone: {lines[0]!r}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        match = LINE.match(line.strip())
        if match is None:
            raise InputError(f"{path}, line {number}: {line!r} is not a parameter with a number")
        name, text, comma = match.groups()
        if bool(comma) != (number < len(lines)):
            raise InputError(f"{path}, line {number}: the commas do not separate the parameters")
        finite(text, f"{path}: {name}")
        values.append((name, text))

    names = [name for name, _ in values]
    missing = [name for name in PARAMETERS if name not in names]
    unknown = sorted({name for name in names if name not in PARAMETERS})
    repeated = sorted({name for name in names if names.count(name) > 1})
    for problem, found in (("is missing", missing), ("is not a parameter of the fit", unknown),
                           ("is given more than once", repeated)):
        if found:
            raise InputError(f"{path}: {', '.join(found)} {problem}")
    pin = float(dict(values)["PIN_DBM"])
    if not LOW_DBM <= pin <= HIGH_DBM:
        raise InputError(f"{path}: PIN_DBM {pin:g} lies outside the lock edges' {LOW_DBM:g} to {HIGH_DBM:g} dBm")
    return lines[0], values


# lock edges

def read_lock_edges(path):
    """The rows of the lock edges at -6 and -12 dBm of every corner, each as a dict of numbers."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read the lock edges {path} ({error.strerror}), which `make lock-edges` writes") \
            from None
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise InputError(f"{path}: the header is not {','.join(COLUMNS)}")

    seen = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise InputError(f"{path}, row {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, (field.strip() for field in fields)))
        key = (row["corner"], finite(row["pin_dbm"], f"{path}, row {number}: pin_dbm"))
        if key in seen:
            raise InputError(f"{path}, row {number}: a second row for {key[0]} at {key[1]:g} dBm")
        seen[key] = (number, row)

    edges = {}
    for corner in CORNERS:
        for pin in (HIGH_DBM, LOW_DBM):
            if (corner, pin) not in seen:
                raise InputError(f"{path}: no row for {corner} at {pin:g} dBm")
            number, row = seen[(corner, pin)]
            where = f"{path}, row {number} ({corner} at {pin:g} dBm)"
            if row["status"] != "ok":
                raise InputError(f"{where}: the point failed ({row['status'] or 'no status'}), "
                                 f"so {corner} has no lock exponent")
            values = {name: finite(row[name], f"{where}: {name}") for name in ("f_free_ghz", *EDGES)}
            try:
                code = int(row["code"])
            except ValueError:
                code = -1
            if not 0 <= code <= 63 or not values["f_free_ghz"] > 0:
                raise InputError(f"{where}: code {row['code']!r} at {row['f_free_ghz']!r} GHz")
            for side in ("upper", "lower"):
                low, high = values[f"{side}_low_mhz"], values[f"{side}_high_mhz"]
                if not 0 <= low <= high or not high > 0:
                    raise InputError(f"{where}: the {side} edge lies between {low:g} and {high:g} MHz")
            edges[(corner, pin)] = values
    return edges


def lock_range_mhz(row):
    """Sum of the two edges, each at the middle of its bracket."""
    return 0.5 * (row["upper_low_mhz"] + row["upper_high_mhz"]) + 0.5 * (row["lower_low_mhz"] + row["lower_high_mhz"])


def lock_exponent(high_row, low_row):
    """Exponent of the lock range against the source's amplitude, from its ranges at -6 and -12 dBm."""
    high, low = lock_range_mhz(high_row), lock_range_mhz(low_row)
    exponent = math.log(high / low) / ((HIGH_DBM - LOW_DBM) / 20.0 * math.log(10.0))
    if not exponent > 0:
        raise InputError(f"the lock range at {HIGH_DBM:g} dBm ({high:.4g} MHz) is not wider than at {LOW_DBM:g} dBm "
                         f"({low:.4g} MHz)")
    return exponent


# copies

def copy_text(corner, first_line, values, exponent, edges_path):
    lines = [f"// copied by model/collect_parameters.py from the model bench's spec/model/{corner}, "
             f"LOCK_EXPONENT from {os.path.basename(edges_path)}", first_line]
    lines += [f".{name}({text})," for name, text in values]
    lines.append(f".LOCK_EXPONENT({exponent:.6g})")
    return "\n".join(lines) + "\n"


def collect(signoff_folder, edges_path):
    """Texts of the four copies, or InputError before anything is written."""
    source = os.path.join(signoff_folder, "spec", "model")
    edges = read_lock_edges(edges_path)
    texts = {}
    for corner in CORNERS:
        first_line, values = read_parameters(os.path.join(source, corner, NAME), corner)
        try:
            exponent = lock_exponent(edges[(corner, HIGH_DBM)], edges[(corner, LOW_DBM)])
        except InputError as error:
            raise InputError(f"{edges_path}, {corner}: {error}") from None
        texts[corner] = (copy_text(corner, first_line, values, exponent, edges_path), exponent,
                         lock_range_mhz(edges[(corner, HIGH_DBM)]), lock_range_mhz(edges[(corner, LOW_DBM)]))
    return texts


def write(texts, target):
    os.makedirs(target, exist_ok=True)
    staged = {}
    try:
        for corner, (text, *_) in texts.items():
            handle, path = tempfile.mkstemp(dir=target, prefix=f".{corner}.", suffix=".tmp")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged[corner] = path
        for corner, path in staged.items():
            os.replace(path, os.path.join(target, f"{corner}.svh"))
    finally:
        for path in staged.values():
            if os.path.exists(path):
                os.remove(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_folder", help="sign-off output of the antil configuration, e.g. build/signoff/antil")
    parser.add_argument("--lock-edges", default=os.path.join(ROOT, "doc", "lock_edges.csv"),
                        help="lock edges of every corner at -6 and -12 dBm (default doc/lock_edges.csv)")
    parser.add_argument("--into", default=os.path.join(ROOT, "model", "parameters"), help="target folder")
    arguments = parser.parse_args(argv)
    try:
        texts = collect(arguments.signoff_folder, arguments.lock_edges)
    except InputError as error:
        sys.exit(f"collect_parameters: {error} (nothing was written)")
    write(texts, arguments.into)
    for corner, (_, exponent, high, low) in texts.items():
        print(f"{corner}: lock range {high:.4g} MHz at {HIGH_DBM:g} dBm and {low:.4g} MHz at {LOW_DBM:g} dBm, "
              f"LOCK_EXPONENT {exponent:.4g}, {os.path.join(arguments.into, corner + '.svh')}")


if __name__ == "__main__":
    main()
