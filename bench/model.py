"""Parameters of the real-number model from the transistors, and its output power against theirs."""

import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from bench.antil_runs import ROOT, SETTLE_CYCLES, SETTLE_EARLIER, TANK_FLOOR_V, Bench, nearest_code, settled_time, settling
from bench.trim import BITS, bit_shares, fitted_curvature, summed_table, worst_deviation
from measure.fundamental import dbm, phasor
from measure.lock import WINDOW_CYCLES, is_locked
from measure.model_fit import LOAD_OHM, Fit, amplitude_line, current_line, lock_from_phases, parameters_text, wrapped
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError, mean_over, worst

FIT_CODE = 63
CHECKS = (21, 42)
DRAIN_STEPS = (0.8, 0.85, 0.9)
DEFAULT_FC = 1.88e9
DEFAULT_PIN_DBM = -6.0
DELTA_HZ = 15e6
FREE_VDR = 0.9
RAMP = 0.5e-9
PHASE_SPREAD_LIMIT_RAD = 0.01
# a tank nearer the carrier than this needs a long run to tell lock from free running
LEAST_DISTANCE_HZ = 3e6

# lock before the first segment's windows, as in the pa bench
FIRST_SETTLE = 20e-9
# the output settles within 4 ns of a drain step, the tank phase with about 5 ns after a carrier step;
# each drain segment also holds the settling check's two windows after its step
DRAIN_SETTLE = 5e-9
CARRIER_SETTLE = 15e-9
# phase limit the windows must allow, well above the integrator's phase error
WANTED_LIMIT_RAD = 0.05
LEAST_WINDOWS = 3
MOST_WINDOWS = 16

VVDR = re.compile(r"^vvdr\s+vdr_board\s+0\s+\{vdr\}\s*$", re.IGNORECASE | re.MULTILINE)
MODEL_LINE = re.compile(r"^model code (\d+) done (\d) fail (\d) pout_dbm (\S+) phase_spread_rad (\S+)$")


def drain_fixture(folder, fixture, name, source):
    """A copy of the fixture whose drain supply is the given source line."""
    try:
        text = open(fixture).read()
    except OSError as error:
        raise MeasureError(f"cannot read the fixture: {error}") from error
    if len(VVDR.findall(text)) != 1:
        raise MeasureError("the drain supply line 'vvdr vdr_board 0 {vdr}' is not in the fixture exactly once")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(VVDR.sub(source, text))
    return path


def windows(distance_hz, fc):
    """Lock windows a segment needs to prove lock on a tank distance_hz off the carrier."""
    window = WINDOW_CYCLES / fc
    span = 3 * WANTED_LIMIT_RAD / (2 * math.pi * max(distance_hz, 1.0))
    return min(MOST_WINDOWS, max(LEAST_WINDOWS, math.ceil(span / window - 1e-9) + 1))


class Segment:
    def __init__(self, label, vdr, carrier_hz, start, stop, measured):
        self.label, self.vdr, self.carrier_hz = label, vdr, carrier_hz
        self.start, self.stop, self.measured = start, stop, measured


def schedule(fc, f_free, settled):
    """Segments of the locked run: the three drain supplies at fc, the first ending no earlier than `settled`,
    then 0.9 V at fc + delta."""
    segments = []
    time = 0.0
    plan = [(f"vdr_{vdr:.2f}", vdr, fc) for vdr in DRAIN_STEPS] + [("step", DRAIN_STEPS[-1], fc + DELTA_HZ)]
    for index, (label, vdr, carrier) in enumerate(plan):
        measured = windows(abs(f_free - carrier), carrier) * WINDOW_CYCLES / carrier
        if index == 0:
            end = max(settled, FIRST_SETTLE + measured)
        elif carrier == plan[index - 1][2]:
            end = time + DRAIN_SETTLE + max(measured, SETTLE_EARLIER + SETTLE_CYCLES / carrier)
        else:
            end = time + CARRIER_SETTLE + measured
        # whole 10 ps, so the run's breakpoints fall on the segment ends
        stop = math.ceil(end * 1e11 - 1e-6) / 1e11
        segments.append(Segment(label, vdr, carrier, time, stop, measured))
        time = stop
    return segments


def drain_source(segments):
    points = [(0.0, segments[0].vdr)]
    for before, after in zip(segments, segments[1:]):
        if after.vdr != before.vdr:
            points += [(before.stop, before.vdr), (before.stop + RAMP, after.vdr)]
    return "vvdr vdr_board 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def cut(time, values, stop):
    """The waveforms up to stop, ending on a point interpolated at stop."""
    keep = time < stop - 1e-15
    cut_time = np.append(time[keep], stop)
    return cut_time, {name: np.append(value[keep], np.interp(stop, time, value)) for name, value in values.items()}


