import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench.antil_runs import (Bench, bracketed_code, interpolated_code, nearest_code, search_code, settled_time, settling,
                              turn_on_steps)
from bench.lock import first_detuning
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def test_nearest_code_in_both_orders():
    measured = {20: 1.8900e9, 21: 1.8830e9, 22: 1.8750e9}
    assert nearest_code(measured, 1.8840e9) == 21
    assert nearest_code(dict(reversed(list(measured.items()))), 1.8840e9) == 21
    assert nearest_code(measured, 1.8760e9) == 22
    assert nearest_code({22: 1.8750e9, 20: 1.8900e9}, 1.8890e9) == 20
    with pytest.raises(MeasureError):
        nearest_code({}, 1.88e9)


def test_nearest_code_tie_takes_the_lower_code():
    assert nearest_code({31: 1.88e9 + 3e6, 30: 1.88e9 - 3e6}, 1.88e9) == 30
    assert nearest_code({30: 1.88e9 - 3e6, 31: 1.88e9 + 3e6}, 1.88e9) == 30


def test_interpolated_code_follows_capacitance():
    # code 0 at 2.1 GHz and code 63 at 1.65 GHz; 1/f^2 is linear in the code
    f_high, f_low = 2.1e9, 1.65e9
    middle = (0.5 * (f_high**-2 + f_low**-2)) ** -0.5
    assert interpolated_code(f_high, f_low, middle) in (31, 32)
    assert interpolated_code(f_high, f_low, f_high) == 0
    assert interpolated_code(f_high, f_low, f_low) == 63
    assert interpolated_code(f_high, f_low, 1.5e9) == 63
    with pytest.raises(MeasureError):
        interpolated_code(f_low, f_high, middle)


def test_bracketed_code_takes_the_nearer_of_two_adjacent_codes():
    measured = {0: 2.06e9, 63: 1.75e9, 24: 1.887e9, 25: 1.880e9}
    assert bracketed_code(measured, 1.886e9) == 24
    assert bracketed_code(measured, 1.881e9) == 25
    assert bracketed_code(dict(reversed(list(measured.items()))), 1.881e9) == 25
    assert bracketed_code(measured, 2.1e9) == 0
    assert bracketed_code(measured, 1.7e9) == 63
    # codes 24 and 26 enclose the target but are not adjacent
    assert bracketed_code({0: 2.06e9, 63: 1.75e9, 24: 1.887e9, 26: 1.873e9}, 1.881e9) is None
    # a step that rises instead of falling encloses nothing
    assert bracketed_code({31: 1.870e9, 32: 1.875e9}, 1.872e9) is None


class TableBench:
    """Free-running frequencies from a table, counting the codes simulated."""

    def __init__(self, table):
        self.table, self.simulated = table, []

    def free_run(self, codes, tag=""):
        self.simulated += codes
        return {code: self.table[code] for code in codes}


def capacitance_table(f_high=2.06e9, f_low=1.75e9, bow=0.0):
    shares = [code / 63 + bow * (code / 63) * (1 - code / 63) for code in range(64)]
    return [(f_high**-2 + share * (f_low**-2 - f_high**-2)) ** -0.5 for share in shares]


def test_search_finds_the_nearest_code_on_even_and_bowed_tables():
    for bow in (0.0, 0.08, -0.08):
        table = capacitance_table(bow=bow)
        for target in (1.85e9, 1.8731e9, 1.88e9, 1.91e9):
            bench = TableBench(table)
            code, frequency = search_code(bench, target)
            nearest = min(range(64), key=lambda each: abs(table[each] - target))
            assert code == nearest and frequency == table[nearest]
            assert len(bench.simulated) <= (4 if bow == 0.0 else 8)


def test_search_that_does_not_enclose_the_target_fails():
    # the whole step of the bank sits between codes 60 and 61, far from the interpolated code
    table = [2.0e9] * 61 + [1.75e9] * 3
    with pytest.raises(MeasureError):
        search_code(TableBench(table), 1.88e9)


