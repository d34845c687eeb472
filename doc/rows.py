"""Writes rows.md, every row of the sign-off configurations at every corner, point and sample where it was run.

    python3 doc/rows.py build/signoff [doc/rows.md] [--config signoff/antil.toml --config signoff/antil_core.toml]
    python3 doc/rows.py build/signoff --into doc/datasheet.md --run "the run that made build/signoff"
"""

import argparse
import csv
import itertools
import json
import math
import sys
import tomllib
from pathlib import Path

# benches that simulate no transistors
RUN_KINDS = {"logic": "RTL in Icarus", "flow": "routed logic, OpenROAD flow", "model": "model against transistors"}
UNITS = {"fc": ("fc", 1e9, "GHz"), "pin_dbm": ("pin", 1, "dBm"), "vdr": ("vdr", 1, "V"), "vdd": ("vdd", 1, "V"),
         "vpd": ("vpd", 1, "V")}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RowsError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RowsError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise RowsError(f"{path}: {error}") from error


def load_config(path):
    """Rows, corners, benches and cells of one configuration, with the files it includes."""
    path = Path(path)
    config = load_toml(path)
    root = path.resolve().parent.parent
    includes = config.get("include", [])
    rows, corners = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_toml(root / include)
        rows += included.get("spec", [])
        corners = included.get("corner", corners)
    rows += config.get("spec", [])
    corners = config.get("corner", corners)
    if not corners:
        raise RowsError(f"{path}: no corner")
    return {
        "name": path.stem,
        "rows": rows,
        "corners": [corner["name"] for corner in corners],
        "benches": {bench["name"]: bench for bench in config.get("bench", [])},
        "library": config.get("library", {}),
        "cells": {cell["name"]: cell for cell in config.get("cell", [])},
    }


def parse_where(where):
    """(corner, ((name, value), ...), sample) from a where field such as 'typical fc=1850000000.0 sample 2'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise RowsError(f"'{where}' names no corner")
    point, sample = [], None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            try:
                sample = int(next(rest))
            except (StopIteration, ValueError):
                raise RowsError(f"'{where}': sample without its number") from None
        elif "=" in word:
            name, _, value = word.partition("=")
            point.append((name, parse_number(value, where)))
        else:
            raise RowsError(f"'{where}': '{word}' is neither a sample nor name=value")
    return words[0], tuple(sorted(point)), sample


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RowsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RowsError(f"{where}: '{text}' is not finite")
    return value


def expected_points(row, corners):
    """Every (corner, point, sample) that the row names."""
    names = sorted(row.get("at", {}))
    values = [row["at"][name] if isinstance(row["at"][name], list) else [row["at"][name]] for name in names]
    samples = range(1, row["samples"] + 1) if row.get("samples") else [None]
    return [(corner, tuple(zip(names, map(float, combination))), sample)
            for corner in row.get("corners", corners)
            for combination in itertools.product(*values)
            for sample in samples]


def read_values(folder):
    path = Path(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != VALUE_COLUMNS:
                raise RowsError(f"{path}: columns {reader.fieldnames}, {','.join(VALUE_COLUMNS)} expected")
            lines = list(reader)
    except OSError as error:
        raise RowsError(f"{path}: {error.strerror}") from error
    values = {}
    for line in lines:
        if None in line.values() or None in line:
            raise RowsError(f"{path}: line of row {line.get('row')} has the wrong number of fields")
        key = (line["row"], parse_where(line["where"]))
        if key in values:
            raise RowsError(f"{path}: {line['row']} at {line['where']} twice")
        values[key] = parse_number(line["value"], f"{path}, {line['row']} at {line['where']}")
    return values


def read_report(folder):
    path = Path(folder, "report.json")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return report["verdict"], {item["name"]: item for item in items}, set(report.get("not_run", []))
    except OSError as error:
        raise RowsError(f"{path}: {error.strerror}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise RowsError(f"{path}: no verdict or spec items ({error})") from error


def run_label(config, bench_name):
    """The bench and what it simulated."""
    if bench_name in RUN_KINDS:
        return f"{bench_name}, {RUN_KINDS[bench_name]}"
    bench = config["benches"].get(bench_name, {})
    cells = bench.get("cell", config["library"].get("cells", []))
    cells = [cells] if isinstance(cells, str) else cells
    if config["library"].get("layout"):
        drawn = list(cells)
    else:
        drawn = [cell for cell in cells if config["cells"].get(cell, {}).get("layout")]
    if not drawn:
        return f"{bench_name}, schematic"
    if len(drawn) == len(cells):
        return f"{bench_name}, extracted {', '.join(drawn)}"
    return f"{bench_name}, extracted {', '.join(drawn)}, other blocks schematic"


def format_number(value):
    return f"{value:.6g}"


def format_point(corner, point, sample):
    words = [corner]
    for name, value in point:
        label, scale, unit = UNITS.get(name, (name, 1, ""))
        words.append(f"{label} {format_number(value / scale)} {unit}".rstrip())
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def format_limit(row):
    unit = {"": "", "%": "%"}.get(row.get("unit", ""), f" {row.get('unit')}")
    bounds = []
    if "min" in row:
        bounds.append(f"at least {format_number(row['min'])}{unit}")
    if "max" in row:
        bounds.append(f"at most {format_number(row['max'])}{unit}")
    if not bounds:
        raise RowsError(f"row {row['name']} has neither min nor max")
    return " and ".join(bounds)


def margin(row, value):
    """Distance from the limit in the row's unit, positive when met."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def status(row, value, item, not_run):
    if value is None or row["name"] in not_run or "spec" in not_run:
        return "missing"
    met = margin(row, value) >= 0
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, unmet"
    if item is None:
        return "not in the report"
    if met:
        return "met"
    return "unmet, pending" if item.get("pending") else "unmet"


