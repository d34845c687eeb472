import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rows"

spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def generate(case, *extra):
    output = case / "rows.md"
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "rows.py"), "out", str(output),
         "--config", "signoff/rows.toml", "--config", "signoff/rows_core.toml", *extra],
        cwd=case, capture_output=True, text=True)
    return result, output


def table(output):
    lines = output.read_text().splitlines()
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.startswith("| ")]
    header = cells[0]
    return lines, [dict(zip(header, line)) for line in cells[1:]]


@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "rows"
    shutil.copytree(CASES, copy)
    return copy


def lines_of(entries, row):
    return [entry for entry in entries if entry["Row"] == row]


# whole table

def test_first_line_names_the_generator_and_folder(case):
    result, output = generate(case)
    assert result.returncode == 0, result.stderr
    lines, _ = table(output)
    assert lines[0] == "doc/rows.py generated this file from out (rows, rows_core)."
    assert "rows FAIL, rows_core PASS" in output.read_text()


def test_met_min_row(case):
    _, output = generate(case)
    power = lines_of(table(output)[1], "power")
    assert power[0]["Corner and point"] == "typical, fc 1.85 GHz, pin -6 dBm"
    assert power[0]["Limit"] == "at least 13 dBm"
    assert (power[0]["Figure"], power[0]["Margin"], power[0]["Status"]) == ("14.1", "1.1", "met")
    assert power[0]["Run"] == "amp, extracted core, other blocks schematic"


def test_unmet_min_row_is_negative_and_pending(case):
    _, output = generate(case)
    power = lines_of(table(output)[1], "power")
    assert (power[2]["Figure"], power[2]["Margin"], power[2]["Status"]) == ("10.84", "-2.16", "unmet, pending")


def test_unmet_max_row_without_pending(case):
    _, output = generate(case)
    current = lines_of(table(output)[1], "current")
    assert len(current) == 1
    assert current[0]["Corner and point"] == "slow_hot, vdr 0.9 V"
    assert (current[0]["Margin"], current[0]["Status"]) == ("-96.26", "unmet")


def test_met_max_row(case):
    _, output = generate(case)
    stress = lines_of(table(output)[1], "stress")
    assert [(entry["Corner and point"], entry["Margin"], entry["Status"]) for entry in stress] == [
        ("slow_hot", "0.532", "met")]


def test_stretch_row_both_ways(case):
    _, output = generate(case)
    stretch = lines_of(table(output)[1], "efficiency_stretch")
    assert [(entry["Margin"], entry["Status"]) for entry in stretch] == [("-11.53", "stretch, unmet"),
                                                                          ("1.5", "stretch, met")]
    assert stretch[0]["Limit"] == "at least 32%"


def test_missing_figure_and_missing_point(case):
    _, output = generate(case)
    entries = table(output)[1]
    agreement = lines_of(entries, "agreement")
    assert [(entry["Corner and point"], entry["Figure"], entry["Margin"], entry["Status"]) for entry in agreement] == [
        ("typical", "missing", "", "missing"), ("slow_hot", "missing", "", "missing")]
    assert agreement[0]["Run"] == "model, model against transistors"
    power = lines_of(entries, "power")
    assert (power[3]["Corner and point"], power[3]["Status"]) == ("slow_hot, fc 1.91 GHz, pin -6 dBm", "missing")
    spread = lines_of(entries, "spread")
    assert [(entry["Corner and point"], entry["Status"]) for entry in spread] == [
        ("typical, sample 1", "met"), ("typical, sample 2", "missing"), ("slow_hot, sample 1", "met")]


def test_row_with_both_limits_takes_the_nearer_one(case):
    _, output = generate(case)
    window = lines_of(table(output)[1], "window")
    assert [(entry["Figure"], entry["Margin"]) for entry in window] == [("0.35", "0.05"), ("0.86", "0.04")]


