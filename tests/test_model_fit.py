import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bench.antil_runs import SETTLE_CYCLES, SETTLE_EARLIER
from bench.model import (CARRIER_SETTLE, DELTA_HZ, DRAIN_SETTLE, cut, drain_fixture, drain_source, parse_model_output,
                         run_model, schedule)
from measure.model_fit import (Fit, adler_phase, amplitude_line, current_line, lock_from_phases, parameters_text,
                               peak_from_power, wrapped)
from measure.waveform import MeasureError

SLOPE = 1.7
KNEE = 0.12
FC = 1.88e9
CASES = Path(__file__).resolve().parent / "cases"


def class_e_power(vdr, slope=SLOPE, knee=KNEE):
    return (slope * (vdr - knee)) ** 2 / 100.0


def settled_phase(f_free, f_carrier, f_lock, steps=20000):
    # Adler's equation integrated from zero phase, so the steady state is not taken from the solver under test
    phase = 0.0
    rate = 2 * math.pi * f_lock
    dt = 0.05 / rate
    for _ in range(steps):
        phase += dt * 2 * math.pi * ((f_free - f_carrier) - f_lock * math.sin(phase))
    return phase


# output amplitude line

def test_amplitude_line_returns_slope_and_knee():
    slope, knee = amplitude_line([(0.8, class_e_power(0.8)), (0.9, class_e_power(0.9))])
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert knee == pytest.approx(KNEE, abs=1e-9)


def test_amplitude_line_takes_points_in_either_order():
    forward = amplitude_line([(0.8, class_e_power(0.8)), (0.9, class_e_power(0.9))])
    backward = amplitude_line([(0.9, class_e_power(0.9)), (0.8, class_e_power(0.8))])
    assert forward == pytest.approx(backward, rel=1e-12)


def test_amplitude_line_tells_power_from_amplitude():
    # twice the power is sqrt(2) the amplitude, not twice
    slope, _ = amplitude_line([(0.8, class_e_power(0.8)), (0.9, 2 * class_e_power(0.9))])
    peak_low, peak_high = SLOPE * (0.8 - KNEE), SLOPE * (0.9 - KNEE)
    assert slope == pytest.approx((math.sqrt(2) * peak_high - peak_low) / 0.1, rel=1e-9)


def test_peak_from_power_into_fifty_ohm():
    # 20 dBm into 50 ohm is 3.162 V peak
    assert peak_from_power(0.1) == pytest.approx(math.sqrt(10), rel=1e-12)


@pytest.mark.parametrize("points", [
    [(0.8, 0.02)],
    [(0.8, 0.02), (0.8, 0.03)],
    [(0.8, 0.03), (0.9, 0.02)],
    [(0.8, 0.0), (0.9, 0.02)],
    [(0.8, float("nan")), (0.9, 0.02)],
    [(0.8, "0.02"), (0.9, 0.03)],
    None,
])
def test_amplitude_line_refuses_bad_points(points):
    with pytest.raises(MeasureError):
        amplitude_line(points)


# drain current line

def test_current_line_returns_offset_and_slope():
    offset, slope = current_line([(0.8, 0.01 + 0.09 * 0.8), (0.9, 0.01 + 0.09 * 0.9)])
    assert offset == pytest.approx(0.01, abs=1e-12)
    assert slope == pytest.approx(0.09, rel=1e-9)
    assert current_line([(0.9, 0.01 + 0.09 * 0.9), (0.8, 0.01 + 0.09 * 0.8)]) == pytest.approx((offset, slope))


def test_current_line_refuses_negative_current():
    with pytest.raises(MeasureError):
        current_line([(0.8, -0.08), (0.9, 0.09)])


# model functions

def test_fit_gives_power_and_pae_as_the_model_does():
    fit = Fit(SLOPE, KNEE, 0.01, 0.09, 0.009, 0.05, -6.0)
    assert fit.pout_w(0.85) == pytest.approx(class_e_power(0.85), rel=1e-12)
    pdc = 0.009 + 0.05 + 0.85 * (0.01 + 0.09 * 0.85)
    assert fit.pdc_w(0.85) == pytest.approx(pdc, rel=1e-12)
    assert fit.pae_pct(0.85) == pytest.approx(100 * (class_e_power(0.85) - 10 ** -0.6 * 1e-3) / pdc, rel=1e-12)
    assert fit.pout_w(KNEE - 0.05) == 0.0


# lock range from the phase step

def test_adler_phase_is_zero_at_the_free_running_frequency():
    assert adler_phase(FC, FC, 30e6) == 0.0
    assert adler_phase(FC + 15e6, FC, 30e6) == pytest.approx(math.pi / 6, rel=1e-12)
    assert adler_phase(FC - 15e6, FC, 30e6) == pytest.approx(-math.pi / 6, rel=1e-12)


