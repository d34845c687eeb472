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


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    shutil.copyfile(PARAMETERS, folder / "antil_parameters.svh")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                               str(BENCH), str(MODEL)], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return folder / "model.vvp"


def simulate(image, **plusargs):
    command = [tool("vvp"), "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    run = subprocess.run(command, cwd=image.parent, capture_output=True, text=True, timeout=120)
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