def measure_segment(bench, segment, plots, f_free, volts):
    time = plots["time"]
    signals = {name: vector(plots, name) for name in ("xdut.tp", "xdut.tn", "rfin", "out", "i(vvdd)", "i(vvpd)",
                                                      "i(vvdr)")}
    time, signals = cut(time, signals, segment.stop)
    tank = signals["xdut.tp"] - signals["xdut.tn"]
    carrier = segment.carrier_hz
    lock = is_locked(time, tank, signals["rfin"], carrier, segment.stop - segment.measured, TANK_FLOOR_V, f_free)
    print(f"segment {segment.label}: {segment.start * 1e9:.4g} to {segment.stop * 1e9:.4g} ns, "
          f"{segment.vdr:.2f} V, carrier {carrier / 1e9:.6f} GHz, drift {lock.drift:+.4f} rad, "
          f"limit {lock.limit:.4f} rad, locked {int(lock.locked)}")
    if not lock.locked:
        return None

    cycles = math.floor(segment.measured * carrier * (1 + 1e-9))
    start = segment.stop - cycles / carrier
    tank_phasor = phasor(time, tank, carrier, cycles, segment.stop)
    out_phasor = phasor(time, signals["out"], carrier, cycles, segment.stop)

    # the tank phase is read over the last window only, where a carrier step has settled best
    settled_tank = phasor(time, tank, carrier, WINDOW_CYCLES, segment.stop)
    settled_rfin = phasor(time, signals["rfin"], carrier, WINDOW_CYCLES, segment.stop)
    supplies = {name: -mean_over(time, signals[f"i({source})"], start, segment.stop)
                for name, source in (("vdd", "vvdd"), ("vpd", "vvpd"), ("vdr", "vvdr"))}
    result = {
        "pout_w": abs(out_phasor) ** 2 / (2 * LOAD_OHM),
        "p_vdd_w": supplies["vdd"] * volts["vdd"],
        "p_vpd_w": supplies["vpd"] * volts["vpd"],
        "i_vdr_a": supplies["vdr"],
        "p_vdr_w": supplies["vdr"] * segment.vdr,
        "tank_phase_rad": cmath.phase(settled_tank / settled_rfin),
        "out_phase_rad": cmath.phase(out_phasor / tank_phasor),
    }
    if segment.label != "step":
        result["settle_db"] = settling(time, signals["out"], carrier, segment.stop)
    result["pdc_w"] = result["p_vdd_w"] + result["p_vpd_w"] + result["p_vdr_w"]
    result["pae_pct"] = 100 * (result["pout_w"] - 1e-3 * 10 ** (bench.pin_dbm / 10)) / result["pdc_w"]
    return result


