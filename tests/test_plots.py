import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench.lock_edges_record import Point, failed, write_edges

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots"
MODEL_OUT = ROOT / "tests" / "cases" / "model_out"
LOCK_LOG = ROOT / "tests" / "cases" / "lock_command.log"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")


def load(name):
    spec = importlib.util.spec_from_file_location(name, PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load("model_tables")
lock_plot = load("plot_lock_power")


@pytest.fixture
def model_out(tmp_path):
    copy = tmp_path / "antil"
    shutil.copytree(MODEL_OUT, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# tuning table

def test_tuning_table_case():
    frequencies, simulated = tables.read_tuning_table(MODEL_OUT / "spec/model/typical/tuning_table.csv")
    assert len(frequencies) == 64
    assert frequencies[0] == pytest.approx(2.133)
    assert frequencies[63] == pytest.approx(1.672)
    assert all(high > low for high, low in zip(frequencies, frequencies[1:]))
    assert sorted(simulated) == [0, 1, 2, 4, 8, 15, 16, 21, 31, 32, 42, 63]
    assert simulated[0] == pytest.approx(2.133)


def test_tuning_table_rows_in_any_order(model_out):
    path = model_out / "spec/model/typical/tuning_table.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    frequencies, simulated = tables.read_tuning_table(path)
    assert frequencies[0] == pytest.approx(2.133)
    assert frequencies[63] == pytest.approx(1.672)
    assert len(simulated) == 12


@pytest.mark.parametrize("old, new", [
    ("3,2.101831,0,", "3,abc,0,"),
    ("3,2.101831,0,", "3,2.101831,yes,"),
    ("3,2.101831,0,", "3,2.101831,0,2.1"),
    ("3,2.101831,0,", "2,2.101831,0,"),
    ("3,2.101831,0,\n", ""),
    ("code,f_ghz", "code,f_mhz"),
    ("0,2.133000,1,2.133000", "0,2.133000,1,"),
])
def test_garbled_tuning_table_fails(model_out, old, new):
    path = model_out / "spec/model/typical/tuning_table.csv"
    edit(path, old, new)
    with pytest.raises(tables.TableError):
        tables.read_tuning_table(path)


def test_missing_tuning_table_fails(model_out):
    path = model_out / "spec/model/typical/tuning_table.csv"
    path.unlink()
    with pytest.raises(tables.TableError):
        tables.read_tuning_table(path)


# power against drain supply

def test_model_curves_case():
    curves = tables.read_model_curves(MODEL_OUT / "spec/model/slow_hot/model_curves.csv")
    assert [point[0] for point in curves["transistors"]] == [0.8, 0.85, 0.9]
    assert len(curves["model"]) == 11
    assert curves["model"][0] == pytest.approx((0.8, 10.6, 14.6))
    assert curves["transistors"][0] == pytest.approx((0.8, 10.8, 14.2))


@pytest.mark.parametrize("old, new", [
    ("transistors,0.8,", "transistor,0.8,"),
    ("transistors,0.85,14.83", "transistors,0.85,nan"),
    ("source,vdr,pout_dbm,pae_pct", "source,vdr,pae_pct,pout_dbm"),
])
def test_garbled_model_curves_fail(model_out, old, new):
    path = model_out / "spec/model/typical/model_curves.csv"
    edit(path, old, new)
    with pytest.raises(tables.TableError):
        tables.read_model_curves(path)


def test_model_curves_without_a_sweep_fail(model_out):
    path = model_out / "spec/model/typical/model_curves.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("model,")]
    path.write_text("\n".join(lines + ["model,0.80,14.10,20.30"]) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_model_curves(path)


# run folders

def test_corner_folder_with_a_point(model_out):
    runs = model_out / "spec/model"
    (runs / "slow_cold").rename(runs / "slow_cold_vdr_0.85")
    assert tables.corner_folder(model_out, "slow_cold") == runs / "slow_cold_vdr_0.85"
    assert tables.corner_folder(model_out, "slow_hot") == runs / "slow_hot"
    shutil.copytree(runs / "slow_cold_vdr_0.85", runs / "slow_cold_vdr_0.9")
    with pytest.raises(tables.TableError):
        tables.corner_folder(model_out, "slow_cold")


@pytest.mark.parametrize("script", ["plot_tuning_corners.py", "plot_power_vdr.py"])
def test_plot_scripts_write_a_png(tmp_path, script):
    png = tmp_path / "plot.png"
    result = subprocess.run([sys.executable, str(PLOTS / script), str(MODEL_OUT), str(png)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("script", ["plot_tuning_corners.py", "plot_power_vdr.py"])
def test_plot_scripts_fail_on_a_missing_corner(model_out, tmp_path, script):
    shutil.rmtree(model_out / "spec/model/fast_cold")
    png = tmp_path / "plot.png"
    result = subprocess.run([sys.executable, str(PLOTS / script), str(model_out), str(png)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "fast_cold" in result.stderr
    assert not png.exists()


# lock runs

def test_lock_log_case():
    figures, runs = lock_plot.read_lock_log(LOCK_LOG)
    assert figures["lock_range_mhz"] == pytest.approx(42.34)
    assert figures["f_free_ghz"] == pytest.approx(1.87873)
    assert figures["upper_edge_mhz"] == pytest.approx(22.65)
    assert figures["lower_edge_mhz"] == pytest.approx(19.69)
    assert runs == [("upper_0", 1.906039, False), ("upper_1", 1.903039, True), ("lower_0", 1.857422, True)]


@pytest.mark.parametrize("old", ["lock_range_mhz = 42.34", "f_free_ghz = 1.87873"])
def test_lock_log_without_its_figures_fails(tmp_path, old):
    path = tmp_path / "command.log"
    path.write_text(LOCK_LOG.read_text().replace(old, "no value"))
    with pytest.raises(lock_plot.LockLogError):
        lock_plot.read_lock_log(path)


def test_lock_log_garbled_figure_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOCK_LOG.read_text().replace("lock_range_mhz = 42.34", "lock_range_mhz = 4x.34"))
    with pytest.raises(lock_plot.LockLogError):
        lock_plot.read_lock_log(path)


def lock_tree(root, points):
    for corner, power in points:
        folder = root / "spec" / "lock" / f"{corner}_fc_1880000000.0_pin_dbm_{power}"
        folder.mkdir(parents=True)
        shutil.copy(LOCK_LOG, folder / "command.log")


def edges_csv(path, skip=(), failing=()):
    points = []
    for corner in CORNERS:
        for power in (-6.0, -12.0):
            if (corner, power) in skip:
                continue
            if (corner, power) in failing:
                points.append(failed(corner, power, "upper edge no slip in 10 runs up to 83.6 MHz"))
            else:
                points.append(Point(corner, power, 29, 1.881017, 38.6, 39.4, 36.1, 37.0, "ok"))
    write_edges(path, points)
    return path


def plot_lock(tmp_path, csv_path):
    png = tmp_path / "lock.png"
    result = subprocess.run([sys.executable, str(PLOTS / "plot_lock_power.py"), str(tmp_path), str(csv_path), str(png)],
                            capture_output=True, text=True)
    return result, png


def test_lock_runs_at_every_corner_and_power(tmp_path):
    lock_tree(tmp_path, [(corner, power) for corner in CORNERS for power in (-6, -12)])
    found = lock_plot.read_lock_runs(tmp_path)
    assert sorted(found) == sorted((corner, float(power)) for corner in CORNERS for power in (-6, -12))
    result, png = plot_lock(tmp_path, edges_csv(tmp_path / "lock_edges.csv", failing=[("slow_hot", -12.0)]))
    assert result.returncode == 0, result.stderr
    assert png.exists()


def test_lock_edges_of_every_point_are_read_failures_included(tmp_path):
    points = lock_plot.read_edge_points(edges_csv(tmp_path / "lock_edges.csv", failing=[("slow_hot", -12.0)]))
    assert len(points) == 8
    assert not points["slow_hot", -12].ok
    assert points["typical", -6].total() == pytest.approx((74.7, 76.4))


@pytest.mark.parametrize("old, new", [("38.6000,39.4000", "38.6000,3x.4000"), ("38.6000,39.4000", "38.6000"),
                                      ("upper_low_mhz", "upper_mhz")])
def test_lock_plot_fails_on_a_garbled_edges_file(tmp_path, old, new):
    lock_tree(tmp_path, [(corner, power) for corner in CORNERS for power in (-6, -12)])
    path = edges_csv(tmp_path / "lock_edges.csv")
    path.write_text(path.read_text().replace(old, new, 1))
    result, png = plot_lock(tmp_path, path)
    assert result.returncode != 0
    assert "lock_edges.csv" in result.stderr
    assert not png.exists()


def test_lock_plot_fails_on_a_missing_edge_point_or_file(tmp_path):
    lock_tree(tmp_path, [(corner, power) for corner in CORNERS for power in (-6, -12)])
    result, png = plot_lock(tmp_path, edges_csv(tmp_path / "lock_edges.csv", skip=[("fast_cold", -6.0)]))
    assert result.returncode != 0 and "fast_cold at -6 dBm" in result.stderr
    result, png = plot_lock(tmp_path, tmp_path / "none.csv")
    assert result.returncode != 0 and "none.csv" in result.stderr
    assert not png.exists()


def test_lock_runs_missing_a_power_fail(tmp_path):
    lock_tree(tmp_path, [(corner, -6) for corner in CORNERS] + [("typical", -12)])
    with pytest.raises(lock_plot.LockLogError, match="slow_cold at -12 dBm"):
        lock_plot.read_lock_runs(tmp_path)
