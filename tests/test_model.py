import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "antil_model_tb.sv"
MODEL = ROOT / "model" / "antil_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters" / "slow_cold.svh"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOAD_OHM = 50.0
EXPONENT = 0.8


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the model cannot be simulated"
    return path


def parameters():
    values = dict(re.findall(r"\.(\w+)\(([^()]*)\)", PARAMETERS.read_text()))
    return {name: float(value) for name, value in values.items()}


def free_hz(code):
    given = parameters()
    share = sum(given[f"SHARE{bit}"] for bit in range(6) if code >> bit & 1)
    return given["F_CODE0"] / math.sqrt(1.0 + share + given["CURVATURE"] * share**2)


def wrap(angle):
    return angle - 2.0 * math.pi * math.floor((angle + math.pi) / (2.0 * math.pi))


def compile_model(folder, text):
    (folder / "antil_parameters.svh").write_text(text)
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                               str(BENCH), str(MODEL)], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return folder / "model.vvp"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"), PARAMETERS.read_text())


@pytest.fixture(scope="module")
def image_exponent(tmp_path_factory):
    # the same set with a lock range that grows slower than the carrier's amplitude
    text = PARAMETERS.read_text().rstrip() + f",\n.LOCK_EXPONENT({EXPONENT})\n"
    return compile_model(tmp_path_factory.mktemp("model_exponent"), text)


