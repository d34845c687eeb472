import math

import numpy as np
import pytest

from measure.switching import channel_loss_w, closing_voltage, conduction_deg, peak_difference, resistor_loss_w
from measure.netlist import coils, spice_number, top_instance
from measure.waveform import MeasureError, extremes, worst

F0 = 1.9e9
TIME = np.linspace(0, 10 / F0, 20001)
PHASE = 2 * math.pi * F0 * TIME
START, STOP = 2 / F0, 10 / F0


def test_conduction_of_a_sine_around_its_level():
    assert conduction_deg(TIME, np.sin(PHASE), 0.0, START, STOP) == pytest.approx(180, abs=0.5)


def test_conduction_shrinks_with_a_higher_level_and_grows_with_an_offset():
    assert conduction_deg(TIME, np.sin(PHASE), 0.5, START, STOP) == pytest.approx(120, abs=0.5)
    assert conduction_deg(TIME, 0.5 + np.sin(PHASE), 0.0, START, STOP) == pytest.approx(240, abs=0.5)


def test_closing_voltage_reads_the_drain_at_the_rising_edge():
    gate, drain = np.sin(PHASE), np.cos(PHASE)
    assert closing_voltage(TIME, gate, drain, 0.0, START, STOP) == pytest.approx(1.0, abs=1e-3)
    assert closing_voltage(TIME, -gate, drain, 0.0, START, STOP) == pytest.approx(-1.0, abs=1e-3)
    assert closing_voltage(TIME, gate, drain, 0.5, START, STOP) == pytest.approx(math.cos(math.pi / 6), abs=1e-3)


def test_closing_voltage_needs_crossings():
    with pytest.raises(MeasureError):
        closing_voltage(TIME, 0.2 + 0 * TIME, np.cos(PHASE), 0.5, START, STOP)


def test_channel_loss_of_known_waves():
    current = 2e-3 + 0 * TIME
    assert channel_loss_w(TIME, current, 1.5 + 0 * TIME, 0.5 + 0 * TIME, START, STOP) == pytest.approx(2e-3, rel=1e-6)
    assert channel_loss_w(TIME, np.cos(PHASE), 1 + np.cos(PHASE), 0 * TIME, START, STOP) == pytest.approx(0.5, rel=1e-3)
    assert channel_loss_w(TIME, np.sin(PHASE), np.cos(PHASE), 0 * TIME, START, STOP) == pytest.approx(0, abs=1e-3)


def test_resistor_loss_of_a_sine_is_half_its_peak_power():
    assert resistor_loss_w(TIME, np.sin(PHASE), 0 * TIME, 10.0, START, STOP) == pytest.approx(0.05, rel=1e-3)
    assert resistor_loss_w(TIME, 0 * TIME, np.sin(PHASE), 10.0, START, STOP) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError):
        resistor_loss_w(TIME, np.sin(PHASE), 0 * TIME, -10.0, START, STOP)


def test_extremes_inside_the_window_only():
    value = np.sin(PHASE) + np.where(TIME < START, 5.0, 0.0)
    low, high = extremes(TIME, value, START, STOP)
    assert (low, high) == (pytest.approx(-1.0, abs=1e-4), pytest.approx(1.0, abs=1e-4))


def test_worst_in_both_orders():
    assert worst({"p": 1.2, "n": 1.5}) == ("n", 1.5)
    assert worst({"n": 1.5, "p": 1.2}) == ("n", 1.5)
    assert worst({"p": -0.4, "n": -0.2}) == ("n", -0.2)
    assert worst({"n": -0.2, "p": -0.4}) == ("n", -0.2)


def test_garbled_or_missing_input_fails():
    bad = np.sin(PHASE)
    bad[100] = math.nan
    with pytest.raises(MeasureError):
        conduction_deg(TIME, bad, 0.0, START, STOP)
    with pytest.raises(MeasureError):
        channel_loss_w(TIME, np.sin(PHASE)[:-1], np.cos(PHASE), 0 * TIME, START, STOP)
    with pytest.raises(MeasureError):
        extremes(TIME, np.sin(PHASE), START, 20 / F0)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"p": math.nan})


COIL_CASE = """.subckt coil a b l=1.6n q=12 f0=1.88e9
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends coil
.subckt network dp vdr vss
xl_choke dp vdr coil l=2n q=15
.ends network
.subckt top d g vdr vss
xl_gate g gate_mid coil l=7.5n q=15 f0=1.9e9
xon d vdr vss network
xl_tank d vdr coil
.ends top
xdut n1 n2 vdr 0 top
"""


def test_spice_numbers():
    assert spice_number("7.5n") == pytest.approx(7.5e-9)
    assert spice_number("2.2meg") == pytest.approx(2.2e6)
    assert spice_number("1e-9") == pytest.approx(1e-9)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        spice_number("{l}")


def test_coils_carry_their_own_loss_resistance():
    found = {name: (a, b, ohms) for name, a, b, ohms in coils(COIL_CASE, ["xdut"], top_instance(COIL_CASE, "top", "xdut"))}
    assert found["xdut.xl_gate"][:2] == ("n2", "xdut.gate_mid")
    assert found["xdut.xl_gate"][2] == pytest.approx(2 * math.pi * 1.9e9 * 7.5e-9 / 15, rel=1e-6)
    assert found["xdut.xon.xl_choke"] == ("n1", "vdr", pytest.approx(2 * math.pi * 1.88e9 * 2e-9 / 15, rel=1e-6))
    assert found["xdut.xl_tank"][2] == pytest.approx(2 * math.pi * 1.88e9 * 1.6e-9 / 12, rel=1e-6)


def test_coil_without_a_value_or_with_a_bad_one_fails():
    with pytest.raises(MeasureError):
        coils(COIL_CASE.replace("q=15 f0=1.9e9", "q=0 f0=1.9e9"), ["xdut"], top_instance(COIL_CASE, "top", "xdut"))
    with pytest.raises(MeasureError):
        coils(COIL_CASE.replace("l=2n", "l=abc"), ["xdut"], top_instance(COIL_CASE, "top", "xdut"))


def test_peak_difference_from_a_time_on():
    drain = 1 + np.sin(PHASE) + np.where(TIME < START, 3.0, 0.0)
    gate = 0.5 * np.sin(PHASE + math.pi)
    # the two swing in opposite phase, so their difference peaks at 1 + 1.5
    assert peak_difference(TIME, drain, gate, START) == pytest.approx(2.5, abs=1e-3)
    assert peak_difference(TIME, gate, drain, START) == pytest.approx(2.5, abs=1e-3)
    assert peak_difference(TIME, drain, gate, TIME[0]) == pytest.approx(5.5, abs=1e-2)


def test_peak_difference_with_a_garbled_or_late_window_fails():
    broken = np.sin(PHASE)
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        peak_difference(TIME, broken, 0 * TIME, START)
    with pytest.raises(MeasureError):
        peak_difference(TIME, np.sin(PHASE), 0 * TIME, STOP + 1e-9)