def test_runs_of_logic_and_drawn_block(case):
    _, output = generate(case)
    entries = table(output)[1]
    assert lines_of(entries, "reset")[0]["Run"] == "logic, RTL in Icarus"
    assert lines_of(entries, "reset")[0]["Margin"] == "0"
    assert lines_of(entries, "reset")[0]["Corner and point"] == "typical, no transistor corner"
    assert lines_of(entries, "f_high")[0]["Run"] == "core_tank, extracted core"


def test_missing_row_in_report_is_never_met(case):
    report = case / "out" / "rows" / "report.json"
    report.write_text(report.read_text().replace('"name": "stress"', '"name": "other"'))
    _, output = generate(case)
    assert lines_of(table(output)[1], "stress")[0]["Status"] == "not in the report"


# margins

def test_margin_sign_and_nearest_limit():
    assert rows.margin({"min": 13}, 14.5) == pytest.approx(1.5)
    assert rows.margin({"min": 13}, 12.0) == pytest.approx(-1.0)
    assert rows.margin({"max": 3.3}, 2.8) == pytest.approx(0.5)
    assert rows.margin({"max": 3.3}, 3.5) == pytest.approx(-0.2)
    assert rows.margin({"min": 0.3, "max": 0.9}, 0.35) == pytest.approx(0.05)
    assert rows.margin({"min": 0.3, "max": 0.9}, 0.86) == pytest.approx(0.04)


def test_where_fields():
    assert rows.parse_where("slow_hot fc=1910000000.0 pin_dbm=-6 vdr=0.8") == (
        "slow_hot", (("fc", 1.91e9), ("pin_dbm", -6.0), ("vdr", 0.8)), None)
    assert rows.parse_where("fast_cold sample 2") == ("fast_cold", (), 2)
    for garbled in ("", "fc=1e9", "typical sample", "typical fc=x", "typical extra"):
        with pytest.raises(rows.RowsError):
            rows.parse_where(garbled)


# broken inputs

def test_garbled_value_fails(case):
    values = case / "out" / "rows" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.768", "2.7x8"))
    result, output = generate(case)
    assert result.returncode != 0
    assert "2.7x8" in result.stderr
    assert not output.exists()


def test_short_line_fails(case):
    values = case / "out" / "rows" / "spec" / "values.csv"
    values.write_text(values.read_text() + "stress,fast_cold\n")
    result, _ = generate(case)
    assert result.returncode != 0


def test_missing_report_fails(case):
    (case / "out" / "rows_core" / "report.json").unlink()
    result, output = generate(case)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert not output.exists()


def test_missing_values_fail(case):
    (case / "out" / "rows" / "spec" / "values.csv").unlink()
    result, _ = generate(case)
    assert result.returncode != 0
    assert "values.csv" in result.stderr


def test_missing_included_limits_fail(case):
    (case / "signoff" / "rows.limits.toml").unlink()
    result, _ = generate(case)
    assert result.returncode != 0
    assert "rows.limits.toml" in result.stderr


# table inside a document

def test_table_replaces_only_the_marked_section(case):
    document = case / "sheet.md"
    document.write_text("# Sheet\n\nabove\n<!-- rows: begin -->\nstale\n<!-- rows: end -->\nbelow\n")
    result, _ = generate(case, "--into", str(document), "--run", "the run on commit abc")
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert text.startswith("# Sheet\n\nabove\n<!-- rows: begin -->\n")
    assert text.endswith("<!-- rows: end -->\nbelow\n")
    assert "stale" not in text and "the run on commit abc" in text
    assert "| pout |" in text or "| Row |" in text


def test_document_without_markers_fails(case):
    document = case / "sheet.md"
    document.write_text("# Sheet\n<!-- rows: begin -->\nno end marker\n")
    result, _ = generate(case, "--into", str(document))
    assert result.returncode != 0
    assert document.read_text() == "# Sheet\n<!-- rows: begin -->\nno end marker\n"
