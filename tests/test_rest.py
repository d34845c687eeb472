import numpy as np
import pytest

from bench import rest
from measure.waveform import MeasureError


def ramp(first_ma, last_ma, stop=30e-9, points=301):
    # source current is negative while the supply delivers
    time = np.linspace(0.0, stop, points)
    return time, -1e-3 * np.linspace(first_ma, last_ma, points)


def test_known_mean_current():
    time, current = ramp(1.0, 4.0)
    assert rest.supply_current(time, current, 15e-9, 30e-9) == pytest.approx(3.25e-3, rel=1e-3)


def test_sign_follows_the_supply():
    time, current = ramp(-2.0, -2.0)
    assert rest.supply_current(time, current, 15e-9, 30e-9) == pytest.approx(-2.0e-3, rel=1e-3)


def test_vdd_pin_leaves_out_the_logic_supply():
    time = np.linspace(0, 10e-9, 11)
    # 300 uA from the board, 100 uA of it passed on to IBIAS through vdig
    plots = {"time": time, "i(vvdd)": np.full(11, -300e-6), "i(vdig)": np.full(11, -100e-6)}
    assert rest.supply_current(time, rest.vdd_pin_current(plots), 0, 10e-9) == pytest.approx(200e-6)
    with pytest.raises(MeasureError):
        rest.vdd_pin_current({"time": time, "i(vvdd)": np.full(11, -300e-6)})


def test_window_outside_the_run_or_reversed_fails():
    time, current = ramp(1.0, 1.0)
    with pytest.raises(MeasureError):
        rest.supply_current(time, current, 15e-9, 40e-9)
    with pytest.raises(MeasureError):
        rest.supply_current(time, current, 30e-9, 15e-9)


def gate_pulse(high_from, high_to, stop=200e-9, points=2001, level=2.5):
    time = np.linspace(0.0, stop, points)
    return time, np.where((time >= high_from) & (time < high_to), level, 0.0)


def test_gate_settle_from_the_event():
    time, gate = gate_pulse(20e-9, 60e-9)
    quiet = np.zeros_like(time)
    assert rest.gate_settle(time, [gate, quiet], 25e-9) == pytest.approx(35e-9, abs=0.2e-9)
    assert rest.gate_settle(time, [quiet, gate], 25e-9) == pytest.approx(35e-9, abs=0.2e-9)


def test_gate_settle_takes_the_later_gate_in_both_orders():
    time, early = gate_pulse(20e-9, 40e-9)
    _, late = gate_pulse(20e-9, 90e-9)
    assert rest.gate_settle(time, [early, late], 25e-9) == pytest.approx(65e-9, abs=0.2e-9)
    assert rest.gate_settle(time, [late, early], 25e-9) == pytest.approx(65e-9, abs=0.2e-9)


def test_quiet_gates_settle_at_once():
    time, _ = gate_pulse(0, 0)
    assert rest.gate_settle(time, [np.full(time.size, 0.05)], 25e-9) == 0.0


def test_gate_high_at_the_end_fails():
    time, gate = gate_pulse(20e-9, 1.0)
    with pytest.raises(MeasureError):
        rest.gate_settle(time, [gate], 25e-9)


def test_gate_settle_with_a_garbled_gate_fails():
    time, gate = gate_pulse(20e-9, 60e-9)
    with pytest.raises(MeasureError):
        rest.gate_settle(time, [gate[:-3]], 25e-9)


def test_falling_crossing_of_a_known_ramp():
    time = np.linspace(0.0, 40e-9, 401)
    vdd = np.clip(1.32 - (time - 25e-9) / 10e-9 * 1.32, 0.0, 1.32)
    assert rest.falling_crossing(time, vdd, 0.7) == pytest.approx(25e-9 + (0.62 / 1.32) * 10e-9, abs=0.05e-9)


def test_rising_wave_has_no_falling_crossing():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(MeasureError):
        rest.falling_crossing(time, time / 40e-9 * 1.32, 0.7)


def test_fixture_drives_high_pins_from_the_logic_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    case = rest.Case("trial", ("pa_en",), 30e-9, vpd=False, falling_pins=("osc_en",))
    text = open(rest.fixture(case, str(tmp_path))).read()
    assert "rpin_pa_en dvdd pa_en 1k" in text
    assert "rpin_b5 0 b5 1k" in text
    assert "vpin_osc_en sosc_en 0 pwl(" in text
    assert "vvpd vpd_board 0 0" in text
    assert "xpkg_vdr vdr_board vdr package" in text
