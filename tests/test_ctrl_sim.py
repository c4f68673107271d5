"""Tests of the controller's Icarus runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_known_answer():
    print("progress lines pass, the named counts are read")
    text = "power-up\n1200 ns FAIL key with pg low\nchecks = 101\nfailures = 3\n"
    assert ctrl_sim.read_counts(text, ["checks", "failures"], "bench") == {"checks": 101, "failures": 3}


def test_missing_count_fails():
    print("a run that stops before its last line")
    with pytest.raises(ctrl_sim.SimulationError, match="no failures line"):
        ctrl_sim.read_counts("checks = 101\n", ["checks", "failures"], "bench")


@pytest.mark.parametrize("line", ["failures = three", "failures = 2.5", "failures =", "unknown == 1"])
def test_garbled_count_fails(line):
    print(f"garbled line: {line}")
    with pytest.raises(ctrl_sim.SimulationError, match="unparsed"):
        ctrl_sim.read_counts(f"checks = 4\n{line}\n", ["checks"], "bench")


def test_repeated_count_fails():
    print("a count printed twice")
    with pytest.raises(ctrl_sim.SimulationError, match="twice"):
        ctrl_sim.read_counts("unknown = 0\nunknown = 2\n", ["unknown"], "reset")


def test_negative_count_fails():
    with pytest.raises(ctrl_sim.SimulationError, match="negative"):
        ctrl_sim.read_counts("unknown = -1\n", ["unknown"], "reset")


@pytest.mark.parametrize("rtl, netlist", [(2, 3), (3, 2), (0, 5), (5, 0)])
def test_views_add(rtl, netlist):
    print(f"rtl {rtl}, netlist {netlist}")
    runs = {"rtl": {"unknown": rtl}, "netlist": {"unknown": netlist}}
    assert ctrl_sim.add_counts(runs, ["unknown"]) == {"unknown": 5}


def test_missing_kit_fails(monkeypatch):
    print("no PDK_ROOT, then a PDK_ROOT without the cell models")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ctrl_sim.SimulationError, match="PDK_ROOT"):
        ctrl_sim.cell_models()
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    with pytest.raises(ctrl_sim.SimulationError, match="no such file"):
        ctrl_sim.cell_models()


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    print("the synthesised netlist is not built")
    monkeypatch.setattr(ctrl_sim, "NETLIST", tmp_path / "gruldo_ctrl.v")
    assert ctrl_sim.main(["reset", "--work", str(tmp_path)]) == 1
    assert "run make ctrl" in capsys.readouterr().err


def test_missing_source_fails(tmp_path):
    with pytest.raises(ctrl_sim.SimulationError, match="no such file"):
        ctrl_sim.simulate("bench", [tmp_path / "absent_tb.sv"], [], tmp_path)


def test_simulation_counts(tmp_path):
    print("a testbench that prints two counts")
    output = ctrl_sim.simulate("count", [CASES / "ctrl_count_tb.sv"], [], tmp_path)
    assert ctrl_sim.read_counts(output, ["checks", "failures"], "count") == {"checks": 12, "failures": 3}


def test_fatal_simulation_fails(tmp_path):
    print("a testbench that prints its count and then stops with $fatal")
    with pytest.raises(ctrl_sim.SimulationError, match="vvp exited"):
        ctrl_sim.simulate("fatal", [CASES / "ctrl_fatal_tb.sv"], [], tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(ctrl_sim.SimulationError, match="iverilog failed"):
        ctrl_sim.simulate("broken", [broken], [], tmp_path)
