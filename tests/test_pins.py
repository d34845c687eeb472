import importlib.util
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure.pins import (capacitance, compliance, digital_inputs, edges, figure_names, input_impedance,
                          output_resistance, read_ac_table, return_loss_db, settled_levels, subcircuit_ports,
                          transition_times)
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pins"
INPUTS = ["b5", "b4", "b3", "b2", "b1", "b0", "osc_en", "inj_en", "pa_en", "ps_en"]
PORTS = "vdd vss vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk"

spec = importlib.util.spec_from_file_location("pins_record", ROOT / "doc" / "pins.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def ac_rows(frequencies, *vectors):
    # wrdata repeats the frequency before each complex vector
    return [[value for vector in vectors for value in (frequency, vector[index].real, vector[index].imag)]
            for index, frequency in enumerate(frequencies)]


# ports

def test_logic_inputs_of_the_port_list():
    text = f"* top\n.subckt antil {PORTS}\nx1 a b c\n.ends antil\n"
    assert digital_inputs(subcircuit_ports(text, "antil")) == INPUTS


def test_unknown_port_or_no_input_fails():
    with pytest.raises(MeasureError):
        digital_inputs(PORTS.split() + ["step2"])
    with pytest.raises(MeasureError):
        digital_inputs(["vdd", "vss", "rfin", "psclk"])
    with pytest.raises(MeasureError):
        subcircuit_ports(".subckt other a b\n.ends other\n", "antil")


def test_figure_names_cover_every_pin():
    names = figure_names(["b0", "osc_en"])
    assert {"rfin_r_ohm_1850", "rfin_x_ohm_1880", "rfin_return_loss_db_1910"} <= set(names)
    assert {"b0_low_ff", "b0_high_ff", "osc_en_low_ff", "osc_en_high_ff"} <= set(names)
    assert {"psclk_rise_ps", "psclk_high_ohm", "ibias_v", "ibias_least_v"} <= set(names)
    assert len(names) == len(set(names))


# ac tables

def test_ac_table_reads_complex_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ac_rows([1.85e9, 1.91e9], [1 - 0.5j, 0.9 + 0.1j], [2e-3 + 1e-3j, -1e-4 - 3e-3j]))
    frequency, (voltage, current) = read_ac_table(path, 2)
    assert frequency == pytest.approx([1.85e9, 1.91e9])
    assert voltage == pytest.approx([1 - 0.5j, 0.9 + 0.1j])
    assert current == pytest.approx([2e-3 + 1e-3j, -1e-4 - 3e-3j])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_ac_table_fails(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, [row[:5] for row in ac_rows([1e8], [1 + 0j], [1j])])
    with pytest.raises(MeasureError):
        read_ac_table(path, 2)
    write_table(path, ac_rows([1e8], [1 + 0j], [1j]))
    with pytest.raises(MeasureError):
        read_ac_table(path, 3)
    write_table(path, [[1e8, 1, 0, 2e8, 0, 1]])
    with pytest.raises(MeasureError):
        read_ac_table(path, 2)
    write_table(path, [[1e8, math.nan, 0, 1e8, 0, 1]])
    with pytest.raises(MeasureError):
        read_ac_table(path, 2)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_ac_table(path, 2)
    with pytest.raises(MeasureError):
        read_ac_table(tmp_path / "missing.txt", 2)


# impedance and return loss

def test_known_impedance_and_return_loss():
    impedance = np.array([50 - 100j, 100 + 0j])
    voltage = np.array([0.8 + 0.1j, 0.5 - 0.2j])
    found = input_impedance(voltage, voltage / impedance)
    assert found == pytest.approx(impedance)
    # |gamma| of 1/sqrt(2) and 1/3
    assert return_loss_db(found) == pytest.approx([10 * math.log10(2), 20 * math.log10(3)], rel=1e-9)


def test_current_of_the_wrong_sign_fails():
    voltage = np.array([1.0 + 0j])
    with pytest.raises(MeasureError):
        input_impedance(voltage, -voltage / (50 - 100j))


def test_missing_or_zero_voltage_fails():
    with pytest.raises(MeasureError):
        input_impedance(np.array([0j]), np.array([1j]))
    with pytest.raises(MeasureError):
        input_impedance(np.array([]), np.array([]))


# gate loads