def test_settled_time_follows_the_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert settled_time() == pytest.approx(160e-9)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert settled_time() == pytest.approx(120e-9)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(MeasureError):
        settled_time()


def test_settling_reads_a_late_rise_and_fall_alike():
    frequency = 1.88e9
    time = np.linspace(0.0, 200e-9, 200001)
    wave = np.sin(2 * np.pi * frequency * time)
    # 10% more amplitude over the last 30 ns is 0.83 dB, whichever way the windows differ
    grown = wave * np.where(time > 170e-9, 1.1, 1.0)
    shrunk = wave * np.where(time > 170e-9, 1 / 1.1, 1.0)
    assert settling(time, grown, frequency, 200e-9) == pytest.approx(0.828, abs=0.005)
    assert settling(time, shrunk, frequency, 200e-9) == pytest.approx(0.828, abs=0.005)
    assert settling(time, wave, frequency, 200e-9) == pytest.approx(0.0, abs=0.005)
    with pytest.raises(MeasureError):
        settling(time, wave, frequency, 50e-9)

def test_lock_placement_shrinks_below_minus_6_dbm():
    assert first_detuning(-6) == pytest.approx(36e6)
    assert first_detuning(0) == pytest.approx(36e6)
    assert 19e6 < first_detuning(-12) < 22e6


def test_unset_kit_root_fails():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, "-c", "import bench.antil_runs"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "PDK_ROOT" in run.stderr


class StallingBench(Bench):
    """A bench whose first runs fail, writing the log line that ngspice writes."""

    def __init__(self, folder, failures, message):
        self.folder, self.failures, self.message, self.steps = str(folder), failures, message, []

    def operate_once(self, name, code, carrier_hz, stop, saves, max_step):
        self.steps.append((name, max_step))
        if self.failures:
            self.failures -= 1
            (Path(self.folder) / f"{name}.log").write_text(self.message)
            raise MeasureError(f"ngspice failed in {name}")
        return {"time": [0.0, 1e-9]}


def test_stalled_run_runs_again_with_the_fine_step(tmp_path, capsys):
    bench = StallingBench(tmp_path, 1, "doAnalyses: TRAN:  Timestep too small; time = 2.7e-09")
    assert bench.operate("pa", 16, 1.91e9, 4e-8, []) == {"time": [0.0, 1e-9]}
    assert bench.steps == [("pa", None), ("pa_fine", "5p")]
    assert "runs again with a 5p step limit" in capsys.readouterr().out


def test_other_failures_and_a_second_stall_are_not_retried(tmp_path):
    bench = StallingBench(tmp_path, 1, "Error: unknown subckt")
    with pytest.raises(MeasureError):
        bench.operate("pa", 16, 1.91e9, 4e-8, [])
    assert bench.steps == [("pa", None)]
    bench = StallingBench(tmp_path, 2, "Timestep too small")
    with pytest.raises(MeasureError):
        bench.operate("pa", 16, 1.91e9, 4e-8, [])
    assert bench.steps == [("pa", None), ("pa_fine", "5p")]


def test_a_run_with_its_own_step_limit_runs_again_at_the_fine_step(tmp_path):
    bench = StallingBench(tmp_path, 1, "Timestep too small")
    steps = []

    def run(name, max_step):
        steps.append((name, max_step))
        return bench.operate_once(name, 0, 0.0, 0.0, [], max_step)

    assert bench.retried("rest_osc_falls", run, "50p") == {"time": [0.0, 1e-9]}
    assert steps == [("rest_osc_falls", "50p"), ("rest_osc_falls_fine", "5p")]


def test_turn_on_steps_put_a_corner_every_five_picoseconds():
    source, load = turn_on_steps()
    assert source.startswith("vturnon turnon 0 pwl(0 0 2e-09 0 2.005e-09 0 ")
    assert source.endswith(" 3.995e-09 0 4e-09 0)")
    times = [float(word) for word in source[source.index("(") + 1:-1].split()[::2]]
    steps = np.diff(times[1:])
    assert steps == pytest.approx(np.full(steps.size, 5e-12), abs=1e-16)
    assert load == "rturnon turnon 0 1k"
