"""Loads and drives that an integrator sees at the pins of antil, at one corner."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import ROOT, STEP, Bench, expand
from measure.pins import (CARRIERS, capacitance, carrier_tag, compliance, digital_inputs, figure_names,
                          input_impedance, output_resistance, read_ac_table, return_loss_db, settled_levels,
                          subcircuit_ports, transition_times)
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, read_wrdata

CODE = 31
TRANSMIT = {"osc": 1, "inj": 1, "pa": 1, "ps": 0}
CALIBRATE = {"osc": 1, "inj": 0, "pa": 0, "ps": 1}
QUIET = ["vrf srf 0 0", "rrf srf rfin 50"]

# the loads are flat within 1% from 10 MHz to 1 GHz
GATE_FREQUENCY = 100e6
PIN_RESISTANCE = 1e3

WIRE_FF = 50
# draws about 30 uA from PSCLK, so the level moves by 1 to 2% of the rail
TEST_RESISTANCE = 20e3
# the second PSCLK period ends inside the run at every corner, so edges and levels are read after start-up
PSCLK_STOP = 24e-9

BIAS_NOMINAL = 100e-6
BIAS_SHARE = 0.9
BIAS_SWEEP = "dc iib 0 150e-6 1e-6"


def level(pin, state):
    if pin.startswith("b") and pin[1:].isdigit():
        return (CODE >> int(pin[1:])) & 1
    key = pin[:-len("_en")]
    if key not in state:
        raise MeasureError(f"no level is set for {pin}")
    return state[key]


def rfin(bench):
    control = [f"ac lin {len(CARRIERS)} {CARRIERS[0]:.6g} {CARRIERS[-1]:.6g}", "wrdata pins_rfin.txt v(rfin) i(vrf)"]
    bench.simulate("pins_rfin", {"code": CODE, **TRANSMIT}, ["vrf srf 0 dc 0 ac 1", "rrf srf rfin 50"], control)
    frequency, (voltage, current) = read_ac_table(os.path.join(bench.folder, "pins_rfin.txt"), 2)
    if frequency.size != len(CARRIERS) or not np.allclose(frequency, CARRIERS, rtol=1e-9):
        raise MeasureError(f"RFIN run gave frequencies {frequency}")

    # the source's current leaves its positive terminal into the pin
    impedance = input_impedance(voltage, -current)
    figures = {}
    for carrier, value, loss in zip(CARRIERS, impedance, return_loss_db(impedance)):
        tag = carrier_tag(carrier)
        figures[f"rfin_r_ohm_{tag}"] = value.real
        figures[f"rfin_x_ohm_{tag}"] = value.imag
        figures[f"rfin_return_loss_db_{tag}"] = loss
    return figures


def gate_loads(bench, ports, inputs):
    """Each logic input at both of its levels, the other pins in transmit state, one session."""
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = ["antil pins_gates", f".include {bench.header}", f".include {bench.netlist}",
             expand(os.path.join(ROOT, "bench", "supplies.sp"))] + QUIET
    for pin in inputs:
        base = level(pin, TRANSMIT) * bench.vdd
        lines += [f"vpin_{pin} spin_{pin} 0 dc {base:.6g} ac 0", f"rpin_{pin} spin_{pin} {pin} {PIN_RESISTANCE:g}"]

    # with PS_EN high and no clock, the prescaler's dynamic nodes float and the operating point
    # fails, so every node gets 1 Tohm to ground, six decades under the smallest pin's susceptance
    lines += ["xdut " + " ".join(nodes) + " antil", "rload out 0 50", "xpsload psclk_in psclk dvdd 0 sg13g2_buf_1",
              ".options klu rshunt=1e12", ".control"]
    for pin in inputs:
        base = level(pin, TRANSMIT) * bench.vdd
        lines.append(f"alter vpin_{pin} acmag = 1")
        for name, value in (("low", 0.0), ("high", bench.vdd)):
            lines += [f"alter vpin_{pin} dc = {value:.6g}", f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
                      f"wrdata pins_gate_{pin}_{name}.txt v({pin}) i(vpin_{pin})"]
        lines += [f"alter vpin_{pin} dc = {base:.6g}", f"alter vpin_{pin} acmag = 0"]
    lines += [".endc", ".end"]
    with open(os.path.join(bench.folder, "pins_gates.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    bench.run_deck("pins_gates")

    figures = {}
    for pin in inputs:
        for name in ("low", "high"):
            path = os.path.join(bench.folder, f"pins_gate_{pin}_{name}.txt")
            frequency, (voltage, current) = read_ac_table(path, 2)
            if frequency.size != 1 or not np.isclose(frequency[0], GATE_FREQUENCY, rtol=1e-9):
                raise MeasureError(f"{path}: not one point at {GATE_FREQUENCY:g} Hz")
            figures[f"{pin}_{name}_ff"] = float(capacitance(voltage, -current, frequency)[0]) * 1e15
    return figures


def psclk_drive(bench):
    """Edges into the kit buffer and wire, then the level shift under a test resistor to VDD/2."""
    load = [f"xwire psclk 0 cparasitic c={WIRE_FF}f"]
    test = ["vtest test 0 {vdd/2}", f"rtest psclk test {TEST_RESISTANCE:g}"]
    waves = {}
    for name, extra in (("pins_psclk", []), ("pins_psclk_test", test)):
        control = ["save v(psclk)", f"tran {STEP} {PSCLK_STOP:.4g}", f"write {name}.raw"]
        bench.simulate(name, {"code": CODE, **CALIBRATE}, QUIET + load + extra, control)
        plots = read_raw(os.path.join(bench.folder, f"{name}.raw"))
        waves[name] = (plots["time"], vector(plots, "psclk"))

    rise, fall = transition_times(*waves["pins_psclk"], bench.vdd)
    high, low = settled_levels(*waves["pins_psclk"], bench.vdd)
    high_loaded, low_loaded = settled_levels(*waves["pins_psclk_test"], bench.vdd)
    return {
        "psclk_rise_ps": rise * 1e12,
        "psclk_fall_ps": fall * 1e12,
        "psclk_high_ohm": output_resistance(high_loaded, high, bench.vdd / 2, TEST_RESISTANCE),
        "psclk_low_ohm": output_resistance(low_loaded, low, bench.vdd / 2, TEST_RESISTANCE),
    }


def ibias(bench):
    """Sweep of the bench current in transmit state; the tail is the tanks' dc current, both tails together."""
    control = [BIAS_SWEEP, "wrdata pins_ibias.txt v(ibias) i(l.xdut.xlp.l1) i(l.xdut.xln.l1)"]
    bench.simulate("pins_ibias", {"code": CODE, **TRANSMIT}, QUIET, control)
    current, vectors = read_wrdata(os.path.join(bench.folder, "pins_ibias.txt"), ["pin", "coil_p", "coil_n"])

    # each coil's current runs from its tank node to VDD
    tail = -(vectors["coil_p"] + vectors["coil_n"])
    pin, held, least = compliance(vectors["pin"], current, tail, BIAS_NOMINAL, BIAS_SHARE)
    return {"ibias_v": pin, "ibias_tail_ma": held * 1e3, "ibias_least_v": least}


def main():
    bench = Bench()
    with open(os.path.join(ROOT, "spice", "antil.sp")) as handle:
        ports = subcircuit_ports(handle.read(), "antil")
    inputs = digital_inputs(ports)

    figures = {"code": CODE, "gate_mhz": GATE_FREQUENCY / 1e6, "psclk_wire_ff": WIRE_FF,
               "psclk_test_kohm": TEST_RESISTANCE / 1e3}
    figures.update(rfin(bench))
    figures.update(gate_loads(bench, ports, inputs))
    figures.update(psclk_drive(bench))
    figures.update(ibias(bench))

    missing = [name for name in figure_names(inputs) if name not in figures]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    for name in figure_names(inputs):
        print(f"{name} = {figures[name]:.5g}")


if __name__ == "__main__":
    main()