def table_lines(config, folder):
    values = read_values(folder)
    verdict, items, not_run = read_report(folder)
    lines = []
    for row in config["rows"]:
        name = row["name"]
        limit = format_limit(row)
        bench = row["figure"].split(".")[0]
        label = run_label(config, bench)
        cornerless = "no_corners" in config["benches"].get(bench, {})
        points = expected_points(row, config["corners"])
        found = [where for row_name, where in values if row_name == name]
        points += [where for where in found if where not in points]
        for point in points:
            value = values.get((name, point))
            figure = "missing" if value is None else format_number(value)
            distance = "" if value is None else format_number(margin(row, value))
            where = format_point(*point) + (", no transistor corner" if cornerless else "")
            lines.append(f"| {name} | {where} | {limit} | {figure} | {distance} | "
                         f"{status(row, value, items.get(name), not_run)} | {label} |")
    return verdict, lines


BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"


def insert(document, names, run, verdicts, lines):
    """Replace the section between the rows markers of a document by the generated table."""
    try:
        text = document.read_text()
    except OSError as error:
        sys.exit(f"cannot read {document}: {error}")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        sys.exit(f"{document} needs exactly one '{BEGIN}' followed by one '{END}'")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    section = [
        BEGIN,
        f"The table below is generated by doc/rows.py from the sign-off output of {run} ({names}), whose "
        f"verdicts were {', '.join(verdicts)}.",
        "",
        "| Row | Corner and point | Limit | Figure | Margin | Status | Run |",
        "|---|---|---|---|---|---|---|",
        *lines,
        END,
    ]
    document.write_text(head + "\n".join(section) + tail)


def main():
    parser = argparse.ArgumentParser(description="rows of the sign-off configurations at every point that was run")
    parser.add_argument("signoff_root", help="folder holding one sign-off output folder for each configuration")
    parser.add_argument("output", nargs="?", default="doc/rows.md")
    parser.add_argument("--into", help="a document whose section between the rows markers is replaced by the table")
    parser.add_argument("--run", help="the run that made the sign-off output, named in the generated note")
    parser.add_argument("--config", action="append",
                        help="configuration, every signoff/*.toml but the locked files by default")
    arguments = parser.parse_args()
    configs = arguments.config or sorted(str(path) for path in Path("signoff").glob("*.toml")
                                         if not path.name.endswith(".limits.toml"))
    if not configs:
        sys.exit("no configuration given or found in signoff/")

    verdicts, lines = [], []
    try:
        for path in configs:
            config = load_config(path)
            verdict, config_lines = table_lines(config, Path(arguments.signoff_root, config["name"]))
            verdicts.append(f"{config['name']} {verdict}")
            lines += config_lines
    except RowsError as error:
        sys.exit(str(error))

    names = ", ".join(Path(path).stem for path in configs)
    if arguments.into:
        insert(Path(arguments.into), names, arguments.run or arguments.signoff_root, verdicts, lines)
        return
    text = [
        f"doc/rows.py generated this file from {arguments.signoff_root} ({names}).",
        "",
        "# Sign-off rows",
        "",
        f"Verdicts of the run: {', '.join(verdicts)}.",
        "",
        "Each row stands at every corner, point and sample that its configuration names, and at any other point "
        "where the run gave it a figure. The margin is in the row's unit and is positive when the limit is met. "
        "A figure that the run did not give is shown as missing.",
        "",
        "| Row | Corner and point | Limit | Figure | Margin | Status | Run |",
        "|---|---|---|---|---|---|---|",
        *lines,
    ]
    Path(arguments.output).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
