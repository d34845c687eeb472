import math

import numpy as np
import pytest

from measure.frequency import amplitude, first_reach, frequency
from measure.fundamental import fundamental_power_dbm, fundamental_power_w, total_power_w
from measure.lock import adler_half_range, is_locked, phase_drift, worst_drift
from measure.netlist import devices, peak_terminal_voltage, top_instance
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, read_wrdata

CARRIER = 1.88e9


def carrier_wave(amplitude_v, frequency_hz=CARRIER, cycles=40, phase=0.0, steps=97):
    # uneven steps, as a transient writes them
    count = cycles * steps
    base = np.linspace(0.0, cycles / frequency_hz, count)
    jitter = np.sin(np.arange(count) * 1.7) * 0.3 / (steps * frequency_hz)
    time = np.sort(base + jitter)
    time[0], time[-1] = 0.0, cycles / frequency_hz
    return time, amplitude_v * np.sin(2 * math.pi * frequency_hz * time + phase)


# fundamental power

def test_known_sine_power():
    time, value = carrier_wave(1.0)
    assert fundamental_power_w(time, value, CARRIER) == pytest.approx(0.01, rel=1e-3)
    assert fundamental_power_dbm(time, value, CARRIER) == pytest.approx(10.0, abs=0.01)


def test_power_scales_with_square_of_amplitude():
    time, value = carrier_wave(2.0)
    assert fundamental_power_w(time, value, CARRIER) == pytest.approx(0.04, rel=1e-3)


def test_harmonics_and_offset_are_rejected():
    time, value = carrier_wave(1.0)
    value = value + 0.8 + 0.5 * np.sin(2 * math.pi * 3 * CARRIER * time)
    assert fundamental_power_dbm(time, value, CARRIER) == pytest.approx(10.0, abs=0.02)
    total = total_power_w(time, value, 0.0, time[-1])
    assert total == pytest.approx((0.5 + 0.64 + 0.125) / 50, rel=1e-2)


def test_wrong_load_or_frequency_changes_the_answer():
    time, value = carrier_wave(1.0)
    assert fundamental_power_w(time, value, CARRIER, load_ohm=25) == pytest.approx(0.02, rel=1e-3)
    assert fundamental_power_w(time, value, CARRIER / 2) < 1e-5


def test_power_of_garbled_input_fails():
    time, value = carrier_wave(1.0)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        fundamental_power_w(time, broken, CARRIER)
    with pytest.raises(MeasureError):
        fundamental_power_w(time[::-1], value, CARRIER)
    with pytest.raises(MeasureError):
        fundamental_power_w(time[:3], value[:3], CARRIER)
    with pytest.raises(MeasureError):
        fundamental_power_w(time, value[:-1], CARRIER)
    with pytest.raises(MeasureError):
        fundamental_power_dbm(time, 0 * value, CARRIER)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["out"])


def test_wrdata_file_round_trip():
    time, signals = read_wrdata("tests/cases/wrdata_two_vectors.txt", ["out", "rfin"])
    assert time[-1] == pytest.approx(3e-9)
    assert signals["rfin"][2] == pytest.approx(-0.5)


# frequency

def test_frequency_and_amplitude_of_known_sine():
    time, value = carrier_wave(0.45, frequency_hz=2.0e9)
    assert frequency(time, value, 0.0) == pytest.approx(2.0e9, rel=1e-4)
    assert amplitude(time, value, 0.0) == pytest.approx(0.45, rel=1e-3)


def test_frequency_needs_enough_cycles():
    time, value = carrier_wave(0.45, cycles=3)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0)


# lock detection

def test_locked_pair_is_locked():
    time, injection = carrier_wave(0.3, cycles=200)
    _, output = carrier_wave(0.9, cycles=200, phase=0.7)
    locked, drift = is_locked(time, output, injection, CARRIER, start=20e-9)
    assert locked and abs(drift) < 1e-3


def sine(time, amplitude_v, frequency_hz):
    return amplitude_v * np.sin(2 * math.pi * frequency_hz * time)


def test_slipping_phase_is_flagged():
    time, injection = carrier_wave(0.3, cycles=200)
    output = sine(time, 0.9, CARRIER + 5e6)
    locked, drift = is_locked(time, output, injection, CARRIER, start=20e-9)
    assert not locked
    # 5 MHz of beat over about 80 ns turns the phase by about 2.5 rad, forwards
    assert drift == pytest.approx(2 * math.pi * 5e6 * 80e-9, rel=0.15)


