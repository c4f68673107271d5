"""Tests of the crossing table."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossing_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def run_table(tmp_path, monkeypatch, runs, crossings, benches):
    monkeypatch.chdir(CASES)
    output = tmp_path / "table.rst"
    status = crossing_table.main([
        "--config", "crossings.toml", "--runs", runs,
        "--crossings", *crossings, "--benches", *benches, "-o", str(output),
    ])
    return status, output.read_text() if output.exists() else ""


def copied_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs


def table_line(text, *cells):
    matches = [line for line in text.splitlines() if all(cell in line for cell in cells)]
    assert len(matches) == 1, f"{cells}: {len(matches)} lines"
    return matches[0]


def test_known_answer(tmp_path, monkeypatch):
    print("two crossings, three benches, statuses that differ between the crossings")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "cold"], ["loop", "step", "dc"])
    assert status == 0
    assert "met on" in table_line(text, "hot", "phase_margin iload=50u", "47.25 deg", "at least 45")
    assert "missed on" in table_line(text, "cold", "phase_margin iload=50u", "44.9 deg")
    assert "missed on" in table_line(text, "hot", "undershoot", "152.8 mV", "at most 150")
    assert "met on" in table_line(text, "cold", "undershoot", "106.2 mV")
    assert "met on" in table_line(text, "hot", "pg_through_steps")
    assert "missed on" in table_line(text, "cold", "pg_through_steps", "at least 1")
    assert "--corner hot" in table_line(text, "hot", "undershoot")
    assert "regulation_typical" not in text


def test_each_point_of_a_row_shows_the_row_status(tmp_path, monkeypatch):
    print("output_nominal has no bound, and its status is signoff's")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "cold"], ["dc"])
    assert status == 0
    line = table_line(text, "hot", "iload=5m", "1.225 V")
    assert "no limit" in line and "(stretch)" in line
    assert "1.175 V" in table_line(text, "cold", "iload=50u")
    assert "missed" not in text


def test_row_without_status_fails(tmp_path, monkeypatch):
    print("a table.md that lacks a row of values.csv")
    runs = copied_runs(tmp_path)
    table = runs / "cold" / "step" / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("| Power good")))
    status, text = run_table(tmp_path, monkeypatch, str(runs), ["cold"], ["step"])
    assert status == 1
    assert "no status" in table_line(text, "cold", "pg_through_steps")


def test_missing_status_table_fails(tmp_path, monkeypatch):
    print("a run with no table.md")
    runs = copied_runs(tmp_path)
    (runs / "hot" / "loop" / "spec" / "table.md").unlink()
    status, text = run_table(tmp_path, monkeypatch, str(runs), ["hot"], ["loop"])
    assert status == 1
    assert "no figures" in table_line(text, "hot", "loop")


def test_garbled_status_table_fails(tmp_path, monkeypatch):
    print("a table.md with a broken line")
    runs = copied_runs(tmp_path)
    table = runs / "hot" / "loop" / "spec" / "table.md"
    table.write_text(table.read_text() + "| Phase margin | at least 45\n")
    status, text = run_table(tmp_path, monkeypatch, str(runs), ["hot"], ["loop"])
    assert status == 1
    assert "no figures" in table_line(text, "hot", "loop")


def test_missing_file_fails(tmp_path, monkeypatch):
    print("a crossing with no run")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "nowhere"], ["loop"])
    assert status == 1
    assert "no figures" in table_line(text, "nowhere", "loop")


def test_missing_command_fails(tmp_path, monkeypatch):
    print("a run whose command was not recorded")
    runs = copied_runs(tmp_path)
    (runs / "hot" / "loop.cmd").unlink()
    status, _ = run_table(tmp_path, monkeypatch, str(runs), ["hot"], ["loop"])
    assert status == 1


@pytest.mark.parametrize("case", ["garbled", "header"])
def test_garbled_file_fails(tmp_path, monkeypatch, case):
    print(f"values.csv of case {case}")
    status, text = run_table(tmp_path, monkeypatch, case, ["hot"], ["loop"])
    assert status == 1
    assert "no figures" in table_line(text, "hot", "loop")


def test_absent_row_fails(tmp_path, monkeypatch):
    print("step without its power-good row")
    status, text = run_table(tmp_path, monkeypatch, "short", ["hot"], ["step"])
    assert status == 1
    assert "no value" in table_line(text, "pg_through_steps")
