"""Tests of the model step plot"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_model_step  # noqa: E402


def write_step(path, drop):
    time = np.linspace(0, 4e-6, 401)
    vout = 1.2 - drop * (time > 1e-6)
    np.savetxt(path, np.column_stack([time, vout, 0.8 + 0 * time]), header="time v(vout) v(gate)", comments="")


def test_plot_is_written(tmp_path):
    print("plotting a synthetic step in both views")
    write_step(tmp_path / "step.dat", 0.1)
    write_step(tmp_path / "model_step.dat", 0.11)
    output = tmp_path / "step.png"
    assert plot_model_step.main([str(tmp_path), "-o", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_model_waveform_fails(tmp_path):
    print("missing model waveform")
    write_step(tmp_path / "step.dat", 0.1)
    assert plot_model_step.main([str(tmp_path), "-o", str(tmp_path / "x.png")]) == 1