def test_drift_sign_follows_the_detuning():
    time, injection = carrier_wave(0.3, cycles=200)
    above = sine(time, 0.9, CARRIER + 5e6)
    below = sine(time, 0.9, CARRIER - 5e6)
    assert phase_drift(time, above, injection, CARRIER, 20e-9) > 1.0
    assert phase_drift(time, below, injection, CARRIER, 20e-9) < -1.0


def test_worst_drift_in_both_orders():
    assert worst_drift([0.1, -0.6, 0.3]) == -0.6
    assert worst_drift([0.3, -0.6, 0.1]) == -0.6
    assert worst_drift([0.2, 0.5]) == 0.5
    assert worst_drift([0.5, 0.2]) == 0.5
    with pytest.raises(MeasureError):
        worst_drift([])


def test_missing_injection_fails():
    time, output = carrier_wave(0.9, cycles=200)
    with pytest.raises(MeasureError):
        is_locked(time, output, np.zeros_like(output), CARRIER, 20e-9)
    with pytest.raises(MeasureError):
        is_locked(time, output, output[:-5], CARRIER, 20e-9)


def test_adler_estimate():
    assert adler_half_range(10e6, math.asin(0.25)) == pytest.approx(40e6)
    with pytest.raises(MeasureError):
        adler_half_range(10e6, 0.0)


# start-up

def test_first_reach_of_growing_wave():
    time = np.linspace(0, 100e-9, 20001)
    envelope = np.minimum(1.0, 1e-4 * np.exp(time / 5e-9))
    wave = envelope * np.sin(2 * math.pi * CARRIER * time)
    reach = first_reach(time, wave, 0.9)
    # the envelope reaches 0.9 at 5 ns * ln(9000) = 45.5 ns; a peak follows within a cycle
    assert 45.5e-9 <= reach <= 45.5e-9 + 1 / CARRIER


def test_first_reach_never_reached_fails():
    time, value = carrier_wave(0.5)
    with pytest.raises(MeasureError):
        first_reach(time, value, 0.9)


# raw files

def write_raw(path, names, table, cut=0):
    header = (
        "Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {table.shape[0]}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    body = table.astype("<f8").tobytes()
    path.write_bytes(header.encode() + body[: len(body) - cut])


def test_raw_file_is_read_by_name(tmp_path):
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 0.5, 3.0], [3e-9, 0.0, 3.5]])
    write_raw(tmp_path / "case.raw", ["time", "v(a)", "v(xdut.tp)"], table)
    plots = read_raw(tmp_path / "case.raw")
    assert vector(plots, "xdut.tp")[2] == 3.0
    assert vector(plots, "a")[1] == 1.5
    with pytest.raises(MeasureError):
        vector(plots, "b")


def test_cut_or_missing_raw_file_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 0.5], [3e-9, 0.0]])
    write_raw(tmp_path / "cut.raw", ["time", "v(a)"], table, cut=8)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Points: 1\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")


# device terminals

CORE_CASE = """.subckt core tp tn vdd vss
xm1 tp tn tail vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 tn tp tail vss sg13_lv_nmos w=1u
+ l=0.13u ng=1
xr1 tail vss vss rppd w=1u l=1u
.ends core
.subckt top a b vdd vss
xc a b vdd vss core
.ends top
xdut n1 n2 vdd 0 top
"""


def test_device_terminals_are_resolved_through_the_hierarchy():
    found = devices(CORE_CASE, ["xdut", "xc"], {"sg13_lv_nmos"}, top_instance(CORE_CASE, "top", "xdut"))
    assert found == [
        ("xdut.xc.xm1", ["n1", "n2", "xdut.xc.tail", "0"]),
        ("xdut.xc.xm2", ["n2", "n1", "xdut.xc.tail", "0"]),
    ]


def test_peak_terminal_voltage_picks_the_worst_device_in_both_orders():
    time = np.linspace(0, 1e-9, 5)
    plots = {"time": time, "v(n1)": np.full(5, 1.4), "v(n2)": np.full(5, 0.2), "v(xdut.xc.tail)": np.full(5, 0.1)}
    first = [("a", ["n2", "xdut.xc.tail"]), ("b", ["n1", "0"])]
    assert peak_terminal_voltage(plots, first) == pytest.approx((1.4, "b"))
    assert peak_terminal_voltage(plots, first[::-1]) == pytest.approx((1.4, "b"))
    with pytest.raises(MeasureError):
        peak_terminal_voltage(plots, [("c", ["n3", "0"])])
