import math

import numpy as np
import pytest

from bench import lock_edges
from bench.lock_edges import STEP_HZ, bracket_edge, first_detuning, measure_point
from bench.lock_edges_record import (COLUMNS, EdgesError, Point, failed, parse_log, read_edges, record,
                                     write_edges)
from measure.lock import Lock
from measure.waveform import MeasureError

BOUND_HZ = 0.385e6


def table_locks(edge_hz, bound_hz=BOUND_HZ):
    """Locks below edge_hz, and the detunings it was asked for."""
    asked = []

    def locks(detuning_hz):
        asked.append(detuning_hz)
        locked = detuning_hz < edge_hz
        return Lock(locked, 0.01 if locked else 3.0, 0.35, bound_hz, 1.0)

    return locks, asked


# bracket and bisection

@pytest.mark.parametrize("edge_hz, start_hz", [(47.3e6, 44e6), (38.9e6, 44e6), (59.0e6, 44e6), (21.2e6, 25.3e6),
                                               (44.0e6, 44e6)])
def test_bracket_holds_a_known_edge_within_1_mhz(edge_hz, start_hz):
    locks, asked = table_locks(edge_hz)
    edge = bracket_edge(locks, start_hz)
    assert edge.low_hz < edge_hz <= edge.high_hz
    assert edge.high_hz - edge.low_hz <= 1e6
    assert edge.runs == len(asked) <= 10
    locked = max(detuning for detuning in asked if detuning < edge_hz)
    slipped = min(detuning for detuning in asked if detuning >= edge_hz)
    assert edge.low_hz == pytest.approx(locked - BOUND_HZ)
    assert edge.high_hz == slipped


def test_bracket_steps_outwards_from_a_lock_and_inwards_from_a_slip():
    locks, asked = table_locks(55e6)
    bracket_edge(locks, 44e6)
    assert asked[:3] == pytest.approx([44e6, 44e6 + STEP_HZ, 44e6 + 2 * STEP_HZ])
    locks, asked = table_locks(35e6)
    bracket_edge(locks, 44e6)
    assert asked[:3] == pytest.approx([44e6, 44e6 - STEP_HZ, 44e6 - 2 * STEP_HZ])


def test_bracket_that_never_slips_or_never_locks_fails():
    with pytest.raises(MeasureError, match="no slip in 10 runs"):
        bracket_edge(table_locks(500e6)[0], 44e6)
    with pytest.raises(MeasureError, match="no lock down to"):
        bracket_edge(table_locks(0.0)[0], 44e6)
    locks, asked = table_locks(70e6)
    with pytest.raises(MeasureError, match="no slip in 3 runs"):
        bracket_edge(locks, 44e6, runs=3)
    assert len(asked) == 3


def test_bracket_stops_at_its_run_count_before_the_width():
    with pytest.raises(MeasureError, match="bracket .* after 4 runs"):
        bracket_edge(table_locks(47.3e6)[0], 44e6, runs=4)


def test_bound_as_wide_as_the_bracket_fails():
    with pytest.raises(MeasureError, match="bound"):
        bracket_edge(table_locks(47.3e6, bound_hz=1e6)[0], 44e6)


def test_estimate_falls_below_minus_6_dbm():
    assert first_detuning(-6) == pytest.approx(44e6)
    assert first_detuning(0) == pytest.approx(44e6)
    assert first_detuning(-12) == pytest.approx(44e6 * 0.5012 ** 0.8, rel=1e-3)


# the bench on a made-up tank

class TankBench:
    """A tank that follows the carrier inside its lock range and runs free outside it."""

    fc = 1.88e9
    pin_dbm = -6.0

    def __init__(self, upper_hz, lower_hz):
        self.upper_hz, self.lower_hz = upper_hz, lower_hz
        self.runs = 0
        self.steps = []
        self.stalls = 0
        self.fine_stalls = False
        self.table = [(2.06e9**-2 + code / 63 * (1.75e9**-2 - 2.06e9**-2)) ** -0.5 for code in range(64)]

    def free_run(self, codes, tag=""):
        self.runs += 1
        return {code: self.table[code] for code in codes}

    def operate(self, name, code, carrier_hz, stop, saves, max_step=None):
        self.runs += 1
        self.steps.append(max_step)
        if self.stalls and (max_step is None or self.fine_stalls):
            self.stalls -= 1
            raise MeasureError(f"ngspice failed in {name}")
        f_free = self.table[code]
        time = np.arange(0.0, stop, 10e-12)
        locked = -self.lower_hz < carrier_hz - f_free < self.upper_hz
        tank = 0.6 * np.sin(2 * math.pi * (carrier_hz if locked else f_free) * time + 0.4)
        return {"time": time, "v(xdut.tp)": 1.2 + tank, "v(xdut.tn)": 1.2 - tank,
                "v(rfin)": 0.3 * np.sin(2 * math.pi * carrier_hz * time)}


def measured(capsys, bench):
    status = measure_point(bench)
    return status, parse_log("typical", -6.0, capsys.readouterr().out)


def test_bench_brackets_both_edges_of_an_uneven_range(capsys):
    status, point = measured(capsys, TankBench(47.3e6, 38.9e6))
    assert status == 0 and point.ok
    assert point.code == min(range(64), key=lambda code: abs(TankBench(0, 0).table[code] - 1.88e9))
    assert point.upper_low_mhz < 47.3 <= point.upper_high_mhz
    assert point.lower_low_mhz < 38.9 <= point.lower_high_mhz
    assert point.upper_high_mhz - point.upper_low_mhz <= 1.0
    assert point.lower_high_mhz - point.lower_low_mhz <= 1.0


