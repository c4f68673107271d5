"""Tests of the power-cycle measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_cycle  # noqa: E402
import settle  # noqa: E402

NAMES = ["time", "v(vin)", "v(vout)", "v(pg)", "v(xdut.por_n)"]
BACK = 61e-6


def supply(time):
    """Up in 10 us, off from 40 to 41 us, off until 61 us, back by 71 us."""
    return np.interp(time, [0, 10e-6, 40e-6, 41e-6, BACK, BACK + 10e-6], [0, 1.8, 1.8, 0, 0, 1.8])


def waveform(time, pg_rise=BACK + 20e-6, reset_end=BACK + 15e-6, vout_ready=BACK + 12e-6):
    vin = supply(time)
    vout = np.where(time < BACK, np.minimum(vin, 1.2), np.interp(time, [BACK + 2e-6, vout_ready], [0, 1.2]))
    pg = np.where((time > 20e-6) & (time < 40e-6), vin, 0.0)
    pg = np.where(time >= pg_rise, vin, pg)
    # por_n low from the start of the return to reset_end, high with vin otherwise
    por_n = np.where((time >= BACK) & (time < reset_end), 0.0, vin)
    return vin, vout, pg, por_n


@pytest.fixture
def time():
    return np.linspace(0, 120e-6, 120001)


def test_known_answer(time):
    print("reset from the return's 6.67 us (vin at 1.2 V) to 15 us, pg at 20 us")
    figures = power_cycle.cycle_figures(time, *waveform(time))
    assert figures["pg_early"] == 0
    assert figures["reset"] == pytest.approx(15 - 10 * 1.2 / 1.8, abs=0.01)
    assert figures["ready"] == pytest.approx(20, abs=0.01)


def test_pg_early_is_the_time_high_with_vout_low(time):
    print("pg rises 4 us after the return starts, vout reaches 1.00 V at 12 us * 1.0 / 1.2 of its ramp")
    vin, vout, pg, por_n = waveform(time, pg_rise=BACK + 4e-6, vout_ready=BACK + 14e-6)
    figures = power_cycle.cycle_figures(time, vin, vout, pg, por_n)
    vout_one = 2 + 12 * 1.0 / 1.2
    # pg follows vin, so it counts as high once vin passes 0.8 V at 4.44 us
    assert figures["pg_early"] == pytest.approx(vout_one - 10 * 0.8 / 1.8, abs=0.01)


def test_pg_before_the_power_down_is_not_counted(time):
    print("pg high with vout low during the first start only")
    vin, vout, pg, por_n = waveform(time)
    pg = np.where(time < 10e-6, vin, pg)
    assert power_cycle.cycle_figures(time, vin, vout, pg, por_n)["pg_early"] == 0


def test_reset_takes_the_longest_stretch(time):
    print("two reset stretches, the longer first, then the longer second")
    vin, vout, pg, por_n = waveform(time)
    first_long = np.where((time > BACK + 12e-6) & (time < BACK + 13e-6), vin, por_n)
    assert power_cycle.cycle_figures(time, vin, vout, pg, first_long)["reset"] == pytest.approx(12 - 6.667, abs=0.01)
    second_long = np.where((time > BACK + 7e-6) & (time < BACK + 8e-6), vin, por_n)
    assert power_cycle.cycle_figures(time, vin, vout, pg, second_long)["reset"] == pytest.approx(7, abs=0.01)


def test_reset_that_follows_vin_is_zero(time):
    print("por_n rises with vin on the return")
    vin, vout, pg, _ = waveform(time)
    assert power_cycle.cycle_figures(time, vin, vout, pg, vin)["reset"] == 0


def test_reset_below_the_supply_floor_is_not_counted(time):
    print("por_n low only while vin is under 1.2 V")
    vin, vout, pg, por_n = waveform(time, reset_end=BACK + 6e-6)
    assert power_cycle.cycle_figures(time, vin, vout, pg, por_n)["reset"] == 0


def test_supply_that_never_goes_off_fails(time):
    print("vin dips to 0.5 V only")
    vin, vout, pg, por_n = waveform(time)
    with pytest.raises(settle.WaveformError):
        power_cycle.cycle_figures(time, np.maximum(vin, 0.5), vout, pg, por_n)


def test_supply_that_never_returns_fails(time):
    print("vin stays off")
    vin, vout, pg, por_n = waveform(time)
    vin = np.where(time > 41e-6, 0.0, vin)
    with pytest.raises(settle.WaveformError):
        power_cycle.cycle_figures(time, vin, vout, pg, por_n)


def test_restart_that_never_settles_fails(time):
    print("pg never rises after the return")
    vin, vout, pg, por_n = waveform(time, pg_rise=1.0)
    with pytest.raises(settle.WaveformError):
        power_cycle.cycle_figures(time, vin, vout, pg, por_n)


def test_main_prints_figures(tmp_path, time):
    print("whole command on a written waveform")
    path = tmp_path / "power_cycle.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        np.savetxt(handle, np.column_stack([time[::10], *(w[::10] for w in waveform(time))]))
    assert power_cycle.main([str(path)]) == 0


def test_missing_file_fails(tmp_path):
    print("missing waveform")
    assert power_cycle.main([str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    print("waveform without por_n")
    path = tmp_path / "power_cycle.dat"
    with open(path, "w") as handle:
        handle.write("time v(vin) v(vout) v(pg)\n0 0 0 0\n1e-6 1 1 1\n")
    assert power_cycle.main([str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    print("waveform with a garbled row")
    path = tmp_path / "power_cycle.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n0 0 0 0 0\n1e-6 1 x 1 1\n")
    assert power_cycle.main([str(path)]) == 1
