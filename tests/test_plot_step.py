"""Tests of the step plot."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_step  # noqa: E402


def test_plot_is_written(tmp_path):
    print("plot a short synthetic step")
    path = tmp_path / "step.dat"
    time = np.linspace(0, 10e-6, 101)
    with open(path, "w") as handle:
        handle.write("time v(vout) v(pg)\n")
        np.savetxt(handle, np.column_stack([time, 1.2 - 0.1 * (time > 5e-6), 1.8 + 0 * time]))
    output = tmp_path / "step.png"
    assert plot_step.main([str(path), "-o", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_waveform_fails(tmp_path):
    print("missing waveform")
    assert plot_step.main([str(tmp_path / "none.dat"), "-o", str(tmp_path / "x.png")]) == 1