def test_known_capacitance_with_loss():
    frequency = np.array([1e8])
    voltage = np.array([0.98 - 0.11j])
    current = (2e-6 + 2j * math.pi * 1e8 * 180e-15) * voltage
    assert capacitance(voltage, current, frequency)[0] * 1e15 == pytest.approx(180, rel=1e-9)
    assert capacitance(voltage, current, 2 * frequency)[0] * 1e15 == pytest.approx(90, rel=1e-9)


def test_pin_that_is_not_capacitive_fails():
    voltage = np.array([1.0 + 0j])
    with pytest.raises(MeasureError):
        capacitance(voltage, -2j * math.pi * 1e8 * 180e-15 * voltage, [1e8])
    with pytest.raises(MeasureError):
        capacitance(voltage, 1e-3 * voltage, [1e8])


# PSCLK edges and levels

def square(high, low, rise, fall, period=8e-9, periods=3, step=5e-12):
    """Trapezoid starting low, linear edges whose 10 to 90% times are `rise` and `fall`."""
    time = np.arange(0.0, periods * period, step)
    phase = np.mod(time, period)
    ramp_up, ramp_down = rise / 0.8, fall / 0.8
    start, stop = 0.1 * period, 0.6 * period
    value = np.where(phase < start, low,
                     np.where(phase < start + ramp_up, low + (high - low) * (phase - start) / ramp_up,
                              np.where(phase < stop, high,
                                       np.where(phase < stop + ramp_down,
                                                high - (high - low) * (phase - stop) / ramp_down, low))))
    return time, value


def test_known_rise_and_fall_times():
    time, value = square(1.2, 0.0, 180e-12, 120e-12)
    rise, fall = transition_times(time, value, 1.2)
    assert rise * 1e12 == pytest.approx(180, rel=1e-3)
    assert fall * 1e12 == pytest.approx(120, rel=1e-3)


def test_edge_that_turns_back_is_not_counted():
    time = np.linspace(0, 4e-9, 401)
    value = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 4e-9], [0, 0, 0.6, 0.0, 1.2, 1.2, 1.2])
    rises, falls = edges(time, value, 0.12, 1.08)
    assert len(rises) == 1 and rises[0][0] > 2e-9
    assert falls == []
    with pytest.raises(MeasureError):
        transition_times(time, value, 1.2)

    # a dip from high that turns back is neither a fall nor a rise
    value = np.interp(time, [0, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 3.5e-9], [0, 1.2, 1.2, 0.6, 1.2, 1.2, 0])
    rises, falls = edges(time, value, 0.12, 1.08)
    assert len(rises) == 1 and rises[0][1] < 1e-9
    assert len(falls) == 1 and falls[0][0] > 3e-9


def test_known_output_resistance_at_each_level():
    rail, test, resistance = 1.2, 0.6, 20e3
    high_ohm, low_ohm = 650.0, 450.0
    loaded_high = rail - (rail - test) * high_ohm / (high_ohm + resistance)
    loaded_low = test * low_ohm / (low_ohm + resistance)
    time, unloaded = square(rail, 0.0, 180e-12, 120e-12)
    _, loaded = square(loaded_high, loaded_low, 180e-12, 120e-12)
    high, low = settled_levels(time, unloaded, rail)
    assert (high, low) == pytest.approx((rail, 0.0), abs=1e-12)
    high_loaded, low_loaded = settled_levels(time, loaded, rail)
    assert high_loaded == pytest.approx(loaded_high, abs=1e-12)
    assert output_resistance(high_loaded, high, test, resistance) == pytest.approx(high_ohm, rel=1e-6)
    assert output_resistance(low_loaded, low, test, resistance) == pytest.approx(low_ohm, rel=1e-6)


def test_level_outside_the_divider_fails():
    with pytest.raises(MeasureError):
        output_resistance(0.5, 1.2, 0.6, 20e3)
    with pytest.raises(MeasureError):
        output_resistance(1.2, 1.2, 0.6, 20e3)


def test_missing_phase_fails():
    time = np.linspace(0, 4e-9, 401)
    value = np.interp(time, [0, 1e-9, 1.2e-9, 4e-9], [0, 0, 1.2, 1.2])
    with pytest.raises(MeasureError):
        settled_levels(time, value, 1.2)
    with pytest.raises(MeasureError):
        settled_levels(time, np.full(time.size, np.nan), 1.2)


# IBIAS compliance

