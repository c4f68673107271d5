# netlist_to_spice tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"


def run(tmp_path, json_name="two_cells.json", cells_name="cells.spice", top="pair"):
    out = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--json", str(CASES / json_name),
         "--cells", str(CASES / cells_name), "--top", top, "-o", str(out)],
        capture_output=True, text=True)
    print(result.stdout, result.stderr)
    text = out.read_text() if out.exists() else ""
    return result, text


def instance(text, cell):
    lines = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" " + cell)]
    assert len(lines) == 1, f"expected one {cell} instance, got {lines}"
    return lines[0].split()


# Check the top subcircuit
def test_top_ports_and_supplies(tmp_path):
    result, text = run(tmp_path)
    assert result.returncode == 0
    assert ".subckt pair clk a b rst_n q vin vss" in text.splitlines()
    assert "placed 2 instances of 2 cell types" in result.stdout


# Take pin order from the cell file, not the JSON
def test_pin_order_from_cell_file(tmp_path):
    _, text = run(tmp_path)
    assert instance(text, "tiny_nand2") == ["Xc0", "b", "a", "vss", "vss", "vin", "vin", "nand_out", "tiny_nand2"]
    assert instance(text, "tiny_flop") == ["Xstate_reg", "clk", "nand_out", "rst_n", "vss", "vss", "vin", "vin", "q", "tiny_flop"]


def test_pin_order_swapped(tmp_path):
    _, text = run(tmp_path, cells_name="swapped_cells.spice")
    assert instance(text, "tiny_nand2")[1:3] == ["a", "b"]


# Copy used cells and their children, not the rest
def test_cells_copied(tmp_path):
    _, text = run(tmp_path)
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subckts == ["pair", "tiny_nand2", "tiny_latch", "tiny_flop"]
    assert ".subckt tiny_flop CLK D RESET_B VGND VNB VPB VPWR Q" in text
    assert text.count(".ends") == 4


# Reject broken inputs
@pytest.mark.parametrize("json_name, cells_name, top, message", [
    ("missing.json", "cells.spice", "pair", "cannot read netlist"),
    ("two_cells.json", "missing.spice", "pair", "cannot read cell file"),
    ("garbled.json", "cells.spice", "pair", "is not valid JSON"),
    ("unknown_cell.json", "cells.spice", "pair", "tiny_flop_2, which is not in the cell file"),
    ("open_pin.json", "cells.spice", "pair", "pin RESET_B of cell state_reg (tiny_flop) is not connected"),
    ("constant_pin.json", "cells.spice", "pair", "tied to constant '1'"),
    ("two_cells.json", "cells.spice", "other", "module other not found"),
])
def test_bad_input_fails(tmp_path, json_name, cells_name, top, message):
    result, text = run(tmp_path, json_name, cells_name, top)
    assert result.returncode != 0
    assert message in result.stderr
    assert text == ""


# Name bus bits by index, LSB first, and place a latch cell
def test_bus_ports_and_latch(tmp_path):
    result, text = run(tmp_path, "ctrl_bus_latch.json", "ctrl_cells.spice", "strap_trim")
    assert result.returncode == 0
    assert ".subckt strap_trim tck rst_n ref_int ref_sel trim_0 trim_1 vin vss" in text.splitlines()
    assert instance(text, "tiny_dlxtn")[1:-1] == ["ref_int", "rst_n", "vss", "vss", "vin", "vin", "ref_sel"]
    flops = [line.split() for line in text.splitlines() if line.endswith(" tiny_dfrtp")]
    assert [words[2] for words in flops] == ["ref_sel", "trim_0"]
    assert [words[-2] for words in flops] == ["trim_0", "trim_1"]