def test_adler_phase_refuses_a_carrier_outside_the_range():
    with pytest.raises(MeasureError):
        adler_phase(FC + 31e6, FC, 30e6)


def test_integrated_adler_equation_settles_on_the_stable_branch():
    assert settled_phase(FC + 10e6, FC, 30e6) == pytest.approx(math.asin(1 / 3), abs=1e-6)


@pytest.mark.parametrize("f_lock", [20e6, 35e6, 70e6])
@pytest.mark.parametrize("distance", [-2e6, 0.3e6, 2.5e6])
def test_lock_range_from_integrated_steady_states(f_lock, distance):
    f_free = FC + distance
    step = settled_phase(f_free, FC + DELTA_HZ, f_lock) - settled_phase(f_free, FC, f_lock)
    assert step < 0
    assert lock_from_phases(f_free, FC, DELTA_HZ, step) == pytest.approx(f_lock, rel=1e-4)


def test_lock_range_refuses_a_phase_step_of_the_wrong_sign():
    step = settled_phase(FC, FC + DELTA_HZ, 30e6) - settled_phase(FC, FC, 30e6)
    with pytest.raises(MeasureError):
        lock_from_phases(FC, FC, DELTA_HZ, -step)


def test_lock_range_follows_the_sign_of_the_carrier_step():
    step = settled_phase(FC, FC - DELTA_HZ, 30e6) - settled_phase(FC, FC, 30e6)
    assert step > 0
    assert lock_from_phases(FC, FC, -DELTA_HZ, step) == pytest.approx(30e6, rel=1e-4)


def test_lock_range_refuses_a_step_no_range_allows():
    with pytest.raises(MeasureError):
        lock_from_phases(FC, FC, DELTA_HZ, -2.0)


@pytest.mark.parametrize("args", [
    (FC, FC, 0.0, -0.3),
    (FC, FC, DELTA_HZ, 0.0),
    (FC, FC, DELTA_HZ, float("nan")),
    (FC, None, DELTA_HZ, -0.3),
])
def test_lock_range_refuses_garbled_input(args):
    with pytest.raises(MeasureError):
        lock_from_phases(*args)


def test_wrapped_phase():
    assert wrapped(3 * math.pi / 2) == pytest.approx(-math.pi / 2)
    assert wrapped(-3 * math.pi / 2) == pytest.approx(math.pi / 2)
    assert wrapped(-math.pi) == math.pi


# parameter include

def test_parameter_include_is_a_comma_separated_list():
    text = parameters_text({"F_CODE0": 2.0578e9, "KNEE_V": 0.12}, "typical")
    lines = text.splitlines()
    assert lines[0].startswith("// generated by bench/model.py") and "typical" in lines[0]
    assert lines[1:] == [".F_CODE0(2.0578e+09),", ".KNEE_V(0.12)"]


def test_parameter_include_refuses_nan_and_nothing():
    with pytest.raises(MeasureError):
        parameters_text({"LOCK_HZ": float("nan")}, "typical")
    with pytest.raises(MeasureError):
        parameters_text({}, "typical")


# bench helpers

def test_segments_follow_each_other_and_step_the_carrier_last():
    segments = schedule(FC, FC + 2e6, 160e-9)
    assert [segment.vdr for segment in segments] == [0.8, 0.85, 0.9, 0.9]
    assert [segment.carrier_hz for segment in segments] == [FC, FC, FC, FC + DELTA_HZ]
    for before, after in zip(segments, segments[1:]):
        assert after.start == before.stop
    for segment in segments:
        assert segment.measured >= 3 * 8 / segment.carrier_hz
        assert segment.stop - segment.measured > segment.start


def test_first_segment_ends_settled():
    assert schedule(FC, FC + 2e6, 160e-9)[0].stop == pytest.approx(160e-9)
    assert schedule(FC, FC + 2e6, 240e-9)[0].stop == pytest.approx(240e-9)


def test_drain_segments_hold_the_settling_windows_after_their_step():
    segments = schedule(FC, FC + 2e6, 160e-9)
    for segment in segments[1:3]:
        assert segment.stop - segment.start >= DRAIN_SETTLE + SETTLE_EARLIER + SETTLE_CYCLES / FC
    carrier = segments[3]
    assert carrier.stop - carrier.start >= CARRIER_SETTLE + carrier.measured


def test_segments_grow_when_the_tank_runs_near_the_carrier():
    near = schedule(FC, FC + 0.5e6, 160e-9)
    far = schedule(FC, FC + 3e6, 160e-9)
    assert near[0].measured > far[0].measured


