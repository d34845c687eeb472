"""Self-checking bench of the calibration logic around the real-number model, one Icarus run per corner's parameters."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "model", "parameters")
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
RESET_CORNER = "typical"
SOURCES = ("bench/logic_tb.sv", "rtl/antil_cal.sv", "model/antil_model.sv")
INCLUDED = "antil_parameters.svh"
RUN_SECONDS = 900
SHOWN_MISSES = 20

CLOSING = re.compile(r"^closing (\S+): (\d+) checks, (\d+) failed, worst centre error (\d+\.\d+) MHz "
                     r"at (\d+\.\d+) MHz, full search (\d+) cycles, longest calibration (\d+\.\d+) us$",
                     re.MULTILINE)
RESET = re.compile(r"^reset: (\d+) unknown output bits$", re.MULTILINE)


class BenchError(Exception):
    pass


def parameter_sets(folder):
    if not os.path.isdir(folder):
        raise BenchError(f"no parameter folder {folder}")
    names = sorted(name for name in os.listdir(folder) if name.endswith(".svh"))
    corners = [name[:-len(".svh")] for name in names]
    if sorted(corners) != sorted(CORNERS):
        raise BenchError(f"{folder} holds {', '.join(names) or 'no .svh file'}, "
                         f"not exactly the sets of {', '.join(CORNERS)}")
    return {corner: os.path.join(folder, corner + ".svh") for corner in CORNERS}


def parse(output, corner, reset):
    closings = CLOSING.findall(output)
    if len(closings) != 1:
        raise BenchError(f"{corner}: {len(closings)} closing lines, not one")
    name, checks, failed, centre, carrier, cycles, longest = closings[0]
    if name != corner:
        raise BenchError(f"{corner}: the closing line names the set {name}")
    if int(checks) == 0:
        raise BenchError(f"{corner}: the closing line counts no checks")
    misses = sum(line.startswith("FAIL ") for line in output.splitlines())
    if misses != int(failed):
        raise BenchError(f"{corner}: {misses} failed checks printed, {failed} counted")
    resets = RESET.findall(output)
    if len(resets) != (1 if reset else 0):
        raise BenchError(f"{corner}: {len(resets)} reset lines, not {1 if reset else 0}")
    return {
        "checks": int(checks),
        "failures": int(failed),
        "centre_error_mhz": float(centre),
        "worst_carrier_mhz": float(carrier),
        "search_cycles": int(cycles),
        "longest_calibration_us": float(longest),
        "reset_unknowns": int(resets[0]) if reset else None,
    }


def run_set(corner, parameters, folder):
    work = os.path.join(folder, f"logic_{corner}")
    os.makedirs(work, exist_ok=True)
    shutil.copyfile(parameters, os.path.join(work, INCLUDED))
    image = os.path.join(work, "logic_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", work, "-o", image] +
                              [os.path.join(ROOT, source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{corner}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    reset = corner == RESET_CORNER
    command = ["vvp", "-n", image, f"+set={corner}"] + (["+reset"] if reset else [])
    try:
        run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{corner}: the bench ran past {RUN_SECONDS} s")
    log_path = os.path.join(work, "logic_tb.log")
    with open(log_path, "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout:
        raise BenchError(f"{corner}: vvp stopped with code {run.returncode}\n{run.stdout[-2000:]}{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith("case "):
            print(f"{corner}: {line}")
    misses = [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]
    for line in misses[:SHOWN_MISSES]:
        print(line)
    if len(misses) > SHOWN_MISSES:
        print(f"{corner}: {len(misses) - SHOWN_MISSES} more failed checks in {log_path}")
    return parse(run.stdout, corner, reset)


def longest_calibration_us(results):
    return max(result["longest_calibration_us"] for result in results.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=PARAMETERS, help="folder with one .svh file per corner")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()

    try:
        results = {corner: run_set(corner, path, folder)
                   for corner, path in parameter_sets(arguments.parameters).items()}
    except BenchError as error:
        sys.exit(f"logic bench: {error}")

    for corner, result in results.items():
        print(f"failures_{corner} = {result['failures']}")
        print(f"checks_{corner} = {result['checks']}")
        print(f"centre_error_mhz_{corner} = {result['centre_error_mhz']:.3f}")
        print(f"search_cycles_{corner} = {result['search_cycles']}")
        print(f"longest_calibration_us_{corner} = {result['longest_calibration_us']:.3f}")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    print(f"longest_calibration_us = {longest_calibration_us(results):.3f}")
    print(f"reset_unknowns = {results[RESET_CORNER]['reset_unknowns']}")


if __name__ == "__main__":
    main()
