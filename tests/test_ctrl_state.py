"""Tests of the controller state holder."""

import math
import os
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


def source_of(lines, name):
    matches = [line for line in lines if line.split()[0] == name]
    assert len(matches) == 1, lines
    return matches[0]


def held_level(lines, instance, inverted, parameters):
    """Q of one storage element as its hold sets it, for the given deck parameters."""
    target = hold_of(lines, instance)[2]
    if target in ("0", "vin"):
        store = int(target == "vin")
    elif target.startswith("trim_hold"):
        words = source_of(lines, f"B{target}").split(maxsplit=3)
        assert words[1:3] == [target, "0"] and words[3].startswith("v=v(vin)*")
        expression = words[3][len("v=v(vin)*"):].replace("v(trim_code)", "trim_code")
        store = eval(expression, {"floor": math.floor}, dict(parameters))
    else:
        words = source_of(lines, f"E{target}").split()
        assert words[1:5] == [target, "0", "vin", "0"]
        expression = " ".join(words[5:]).strip("{}")
        store = eval(expression, {"floor": math.floor}, dict(parameters))
    return 1 - store if inverted else store


def test_loop_mode_holds_only_the_loop_flop_high():
    print("loop mode: loop_en storage node to ground, offset_en storage node to the supply")
    lines = ctrl_state.holds(CASE, "controller", "xdut.xctrl", "loop", "vin")
    assert len([line for line in lines if line.startswith("R")]) == 9
    assert hold_of(lines, "xc1")[1:] == ["xdut.xctrl.xc1.store_b", "0", "1k"]
    assert hold_of(lines, "xc0")[1:] == ["xdut.xctrl.xc0.store_a", "vin", "1k"]


def test_offset_mode_is_the_mirror_image():
    print("offset mode: the other way round, with the drain written on either side")
    lines = ctrl_state.holds(CASE, "controller", "xdut.xctrl", "offset", "vin")
    assert hold_of(lines, "xc0")[2] == "0"
    assert hold_of(lines, "xc1")[2] == "vin"


def test_trim_holds_follow_the_code_node():
    print("trim 45 and 18 read back bit by bit, trim_5 stored with Q's polarity")
    lines = ctrl_state.holds(CASE, "controller", "xdut.xctrl", "normal", "vin")
    assert source_of(lines, "Btrim_hold3") == ("Btrim_hold3 trim_hold3 0 v=v(vin)*"
                                               "(1 - (floor((v(trim_code)+0.5)/8) - 2*floor((v(trim_code)+0.5)/16)))")
    assert hold_of(lines, "xc8")[1:] == ["xdut.xctrl.xc8.store_s", "trim_hold5", "1k"]
    instances = ["xc3", "xc4", "xc5", "xc6", "xc7", "xc8"]
    for code in (45, 18, 0, 63):
        read = sum(held_level(lines, instance, instance != "xc8", {"trim_code": code}) << bit
                   for bit, instance in enumerate(instances))
        print(f"trim {code} reads {read}")
        assert read == code


def test_switched_enable_follows_its_node():
    print("offset_en switched: its loop node follows offset_en_on, inverted, and loop_en stays low (node high)")
    lines = ctrl_state.holds(CASE, "controller", "xdut.xctrl", "normal", "vin", ("offset_en",))
    assert hold_of(lines, "xc0")[1:] == ["xdut.xctrl.xc0.store_a", "offset_en_hold", "1k"]
    assert source_of(lines, "Boffset_en_hold") == "Boffset_en_hold offset_en_hold 0 v=v(vin)*(1 - v(offset_en_on))"
    assert hold_of(lines, "xc1")[2] == "vin"


def test_switching_a_trim_bit_fails():
    with pytest.raises(NetlistError, match="only the mode enables"):
        ctrl_state.holds(CASE, "controller", "xdut.xctrl", "normal", "vin", ("trim_2",))


def test_initial_conditions_follow_mode_code_and_strap():
    print("offset mode started from .ic: offset node low (inverted), loop node high, trim from the parameter")
    lines = ctrl_state.initial_conditions(CASE, "controller", "xdut.xctrl", "offset")
    assert ".ic v(xdut.xctrl.xc0.store_a)={vdd*(1 - 1)}" in lines
    assert ".ic v(xdut.xctrl.xc1.store_b)={vdd*(1 - 0)}" in lines
    assert ".ic v(xdut.xctrl.xc9.store_l)={vdd*(1 - ref_int)}" in lines
    trim5 = [line for line in lines if "xc8.store_s" in line]
    assert trim5 == [".ic v(xdut.xctrl.xc8.store_s)={vdd*((floor(trim/32) - 2*floor(trim/64)))}"]
    for code in (45, 18):
        read = 0
        for bit, instance in enumerate(["xc3", "xc4", "xc5", "xc6", "xc7", "xc8"]):
            line = next(line for line in lines if f".{instance}." in line)
            level = eval(line.split("=", 1)[1].strip("{}"), {"floor": math.floor}, {"vdd": 1, "trim": code})
            read += int(level if instance == "xc8" else 1 - level) << bit
        assert read == code


def test_initial_conditions_refuse_a_missing_enable():
    print("a netlist whose offset flip-flop drives another net")
    with pytest.raises(NetlistError, match="offset_en"):
        ctrl_state.initial_conditions(CASE.replace("offset_en", "other_en"), "controller", "xdut.xctrl", "offset")


def test_initial_conditions_refuse_a_switch(tmp_path):
    spice = tmp_path / "controller.spice"
    spice.write_text(CASE)
    assert ctrl_state.main(["--spice", str(spice), "--top", "controller", "--prefix", "xdut.xctrl", "--mode",
                            "normal", "--ic", "--switch", "offset_en", "-o", str(tmp_path / "out.spice")]) == 1


