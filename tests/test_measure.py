import math

import numpy as np
import pytest

from measure.frequency import amplitude, first_reach, free_running, frequency, startup_time
from measure.fundamental import fundamental_power_dbm, fundamental_power_w, ripple_pct, settling_db, total_power_w
from measure.lock import is_locked, lock_range, phase_drift, proven_edge, relative_phase, worst_drift
from measure.netlist import devices, peak_terminal_voltage, top_instance
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, headroom, mean_over, read_wrdata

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


# rail ripple

def test_settling_of_a_growing_carrier():
    time, value = carrier_wave(1.0, cycles=200)
    # amplitude doubles from the earlier window to the last, so the power rises by 6.02 dB
    grown = value * np.where(time >= 100 / CARRIER, 2.0, 1.0)
    assert settling_db(time, grown, CARRIER, 40, time[-1], 100 / CARRIER) == pytest.approx(6.02, abs=0.01)
    shrunk = value * np.where(time >= 100 / CARRIER, 0.5, 1.0)
    assert settling_db(time, shrunk, CARRIER, 40, time[-1], 100 / CARRIER) == pytest.approx(-6.02, abs=0.01)
    assert settling_db(time, value, CARRIER, 40, time[-1], 100 / CARRIER) == pytest.approx(0.0, abs=0.005)


def test_settling_needs_an_earlier_window_inside_the_data():
    time, value = carrier_wave(1.0, cycles=60)
    with pytest.raises(MeasureError):
        settling_db(time, value, CARRIER, 40, time[-1], 40 / CARRIER)
    with pytest.raises(MeasureError):
        settling_db(time, value, CARRIER, 40, time[-1], 0.0)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        settling_db(time, broken, CARRIER, 20, time[-1], 20 / CARRIER)


def test_ripple_of_a_rail_with_a_known_carrier():
    time, value = carrier_wave(0.045)
    assert ripple_pct(time, 0.9 + value, CARRIER) == pytest.approx(5.0, rel=1e-3)
    assert ripple_pct(time, 1.8 + value, CARRIER) == pytest.approx(2.5, rel=1e-3)


def test_ripple_ignores_the_second_harmonic():
    time, value = carrier_wave(0.1, 2 * CARRIER, cycles=80)
    assert ripple_pct(time, 0.9 + value, CARRIER) < 0.01


def test_ripple_of_a_rail_at_vss_or_garbled_fails():
    time, value = carrier_wave(0.045)
    with pytest.raises(MeasureError):
        ripple_pct(time, value, CARRIER)
    garbled = 0.9 + value
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        ripple_pct(time, garbled, CARRIER)


# detector headroom

def test_headroom_below_a_limit():
    time = np.linspace(0.0, 10e-9, 101)
    value = np.linspace(0.0, 0.2, 101)
    assert headroom(time, value, 0.6, 0.0, 5e-9) == pytest.approx(0.5, abs=1e-9)
    assert headroom(time, value[::-1], 0.6, 0.0, 5e-9) == pytest.approx(0.4, abs=1e-9)


def test_headroom_goes_negative_past_the_limit():
    time = np.linspace(0.0, 10e-9, 101)
    assert headroom(time, np.full(101, 0.7), 0.6, 0.0, 10e-9) == pytest.approx(-0.1)


