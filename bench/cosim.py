"""The calibration logic's d_cosim model: its compiled file in the run folder and the check of ngspice's log."""

import os
import re
import shutil
import subprocess
import time

from measure.waveform import MeasureError

LOGIC = "antil_cal.vvp"

# what ngspice, its Icarus shim and vvp print when the logic did not start with its ports
FAULTS = [
    ("could not open its input", re.compile(r"unable to open input file", re.IGNORECASE)),
    ("reports no ports", re.compile(r"top module has no ports|no memory for ports", re.IGNORECASE)),
    ("mismatched port counts", re.compile(r"mismatched xspice/co-simulator \w+ counts", re.IGNORECASE)),
    ("could not be loaded", re.compile(r"icarus shim failed|d_cosim failed to load|cannot open shared library",
                                       re.IGNORECASE)),
]


def place_logic(compiled, folder):
    """Copy the compiled logic into ngspice's working folder and return the name that d_cosim is given.

    ngspice lowercases the model's sim_args, so an absolute path with a capital letter names a file
    that does not exist. The copy is found by a relative lower-case name instead.
    """
    if not os.path.isfile(compiled):
        raise MeasureError(f"{compiled} is missing, run make rtl")
    shutil.copyfile(compiled, os.path.join(folder, LOGIC))
    return LOGIC


def model_line(name, logic):
    if logic != logic.lower() or os.path.isabs(logic) or '"' in logic or " " in logic:
        raise MeasureError(f"d_cosim would not find {logic!r}: give a relative lower-case name")
    return f'.model {name} d_cosim simulation="ivlng" sim_args=["{logic}"]'


def find_fault(text, source="ngspice log"):
    """The first sign in a log that the co-simulated logic did not run with its ports, or None."""
    for meaning, pattern in FAULTS:
        found = pattern.search(text)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
            return f"the co-simulated logic {meaning} ({source}: {line})"
    return None


def check_log(text, source="ngspice log"):
    """Raise when the log of a finished run is empty or shows that the logic did not run with its ports."""
    if not text.strip():
        raise MeasureError(f"{source} is empty")
    fault = find_fault(text, source)
    if fault:
        raise MeasureError(fault)


def run_watched(deck, folder, log, timeout=3600, poll=0.5):
    """Run ngspice on a co-simulation deck and return its exit status.

    After vvp fails to open its input, ngspice can hang with both of its threads waiting, so the
    log is read while the run goes on and the run is stopped at the first fault.
    """
    deadline = time.monotonic() + timeout
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        try:
            while process.poll() is None:
                fault = find_fault(open(log, errors="replace").read(), os.path.basename(log))
                if fault:
                    raise MeasureError(fault)
                if time.monotonic() > deadline:
                    raise MeasureError(f"{os.path.basename(deck)} ran past {timeout} s")
                time.sleep(poll)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    return process.returncode
