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


def table_line(text, *cells):
    matches = [line for line in text.splitlines() if all(cell in line for cell in cells)]
    assert len(matches) == 1, f"{cells}: {len(matches)} lines"
    return matches[0]


def test_known_answer(tmp_path, monkeypatch):
    print("two crossings, three benches, misses on both sides of a limit")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "cold"], ["loop", "step", "dc"])
    assert status == 0
    assert "met" in table_line(text, "hot", "phase_margin iload=50u", "47.25 deg")
    assert "missed" in table_line(text, "cold", "phase_margin iload=50u", "44.9 deg")
    assert "missed" in table_line(text, "hot", "undershoot", "152.8 mV", "at most 150 mV")
    assert "met" in table_line(text, "cold", "undershoot", "106.2 mV")
    assert "missed" in table_line(text, "cold", "pg_through_steps", "at least 1")
    assert "--corner hot" in table_line(text, "hot", "undershoot")
    assert "regulation_typical" not in text


def test_nominal_row_takes_the_limit_of_its_figure(tmp_path, monkeypatch):
    print("output_nominal has no bound and is judged by output_error's")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "cold"], ["dc"])
    assert status == 0
    assert "missed" in table_line(text, "hot", "iload=5m", "1.225 V", "1.176 to 1.224 V")
    assert "met" in table_line(text, "hot", "iload=50u", "1.197 V")
    assert "missed" in table_line(text, "cold", "iload=50u", "1.175 V")
    assert "met" in table_line(text, "cold", "iload=5m", "1.2 V")


def test_judge_edges():
    print("limits from below and above, in both orders")
    assert crossing_table.judge(45.0, 45, None) == "met"
    assert crossing_table.judge(44.99, 45, None) == "missed"
    assert crossing_table.judge(150.0, None, 150) == "met"
    assert crossing_table.judge(150.01, None, 150) == "missed"
    assert crossing_table.judge(1.0, 1.176, 1.224) == "missed"


def test_missing_file_fails(tmp_path, monkeypatch):
    print("a crossing with no run")
    status, text = run_table(tmp_path, monkeypatch, "runs", ["hot", "nowhere"], ["loop"])
    assert status == 1
    assert "no figures" in table_line(text, "nowhere", "loop")


def test_missing_command_fails(tmp_path, monkeypatch):
    print("a run whose command was not recorded")
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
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