def test_headroom_window_outside_the_data_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        headroom(time, np.zeros(101), 0.6, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        headroom(time, np.zeros(101), 0.6, 8e-9, 2e-9)


def test_wrdata_file_round_trip():
    time, signals = read_wrdata("tests/cases/wrdata_two_vectors.txt", ["out", "rfin"])
    assert time[-1] == pytest.approx(3e-9)
    assert signals["rfin"][2] == pytest.approx(-0.5)


# frequency

def test_frequency_and_amplitude_of_known_sine():
    time, value = carrier_wave(0.45, frequency_hz=2.0e9)
    assert frequency(time, value, 0.0) == pytest.approx(2.0e9, rel=1e-4)
    assert amplitude(time, value, 0.0) == pytest.approx(0.45, rel=1e-3)


def test_live_tank_gives_its_frequency():
    time, value = carrier_wave(0.45, frequency_hz=2.0e9, cycles=40)
    found, held = free_running(time, value, 2e-9, 0.1)
    assert found == pytest.approx(2.0e9, rel=1e-4)
    assert held == pytest.approx(0.45, rel=1e-3)


def test_dead_or_decaying_tank_gives_no_frequency():
    time, value = carrier_wave(1.0, frequency_hz=2.1e9, cycles=40)
    # 20 mV ringing of a Q 12 tank, time constant 2Q / omega
    ringing = 0.02 * np.exp(-time * 2 * math.pi * 2.1e9 / 24) * value
    with pytest.raises(MeasureError):
        free_running(time, ringing, 2e-9, 0.1)
    # large but decaying by a fifth over the window
    fading = np.exp(-time / 60e-9) * 0.45 * value
    with pytest.raises(MeasureError):
        free_running(time, fading, 2e-9, 0.1)
    # growing is a live tank
    growing = (1 - 0.5 * np.exp(-time / 10e-9)) * 0.45 * value
    assert free_running(time, growing, 2e-9, 0.1)[0] == pytest.approx(2.1e9, rel=1e-3)


def test_window_outside_the_data_fails():
    time, value = carrier_wave(1.0)
    end = time[-1]
    with pytest.raises(MeasureError):
        fundamental_power_w(time, value, CARRIER, 50.0, 10, end + 5e-9)
    with pytest.raises(MeasureError):
        mean_over(time, value, 0.0, end + 5e-9)
    with pytest.raises(MeasureError):
        mean_over(time, value, end / 2, end / 4)
    with pytest.raises(MeasureError):
        mean_over(time, value, -1e-9, end / 4)
    with pytest.raises(MeasureError):
        total_power_w(time, value, 0.0, 2 * end)
    with pytest.raises(MeasureError):
        amplitude(time, value, end + 1e-9)
    assert mean_over(time, value + 0.25, 0.0, end) == pytest.approx(0.25, abs=1e-3)


def test_frequency_needs_enough_cycles():
    time, value = carrier_wave(0.45, cycles=3)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.0)


# lock detection

FLOOR = 0.1


def test_locked_pair_is_locked():
    time, injection = carrier_wave(0.3, cycles=200)
    _, output = carrier_wave(0.9, cycles=200, phase=0.7)
    lock = is_locked(time, output, injection, CARRIER, 20e-9, FLOOR, CARRIER + 5e6)
    assert lock.locked and abs(lock.drift) < 1e-3
    assert lock.least_amplitude == pytest.approx(0.9, rel=1e-3)


def sine(time, amplitude_v, frequency_hz):
    return amplitude_v * np.sin(2 * math.pi * frequency_hz * time)


def test_slipping_phase_is_flagged():
    time, injection = carrier_wave(0.3, cycles=200)
    output = sine(time, 0.9, CARRIER + 5e6)
    lock = is_locked(time, output, injection, CARRIER, 20e-9, FLOOR, CARRIER + 5e6)
    assert not lock.locked
    # 5 MHz of beat over about 80 ns turns the phase by about 2.5 rad, forwards
    assert lock.drift == pytest.approx(2 * math.pi * 5e6 * 80e-9, rel=0.15)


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
        is_locked(time, output, np.zeros_like(output), CARRIER, 20e-9, FLOOR, CARRIER + 5e6)
    with pytest.raises(MeasureError):
        is_locked(time, output, output[:-5], CARRIER, 20e-9, FLOOR, CARRIER + 5e6)


def test_negative_carrier_fails():
    time, output = carrier_wave(0.9, cycles=40)
    with pytest.raises(MeasureError):
        relative_phase(time, output, output, -CARRIER, 5e-9)
    with pytest.raises(MeasureError):
        relative_phase(time, output, output, 0.0, 5e-9)


def test_small_copy_of_the_injection_is_not_locked():
    time, injection = carrier_wave(0.3, cycles=200)
    copy = injection / 300
    lock = is_locked(time, copy, injection, CARRIER, 20e-9, FLOOR, CARRIER + 5e6)
    assert not lock.locked and abs(lock.drift) < 1e-6
    assert lock.least_amplitude == pytest.approx(1e-3, rel=1e-2)


