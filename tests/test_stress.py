"""Tests of the diffusion-stress bench's layout measurement and netlist matching."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stress"
PORTS = ["vin", "vbp", "out", "vss"]


def drawn():
    """The case's drawn devices, the shared-drain pair and the single finger with their lengths."""
    devices = stress.parse_ext((CASES / "cell.ext").read_text(), 0.005)
    for device, lengths in zip(devices, [(0.29, 4.58), (4.58, 0.29), (0.29, 0.29)]):
        device.stress = lengths
    return devices


def extracted():
    return stress.parse_subckt((CASES / "cell.spice").read_text(), "cell")


def test_ext_devices():
    devices = stress.parse_ext((CASES / "cell.ext").read_text(), 0.005)
    assert [d.model for d in devices] == ["sky130_fd_pr__pfet_01v8"] * 3 + ["sky130_fd_pr__res_high_po_0p69",
                                                                         "sky130_fd_pr__cap_mim_m3_1"]
    pair = devices[0]
    assert pair.size == (4.0, 4.0)
    assert pair.point == pytest.approx((0.5025, 0.5025))
    assert pair.pins == [("g", "vbp"), ("sd", "vin"), ("sd", "out"), ("b", "vin")]
    assert devices[3].pins == [("r", "a_600_50#"), ("r", "out"), ("b", "vss")]
    assert devices[4].pins == [("top", "out"), ("bottom", "vss")]


def test_ext_low_threshold_nfet_is_a_mosfet():
    line = ('device msubckt sky130_fd_pr__nfet_01v8_lvt 100 100 101 101 l=30 w=800 "vss" "pup" 30 0 '
            '"vss" 800 46400,1716 "por_n" 800 46400,1716')
    [device] = stress.parse_ext(line, 0.005)
    assert device.is_mos
    assert device.size == (4.0, 0.15)
    assert device.pins == [("g", "pup"), ("sd", "vss"), ("sd", "por_n"), ("b", "vss")]


def test_ext_unknown_device_fails():
    line = 'device msubckt sky130_fd_pr__nfet_05v0_nvt 100 100 101 101 l=180 w=800 "vss" "g" 30 0 "vss" 800 0,0 "d" 800 0,0'
    with pytest.raises(stress.StressError):
        stress.parse_ext(line, 0.005)


def test_subckt_devices():
    ports, devices = extracted()
    assert ports == PORTS
    assert [d.name for d in devices] == ["X0", "X1", "X2", "X3", "X4"]
    assert devices[2].pins == [("g", "vbp"), ("sd", "vin"), ("sd", "out"), ("b", "vin")]


def test_parallel_fingers_share_their_lengths():
    ports, devices = extracted()
    nets = stress.assign(drawn(), devices, ports)
    assert nets["a_600_50#"] == "mid"
    by_name = {d.name: d.stress for d in devices if d.is_mos}
    assert by_name["X0"] == (0.29, 0.29)
    assert sorted([by_name["X1"], by_name["X2"]]) == [(0.29, 4.58), (4.58, 0.29)]


def test_unmatched_device_fails():
    ports, devices = extracted()
    with pytest.raises(stress.StressError):
        stress.assign(drawn()[1:], devices, ports)
    other = drawn()
    other[2].size = (4.0, 2.0)
    with pytest.raises(stress.StressError):
        stress.assign(other, devices, ports)


def test_lengths_written_on_each_mosfet():
    ports, devices = extracted()
    stress.assign(drawn(), devices, ports)
    text = stress.with_stress((CASES / "cell.spice").read_text(), "cell", devices)
    cell = text.split(".ends")[0]
    lines = {line.split()[0]: line for line in cell.splitlines() if line.startswith("X")}
    assert lines["X0"].endswith("sa=0.29 sb=0.29")
    assert lines["X2"].count("sa=") == 1 and "sa=0 " not in lines["X2"]
    assert "sa=" not in lines["X3"]
    # The other subcircuit is left as it was
    assert "X0 a b a a sky130_fd_pr__pfet_01v8 w=4 l=4" in text


def test_device_without_lengths_fails():
    ports, devices = extracted()
    with pytest.raises(stress.StressError):
        stress.with_stress((CASES / "cell.spice").read_text(), "cell", devices)


def gds(tmp_path, diffusions, gates):
    """A layout of diffusion and poly rectangles, in um."""
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    for layer, boxes in ((stress.DIFF, diffusions), (stress.POLY, gates)):
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*stress.DIFF))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*stress.POLY))).merged()
    return diff, poly, layout.dbu


def test_shared_drain_pair(tmp_path):
    diff, poly, dbu = gds(tmp_path, [(0, 0, 8.87, 4)], [(0.29, -0.5, 4.29, 4.5), (4.58, -0.5, 8.58, 4.5)])
    assert stress.gate_lengths(diff, poly, (2, 2), dbu) == (0.29, 4.58, 4.0, 4.0)
    assert stress.gate_lengths(diff, poly, (6, 2), dbu) == (4.58, 0.29, 4.0, 4.0)


def test_channel_along_y(tmp_path):
    diff, poly, dbu = gds(tmp_path, [(0, 0, 2, 5.58)], [(-0.5, 0.29, 2.5, 1.29)])
    assert stress.gate_lengths(diff, poly, (1, 0.5), dbu) == (0.29, 4.29, 2.0, 1.0)


def test_irregular_diffusion_is_averaged(tmp_path):
    # The source side reaches 1 um further over half the width
    diff, poly, dbu = gds(tmp_path, [(0, 0, 4.58, 4), (-1, 0, 0.1, 2)], [(0.29, -0.5, 4.29, 4.5)])
    sa, sb, width, length = stress.gate_lengths(diff, poly, (2, 2), dbu)
    expected = 1 / (0.5 / (0.29 + 2) + 0.5 / (1.29 + 2)) - 2
    assert sa == pytest.approx(expected, abs=1e-3)
    assert (sb, width, length) == (0.29, 4.0, 4.0)


def test_point_off_any_gate_fails(tmp_path):
    diff, poly, dbu = gds(tmp_path, [(0, 0, 4.58, 4)], [(0.29, -0.5, 4.29, 4.5)])
    with pytest.raises(stress.StressError):
        stress.gate_lengths(diff, poly, (0.1, 2), dbu)


def test_macro_leaves_out_extracted_cells(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt core a b\nX1 a b leaf\n.ends core\n.subckt leaf a b\nR1 a b 1\n.ends leaf\n")
    top = tmp_path / "top.spice"
    top.write_text(".include core.spice\n.subckt top a b\nX1 a b core\n.ends top\n")
    text = stress.macro_text(".subckt core a b\n.ends\n", top)
    assert ".subckt core" not in text and ".subckt leaf" in text and ".subckt top" in text


def test_core_must_be_placed():
    text = ".subckt top a b\nX1 a b mid\n.ends\n.subckt mid a b\nX1 a b core\n.ends\n.subckt core a b\n.ends\n"
    stress.check_placed(text, "top", "core")
    with pytest.raises(stress.StressError):
        stress.check_placed(text.replace("X1 a b core", "R1 a b 1"), "top", "core")