def test_run_that_fails_fails_the_point(capsys):
    bench = TankBench(47.3e6, 38.9e6)
    bench.stalls = 1
    status, point = measured(capsys, bench)
    assert status == 1 and not point.ok
    assert "ngspice failed at 44 MHz" in point.status


def test_bench_that_never_slips_on_one_side_records_a_failed_point(capsys, tmp_path):
    status, point = measured(capsys, TankBench(300e6, 38.9e6))
    assert status == 1
    assert not point.ok and "upper edge no slip in 10 runs" in point.status
    assert point.code is None and point.lower_low_mhz is None
    path = tmp_path / "lock_edges.csv"
    write_edges(path, [point])
    assert path.read_text().splitlines()[1] == f"typical,-6,,,,,,,{point.status}"
    assert read_edges(path) == [point]


def test_bench_that_never_locks_records_a_failed_point(capsys):
    status, point = measured(capsys, TankBench(0.0, 0.0))
    assert status == 1
    assert "upper edge no lock" in point.status and "lower edge no lock" in point.status


# log, record and csv

LOG = """run upper_0: carrier 1.925017 GHz, detuning +44.0000 MHz, drift -0.0100 rad, limit 0.350 rad, bound 0.385 MHz, least 0.900 V, locked 1
code = 29
f_free_ghz = 1.881017
upper_low_mhz = 46.9650
upper_high_mhz = 47.9000
lower_low_mhz = 38.5150
lower_high_mhz = 39.3500
ngspice_runs = 17
lock_range_low_mhz = 85.4800
lock_range_high_mhz = 87.2500
"""


def test_log_is_read_into_a_point():
    point = parse_log("slow_hot", -12.0, LOG, "code = 29, f_free_ghz = 1.881017")
    assert point == Point("slow_hot", -12.0, 29, 1.881017, 46.965, 47.9, 38.515, 39.35, "ok")
    assert point.total() == pytest.approx((85.48, 87.25))


@pytest.mark.parametrize("old, new, words", [
    ("upper_high_mhz = 47.9000", "upper_high_mhz = 4x.9", "no upper_high_mhz"),
    ("lower_low_mhz = 38.5150", "", "no lower_low_mhz"),
    ("lower_low_mhz = 38.5150", "lower_low_mhz = 39.5150", "low end is not below"),
    ("code = 29", "code = 64", "code 64"),
])
def test_garbled_log_gives_a_failed_point(old, new, words):
    point = parse_log("typical", -6.0, LOG.replace(old, new))
    assert not point.ok and words in point.status


def test_signoff_message_without_figures_fails_the_point():
    point = parse_log("typical", -6.0, LOG, "the command of bench lock_edges timed out after 150 minutes")
    assert not point.ok and "timed out" in point.status


def test_status_line_fails_the_point_and_keeps_no_commas():
    point = parse_log("typical", -6.0, "code = 29\nstatus: code search failed (a, b)\n")
    assert point.status == "code search failed (a b)"


def points():
    return [Point("typical", -6.0, 29, 1.881017, 46.965, 47.9, 38.515, 39.35, "ok"),
            Point("typical", -12.0, 29, 1.881017, 24.1, 25.0, 20.3, 21.1, "ok"),
            failed("slow_hot", -6.0, "lower edge no lock in 10 runs down to 9.3 MHz")]


def test_csv_round_trip(tmp_path):
    path = tmp_path / "lock_edges.csv"
    write_edges(path, points())
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(COLUMNS)
    assert lines[1] == "typical,-6,29,1.881017,46.9650,47.9000,38.5150,39.3500,ok"
    assert lines[3] == "slow_hot,-6,,,,,,,lower edge no lock in 10 runs down to 9.3 MHz"
    assert read_edges(path) == points()


@pytest.mark.parametrize("old, new", [
    ("corner,pin_dbm", "corner,pin"),
    ("46.9650,47.9000", "46.9650"),
    ("46.9650,47.9000", "46.9650,4x.9000"),
    ("46.9650,47.9000", "47.9650,46.9000"),
    ("-6,29,1.881017", "-6,29,-1.881017"),
    (",ok\n", ",\n"),
    (",,,,,,,lower", ",,1.88,,,,,lower"),
    ("typical,-12", "typical,-6"),
])
def test_garbled_csv_fails(tmp_path, old, new):
    path = tmp_path / "lock_edges.csv"
    write_edges(path, points())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(EdgesError):
        read_edges(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(EdgesError):
        read_edges(tmp_path / "lock_edges.csv")


def test_record_lists_every_point_and_each_failure():
    text = record(points(), "signoff sim bench/lock_edges.toml lock_edges", 1, "abc1234", lock_edges, [0.383, 0.387])
    assert "| typical | -6 dBm | 29 | 1.8810 GHz | 46.9 to 47.9 MHz | 38.5 to 39.4 MHz | 85.4 to 87.3 MHz | ok |" in text
    assert "| slow_hot | -6 dBm | | | | | | failed |" in text
    assert "- slow_hot at -6 dBm: lower edge no lock in 10 runs down to 9.3 MHz" in text
    assert "0.38 to 0.39 MHz" in text and "exit status 1" in text
    assert "starts at 44 MHz" in text and "220 ns long" in text
