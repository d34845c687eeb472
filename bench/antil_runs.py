"""Runs of the whole analog IP for the command benches, in $SIGNOFF_DIR."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bench.cosim import check_log, run_watched
from measure.frequency import free_running
from measure.fundamental import settling_db
from measure.netlist import coils, devices, top_instance
from measure.rawfile import read_raw, vector
from measure.waveform import MeasureError

if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
DUT = [
    "xdut vdd 0 vpd vdr ibias rfin out b5 b4 b3 b2 b1 b0 osc_en inj_en pa_en ps_en psclk antil",
    "rload out 0 50",
    "xpsload psclk_in psclk dvdd 0 sg13g2_buf_1",
    ".ic v(xdut.tp)={vdd+0.01} v(xdut.tn)={vdd-0.01}",
]
KICK_SETTLED = 6e-9

# differential tank peak, about a third of the running amplitude at slow_hot
TANK_FLOOR_V = 0.3
STEP = "10p"
FINE_STEP = "5p"
# the output stage turns on 2 to 4 ns into a transmitting run, where a 10 ps step can stall at fast_cold
TURN_ON = (2e-9, 4e-9)

# the output stage's bias nodes charge from VSS when it is enabled, and the mid node's diode is weakest at the
# slow process
SETTLED = {"ss": 160e-9}
SETTLED_OTHERWISE = 120e-9
SETTLE_CYCLES = 40
SETTLE_EARLIER = 40e-9


def expand(path):
    """A bench include with the project's own includes inlined and $PDK_ROOT resolved."""
    lines = []
    for line in open(path):
        line = line.replace("$PDK_ROOT", os.path.dirname(KIT))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(expand(os.path.join(ROOT, words[1][len("$ROOT/"):])))
        else:
            lines.append(line)
    return "".join(lines)


