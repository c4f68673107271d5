"""Tests of the datasheet generator."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def generate(tmp_path, monkeypatch, regulator_values="runs/regulator/values.csv", pending="pending"):
    monkeypatch.chdir(CASES)
    doc = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", doc)
    status = datasheet.main([
        "--source", "regulator.toml", str(regulator_values),
        "--source", "core.toml", "runs/core/spec/values.csv",
        "--pending", pending, "--doc", str(doc),
    ])
    return status, doc.read_text()


def core_run(tmp_path, report):
    """A copy of the core's run with another report.json."""
    run = tmp_path / "core"
    shutil.copytree(CASES / "runs" / "core", run)
    shutil.copy(CASES / report, run / "report.json")
    return run / "spec" / "values.csv"


def garbled_run(tmp_path, name):
    """A copy of the regulator's run with one of the garbled values files in place of its own."""
    run = tmp_path / "run"
    shutil.copytree(CASES / "runs" / "regulator", run)
    shutil.copy(CASES / name, run / "values.csv")
    return run / "values.csv"


def table(text, title):
    """Rows of one generated list-table, as lists of cells."""
    lines = text.splitlines()
    start = lines.index(f".. list-table:: {title}")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.startswith(".. "):
            break
    return rows


def row_of(rows, name):
    matches = [row for row in rows if f"``{name}``" in row[0]]
    assert len(matches) == 1, f"{name}: {len(matches)} rows"
    return matches[0]


def test_worst_at_each_corner(tmp_path, monkeypatch):
    print("worst over at-points and samples in each row's sense, with values in both orders")
    status, text = generate(tmp_path, monkeypatch)
    assert status == 0
    rows = table(text, "Figures at each corner")
    assert rows[0][:7] == ["Row", "Limit", "Unit", "``tt``", "``slow``", "``fast``", "Status"]
    assert row_of(rows, "output")[3:6] == ["1.179 to 1.215", "1.183 to 1.216", ""]
    assert row_of(rows, "margin")[3:6] == ["73.80", "78.50", "68.20"]
    assert row_of(rows, "undershoot")[3:6] == ["97.10", "83.00", "124.6"]
    assert row_of(rows, "undershoot")[1:3] == ["at most 150", "mV"]
    assert row_of(rows, "output")[1] == "1.176 to 1.224"
    assert row_of(rows, "pg_high")[3:7] == ["1", "1", "1", "met"]


def test_not_measured_and_views(tmp_path, monkeypatch):
    print("rows without figures, corners that a row is not held at, and each figure's view and run")
    status, text = generate(tmp_path, monkeypatch)
    assert status == 0
    rows = table(text, "Figures at each corner")
    assert row_of(rows, "offset")[3:7] == ["not measured", "", "", "not measured"]
    assert row_of(rows, "agreement")[3:6] == ["not measured"] * 3
    assert row_of(rows, "quiescent")[3:6] == ["48.00", "", ""]
    assert row_of(rows, "margin")[7:] == ["extracted core, schematic periphery",
                                          "``signoff run regulator.toml``"]
    assert row_of(rows, "core_bias")[3:] == ["11.68", "15.82", "", "met", "extracted core alone",
                                             "``signoff run core.toml``"]
    assert row_of(rows, "rejection_high")[6] == "missed"
    assert "stretch" in row_of(rows, "rejection_high")[0]


def test_drawn_cells(tmp_path, monkeypatch):
    print("area, DRC and LVS of the drawn cell, a failed LVS shown as failed")
    status, text = generate(tmp_path, monkeypatch)
    assert status == 0
    rows = table(text, "Drawn cells")
    assert rows[0] == ["Cell", "Area (um2)", "DRC", "LVS", "Run"]
    assert rows[1] == ["``core``", "37,805", "pass, no violation", "fail, 2 nets differ", "``signoff run core.toml``"]


def test_drawn_cells_fail_without_their_report(tmp_path, monkeypatch):
    print("a drawn configuration's run without a report, without its LVS, and with a garbled report")
    for report in ("report_no_lvs.json", "report_garbled.json"):
        values = core_run(tmp_path / report, report)
        monkeypatch.chdir(CASES)
        doc = tmp_path / "datasheet.rst"
        shutil.copy(CASES / "datasheet.rst", doc)
        assert datasheet.main(["--source", "core.toml", str(values), "--pending", "pending",
                               "--doc", str(doc)]) == 1
        assert "Old tables." in doc.read_text()
    values = core_run(tmp_path / "none", "report_no_lvs.json")
    (values.parent.parent / "report.json").unlink()
    assert datasheet.main(["--source", "core.toml", str(values), "--pending", "pending", "--doc", str(doc)]) == 1


def test_open_rows(tmp_path, monkeypatch):
    print("missed, pending and unbuilt rows with their best and worst figures and reasons")
    status, text = generate(tmp_path, monkeypatch)
    assert status == 0
    rows = table(text, "Rows that are open")
    assert [row[0] for row in rows[1:]] == ["``offset``", "``agreement``", "``rejection_high``"]
    assert row_of(rows, "rejection_high")[2:] == ["21.70 dB at tt", "19.40 dB at fast", "missed",
                                                  "stretch row, which gates nothing"]
    assert row_of(rows, "offset")[-1] == "the offset bench is not built yet"
    assert row_of(rows, "agreement")[-1] == "the model is not built yet"
    assert "datasheet is not written" not in text


def test_only_the_region_is_rewritten(tmp_path, monkeypatch):
    print("text around the markers stays, and a second run gives the same file")
    status, first = generate(tmp_path, monkeypatch)
    assert status == 0
    assert first.startswith("Test datasheet\n==============\n\nText above the tables.\n")
    assert first.endswith(".. datasheet-tables-end\n\nText below the tables.\n")
    assert "Old tables." not in first
    region = first.split(".. datasheet-tables-begin\n", 1)[1].lstrip("\n")
    assert region.startswith(".. Generated by scripts/datasheet.py from spec/values.csv and report.json")
    doc = tmp_path / "datasheet.rst"
    assert datasheet.main([
        "--source", "regulator.toml", "runs/regulator/values.csv",
        "--source", "core.toml", "runs/core/spec/values.csv",
        "--pending", "pending", "--doc", str(doc),
    ]) == 0
    assert doc.read_text() == first


@pytest.mark.parametrize("name", ["values_no_netlist.csv", "values_bad_value.csv", "values_unknown_row.csv",
                                  "values_unknown_corner.csv", "values_short_line.csv"])
def test_garbled_values_fail(tmp_path, monkeypatch, name):
    print(f"garbled values: {name}")
    status, text = generate(tmp_path, monkeypatch, regulator_values=garbled_run(tmp_path, name))
    assert status == 1
    assert "Old tables." in text


def test_missing_inputs_fail(tmp_path, monkeypatch):
    print("missing values, status table, pending list and markers")
    assert generate(tmp_path, monkeypatch, regulator_values=tmp_path / "none.csv")[0] == 1
    assert generate(tmp_path, monkeypatch, pending="none")[0] == 1
    values = garbled_run(tmp_path, "runs/regulator/values.csv")
    (values.parent / "table.md").unlink()
    assert generate(tmp_path, monkeypatch, regulator_values=values)[0] == 1
    monkeypatch.chdir(CASES)
    doc = tmp_path / "plain.rst"
    doc.write_text("No markers here.\n")
    assert datasheet.main(["--source", "core.toml", "runs/core/spec/values.csv", "--pending", "pending",
                           "--doc", str(doc)]) == 1
    assert doc.read_text() == "No markers here.\n"