def run_image(image, **plusargs):
    command = [tool("vvp"), "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(command, cwd=image.parent, capture_output=True, text=True, timeout=120)


def simulate(image, **plusargs):
    run = run_image(image, **plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in FIGURE.findall(run.stdout)}


# prescaler

@pytest.mark.parametrize("code", [0, 1, 42, 63])
def test_psclk_edges_follow_the_code(image, code):
    window_ns = 10000.0
    edges = simulate(image, case="count", code=code, window=window_ns)["edges"]
    expected = free_hz(code) * window_ns * 1e-9 / 16.0
    # the window must tell this code from its neighbour
    assert abs(free_hz(code) - free_hz(code ^ 1)) * window_ns * 1e-9 / 16.0 > 2.5
    assert abs(edges - expected) <= 1.0


def test_no_psclk_with_ps_en_low(image):
    assert simulate(image, case="count", code=0, prescaler=0)["edges"] == 0


# injection locking

@pytest.mark.parametrize("detuning", [-20e6, 20e6, 8e6])
def test_locked_phase_follows_adler(image, detuning):
    given = parameters()
    figures = simulate(image, case="lock", code=21, detuning=detuning, window=100.0)
    expected = wrap(math.asin(detuning / given["LOCK_HZ"]) + given["OUT_PHASE_RAD"])
    assert abs(wrap(figures["phase"] - expected)) < 1e-3
    assert abs(figures["phase_turns"]) < 1e-4
    assert figures["frequency"] == pytest.approx(figures["carrier"], abs=1e3)


# lock range against the carrier's level

def scaled_lock_hz(dbm, exponent):
    given = parameters()
    return given["LOCK_HZ"] * 10.0 ** (exponent * (dbm - given["PIN_DBM"]) / 20.0)


@pytest.mark.parametrize("dbm, exponent", [(-6, 1.0), (-12, 1.0), (-12, EXPONENT), (-9, EXPONENT), (-5, EXPONENT)])
def test_lock_range_follows_the_carrier_level(image, image_exponent, dbm, exponent):
    model = image_exponent if exponent == EXPONENT else image
    figures = simulate(model, case="inputs", carrier=free_hz(21), dbm=dbm)
    assert figures["lock_hz"] == pytest.approx(scaled_lock_hz(dbm, exponent), rel=1e-9)


def test_lock_range_at_minus_12_dbm_is_smaller(image_exponent):
    # 6 dB less carrier at exponent 0.8 leaves 0.575 of the range
    figures = simulate(image_exponent, case="inputs", carrier=free_hz(21), dbm=-12)
    assert figures["lock_hz"] / parameters()["LOCK_HZ"] == pytest.approx(0.5754, abs=1e-4)


@pytest.mark.parametrize("detuning", [-15e6, 15e6])
def test_locked_phase_follows_adler_at_minus_12_dbm(image_exponent, detuning):
    given = parameters()
    lock_hz = scaled_lock_hz(-12, EXPONENT)
    figures = simulate(image_exponent, case="lock", code=21, detuning=detuning, window=100.0, dbm=-12)
    expected = wrap(math.asin(detuning / lock_hz) + given["OUT_PHASE_RAD"])
    assert abs(wrap(figures["phase"] - expected)) < 1e-3
    assert abs(figures["phase_turns"]) < 1e-4


@pytest.mark.parametrize("detuning", [-25e6, 25e6])
def test_slip_at_minus_12_dbm_inside_the_range_at_minus_6(image_exponent, detuning):
    # 25 MHz locks at -6 dBm (33 MHz) and slips at -12 dBm (19 MHz)
    window_ns = 4000.0
    lock_hz = scaled_lock_hz(-12, EXPONENT)
    assert lock_hz < abs(detuning) < parameters()["LOCK_HZ"]
    figures = simulate(image_exponent, case="slip", code=21, detuning=detuning, window=window_ns, dbm=-12)
    beat_hz = math.copysign(math.sqrt(detuning**2 - lock_hz**2), detuning)
    assert figures["phase_turns"] / (window_ns * 1e-9) == pytest.approx(beat_hz, rel=0.01)


@pytest.mark.parametrize("detuning", [-50e6, 50e6, 80e6])
def test_slip_at_the_beat_frequency(image, detuning):
    given = parameters()
    window_ns = 4000.0
    figures = simulate(image, case="slip", code=21, detuning=detuning, window=window_ns)
    beat_hz = math.copysign(math.sqrt(detuning**2 - given["LOCK_HZ"] ** 2), detuning)
    measured_hz = figures["phase_turns"] / (window_ns * 1e-9)
    # one partial beat of the window is under 1% at these detunings
    assert measured_hz == pytest.approx(beat_hz, rel=0.01)


# output stage and supplies

@pytest.mark.parametrize("drain_v", [0.6, 0.8, 0.9])
def test_output_power_against_drain_supply(image, drain_v):
    given = parameters()
    figures = simulate(image, case="power", code=21, vdr=drain_v)
    amplitude = given["AMPLITUDE_SLOPE"] * (drain_v - given["KNEE_V"])
    pout = amplitude**2 / (2.0 * LOAD_OHM)
    pdc = (given["CORE_POWER_W"] + given["PREDRIVER_POWER_W"] +
           drain_v * (given["DRAIN_OFFSET_A"] + given["DRAIN_SLOPE"] * drain_v))
    pin = 1e-3 * 10.0 ** (given["PIN_DBM"] / 10.0)
    assert figures["amplitude"] == pytest.approx(amplitude, rel=1e-6)
    assert figures["pout"] == pytest.approx(pout, rel=1e-6)
    assert figures["pdc"] == pytest.approx(pdc, rel=1e-6)
    assert figures["pae"] == pytest.approx(100.0 * (pout - pin) / pdc, rel=1e-5)


def test_power_rises_with_drain_supply(image):
    low = simulate(image, case="power", code=21, vdr=0.7)["pout"]
    high = simulate(image, case="power", code=21, vdr=0.9)["pout"]
    assert high > low * 1.5


def test_no_output_below_the_knee(image):
    figures = simulate(image, case="power", code=21, vdr=parameters()["KNEE_V"] / 2.0)
    assert figures["amplitude"] == 0.0
    assert figures["pout"] == 0.0


def test_no_output_with_pa_en_low(image):
    figures = simulate(image, case="power", code=21, vdr=0.9)
    assert figures["amplitude"] > 1.0
    assert figures["amplitude_disabled"] == 0.0
    assert figures["amplitude_stopped"] == 0.0


def test_pa_en_without_oscillator_warns_once(image):
    run = run_image(image, case="power", code=21, vdr=0.9)
    assert run.returncode == 0, run.stdout + run.stderr
    text = run.stdout + run.stderr
    # the case stops the oscillator twice with PA_EN high
    assert text.count("PA_EN is high while OSC_EN is low") == 1
    assert "amplitude_stopped_again = 0.000000000" in text


def test_no_warning_in_normal_operation(image):
    run = run_image(image, case="lock", code=21, detuning=8e6, window=100.0)
    assert run.returncode == 0
    assert "WARNING" not in run.stdout + run.stderr


# input ranges

@pytest.mark.parametrize("plusargs", [
    {"vdr": 0.0},
    {"vdr": 0.0, "carrier": 1.88e9},
    {"vdr": 0.95, "carrier": 1.88e9, "dbm": -13},
    {"vdr": 0.8, "carrier": 1.85e9, "dbm": -5},
    {"vdr": 0.9, "carrier": 1.91e9, "dbm": -12},
    # no carrier, so its level is not read
    {"vdr": 0.8, "carrier": 0, "dbm": -60},
])
def test_legal_inputs_run(image, plusargs):
    run = run_image(image, case="inputs", **plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ran = 1" in run.stdout
    assert "FATAL" not in run.stdout + run.stderr


def test_drain_supply_off_gives_no_output(image):
    assert simulate(image, case="inputs", vdr=0.0, carrier=1.88e9)["amplitude"] == 0.0


@pytest.mark.parametrize("plusargs, message", [
    ({"vdr": -0.1}, "VDR of -0.1 V is negative"),
    ({"vdr": "nan"}, "VDR is not a number"),
    ({"vdr": 0.96}, "VDR of 0.96 V lies above 0.95 V"),
    ({"vdr": 1000}, "VDR of 1000 V lies above 0.95 V"),
    ({"carrier": -1.88e9}, "RFIN_HZ of -1.88e+09 Hz is negative"),
    ({"carrier": "nan"}, "RFIN_HZ is not a number"),
    # GHz given for Hz
    ({"carrier": 1.88}, "a carrier at 1.88 Hz lies more than 10% beyond the tuning range"),
    ({"carrier": 2.4e9}, "a carrier at 2.4e+09 Hz lies more than 10% beyond the tuning range"),
    ({"carrier": 1.3e9}, "a carrier at 1.3e+09 Hz lies more than 10% beyond the tuning range"),
    ({"carrier": 1.88e9, "dbm": -14}, "RFIN_DBM of -14 dBm lies outside -13 to -5 dBm"),
    ({"carrier": 1.88e9, "dbm": -4}, "RFIN_DBM of -4 dBm lies outside -13 to -5 dBm"),
    ({"carrier": 1.88e9, "dbm": "nan"}, "RFIN_DBM of nan dBm lies outside -13 to -5 dBm"),
    # a drain step after 50 ns, so the check follows the input and not only its first value
    ({"vdr": 0.8, "step_vdr": 1.0}, "VDR of 1 V lies above 0.95 V"),
])
def test_input_outside_its_range_stops(image, plusargs, message):
    run = run_image(image, case="inputs", **plusargs)
    text = run.stdout + run.stderr
    assert run.returncode != 0
    assert "FATAL" in text and message in text
    assert "ran = 1" not in text


def test_tuning_range_of_the_carrier_check():
    # the set's ends, so the 10% margin of the checks above lies where the test assumes
    low, high = free_hz(63), free_hz(0)
    assert 0.9 * low < 1.85e9 and 1.91e9 < 1.1 * high
    assert 1.3e9 < 0.9 * low and 2.4e9 > 1.1 * high


# parameters

def test_fatal_without_parameters(tmp_path):
    image = tmp_path / "bare.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-DBARE", "-o", str(image), str(BENCH), str(MODEL)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image), "+case=count"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "needs fitted parameters" in run.stdout + run.stderr
    assert "edges =" not in run.stdout


def test_unknown_case_fails(image):
    run = subprocess.run([tool("vvp"), "-n", str(image), "+case=nothing"], cwd=image.parent,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0


@pytest.mark.parametrize("line, message", [
    (".LOCK_EXPONENT(0.0)", "LOCK_EXPONENT 0 is not a positive finite exponent"),
    (".LOCK_EXPONENT(-0.8)", "LOCK_EXPONENT -0.8 is not a positive finite exponent"),
    (".LOCK_EXPONENT(1.0e400)", "is not a positive finite exponent"),
])
def test_bad_lock_exponent_stops(tmp_path, line, message):
    image = compile_model(tmp_path, PARAMETERS.read_text().rstrip() + f",\n{line}\n")
    run = run_image(image, case="count", code=21)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_fit_level_outside_the_lock_edges_stops(tmp_path):
    image = compile_model(tmp_path, PARAMETERS.read_text().replace(".PIN_DBM(-6.0)", ".PIN_DBM(-20.0)"))
    run = run_image(image, case="count", code=21)
    assert run.returncode != 0
    assert "PIN_DBM -20 lies outside -13 to -5 dBm" in run.stdout + run.stderr
