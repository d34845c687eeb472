"""Gate coil, switch width and load sweeps of the output stage through the pa bench, and the drain impedance of the
network alone."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bench.lock_edges_record import current_commit

OUT = os.path.join(ROOT, "build", "pa_sweep")
CMIM_F_PER_UM2 = 1.5e-15
F0 = 1.88e9
PORT_OHM = 50.0
FINGER_UM = 4

DESIGN = {"coil": 5.5, "width": 700, "load": 50}
UNITS = {"coil": "nH", "width": "um", "load": "ohm"}
SWEEPS = {"coil": (4.5, 5.5, 6.5, 7.5), "width": (500, 600, 700, 800), "load": (35, 50, 70, 100)}
MAIN = ("slow_hot", 1.91e9)
CHECK = ("fast_cold", 1.85e9)
VDR = 0.8
PIN_DBM = -6

FIGURES = ("pout_dbm", "pae_pct", "p_vpd_mw", "p_vdr_mw", "gate_peak_v", "gate_trough_v", "conduction_deg",
           "closing_v", "vds_peak_v")
NEEDED_LOSSES = ("loss_switch_p_mw", "loss_switch_n_mw", "loss_load_mw", "loss_share_pct")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^-?[0-9]+(\.[0-9]*)?(e[-+]?[0-9]+)?$")


class Point(NamedTuple):
    corner: str
    fc: float
    coil: float
    width: int
    load: float

    @property
    def name(self):
        changed = [kind for kind in DESIGN if getattr(self, kind) != DESIGN[kind]]
        label = "design" if not changed else f"{changed[0]}_{getattr(self, changed[0]):g}{UNITS[changed[0]].lower()}"
        return f"{self.corner}_{label}"

    def change(self):
        changed = [f"{kind} {getattr(self, kind):g} {UNITS[kind]}" for kind in DESIGN
                   if getattr(self, kind) != DESIGN[kind]]
        return ", ".join(changed) or "design point"


class Result(NamedTuple):
    point: Point
    figures: dict
    status: str

    @property
    def ok(self):
        return self.status == "ok"


# lattice from the load across the drains

def lattice(load_ohm):
    """Arm inductance (H), arm capacitance (F) and cap_cmim side (um) for load_ohm across the drains."""
    if not load_ohm > 0:
        raise ValueError(f"load {load_ohm} ohm is not positive")
    reactance = math.sqrt(PORT_OHM * load_ohm)
    inductance = reactance / (2 * math.pi * F0)
    capacitance = 1 / (2 * math.pi * F0 * reactance)
    return inductance, capacitance, math.sqrt(capacitance / CMIM_F_PER_UM2)


# variants of the sources

def coil_variant(text, inductance_nh):
    new, count = re.subn(r"^(xlg[pn] \S+ \S+ coil) l=\S+", rf"\g<1> l={inductance_nh:g}n", text, flags=re.M)
    if count != 2:
        raise ValueError(f"antil: {count} of 2 gate coils found")
    return new


def width_variant(text, width_um):
    fingers, rest = divmod(width_um, FINGER_UM)
    if rest:
        raise ValueError(f"switch width {width_um} um is not a whole number of {FINGER_UM} um fingers")
    new, count = re.subn(r"^(xm_switch_[pn] \S+ \S+ vss vss sg13_hv_nmos) w=\S+ (l=\S+) ng=\d+",
                         rf"\1 w={width_um}u \2 ng={fingers}", text, flags=re.M)
    if count != 2:
        raise ValueError(f"pa_stage: {count} of 2 switches found")
    return new


def load_variant(text, load_ohm):
    inductance, _, side_um = lattice(load_ohm)
    new, coils = re.subn(r"^(xl_balun_[pn] \S+ \S+ coil) l=\S+", rf"\g<1> l={inductance * 1e9:.3g}n", text,
                         flags=re.M)
    new, caps = re.subn(r"^(xc_balun_[pn] \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\1 w={side_um:.3g}u l={side_um:.3g}u",
                        new, flags=re.M)
    if coils != 2 or caps != 2:
        raise ValueError(f"output_network: {coils} of 2 balun coils and {caps} of 2 balun capacitors found")
    return new


VARIANTS = {"coil": ("antil", coil_variant), "width": ("pa_stage", width_variant),
            "load": ("output_network", load_variant)}


def tracked_files():
    result = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git ls-files failed: {result.stderr.strip()}")
    return [path for path in result.stdout.split("\0") if path]


def prepare(point, folder, files):
    """A copy of the tracked sources with the point's change applied, build/layout linked in."""
    source = os.path.join(folder, "src")
    shutil.rmtree(folder, ignore_errors=True)
    for path in files:
        os.makedirs(os.path.join(source, os.path.dirname(path)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, path), os.path.join(source, path))
    os.makedirs(os.path.join(source, "build"))
    os.symlink(os.path.join(ROOT, "build", "layout"), os.path.join(source, "build", "layout"))

    for kind, (name, variant) in VARIANTS.items():
        if getattr(point, kind) == DESIGN[kind]:
            continue
        path = os.path.join(source, "spice", f"{name}.sp")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(variant(text, getattr(point, kind)))
    return source