def parse_model_output(text):
    """Code, output power and phase spread from the model bench's one result line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("model ")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} result lines from the model bench, one expected")
    match = MODEL_LINE.match(lines[0])
    if match is None:
        raise MeasureError(f"unreadable result line: {lines[0]!r}")
    code, done, fail = int(match[1]), int(match[2]), int(match[3])
    try:
        pout, spread = float(match[4]), float(match[5])
    except ValueError as error:
        raise MeasureError(f"unreadable number in {lines[0]!r}") from error
    if not (done == 1 and fail == 0 and 0 <= code <= 63 and math.isfinite(pout) and math.isfinite(spread)):
        raise MeasureError(f"the model bench ended with code {code}, done {done}, fail {fail}, pout {pout}, "
                           f"spread {spread}")
    if spread > PHASE_SPREAD_LIMIT_RAD:
        raise MeasureError(f"the model's output phase moved by {spread:.3g} rad against the carrier once locked")
    return code, pout, spread


def committed_parameters(corner):
    """The parameters that the logic bench reads for this corner, or None when there are none."""
    path = os.path.join(ROOT, "model", "parameters", f"{corner}.svh")
    if not os.path.isfile(path):
        return None
    return {name: float(value) for name, value in re.findall(r"\.(\w+)\(([^)]+)\)", open(path).read())}


def run_model(folder, fc, vdr, pin_dbm=DEFAULT_PIN_DBM):
    """The calibration logic around the fitted model in Icarus at one drain supply: code, output power and phase spread."""
    binary = os.path.join(folder, "model_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                               os.path.join(ROOT, "bench", "model_tb.sv"), os.path.join(ROOT, "rtl", "antil_cal.sv"),
                               os.path.join(ROOT, "model", "antil_model.sv")],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise MeasureError(f"the model bench did not compile: {compiled.stdout[-500:]}{compiled.stderr[-500:]}")
    result = subprocess.run(["vvp", "-n", binary, f"+carrier_hz={fc:.9g}", f"+vdr={vdr:.6g}",
                             f"+rfin_dbm={pin_dbm:.6g}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise MeasureError(f"the model bench failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return parse_model_output(result.stdout)


def main():
    bench = Bench()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    fc = float(os.environ.get("SIGNOFF_FC", DEFAULT_FC))
    bench.pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", DEFAULT_PIN_DBM))
    bench.fc = fc
    volts = {"vdd": bench.vdd, "vpd": float(os.environ["SIGNOFF_VPD"])}
    corner_fixture = bench.fixture

    # tuning table, at the drain supply of the lock fit
    bench.fixture = drain_fixture(bench.folder, corner_fixture, "fixture_free", f"vvdr vdr_board 0 {FREE_VDR}")
    codes = [0, *BITS, FIT_CODE, *CHECKS]
    measured = bench.free_run(codes, tag="table")
    curvature = fitted_curvature(measured, FIT_CODE)
    table = summed_table(measured, curvature)
    _, shares = bit_shares(measured, curvature)
    for weight in BITS:
        print(f"bit {weight.bit_length() - 1} step: {(measured[0] - measured[weight]) / 1e6:.4g} MHz from code 0")
    for code in CHECKS:
        print(f"check code {code}: summed {table[code] / 1e9:.6f} GHz, simulated {measured[code] / 1e9:.6f} GHz")
    deviation, deviation_code = worst_deviation(table, measured, CHECKS)
    print(f"largest deviation of the sum at code {deviation_code}")
    print(f"sum_deviation_mhz = {deviation / 1e6:.4g}")

    # code for the carrier, and its own free run
    code = nearest_code(dict(enumerate(table)), fc)
    f_free = bench.free_run([code], tag="carrier_code")[code]
    if abs(f_free - fc) < LEAST_DISTANCE_HZ:
        other = min(63, max(0, code + (1 if f_free > fc else -1)))
        print(f"code {code} runs {(f_free - fc) / 1e6:+.3f} MHz from the carrier, so code {other} on the other "
              f"side is used")
        code = other
        f_free = bench.free_run([code], tag="carrier_other")[code]
    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.6g}")

    # locked run over the drain steps and the carrier step
    segments = schedule(fc, f_free, settled_time())
    bench.fixture = drain_fixture(bench.folder, corner_fixture, "fixture_steps", drain_source(segments))
    step_time = segments[-2].stop
    emf = math.sqrt(0.4 * 10 ** (bench.pin_dbm / 10))
    carrier = [f"brf srf 0 v={emf:.6g}*sin(2*pi*({fc:.9g}*time+{DELTA_HZ:.6g}*max(time-{step_time:.6g},0)))",
               "rrf srf rfin 50"]
    saves = ["v(xdut.tp)", "v(xdut.tn)", "v(rfin)", "v(out)", "i(vvdd)", "i(vvpd)", "i(vvdr)"]
    stop = segments[-1].stop
    bench.simulate("steps", {"code": code, "osc": 1, "inj": 1, "pa": 1, "ps": 0}, carrier,
                   ["save " + " ".join(saves), f"tran 10p {stop:.6g}", "write steps.raw"])
    bench.fixture = corner_fixture
    plots = read_raw(os.path.join(bench.folder, "steps.raw"))
    print(f"run_ns = {stop * 1e9:.4g}")
    results = {}
    for segment in segments:
        results[segment.label] = measure_segment(bench, segment, plots, f_free, volts)
    unlocked = [label for label, result in results.items() if result is None]
    if unlocked:
        raise MeasureError(f"no lock in {', '.join(unlocked)}, so no figure is printed")

    low, high = (results[f"vdr_{vdr:.2f}"] for vdr in (DRAIN_STEPS[0], DRAIN_STEPS[-1]))
    stepped = results["step"]
    settled = {vdr: results[f"vdr_{vdr:.2f}"]["settle_db"] for vdr in DRAIN_STEPS}
    for vdr, value in settled.items():
        print(f"settle_db_{round(vdr * 100):d} = {value:.4g}")
    print(f"settle_db = {worst(settled)[1]:.4g}")
    for vdr in DRAIN_STEPS:
        result = results[f"vdr_{vdr:.2f}"]
        tag = f"{round(vdr * 100):d}"
        print(f"pout_dbm_{tag} = {dbm(result['pout_w']):.4g}")
        print(f"pae_pct_{tag} = {result['pae_pct']:.4g}")
        print(f"pdc_mw_{tag} = {result['pdc_w'] * 1e3:.4g}")
        print(f"tank_phase_rad_{tag} = {result['tank_phase_rad']:.4g}")
        print(f"out_phase_rad_{tag} = {result['out_phase_rad']:.4g}")
    print(f"tank_phase_rad_step = {stepped['tank_phase_rad']:.4g}")

    # fit
    slope, knee = amplitude_line([(DRAIN_STEPS[0], low["pout_w"]), (DRAIN_STEPS[-1], high["pout_w"])])
    offset, drain_slope = current_line([(DRAIN_STEPS[0], low["i_vdr_a"]), (DRAIN_STEPS[-1], high["i_vdr_a"])])
    phase_step = wrapped(stepped["tank_phase_rad"] - high["tank_phase_rad"])
    print(f"phase_step_rad = {phase_step:.4g}")
    lock_hz = lock_from_phases(f_free, fc, DELTA_HZ, phase_step)
    out_phase = cmath.phase(sum(cmath.exp(1j * results[f"vdr_{vdr:.2f}"]["out_phase_rad"])
                                for vdr in DRAIN_STEPS))
    fit = Fit(slope, knee, offset, drain_slope, 0.5 * (low["p_vdd_w"] + high["p_vdd_w"]),
              0.5 * (low["p_vpd_w"] + high["p_vpd_w"]), bench.pin_dbm)
    parameters = {"F_CODE0": measured[0]}
    parameters.update({f"SHARE{weight.bit_length() - 1}": shares[weight] for weight in BITS})
    parameters.update({"CURVATURE": curvature, "LOCK_HZ": lock_hz, "AMPLITUDE_SLOPE": slope, "KNEE_V": knee,
                       "DRAIN_OFFSET_A": offset, "DRAIN_SLOPE": drain_slope, "CORE_POWER_W": fit.core_power_w,
                       "PREDRIVER_POWER_W": fit.predriver_power_w, "PIN_DBM": bench.pin_dbm,
                       "OUT_PHASE_RAD": out_phase})
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")

    # model's files
    with open(os.path.join(bench.folder, "antil_model_parameters.svh"), "w") as handle:
        handle.write(parameters_text(parameters, corner))
    with open(os.path.join(bench.folder, "model_curves.csv"), "w") as handle:
        handle.write("source,vdr,pout_dbm,pae_pct\n")
        for vdr in DRAIN_STEPS:
            result = results[f"vdr_{vdr:.2f}"]
            handle.write(f"transistors,{vdr:.2f},{dbm(result['pout_w']):.4f},{result['pae_pct']:.4f}\n")
        for step in range(21):
            vdr = 0.75 + 0.01 * step
            handle.write(f"model,{vdr:.2f},{dbm(fit.pout_w(vdr)):.4f},{fit.pae_pct(vdr):.4f}\n")
    with open(os.path.join(bench.folder, "tuning_table.csv"), "w") as handle:
        handle.write("code,f_ghz,simulated,f_simulated_ghz\n")
        simulated = dict(measured)
        simulated[code] = f_free
        for entry in range(64):
            known = f"{simulated[entry] / 1e9:.6f}" if entry in simulated else ""
            handle.write(f"{entry},{table[entry] / 1e9:.6f},{int(entry in simulated)},{known}\n")

    # how far the copy that the logic bench reads has moved from this fit
    committed = committed_parameters(corner)
    if committed is None:
        print(f"model/parameters has no copy for {corner}")
    else:
        print(f"committed copy: code 0 off by {(committed['F_CODE0'] - parameters['F_CODE0']) / 1e6:+.3g} MHz, "
              f"lock range by {100 * (committed['LOCK_HZ'] / parameters['LOCK_HZ'] - 1):+.3g}%, "
              f"output amplitude by {100 * (committed['AMPLITUDE_SLOPE'] / parameters['AMPLITUDE_SLOPE'] - 1):+.3g}%")

    # the model around the calibration logic, at each drain supply of the locked run
    errors = {}
    for vdr in DRAIN_STEPS:
        tag = f"{round(vdr * 100):d}"
        model_code, model_pout, spread = run_model(bench.folder, fc, vdr, bench.pin_dbm)
        transistor_pout = dbm(results[f"vdr_{vdr:.2f}"]["pout_w"])
        print(f"model_code_{tag} = {model_code}")
        print(f"model_phase_spread_rad_{tag} = {spread:.4g}")
        print(f"model_pout_dbm_{tag} = {model_pout:.4g}")
        print(f"transistor_pout_dbm_{tag} = {transistor_pout:.4g}")
        errors[vdr] = abs(model_pout - transistor_pout)
    print(f"transistor_code = {code}")
    print(f"ngspice_runs = {bench.runs}")
    vdr, error = worst(errors)
    print(f"worst agreement at {vdr:.2f} V")
    print(f"pout_error_db = {error:.4g}")


if __name__ == "__main__":
    main()