class Bench:
    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise SystemExit(f"not run by signoff: {error} is unset")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", "nan"))
        self.fc = float(os.environ.get("SIGNOFF_FC", "nan"))
        self.runs = 0
        with open(os.path.join(self.folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in OSDI:
                init.write(f"osdi {KIT}/libs.tech/ngspice/osdi/{model}\n")
        text = expand(os.path.join(ROOT, "bench", "fixture.sp"))
        self.fixture = os.path.join(self.folder, "fixture.sp")
        with open(self.fixture, "w") as copy:
            copy.write(text)

    def devices(self, instance, models):
        """Kit devices of one block instance of antil (of the whole IP for None), with their terminals as the runs save them."""
        text = "\n".join([open(self.netlist).read(), open(os.path.join(ROOT, "spice", "antil.sp")).read()] + DUT)
        path = ["xdut"] if instance is None else ["xdut", instance]
        return devices(text, path, models, top_instance(text, "antil", "xdut"))

    def coils(self):
        """Lumped coils of the whole IP with their loss resistances."""
        text = "\n".join([open(self.netlist).read(), open(os.path.join(ROOT, "spice", "antil.sp")).read()] + DUT)
        return coils(text, ["xdut"], top_instance(text, "antil", "xdut"))

    def carrier(self, frequency_hz):
        emf = math.sqrt(0.4 * 10 ** (self.pin_dbm / 10))
        return [f"vrf srf 0 sin(0 {emf:.6g} {frequency_hz:.9g})", "rrf srf rfin 50"]

    def simulate(self, name, params, body, control):
        """Write and run one deck; raise if ngspice fails."""
        deck = os.path.join(self.folder, f"{name}.sp")
        lines = [f"antil {name}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.fixture}",
                 ".param " + " ".join(f"{key}={value}" for key, value in params.items())]
        lines += body + DUT + [".options klu", ".control", "set filetype=binary"] + control + [".endc", ".end"]
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.run_deck(name)

    def run_deck(self, name, cosim=False):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        if cosim:
            returncode = run_watched(deck, self.folder, log)
        else:
            with open(log, "w") as handle:
                returncode = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                            stderr=subprocess.STDOUT, timeout=3600).returncode
        self.runs += 1
        text = open(log, errors="replace").read()
        if cosim:
            check_log(text, f"{name}.log")
        if returncode != 0 or "simulation interrupted" in text.lower() or "error:" in text.lower():
            raise MeasureError(f"ngspice failed in {name}, see {log}")

    def free_run(self, codes, stop=16e-9, tag="free"):
        """Free-running tank frequency at each code, calibration state, one session."""
        control = ["save v(xdut.tp) v(xdut.tn)"]
        for code in codes:
            control += [f"alterparam code={code}", "reset", f"tran {STEP} {stop:.4g}",
                        f"write {tag}_{code}.raw"]
        self.simulate(tag, {"code": codes[0], "osc": 1, "inj": 0, "pa": 0, "ps": 1},
                      ["vrfoff srf 0 0", "rrf srf rfin 50"], control)
        result = {}
        for code in codes:
            plots = read_raw(os.path.join(self.folder, f"{tag}_{code}.raw"))
            tank = vector(plots, "xdut.tp") - vector(plots, "xdut.tn")
            result[code], _ = free_running(plots["time"], tank, KICK_SETTLED, TANK_FLOOR_V)
        return result

    def operate(self, name, code, carrier_hz, stop, saves, max_step=None):
        """Injection and output enabled at one code with the carrier at carrier_hz."""
        return self.retried(name, lambda run_name, step: self.operate_once(run_name, code, carrier_hz, stop, saves, step),
                            max_step)

    def retried(self, name, run, max_step):
        """run(name, max_step), and once more as name_fine with FINE_STEP if ngspice stalled."""
        try:
            return run(name, max_step)
        except MeasureError as error:
            log = open(os.path.join(self.folder, f"{name}.log"), errors="replace").read().lower()
            if max_step == FINE_STEP or "timestep too small" not in log:
                raise
            # the output stage's turn-on can stall the time step, and a finer step gets through
            print(f"{error}: the time step stalled, so {name} runs again with a {FINE_STEP} step limit")
            return run(f"{name}_fine", FINE_STEP)

    def operate_once(self, name, code, carrier_hz, stop, saves, max_step):
        limit = "" if max_step is None else f" 0 {max_step}"
        control = ["save " + " ".join(saves), f"tran {STEP} {stop:.6g}{limit}", f"write {name}.raw"]
        self.simulate(name, {"code": code, "osc": 1, "inj": 1, "pa": 1, "ps": 0},
                      self.carrier(carrier_hz) + turn_on_steps(), control)
        return read_raw(os.path.join(self.folder, f"{name}.raw"))


def turn_on_steps():
    """A source with a corner every FINE_STEP through the turn-on, so that ngspice steps no wider there."""
    step = float(FINE_STEP.removesuffix("p")) * 1e-12
    start, stop = TURN_ON
    corners = " ".join(f"{start + index * step:.6g} 0" for index in range(round((stop - start) / step) + 1))
    return [f"vturnon turnon 0 pwl(0 0 {corners})", "rturnon turnon 0 1k"]


def settled_time():
    """Time after the enables rise from which an output reading counts as settled at this run's process."""
    try:
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as error:
        raise MeasureError(f"not run by signoff: {error} is unset") from error
    return SETTLED.get(process, SETTLED_OTHERWISE)


def settling(time, out, frequency, end):
    """How far the output power over the last SETTLE_CYCLES before end lies from that SETTLE_EARLIER before, in dB."""
    return abs(settling_db(time, out, frequency, SETTLE_CYCLES, end, SETTLE_EARLIER))


def interpolated_position(f_high, f_low, target_hz):
    """Fractional code at the target if capacitance grows evenly with the code (1/f^2 linear)."""
    if not f_high > f_low > 0:
        raise MeasureError("code 0 must run above code 63")
    share = (target_hz**-2 - f_high**-2) / (f_low**-2 - f_high**-2)
    return min(63.0, max(0.0, 63 * share))


def interpolated_code(f_high, f_low, target_hz):
    return round(interpolated_position(f_high, f_low, target_hz))


def nearest_code(measured, target_hz):
    """The measured code whose frequency is nearest the target; the lower code on a tie."""
    if not measured:
        raise MeasureError("no code measured")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target_hz))


def bracketed_code(measured, target_hz):
    """The nearer of two adjacent measured codes whose frequencies enclose the target, or None.

    A target above code 0 or below code 63 is enclosed by that end alone.
    """
    if 0 in measured and target_hz >= measured[0]:
        return 0
    if 63 in measured and target_hz <= measured[63]:
        return 63
    for code in sorted(measured):
        if code + 1 in measured and measured[code] >= target_hz >= measured[code + 1]:
            return nearest_code({code: measured[code], code + 1: measured[code + 1]}, target_hz)
    return None


def search_code(bench, target_hz, tries=4):
    """Code whose free-running frequency is nearest the target: ends first, then the two codes around it."""
    measured = bench.free_run([0, 63], tag="search_ends")
    position = interpolated_position(measured[0], measured[63], target_hz)
    below = min(62, int(position))
    codes = [below, below + 1]
    for attempt in range(tries):
        fresh = [code for code in codes if code not in measured]
        if fresh:
            measured.update(bench.free_run(fresh, tag=f"search_{attempt}"))
        found = bracketed_code(measured, target_hz)
        if found is not None:
            return found, measured[found]
        best = nearest_code(measured, target_hz)
        toward = 1 if measured[best] > target_hz else -1
        codes = [best, min(63, max(0, best + toward))]
    raise MeasureError("code search did not settle")