def check_design(root=ROOT):
    """Raises ValueError unless the design point's own variants leave the sources as they are."""
    for kind, (name, variant) in VARIANTS.items():
        with open(os.path.join(root, "spice", f"{name}.sp")) as handle:
            text = handle.read()
        if variant(text, DESIGN[kind]) != text:
            raise ValueError(f"spice/{name}.sp does not hold the sweep's design point of {DESIGN[kind]:g} {UNITS[kind]}")


# pa runs

def command(point, out):
    return ["signoff", "sim", "signoff/antil.toml", "pa", "--corner", point.corner, "--at", f"vdr={VDR:g}",
            "--at", f"fc={point.fc:.6g}", "--at", f"pin_dbm={PIN_DBM:g}", "--samples", "0", "-j", "1", "--out", out]


def parse_log(point, text, message=None):
    """The point's figures from what bench/pa.py printed, or the point as failed with the reason."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found or not (found[1] in FIGURES or found[1].startswith("loss_")):
            continue
        name, value = found.groups()
        if not NUMBER.match(value):
            return Result(point, {}, f"{name} reads {value}")
        figures[name] = float(value)
    missing = [name for name in FIGURES + NEEDED_LOSSES if name not in figures]
    if missing:
        return Result(point, {}, failure_reason(text, message) or f"no {missing[0]} in the log")
    return Result(point, figures, "ok")


def failure_reason(text, message):
    """The bench's own error line, else what signoff said of the run."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"^[\w.]*(Error|Exception)\b", line.strip())]
    if errors:
        return errors[-1]
    if message and "=" not in message:
        return message
    return None


def signoff_message(point, stdout):
    for line in stdout.splitlines():
        found = re.match(rf"^pa {point.corner} \S.*: (.*)$", line.strip())
        if found:
            return found[1]
    return None


def run_point(point, files):
    folder = os.path.join(OUT, point.name)
    try:
        source = prepare(point, folder, files)
    except (OSError, ValueError) as error:
        return Result(point, {}, f"copy not prepared: {error}")
    out = os.path.join(folder, "run")
    result = subprocess.run(command(point, out), cwd=source, capture_output=True, text=True)
    logs = [os.path.join(root, "command.log") for root, _, names in os.walk(os.path.join(out, "spec", "pa"))
            if "command.log" in names]
    message = signoff_message(point, result.stdout + result.stderr)
    if len(logs) != 1:
        last = (result.stderr.strip().splitlines() or [f"signoff exit {result.returncode}"])[-1]
        return Result(point, {}, message or f"{len(logs)} pa logs, {last}")
    with open(logs[0], errors="replace") as handle:
        return parse_log(point, handle.read(), message)


def best_loads(results, count=2):
    """The count load points other than the design point with the highest PAE, failed points left out."""
    loads = [result for result in results if result.ok and result.point.load != DESIGN["load"]
             and (result.point.coil, result.point.width) == (DESIGN["coil"], DESIGN["width"])]
    ranked = sorted(loads, key=lambda result: result.figures["pae_pct"], reverse=True)
    return [result.point.load for result in ranked[:count]]


def exit_status(results):
    return 1 if results and not any(result.ok for result in results) else 0


# network alone

