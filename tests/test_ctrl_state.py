"""Tests of the controller state holder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_state  # noqa: E402
from netlist_to_spice import NetlistError  # noqa: E402

CASE = (Path(__file__).resolve().parent / "cases" / "ctrl_state.spice").read_text()


def hold_of(lines, instance):
    matches = [line.split() for line in lines if line.split()[0] == f"Rhold_{instance}"]
    assert len(matches) == 1, lines
    return matches[0]


def test_loop_mode_holds_only_the_loop_flop_high():
    print("loop mode: loop_en storage node to ground, offset_en storage node to the supply")
    lines = ctrl_state.holds(CASE, "two_modes", "xdut.xctrl", "loop", "vin")
    assert len(lines) == 2
    assert hold_of(lines, "xc1")[1:] == ["xdut.xctrl.xc1.store_b", "0", "1k"]
    assert hold_of(lines, "xc0")[1:] == ["xdut.xctrl.xc0.store_a", "vin", "1k"]


def test_offset_mode_is_the_mirror_image():
    print("offset mode: the other way round, with the drain written on either side")
    lines = ctrl_state.holds(CASE, "two_modes", "xdut.xctrl", "offset", "vin")
    assert hold_of(lines, "xc0")[2] == "0"
    assert hold_of(lines, "xc1")[2] == "vin"


def test_missing_enable_fails():
    print("leakage mode with no flip-flop driving leak_en")
    with pytest.raises(NetlistError, match="leak_en"):
        ctrl_state.holds(CASE, "two_modes", "xdut.xctrl", "leakage", "vin")


def test_flop_without_output_inverter_fails():
    print("a flip-flop whose Q is not driven by one inverter")
    broken = CASE.replace("X1 VPWR store_b Q VPB", "X1 VPWR other Q VPB")
    with pytest.raises(NetlistError, match="flop_b"):
        ctrl_state.holds(broken, "two_modes", "xdut.xctrl", "normal", "vin")


def test_missing_netlist_fails(tmp_path):
    print("missing controller netlist")
    assert ctrl_state.main(["--spice", str(tmp_path / "none.spice"), "--prefix", "x",
                            "--mode", "normal", "-o", str(tmp_path / "out.spice")]) == 1
