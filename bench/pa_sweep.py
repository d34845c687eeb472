"""Width and load sweep of the output stage through the pa bench, and the drain impedance of the network alone."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "pa_sweep")
if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
CMIM_F_PER_UM2 = 1.5e-15
F0 = 1.88e9
DRIVEN_UM = (450, 600, 750)
LOAD_OHM = (25, 19)
FIGURES = ("pout_dbm", "pae_pct", "pdc_mw", "p_vpd_mw", "p_vdr_mw", "vds_peak_v", "vdg_peak_v", "locked")


def driven_variant(text, width_um):
    fingers = round(width_um / 5)
    new, count = re.subn(r"(xm_switch_[pn] \S+ \S+ vss vss sg13_hv_nmos) w=\S+ l=0.45u ng=\d+",
                         rf"\1 w={width_um}u l=0.45u ng={fingers}", text)
    if count != 2:
        raise SystemExit("pa_stage: driven switches not found")
    return new


def load_variant(text, load_ohm):
    """Lattice with reactances sqrt(2R x 50) for R a drain."""
    reactance = math.sqrt(2 * load_ohm * 50)
    inductance_nh = reactance / (2 * math.pi * F0) * 1e9
    side_um = math.sqrt(1 / (2 * math.pi * F0 * reactance) / CMIM_F_PER_UM2)
    new, coils = re.subn(r"(xl_balun_[pn] \S+ \S+ coil) l=\S+", rf"\g<1> l={inductance_nh:.3g}n", text)
    new, caps = re.subn(r"(xc_balun_[pn] \S+ \S+ cap_cmim) w=\S+ l=\S+", rf"\1 w={side_um:.3g}u l={side_um:.3g}u", new)
    if coils != 2 or caps != 2:
        raise SystemExit("output_network: lattice arms not found")
    return new


def run_pa(tag, pa_stage, network, corner, vdr, fc):
    folder = os.path.join(OUT, tag)
    command = ["signoff", "sim", "signoff/antil.toml", "pa", "--corner", corner, "--at", f"vdr={vdr}",
               "--at", f"fc={fc}", "--samples", "0", "-j", "1", "--out", folder,
               "-D", f"pa_stage_netlist={pa_stage}", "-D", f"output_network_netlist={network}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("pa "):
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    if not all(name in figures for name in FIGURES):
        raise SystemExit(f"{tag}: pa bench gave no figures, see {folder}")
    return figures


def drain_impedance(corner_lib="typ"):
    """Impedance at each drain of the network alone, driven differentially, at f0, 2f0 and 3f0."""
    deck = os.path.join(OUT, "drain_impedance.sp")
    models = f"{KIT}/libs.tech/ngspice/models"
    lines = ["drain impedance of the output network, differential drive",
             f".lib {models}/cornerCAP.lib cap_{corner_lib}",
             f".include {ROOT}/spice/coil.sp", f".include {ROOT}/spice/output_network.sp",
             "vvdr vdr 0 0.8", "xon dp dn out vdr 0 output_network", "rload out 0 50",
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
    result = subprocess.run(["ngspice", "-b", deck], cwd=OUT, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        match = re.match(r"h(\d)_z([pn]) = (\S+) (\S+)$", line.strip())
        if match:
            rows[(int(match.group(1)), match.group(2))] = complex(float(match.group(3)), float(match.group(4)))
    if len(rows) != 6:
        raise SystemExit(f"drain impedance: {len(rows)} of 6 values read, see {deck}")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--vdr", default="0.8")
    parser.add_argument("--fc", default="1.88e9")
    parser.add_argument("--jobs", type=int, default=3, help="pa runs at once, one core each")
    parser.add_argument("--impedance-only", action="store_true")
    arguments = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)

    print("| Drain | Harmonic | Impedance (ohm) |")
    print("|---|---|---|")
    for (harmonic, side), value in sorted(drain_impedance().items()):
        print(f"| d{side} | {harmonic} f0 | {value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f} |")
    if arguments.impedance_only:
        return

    base_stage = open(os.path.join(ROOT, "spice", "pa_stage.sp")).read()
    base_network = open(os.path.join(ROOT, "spice", "output_network.sp")).read()
    points = []
    for load in LOAD_OHM:
        network = os.path.join(OUT, f"output_network_{load}ohm.sp")
        with open(network, "w") as handle:
            handle.write(load_variant(base_network, load))
        for width in DRIVEN_UM:
            stage = os.path.join(OUT, f"pa_stage_{width}um.sp")
            with open(stage, "w") as handle:
                handle.write(driven_variant(base_stage, width))
            points.append((width, load, stage, network))

    def run(point):
        width, load, stage, network = point
        tag = f"{arguments.corner}_{width}um_{load}ohm"
        return run_pa(tag, stage, network, arguments.corner, arguments.vdr, arguments.fc)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, points))
    print()
    print(f"pa bench, driver core extracted, other blocks schematic, {arguments.corner}, {arguments.vdr} V drain, {float(arguments.fc) / 1e9:g} GHz")
    print()
    print("| Driven um | Load ohm | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 2) + "|")
    for (width, load, _, _), figures in zip(points, results):
        print(f"| {width} | {load} | " + " | ".join(figures[name] for name in FIGURES) + " |")


if __name__ == "__main__":
    main()
