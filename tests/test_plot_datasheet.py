"""Tests of the datasheet plots."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_loop  # noqa: E402
import plot_psrr  # noqa: E402
import plot_startup  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def assert_png(path):
    assert path.read_bytes()[:8] == PNG_SIGNATURE
    assert 5000 < path.stat().st_size < 100000


def test_startup_plot(tmp_path, capsys):
    print("start-up plot with its ready times")
    output = tmp_path / "startup.png"
    assert plot_startup.main([str(CASES / "startup.dat"), "-o", str(output)]) == 0
    assert_png(output)
    assert "bias ready 15.0 us, regulator ready 20.0 us" in capsys.readouterr().out


def test_startup_plot_fails(tmp_path):
    print("missing start-up, and one that never settles")
    output = tmp_path / "startup.png"
    assert plot_startup.main([str(tmp_path / "none.dat"), "-o", str(output)]) == 1
    assert plot_startup.main([str(CASES / "startup_never_ready.dat"), "-o", str(output)]) == 1
    assert not output.exists()


def test_loop_plot(tmp_path):
    print("loop plot of two traces")
    output = tmp_path / "loop.png"
    trace = str(CASES / "loop.dat")
    assert plot_loop.main([trace, trace, "--labels", "50 uA", "5 mA", "-o", str(output)]) == 0
    assert_png(output)


def test_loop_plot_fails(tmp_path):
    print("loop plot without its phase column, with a missing file, and with a label short")
    output = tmp_path / "loop.png"
    trace = str(CASES / "loop.dat")
    assert plot_loop.main([str(CASES / "loop_no_phase.dat"), "--labels", "5 mA", "-o", str(output)]) == 1
    assert plot_loop.main([trace, str(tmp_path / "none.dat"), "--labels", "a", "b", "-o", str(output)]) == 1
    assert plot_loop.main([trace, trace, "--labels", "50 uA", "-o", str(output)]) == 1
    assert not output.exists()


def test_psrr_plot(tmp_path):
    print("supply rejection plot")
    output = tmp_path / "psrr.png"
    assert plot_psrr.main([str(CASES / "psrr.dat"), "-o", str(output)]) == 0
    assert_png(output)


def test_psrr_plot_fails(tmp_path):
    print("garbled and missing supply rejection")
    output = tmp_path / "psrr.png"
    assert plot_psrr.main([str(CASES / "psrr_garbled.dat"), "-o", str(output)]) == 1
    assert plot_psrr.main([str(tmp_path / "none.dat"), "-o", str(output)]) == 1
    assert not output.exists()
