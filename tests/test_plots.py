"""Tests of the plots."""

import sys
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
TITLE = ["--title", "test, tt, extracted analog macro"]


def assert_png(path):
    assert path.read_bytes()[:8] == PNG_SIGNATURE
    assert 5000 < path.stat().st_size < 100000


def png_size(path):
    header = path.read_bytes()[16:24]
    return int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")


def write_step(path, drop, names="time v(vout) v(gate)"):
    time = np.linspace(0, 4e-6, 401)
    vout = 1.2 - drop * (time > 1e-6)
    np.savetxt(path, np.column_stack([time, vout, 0.8 + 0 * time]), header=names, comments="")


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(68, 20)
    for name, (width, height) in cells.items():
        layout.create_cell(name).shapes(metal1).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def test_step_plot(tmp_path):
    print("step plot of a synthetic step")
    path = tmp_path / "step.dat"
    write_step(path, 0.1, "time v(vout) v(pg)")
    output = tmp_path / "step.png"
    assert plots.main(["step", str(path), "-o", str(output), *TITLE]) == 0
    assert_png(output)


def test_step_plot_fails(tmp_path):
    print("missing step waveform, and one without pg")
    output = tmp_path / "step.png"
    assert plots.main(["step", str(tmp_path / "none.dat"), "-o", str(output), *TITLE]) == 1
    write_step(tmp_path / "step.dat", 0.1)
    assert plots.main(["step", str(tmp_path / "step.dat"), "-o", str(output), *TITLE]) == 1
    assert not output.exists()


def test_startup_plot(tmp_path, capsys):
    print("start-up plot with its ready times")
    output = tmp_path / "startup.png"
    assert plots.main(["startup", str(CASES / "startup.dat"), "-o", str(output), *TITLE]) == 0
    assert_png(output)
    assert "bias ready 15.0 us, regulator ready 20.0 us" in capsys.readouterr().out


def test_startup_plot_fails(tmp_path):
    print("missing start-up, and one that never settles")
    output = tmp_path / "startup.png"
    assert plots.main(["startup", str(tmp_path / "none.dat"), "-o", str(output), *TITLE]) == 1
    assert plots.main(["startup", str(CASES / "startup_never_ready.dat"), "-o", str(output), *TITLE]) == 1
    assert not output.exists()


def test_loop_plot(tmp_path):
    print("loop plot of two traces")
    output = tmp_path / "loop.png"
    trace = str(CASES / "loop.dat")
    assert plots.main(["loop", trace, trace, "--labels", "50 uA", "5 mA", "-o", str(output), *TITLE]) == 0
    assert_png(output)


def test_loop_plot_fails(tmp_path):
    print("loop plot without its phase column, with a missing file, and with a label short")
    output = tmp_path / "loop.png"
    trace = str(CASES / "loop.dat")
    no_phase = str(CASES / "loop_no_phase.dat")
    assert plots.main(["loop", no_phase, "--labels", "5 mA", "-o", str(output), *TITLE]) == 1
    assert plots.main(["loop", trace, str(tmp_path / "none.dat"), "--labels", "a", "b", "-o", str(output), *TITLE]) == 1
    assert plots.main(["loop", trace, trace, "--labels", "50 uA", "-o", str(output), *TITLE]) == 1
    assert not output.exists()


def test_psrr_plot(tmp_path):
    print("supply rejection plot")
    output = tmp_path / "psrr.png"
    assert plots.main(["psrr", str(CASES / "psrr.dat"), "-o", str(output), *TITLE]) == 0
    assert_png(output)


def test_psrr_plot_fails(tmp_path):
    print("garbled and missing supply rejection")
    output = tmp_path / "psrr.png"
    assert plots.main(["psrr", str(CASES / "psrr_garbled.dat"), "-o", str(output), *TITLE]) == 1
    assert plots.main(["psrr", str(tmp_path / "none.dat"), "-o", str(output), *TITLE]) == 1
    assert not output.exists()


def write_curve(path, offset, header="temp mid trimmed"):
    temps = np.array([-20, 0, 27, 50, 75, 100])
    mid = 1.2 + offset + 1e-5 * (temps - 45) ** 2 / 10
    np.savetxt(path, np.column_stack([temps, mid, mid - offset]), header=header, comments="")
    return path


def test_trim_plot(tmp_path):
    print("two samples before and after trim")
    curves = [str(write_curve(tmp_path / f"curve{index}.dat", offset)) for index, offset in enumerate((0.02, -0.03))]
    output = tmp_path / "trim.png"
    assert plots.main(["trim", *curves, "-o", str(output), *TITLE]) == 0
    assert_png(output)


def test_trim_plot_fails(tmp_path):
    print("a missing curve, and one without the trimmed column")
    output = tmp_path / "trim.png"
    good = str(write_curve(tmp_path / "good.dat", 0.01))
    assert plots.main(["trim", good, str(tmp_path / "none.dat"), "-o", str(output), *TITLE]) == 1
    bad = str(write_curve(tmp_path / "bad.dat", 0.01, "temp mid other"))
    assert plots.main(["trim", good, bad, "-o", str(output), *TITLE]) == 1
    assert not output.exists()


def test_model_step_plot(tmp_path):
    print("model step plot in both views")
    write_step(tmp_path / "step.dat", 0.1)
    write_step(tmp_path / "model_step.dat", 0.11)
    output = tmp_path / "step.png"
    argv = ["model-step", str(tmp_path), "--transistors", "transistors", "-o", str(output), *TITLE]
    assert plots.main(argv) == 0
    assert output.stat().st_size > 1000


def test_model_step_plot_fails(tmp_path):
    print("missing model waveform")
    write_step(tmp_path / "step.dat", 0.1)
    output = tmp_path / "step.png"
    argv = ["model-step", str(tmp_path), "--transistors", "transistors", "-o", str(output), *TITLE]
    assert plots.main(argv) == 1
    assert not output.exists()


def test_layout_keeps_the_aspect_ratio(tmp_path):
    print("a 10 x 20 um cell, drawn 280 pixels wide with 2 um margins, and a 20 x 10 um one")
    for name, size, pixels in (("tall", (10, 20), (280, 480)), ("wide", (20, 10), (480, 280))):
        gds = write_gds(tmp_path / f"{name}.gds", {name: size})
        output = tmp_path / f"{name}.png"
        assert plots.main(["layout", str(gds), "-o", str(output), "--width", str(pixels[0])]) == 0
        assert png_size(output) == pixels


def test_layout_fails(tmp_path):
    print("missing GDS, two top cells, garbled GDS")
    output = tmp_path / "x.png"
    assert plots.main(["layout", str(tmp_path / "none.gds"), "-o", str(output)]) == 1
    gds = write_gds(tmp_path / "two.gds", {"one": (1, 1), "two": (1, 1)})
    assert plots.main(["layout", str(gds), "-o", str(output)]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert plots.main(["layout", str(garbled), "-o", str(output)]) == 1
    assert not output.exists()
