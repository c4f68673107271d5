"""Tests of the layout picture."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_layout  # noqa: E402


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(68, 20)
    for name, (width, height) in cells.items():
        layout.create_cell(name).shapes(metal1).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def png_size(path):
    header = path.read_bytes()[16:24]
    return int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")


def test_picture_keeps_the_aspect_ratio(tmp_path):
    print("a 10 x 20 um cell, drawn 280 pixels wide with 2 um margins")
    gds = write_gds(tmp_path / "tall.gds", {"tall": (10, 20)})
    output = tmp_path / "tall.png"
    assert plot_layout.main([str(gds), "-o", str(output), "--width", "280"]) == 0
    assert png_size(output) == (280, 480)


def test_wide_cell_is_not_drawn_tall(tmp_path):
    print("a 20 x 10 um cell")
    gds = write_gds(tmp_path / "wide.gds", {"wide": (20, 10)})
    output = tmp_path / "wide.png"
    assert plot_layout.main([str(gds), "-o", str(output), "--width", "480"]) == 0
    assert png_size(output) == (480, 280)


def test_missing_gds_fails(tmp_path):
    print("missing GDS")
    assert plot_layout.main([str(tmp_path / "none.gds"), "-o", str(tmp_path / "x.png")]) == 1


def test_two_top_cells_fail(tmp_path):
    print("two top cells")
    gds = write_gds(tmp_path / "two.gds", {"one": (1, 1), "two": (1, 1)})
    assert plot_layout.main([str(gds), "-o", str(tmp_path / "x.png")]) == 1


def test_garbled_gds_fails(tmp_path):
    print("garbled GDS")
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    assert plot_layout.main([str(gds), "-o", str(tmp_path / "x.png")]) == 1