def test_free_tank_near_the_carrier_is_not_locked():
    # 4.4 MHz off over 12.8 ns turns 0.35 rad, which the plain limit passed
    time, injection = carrier_wave(0.3, cycles=80)
    output = sine(time, 0.9, CARRIER + 4.4e6)
    start = time[-1] - 12.8e-9 - 8 / CARRIER
    lock = is_locked(time, output, injection, CARRIER, start, FLOOR, CARRIER + 4.4e6)
    assert not lock.locked
    assert lock.bound_hz == pytest.approx(4.4e6 / 3, rel=0.2)


def test_span_too_short_for_the_distance_fails():
    time, injection = carrier_wave(0.3, cycles=80)
    output = sine(time, 0.9, CARRIER + 0.05e6)
    with pytest.raises(MeasureError):
        is_locked(time, output, injection, CARRIER, time[-1] - 12e-9, FLOOR, CARRIER + 0.05e6)


def adler_run(detuning_hz, half_range_hz, phase0, stop=120e-9, steps=96):
    """Injection and output whose phase follows Adler's equation at the given detuning."""
    count = int(stop * CARRIER * steps)
    time = np.linspace(0.0, stop, count + 1)
    step = time[1]
    phase = np.empty_like(time)
    phase[0] = phase0
    slope = lambda value: 2 * math.pi * (detuning_hz - half_range_hz * math.sin(value))
    for index in range(count):
        value = phase[index]
        k1 = slope(value)
        k2 = slope(value + 0.5 * step * k1)
        k3 = slope(value + 0.5 * step * k2)
        k4 = slope(value + step * k3)
        phase[index + 1] = value + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    injection = 0.3 * np.sin(2 * math.pi * CARRIER * time)
    output = 0.9 * np.sin(2 * math.pi * CARRIER * time + phase)
    return time, output, injection


def test_adler_lock_inside_the_range_proves_an_edge():
    half = 40e6
    time, output, injection = adler_run(0.9 * half, half, 0.0)
    lock = is_locked(time, output, injection, CARRIER, 60e-9, FLOOR, CARRIER + 0.9 * half)
    assert lock.locked
    edge = proven_edge(0.9 * half, lock)
    assert 0.85 * half < edge < 0.9 * half


def test_adler_just_outside_the_range_never_overstates():
    # outside the edge the phase lingers near pi/2; wherever that falls in the
    # span, an edge proven by a run that reads locked stays inside the true range
    half = 40e6
    passed = 0
    for detuning in (half + 0.2e6, half + 0.75e6):
        for phase0 in np.linspace(-3.0, 3.0, 13):
            time, output, injection = adler_run(detuning, half, phase0)
            lock = is_locked(time, output, injection, CARRIER, 60e-9, FLOOR, CARRIER + detuning)
            if lock.locked:
                passed += 1
                assert proven_edge(detuning, lock) <= half
    assert passed > 0


def test_lock_range_needs_both_sides():
    assert lock_range(38e6, 36e6) == pytest.approx(74e6)
    assert lock_range(36e6, 38e6) == pytest.approx(74e6)
    with pytest.raises(MeasureError):
        lock_range(38e6, None)
    with pytest.raises(MeasureError):
        lock_range(None, 38e6)
    with pytest.raises(MeasureError):
        lock_range(38e6, -1e6)


def test_slipped_run_proves_no_edge():
    time, injection = carrier_wave(0.3, cycles=200)
    output = sine(time, 0.9, CARRIER + 5e6)
    lock = is_locked(time, output, injection, CARRIER, 20e-9, FLOOR, CARRIER + 5e6)
    with pytest.raises(MeasureError):
        proven_edge(5e6, lock)


# start-up

def test_first_reach_of_growing_wave():
    time = np.linspace(0, 100e-9, 20001)
    envelope = np.minimum(1.0, 1e-4 * np.exp(time / 5e-9))
    wave = envelope * np.sin(2 * math.pi * CARRIER * time)
    reach = first_reach(time, wave, 0.9)
    # the envelope reaches 0.9 at 5 ns * ln(9000) = 45.5 ns; a peak follows within a cycle
    assert 45.5e-9 <= reach <= 45.5e-9 + 1 / CARRIER


