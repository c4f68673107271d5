"""Tests of the start-up measurement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle  # noqa: E402

NAMES = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.nres)"]


def write_waveform(path, time, vin, vout, pg, bias):
    data = np.column_stack([time, vin, vout, pg, bias])
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, data)
    return path


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def waveform(time, vout_ready=20e-6, pg_rise=25e-6, tau=2e-6, bias_start=2e-6):
    vin = ramp(time, 0, 10e-6, 0, 1.8)
    vout = ramp(time, 5e-6, vout_ready, 0, 1.2)
    pg = np.where(time >= pg_rise, 1.8, 0.0)
    bias = np.where(time < bias_start, 0.0, 0.05 * (1 - np.exp(-(time - bias_start) / tau)))
    return vin, vout, pg, bias


@pytest.fixture
def time():
    return np.linspace(0, 60e-6, 60001)


def test_bias_ready_known_answer(time):
    print("bias settles exponentially, 10% reached at start + tau ln 10")
    figures = settle.startup_figures(time, *waveform(time))
    assert figures["bias_ready"] == pytest.approx(2 + 2 * math.log(10), rel=0.01)


def test_ready_waits_for_the_later_of_vout_and_pg(time):
    print("pg after vout, then vout after pg")
    late_pg = settle.startup_figures(time, *waveform(time, vout_ready=20e-6, pg_rise=30e-6))
    late_vout = settle.startup_figures(time, *waveform(time, vout_ready=40e-6, pg_rise=25e-6))
    assert late_pg["ready"] == pytest.approx(30, abs=0.01)
    # vout enters 1.176 V at 5 us + 15 us * 1.176 / 1.2 of its ramp, scaled to 35 us
    assert late_vout["ready"] == pytest.approx(5 + 35 * 1.176 / 1.2, abs=0.01)


def test_overshoot_counts_the_last_entry(time):
    print("vout leaves the window after entering it")
    vin, vout, pg, bias = waveform(time)
    vout = np.where((time > 30e-6) & (time < 33e-6), 1.25, vout)
    figures = settle.startup_figures(time, vin, vout, pg, bias)
    assert figures["ready"] == pytest.approx(33, abs=0.01)


def test_pg_early_flags_pg_high_with_vout_low(time):
    print("pg high before vout reaches 1.00 V")
    assert settle.startup_figures(time, *waveform(time))["pg_early"] == 0
    vin, vout, pg, bias = waveform(time, pg_rise=8e-6)
    assert settle.startup_figures(time, vin, vout, pg, bias)["pg_early"] == 1


def test_unsettled_record_fails(time):
    print("vout never reaches its window")
    vin, vout, pg, bias = waveform(time)
    with pytest.raises(settle.WaveformError):
        settle.startup_figures(time, vin, 0.9 * vout, pg, bias)


def test_main_prints_figures(tmp_path, time, capsys):
    print("whole command on a written waveform")
    path = write_waveform(tmp_path / "startup.dat", time[::10], *(w[::10] for w in waveform(time)))
    assert settle.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "bias_ready = " in out and "ready = " in out and "pg_early = 0" in out


def test_missing_file_fails(tmp_path):
    print("missing waveform")
    assert settle.main([str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path, time):
    print("waveform without the bias column")
    path = tmp_path / "startup.dat"
    with open(path, "w") as handle:
        handle.write("time v(vin) v(vout) v(pg)\n0 0 0 0\n1e-6 1 1 1\n")
    assert settle.main([str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    print("waveform with a garbled row")
    path = tmp_path / "startup.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n0 0 0 0 0\n1e-6 1 x 1 1\n")
    assert settle.main([str(path)]) == 1


def test_pg_near_zero_supply_is_not_high(time):
    print("pg at a few mV while vin is still below a logic level")
    vin, vout, pg, bias = waveform(time)
    pg = np.where(time < 1e-6, 0.6 * vin, pg)
    assert settle.startup_figures(time, vin, vout, pg, bias)["pg_early"] == 0
