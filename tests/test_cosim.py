import os

import numpy as np
import pytest

from bench.cosim import LOGIC, check_log, model_line, place_logic, run_watched
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMPILED = os.path.join(ROOT, "build", "rtl", "antil_cal.vvp")
CASE = os.path.join(ROOT, "tests", "cases", "cosim_warm_start.sp")
BITS = ["b5", "b4", "b3", "b2", "b1", "b0"]

CLEAN_LOG = """
Circuit: calibration logic alone through d_cosim

Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
"""

FAULT_LINES = [
    "/tmp/chips/antil/build/rtl/antil_cal.vvp: Unable to open input file.",
    "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 23/0.",
    "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator output counts: 12/0.",
    "Top module has no ports!",
    "Icarus shim failed to load VVP library",
]


def run_case(folder, logic_line):
    """Run the warm-start case in folder with the given d_cosim model line; return its log and raw file."""
    deck = folder / "warm_start.sp"
    control = [logic_line, ".control", "set num_threads=1", "set filetype=binary", "tran 1n 760n",
               "write warm_start.raw", ".endc", ".end"]
    deck.write_text(open(CASE).read() + "\n".join(control) + "\n")
    log = folder / "warm_start.log"
    assert run_watched(deck.name, str(folder), str(log), timeout=120) == 0
    return log.read_text(errors="replace"), folder / "warm_start.raw"


def code_at(plots, when):
    index = int(np.searchsorted(plots["time"], when))
    return sum(int(vector(plots, bit)[index] > 0.6) << (5 - place) for place, bit in enumerate(BITS))


def level_at(plots, pin, when):
    index = int(np.searchsorted(plots["time"], when))
    return int(vector(plots, pin)[index] > 0.6)


# the logic from a folder with capitals

def test_logic_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Chips" / "ANTIL"
    folder.mkdir(parents=True)
    logic = place_logic(COMPILED, str(folder))
    log, raw = run_case(folder, model_line("calibration", logic))
    check_log(log)

    plots = read_raw(str(raw))
    # reset holds until the second reference edge after 20.5 ns
    assert code_at(plots, 100e-9) == 0
    assert level_at(plots, "osc_en", 100e-9) == 0
    # warm start: stored bits 5 to 1 with bit 0 set as the first trial
    assert code_at(plots, 400e-9) == 43
    assert level_at(plots, "osc_en", 400e-9) == 1
    assert level_at(plots, "ps_en", 400e-9) == 1
    assert level_at(plots, "done", 400e-9) == 0
    # PSCLK never toggles, so the window is not seen and the search fails
    assert level_at(plots, "done", 750e-9) == 1
    assert level_at(plots, "fail", 750e-9) == 1
    assert level_at(plots, "inj_en", 750e-9) == 0
    assert level_at(plots, "ps_en", 750e-9) == 0


def test_absolute_path_with_capitals_is_caught(tmp_path):
    folder = tmp_path / "Chips" / "ANTIL"
    folder.mkdir(parents=True)
    place_logic(COMPILED, str(folder))
    absolute = os.path.join(str(folder), LOGIC)
    # ngspice can hang on this fault, so the watch may stop the run before check_log sees its log
    with pytest.raises(MeasureError, match="could not open its input"):
        log, _ = run_case(folder, f'.model calibration d_cosim simulation="ivlng" sim_args=["{absolute}"]')
        check_log(log)


# placing the logic and naming it

def test_placed_logic_is_an_equal_copy(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    logic = place_logic(COMPILED, str(folder))
    assert logic == logic.lower() and not os.path.isabs(logic)
    assert (folder / logic).read_bytes() == open(COMPILED, "rb").read()


def test_missing_logic_fails(tmp_path):
    with pytest.raises(MeasureError, match="make rtl"):
        place_logic(str(tmp_path / "antil_cal.vvp"), str(tmp_path))


@pytest.mark.parametrize("name", ["/tmp/antil_cal.vvp", "Antil_cal.vvp", "antil cal.vvp"])
def test_model_line_refuses_a_name_that_ngspice_would_alter(name):
    with pytest.raises(MeasureError):
        model_line("calibration", name)


def test_model_line():
    assert model_line("calibration", "antil_cal.vvp") == \
        '.model calibration d_cosim simulation="ivlng" sim_args=["antil_cal.vvp"]'


# the log check

def test_clean_log_passes():
    check_log(CLEAN_LOG)


@pytest.mark.parametrize("line", FAULT_LINES)
def test_each_fault_message_fails(line):
    with pytest.raises(MeasureError):
        check_log(CLEAN_LOG + line + "\n")


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="empty"):
        check_log("  \n")