def diode_sweep(knee=None):
    current = np.arange(0, 151) * 1e-6
    voltage = 0.45 + 0.03 * np.log1p(current / 2e-6)
    tail = 45 * current
    if knee is not None:
        # a tail that holds its value above the knee voltage and falls linearly below it
        tail = np.where(voltage >= knee, 4.5e-3, 4.5e-3 * (1 - 4 * (knee - voltage)))
    return voltage, current, tail


def test_known_compliance_of_a_linear_mirror():
    voltage, current, tail = diode_sweep()
    pin, held, least = compliance(voltage, current, tail)
    assert pin == pytest.approx(0.45 + 0.03 * math.log(51), rel=1e-9)
    assert held == pytest.approx(4.5e-3, rel=1e-9)
    assert least == pytest.approx(0.45 + 0.03 * math.log(46), rel=1e-9)


def test_known_compliance_of_a_mirror_with_a_knee():
    voltage, current, tail = diode_sweep(knee=0.5)
    pin, held, least = compliance(voltage, current, tail)
    assert held == pytest.approx(4.5e-3, rel=1e-9)
    # 90% at 25 mV under the knee
    assert least == pytest.approx(0.475, rel=1e-9)


def test_sweep_short_of_the_nominal_current_fails():
    voltage, current, tail = diode_sweep()
    with pytest.raises(MeasureError):
        compliance(voltage[:90], current[:90], tail[:90])


def test_garbled_sweep_fails():
    voltage, current, tail = diode_sweep()
    with pytest.raises(MeasureError):
        compliance(voltage[::-1], current, tail)
    folded = voltage.copy()
    folded[120] = folded[119] - 1e-3
    with pytest.raises(MeasureError):
        compliance(folded, current, tail)
    with pytest.raises(MeasureError):
        compliance(voltage, current, np.full(tail.size, 4.5e-3))
    with pytest.raises(MeasureError):
        compliance(voltage, current, -tail)
    broken = tail.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        compliance(voltage, current, broken)


# bench configuration

def bench_cells(path, name):
    with open(ROOT / path, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    return [bench for bench in benches if bench["name"] == name][0]["cell"]


def test_pins_bench_has_the_cells_of_the_pa_bench():
    assert bench_cells("bench/pins.toml", "pins") == bench_cells("signoff/antil.toml", "pa")


# record writer

@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "pins"
    shutil.copytree(CASE, copy)
    return copy


def write(case, *extra):
    output = case / "pins.md"
    code = record.main([str(case), "--command", "signoff sim bench/pins.toml pins --corner typical",
                        "--commit", "abc1234", "--inputs", ",".join(INPUTS), "--into", str(output), *extra])
    return code, output


def log_of(case, corner="typical"):
    return case / "spec" / "pins" / corner / "command.log"


def test_record_of_the_case(case):
    code, output = write(case)
    assert code == 0
    text = output.read_text()
    figures = record.read_log(log_of(case))
    assert text.startswith("# Pin loads and drives\n")
    assert "Generated by doc/pins.py" in text and "`signoff sim bench/pins.toml pins --corner typical`" in text
    assert "abc1234" in text and "driver core extracted" in text
    assert f"| B5 | high | fF | {record.number(figures['b5_high_ff'])} |" in text
    assert f"| PS_EN | low | fF | {record.number(figures['ps_en_low_ff'])} |" in text
    assert f"| 1.91 | return loss | dB | {record.number(figures['rfin_return_loss_db_1910'])} |" in text
    assert f"| output resistance, low | ohm | {record.number(figures['psclk_low_ohm'])} |" in text


def test_record_with_a_missing_figure_writes_nothing(case):
    log = log_of(case)
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("pa_en_high_ff")))
    code, output = write(case)
    assert code == 1
    assert not output.exists()


def test_record_with_a_garbled_figure_writes_nothing(case):
    log = log_of(case)
    log.write_text(log.read_text().replace("psclk_rise_ps = ", "psclk_rise_ps = x"))
    code, output = write(case)
    assert code == 1
    assert not output.exists()


def test_record_with_a_figure_printed_twice_writes_nothing(case):
    log = log_of(case)
    log.write_text(log.read_text() + "ibias_v = 0.6\n")
    code, output = write(case)
    assert code == 1
    assert not output.exists()


def test_record_of_a_corner_that_was_not_run_writes_nothing(case):
    code, output = write(case, "--corner", "typical,slow_hot")
    assert code == 1
    assert not output.exists()