def test_drain_source_steps_between_segments():
    source = drain_source(schedule(FC, FC + 2e6, 160e-9))
    values = source[source.index("(") + 1:-1].split()
    assert source.startswith("vvdr vdr_board 0 pwl(")
    assert [float(value) for value in values[1::2]] == [0.8, 0.8, 0.85, 0.85, 0.9]


def test_drain_fixture_replaces_the_supply_line(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("vvdd vdd 0 {vdd}\nvvdr vdr_board 0 {vdr}\nvdig dvdd 0 {vdd}\n")
    path = drain_fixture(str(tmp_path), str(fixture), "copy", "vvdr vdr_board 0 0.9")
    assert open(path).read() == "vvdd vdd 0 {vdd}\nvvdr vdr_board 0 0.9\nvdig dvdd 0 {vdd}\n"


def test_drain_fixture_fails_without_the_supply_line(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("vvdd vdd 0 {vdd}\nvvdr vdr_board 0 0.8\n")
    with pytest.raises(MeasureError):
        drain_fixture(str(tmp_path), str(fixture), "copy", "vvdr vdr_board 0 0.9")
    with pytest.raises(MeasureError):
        drain_fixture(str(tmp_path), str(tmp_path / "missing.sp"), "copy", "vvdr vdr_board 0 0.9")


def test_cut_ends_on_the_stop_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    cut_time, values = cut(time, {"a": np.array([0.0, 10.0, 20.0, 30.0])}, 1.5)
    assert list(cut_time) == [0.0, 1.0, 1.5]
    assert list(values["a"]) == [0.0, 10.0, 15.0]


# model bench output

def test_model_output_is_read():
    text = "VCD info\nmodel code 29 done 1 fail 0 pout_dbm 14.21 phase_spread_rad 0.0003\n"
    assert parse_model_output(text) == (29, 14.21, 0.0003)


@pytest.mark.parametrize("text", [
    "",
    "model code 29 done 1 fail 0 pout_dbm 14.21\n",
    "model code 29 done 0 fail 0 pout_dbm 14.21 phase_spread_rad 0.0003\n",
    "model code 29 done 1 fail 1 pout_dbm 14.21 phase_spread_rad 0.0003\n",
    "model code 29 done 1 fail 0 pout_dbm nan phase_spread_rad 0.0003\n",
    "model code 29 done 1 fail 0 pout_dbm 14.x phase_spread_rad 0.0003\n",
    "model code 29 done 1 fail 0 pout_dbm 14.2 phase_spread_rad 0.0003\n" * 2,
])
def test_model_output_refuses_garbled_lines(text):
    with pytest.raises(MeasureError):
        parse_model_output(text)


def test_model_output_refuses_a_moving_phase():
    with pytest.raises(MeasureError):
        parse_model_output("model code 29 done 1 fail 0 pout_dbm 14.2 phase_spread_rad 0.5\n")


# the model bench in Icarus

def case_folder(tmp_path, name):
    shutil.copy(CASES / name / "antil_model_parameters.svh", tmp_path)
    return str(tmp_path)


def test_model_bench_calibrates_and_reports_the_fitted_power(tmp_path):
    code, pout, spread = run_model(case_folder(tmp_path, "model_locked"), FC, 0.85)
    # amplitude 4.0 x (0.85 - 0.1) = 3 V peak into 50 ohm
    assert pout == pytest.approx(10 * math.log10(9 / 100 / 1e-3), abs=1e-3)
    # and 4.0 x (0.9 - 0.1) = 3.2 V at 0.9 V
    assert run_model(case_folder(tmp_path, "model_locked"), FC, 0.9)[1] == pytest.approx(
        10 * math.log10(3.2**2 / 100 / 1e-3), abs=1e-3)
    assert spread < 1e-3
    shares = [0.0025 * 2.2 * 2**bit for bit in range(6)]
    tuning = []
    for entry in range(64):
        share = sum(shares[bit] for bit in range(6) if entry >> bit & 1)
        tuning.append(2.06e9 / math.sqrt(1 + share + 0.01 * share**2))
    nearest = min(range(64), key=lambda entry: abs(tuning[entry] - FC))
    assert abs(code - nearest) <= 1


def test_model_bench_fails_when_the_model_slips(tmp_path):
    with pytest.raises(MeasureError):
        run_model(case_folder(tmp_path, "model_slipping"), FC, 0.85)


def test_model_bench_fails_without_parameters(tmp_path):
    with pytest.raises(MeasureError):
        run_model(str(tmp_path), FC, 0.85)