def drain_impedance(network, folder, kit):
    """Impedance at each drain of the network alone, driven differentially, at f0, 2f0 and 3f0."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "drain_impedance.sp")
    models = f"{kit}/libs.tech/ngspice/models"
    lines = ["drain impedance of the output network, differential drive",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".include {ROOT}/spice/coil.sp", f".include {network}",
             "vvdr vdr 0 0.8", "xon dp dn out vdr 0 output_network", f"rload out 0 {PORT_OHM:g}",
             "idrive_p 0 dp dc 0 ac 1 0", "idrive_n 0 dn dc 0 ac 1 180",
             ".control", "set num_threads=1"]
    for harmonic in (1, 2, 3):
        frequency = harmonic * F0
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  "let zpr = real(v(dp))", "let zpi = imag(v(dp))",
                  "let znr = -real(v(dn))", "let zni = -imag(v(dn))",
                  f"echo h{harmonic}_zp = $&zpr $&zpi", f"echo h{harmonic}_zn = $&znr $&zni"]
    lines += [".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        found = re.match(r"h(\d)_z([pn]) = (\S+) (\S+)$", line.strip())
        if found:
            rows[int(found[1]), found[2]] = complex(float(found[3]), float(found[4]))
    if len(rows) != 6:
        raise SystemExit(f"drain impedance: {len(rows)} of 6 values read, see {deck}")
    return rows


def impedance(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f} ohm"


# tables

def point_table(results, names):
    lines = ["| Corner | fc (GHz) | Change | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
    for result in results:
        point = result.point
        cells = [f"{result.figures[name]:.4g}" if name in result.figures else "" for name in names]
        if not result.ok:
            cells = ["failed: " + result.status.replace("|", "/")] + [""] * (len(names) - 1)
        lines.append(f"| {point.corner} | {point.fc / 1e9:g} | {point.change()} | " + " | ".join(cells) + " |")
    return lines


def loss_names(results):
    names = []
    for result in results:
        names += [name for name in result.figures if name.startswith("loss_") and name not in names]
    return names or list(NEEDED_LOSSES)


def report(results, impedances):
    lines = []
    if results:
        lines += [*point_table(results, FIGURES), "", *point_table(results, loss_names(results)), ""]
    lines += ["| Load across the drains | Arm L (nH) | Arm C (pF) | cap_cmim side (um) | Drain | f0 | 2 f0 | 3 f0 |",
              "|---|---|---|---|---|---|---|---|"]
    for load, rows in impedances.items():
        inductance, capacitance, side = lattice(load)
        for side_name in "pn":
            lines.append(f"| {load:g} ohm | {inductance * 1e9:.3g} | {capacitance * 1e12:.3g} | {side:.3g} | d{side_name} | "
                         + " | ".join(impedance(rows[harmonic, side_name]) for harmonic in (1, 2, 3)) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Every point runs the pa bench from its own copy of the tracked sources in build/pa_sweep/POINT/src. "
               "A point whose pa run fails is listed with the reason. The script exits nonzero only when every pa "
               "point failed, or when a variant or the impedance deck cannot be made.")
    parser.add_argument("--jobs", type=int, default=2, help="pa runs at once, one core each")
    parser.add_argument("--impedance-only", action="store_true", help="only the drain impedance of the network")
    options = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    os.makedirs(OUT, exist_ok=True)
    try:
        check_design()
    except ValueError as error:
        raise SystemExit(str(error))

    # network alone, each load of the sweep
    with open(os.path.join(ROOT, "spice", "output_network.sp")) as handle:
        network = handle.read()
    impedances = {}
    for load in SWEEPS["load"]:
        folder = os.path.join(OUT, "impedance", f"{load:g}ohm")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "output_network.sp")
        with open(path, "w") as handle:
            handle.write(network if load == DESIGN["load"] else load_variant(network, load))
        impedances[load] = drain_impedance(path, folder, kit)
    if options.impedance_only:
        print(report([], impedances), end="")
        return 0

    # slow_hot sweeps, one factor at a time
    corner, fc = MAIN
    points = [Point(corner, fc, **DESIGN)]
    for kind, values in SWEEPS.items():
        points += [Point(corner, fc, **{**DESIGN, kind: value}) for value in values if value != DESIGN[kind]]
    files = tracked_files()
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda point: run_point(point, files), points))

    # fast_cold check of the design point and the two best loads
    corner, fc = CHECK
    checks = [Point(corner, fc, **DESIGN)] + [Point(corner, fc, **{**DESIGN, "load": load})
                                              for load in best_loads(results)]
    with ThreadPoolExecutor(options.jobs) as pool:
        results += list(pool.map(lambda point: run_point(point, files), checks))

    print(f"Commit {current_commit()}, pa bench at {VDR:g} V drain and {PIN_DBM:g} dBm, driver core extracted, "
          f"other blocks schematic, each point run as `{' '.join(command(points[0], 'OUT'))}`.")
    print()
    print(report(results, impedances), end="")
    return exit_status(results)


if __name__ == "__main__":
    sys.exit(main())
