import itertools
import pathlib

import pytest

from bench import pa_sweep
from bench.pa_sweep import DESIGN, Point, Result, best_loads, exit_status, lattice, parse_log

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOG = (ROOT / "tests" / "cases" / "pa_sweep" / "command.log").read_text()
SLOW = Point("slow_hot", 1.91e9, **DESIGN)


def spice(name):
    return (ROOT / "spice" / f"{name}.sp").read_text()


# lattice arms

def test_fifty_ohm_gives_the_design_arms():
    inductance, capacitance, side = lattice(50)
    assert inductance == pytest.approx(4.23e-9, abs=0.005e-9)
    assert capacitance == pytest.approx(1.69e-12, abs=0.005e-12)
    assert side == pytest.approx(33.6, abs=0.05)


def test_arm_reactance_follows_the_root_of_the_load():
    # the load is across both drains, so 100 ohm gives sqrt(2) times the 50 ohm reactance, not 2
    low, high = lattice(50), lattice(100)
    assert high[0] / low[0] == pytest.approx(2 ** 0.5)
    assert low[1] / high[1] == pytest.approx(2 ** 0.5)
    assert lattice(200)[0] == pytest.approx(8.47e-9, abs=0.01e-9)


def test_load_must_be_positive():
    with pytest.raises(ValueError):
        lattice(0)


# variants of the sources

def test_design_variants_leave_the_sources_as_they_are():
    pa_sweep.check_design()


def test_load_variant_sets_all_four_arms():
    text = pa_sweep.load_variant(spice("output_network"), 100)
    assert text.count("coil l=5.99n") == 2
    assert text.count("cap_cmim w=28.3u l=28.3u") == 2
    assert "xl_choke_p vdr dp coil l=2n" in text


def test_width_variant_keeps_four_um_fingers_and_the_assisting_pair():
    text = pa_sweep.width_variant(spice("pa_stage"), 500)
    assert text.count("sg13_hv_nmos w=500u l=0.45u ng=125") == 2
    assert text.count("w=400u l=0.45u ng=100") == 2
    with pytest.raises(ValueError):
        pa_sweep.width_variant(spice("pa_stage"), 502)


def test_coil_variant_changes_only_the_gate_coils():
    text = pa_sweep.coil_variant(spice("antil"), 7.5)
    assert text.count("gate_mid coil l=7.5n q=15") == 2
    assert text.count("coil l=1.6n q=12") == 2


@pytest.mark.parametrize("variant, value", [(pa_sweep.coil_variant, 4.5), (pa_sweep.width_variant, 600),
                                            (pa_sweep.load_variant, 35)])
def test_variant_of_a_text_without_its_devices_fails(variant, value):
    with pytest.raises(ValueError):
        variant("* nothing here\n.end\n", value)


def test_point_names_its_one_change():
    point = Point("slow_hot", 1.91e9, **{**DESIGN, "load": 70})
    assert point.name == "slow_hot_load_70ohm"
    assert point.change() == "load 70 ohm"
    assert SLOW.name == "slow_hot_design"


# figure lines of the pa bench

def test_log_of_a_whole_run_is_read():
    result = parse_log(SLOW, LOG)
    assert result.ok
    assert result.figures["pout_dbm"] == 12
    assert result.figures["pae_pct"] == pytest.approx(19.72)
    assert result.figures["gate_trough_v"] == pytest.approx(0.1834)
    assert result.figures["loss_load_mw"] == pytest.approx(16.15)
    assert result.figures["loss_share_pct"] == pytest.approx(95.36)


@pytest.mark.parametrize("name", ["pout_dbm", "closing_v", "loss_load_mw", "loss_share_pct"])
def test_missing_figure_fails_the_point(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    result = parse_log(SLOW, text)
    assert not result.ok
    assert name in result.status


@pytest.mark.parametrize("value", ["nan", "12.0.1", "", "1,5"])
def test_garbled_figure_fails_the_point(value):
    result = parse_log(SLOW, LOG.replace("pae_pct = 19.72", f"pae_pct = {value}"))
    assert not result.ok


def test_bench_error_is_the_reason():
    text = "code = 16\nlocked = 0\nTraceback (most recent call last):\n  File \"bench/pa.py\", line 70\n" \
           "measure.waveform.MeasureError: the driver did not lock, so no output figure is printed\n"
    result = parse_log(SLOW, text, "exit 1")
    assert not result.ok
    assert result.status.endswith("the driver did not lock, so no output figure is printed")


def test_empty_log_fails():
    assert not parse_log(SLOW, "").ok


# choice of the fast_cold loads

def loaded(load, pae, status="ok"):
    figures = {"pae_pct": pae} if status == "ok" else {}
    return Result(Point("slow_hot", 1.91e9, **{**DESIGN, "load": load}), figures, status)


def test_best_loads_in_every_order():
    results = [loaded(35, 21.0), loaded(50, 30.0), loaded(70, 19.5), loaded(100, 22.5)]
    for order in itertools.permutations(results):
        assert best_loads(list(order)) == [100, 35]


def test_failed_and_other_factor_points_are_not_chosen():
    width = Result(Point("slow_hot", 1.91e9, **{**DESIGN, "width": 800}), {"pae_pct": 40.0}, "ok")
    results = [loaded(35, 21.0), loaded(70, 0.0, "no pout_dbm in the log"), loaded(100, 18.0), width]
    assert best_loads(results) == [35, 100]
    assert best_loads([loaded(35, 0.0, "crashed")]) == []


# exit status

def test_exit_is_nonzero_only_when_every_point_failed():
    assert exit_status([loaded(35, 0.0, "crashed"), loaded(70, 0.0, "crashed")]) == 1
    assert exit_status([loaded(35, 0.0, "crashed"), loaded(70, 20.0)]) == 0
    assert exit_status([loaded(70, 20.0), loaded(35, 0.0, "crashed")]) == 0


def test_failed_point_is_listed_with_its_reason():
    lines = pa_sweep.point_table([loaded(35, 0.0, "no pout_dbm in the log"), loaded(70, 20.0)], ("pae_pct",))
    assert lines[2] == "| slow_hot | 1.91 | load 35 ohm | failed: no pout_dbm in the log |"
    assert lines[3] == "| slow_hot | 1.91 | load 70 ohm | 20 |"