def test_reference_latch_follows_the_strap():
    print("ref_sel latch held from ref_int through its loop node")
    lines = ctrl_state.holds(CASE, "controller", "xdut.xctrl", "normal", "vin")
    assert hold_of(lines, "xc9")[1:] == ["xdut.xctrl.xc9.store_l", "ref_sel_hold", "1k"]
    assert source_of(lines, "Eref_sel_hold") == "Eref_sel_hold ref_sel_hold 0 vin 0 {(1 - ref_int)}"
    for strap in (0, 1):
        assert held_level(lines, "xc9", True, {"ref_int": strap}) == strap


def test_storage_node_of_kit_cells():
    print("set flip-flop: loop node two inverters behind Q; latch: one")
    cells = ctrl_state.parse_cells(CASE)
    assert ctrl_state.storage_node("flop_set", cells["flop_set"][1]) == ("store_s", False)
    assert ctrl_state.storage_node("latch_n", cells["latch_n"][1]) == ("store_l", True)
    assert ctrl_state.storage_node("flop_b", cells["flop_b"][1]) == ("store_b", True)


def test_missing_enable_fails():
    print("leakage mode with no flip-flop driving leak_en")
    with pytest.raises(NetlistError, match="leak_en"):
        ctrl_state.holds(CASE, "controller", "xdut.xctrl", "leakage", "vin")


def test_missing_trim_flop_fails():
    print("no flip-flop drives trim_3")
    broken = CASE.replace("Xc6 tck d1 vss vss vin vin trim_3 flop_a\n", "")
    with pytest.raises(NetlistError, match="drives trim_3$"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_missing_reference_latch_fails():
    broken = CASE.replace("Xc9 ref_int rst_n vss vss vin vin ref_sel latch_n\n", "")
    with pytest.raises(NetlistError, match="ref_sel"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_repeated_trim_flop_fails():
    broken = CASE.replace("Xc3 tck", "Xc10 tck d1 vss vss vin vin trim_0 flop_a\nXc3 tck")
    with pytest.raises(NetlistError, match="more than one storage element drives trim_0"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_flop_without_output_inverter_fails():
    print("a flip-flop whose Q is not driven by one inverter")
    broken = CASE.replace("X1 VPWR store_b Q VPB", "X1 VPWR other Q VPB")
    with pytest.raises(NetlistError, match="flop_b"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_latch_without_loop_fails():
    print("a cell with a GATE_N pin that is only a chain of inverters")
    chain = "\n".join(f"X{2 * index} {output} {input} VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=0.15u\n"
                      f"X{2 * index + 1} {output} {input} VPWR VPB sky130_fd_pr__pfet_01v8 w=1u l=0.15u"
                      for index, (output, input) in enumerate([("Q", "a"), ("a", "b"), ("b", "c"), ("c", "D")]))
    start = CASE.index(".subckt latch_n")
    end = CASE.index(".ends", start)
    broken = CASE[:start] + ".subckt latch_n D GATE_N VGND VNB VPB VPWR Q\n" + chain + "\n" + CASE[end:]
    with pytest.raises(NetlistError, match="latch_n: no storage loop within 3 inverters of Q"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_latch_driven_by_a_pass_gate_fails():
    print("a latch whose node behind Q is driven by more than an inverter")
    broken = CASE.replace("X0 Q store_l VGND", "X0 Q other VGND")
    with pytest.raises(NetlistError, match="latch_n: Q is not driven by one inverter"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_storage_cell_without_q_fails():
    broken = CASE.replace(".subckt latch_n D GATE_N VGND VNB VPB VPWR Q", ".subckt latch_n D GATE_N VGND VNB VPB VPWR Q_N")
    with pytest.raises(NetlistError, match="latch_n has no Q pin"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_storage_cell_with_subcell_fails():
    broken = CASE.replace("X6 store_l GATE_N D VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u",
                          "X6 store_l GATE_N D pass_gate")
    with pytest.raises(NetlistError, match="not a MOSFET"):
        ctrl_state.holds(broken, "controller", "xdut.xctrl", "normal", "vin")


def test_state_file_leaves_parameters_to_the_deck(tmp_path):
    print("the file names ref_int but does not define it")
    spice = tmp_path / "controller.spice"
    spice.write_text(CASE)
    output = tmp_path / "state.spice"
    assert ctrl_state.main(["--spice", str(spice), "--top", "controller", "--prefix", "xdut.xctrl",
                            "--mode", "normal", "-o", str(output)]) == 0
    text = output.read_text()
    assert not [line for line in text.splitlines() if line.lower().startswith(".param")]
    assert "{(1 - ref_int)}" in text


def test_missing_netlist_fails(tmp_path):
    print("missing controller netlist")
    assert ctrl_state.main(["--spice", str(tmp_path / "none.spice"), "--prefix", "x",
                            "--mode", "normal", "-o", str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("cell, node, inverted", [
    ("sky130_fd_sc_hd__dfrtp_1", "a_1283_21#", True),
    ("sky130_fd_sc_hd__dfstp_1", "a_1032_413#", False),
    ("sky130_fd_sc_hd__dlxtn_1", "a_715_21#", True),
])
def test_storage_node_of_kit_cells_in_use(cell, node, inverted):
    print(f"{cell}: the loop node behind Q, not an output buffer's input")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    cells = ctrl_state.parse_cells(path.read_text())
    assert ctrl_state.storage_node(cell, cells[cell][1]) == (node, inverted)