def growing_wave(tau, noise=1e-4, stop=120e-9):
    time = np.linspace(0, stop, 40001)
    envelope = np.minimum(0.6, noise * np.exp(time / tau))
    return time, envelope * np.sin(2 * math.pi * CARRIER * time)


def test_startup_time_of_a_slow_oscillator():
    time, wave = growing_wave(8e-9)
    # 0.54 V of 0.6 V is reached at 8 ns * ln(5400) = 68.8 ns
    reach, settled = startup_time(time, wave, 20e-9, 0.1)
    assert settled == pytest.approx(0.6, rel=1e-3)
    assert 68.8e-9 <= reach <= 68.8e-9 + 1 / CARRIER


def test_dead_oscillator_fails_startup():
    # seeded noise with no growth, which read 2.5 ns against its own settled level
    generator = np.random.default_rng(7)
    time = np.linspace(0, 120e-9, 40001)
    noise = 2e-6 * generator.standard_normal(time.size)
    with pytest.raises(MeasureError):
        startup_time(time, noise, 20e-9, 0.1)
    decaying = 0.05 * np.exp(-time / 5e-9) * np.sin(2 * math.pi * CARRIER * time)
    with pytest.raises(MeasureError):
        startup_time(time, decaying, 20e-9, 0.1)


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


def test_sweep_is_read_by_its_scale_and_a_sweep_is_not_a_transient(tmp_path):
    table = np.array([[0.0, 1e-6], [0.1, 3e-6], [0.2, 2e-6], [0.3, 5e-6]])
    write_raw(tmp_path / "sweep.raw", ["v(v-sweep)", "i(vvdr)"], table)
    plots = read_raw(tmp_path / "sweep.raw", scale="v(v-sweep)")
    assert vector(plots, "i(vvdr)")[3] == 5e-6
    with pytest.raises(MeasureError, match="not a transient"):
        read_raw(tmp_path / "sweep.raw")
    write_raw(tmp_path / "tran.raw", ["time", "v(a)"], table)
    with pytest.raises(MeasureError, match="not a sweep"):
        read_raw(tmp_path / "tran.raw", scale="v(v-sweep)")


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


NESTED_CASE = """.subckt stage in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xw out vss cparasitic c=1f
.ends stage
.subckt chain a z vdd vss
xs1 a mid vdd vss stage
xs2 mid z vdd vss stage
xmh z a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends chain
xdut n1 n2 vdd 0 chain
"""


def test_devices_below_nested_cells_are_found():
    found = devices(NESTED_CASE, ["xdut"], {"sg13_lv_nmos", "sg13_lv_pmos"}, top_instance(NESTED_CASE, "chain", "xdut"))
    assert found == [
        ("xdut.xs1.xmn", ["xdut.mid", "n1", "0", "0"]),
        ("xdut.xs1.xmp", ["xdut.mid", "n1", "vdd", "vdd"]),
        ("xdut.xs2.xmn", ["n2", "xdut.mid", "0", "0"]),
        ("xdut.xs2.xmp", ["n2", "xdut.mid", "vdd", "vdd"]),
    ]


def test_a_cell_without_the_model_fails():
    with pytest.raises(MeasureError):
        devices(NESTED_CASE, ["xdut", "xs1"], {"sg13_hv_nmos"}, top_instance(NESTED_CASE, "chain", "xdut"))


def test_peak_terminal_voltage_picks_the_worst_device_in_both_orders():
    time = np.linspace(0, 1e-9, 5)
    plots = {"time": time, "v(n1)": np.full(5, 1.4), "v(n2)": np.full(5, 0.2), "v(xdut.xc.tail)": np.full(5, 0.1)}
    first = [("a", ["n2", "xdut.xc.tail"]), ("b", ["n1", "0"])]
    assert peak_terminal_voltage(plots, first) == pytest.approx((1.4, "b"))
    assert peak_terminal_voltage(plots, first[::-1]) == pytest.approx((1.4, "b"))
    with pytest.raises(MeasureError):
        peak_terminal_voltage(plots, [("c", ["n3", "0"])])
