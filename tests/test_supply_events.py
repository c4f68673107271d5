"""Tests of the slow-ramp and supply-dip measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import supply_events  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_waveform(path, time, vin, vout, pg, por):
    with open(path, "w") as handle:
        handle.write(" ".join(supply_events.NAMES) + "\n")
        np.savetxt(handle, np.column_stack([time, vin, vout, pg, por]))
    return str(path)


def ramp_waveform(time, por_rise=400e-6, pg_rise=900e-6):
    vin = np.interp(time, [0, 1e-3], [0, 1.8])
    vout = np.clip(vin - 0.15, 0, 1.2)
    pg = np.where(time >= pg_rise, vin, 0.0)
    por = np.where(time >= por_rise, vin, 0.0)
    return vin, vout, pg, por


def dip_waveform(time, vout_low=1.15, pg_drop=False):
    vin = np.interp(time, [0, 10e-6, 40e-6, 41e-6, 61e-6, 62e-6, 160e-6],
                    [0, 1.8, 1.8, 1.2, 1.2, 1.8, 1.8])
    vout = np.interp(time, [0, 20e-6, 41e-6, 50e-6, 62e-6, 70e-6, 160e-6],
                     [0, 1.2, 1.2, vout_low, vout_low, 1.2, 1.2])
    pg_high = time >= 25e-6
    if pg_drop:
        pg_high &= ~((time >= 45e-6) & (time < 75e-6))
    pg = np.where(pg_high, vin, 0.0)
    por = np.where(time >= 5e-6, vin, 0.0)
    return vin, vout, pg, por


@pytest.fixture
def ramp_time():
    return np.linspace(0, 1.1e-3, 11001)


@pytest.fixture
def dip_time():
    return np.linspace(0, 160e-6, 16001)


def test_ramp_known_answer(ramp_time):
    print("por_n at 400 us, pg at 900 us, vout tracks vin less 0.15 V")
    figures = supply_events.ramp_figures(ramp_time, *ramp_waveform(ramp_time))
    assert figures["por_rise_us"] == pytest.approx(400, abs=0.2)
    assert figures["vin_at_por_rise"] == pytest.approx(0.72, abs=0.001)
    assert figures["vout_at_por_rise"] == pytest.approx(0.57, abs=0.001)
    assert figures["pg_rise_us"] == pytest.approx(900, abs=0.2)
    # vout enters 1.176 V when vin reaches 1.326 V
    assert figures["vout_ready_us"] == pytest.approx(1.326 / 1.8 * 1000, abs=0.2)
    assert figures["vout_returns"] == 1
    assert figures["pg_early"] == 0


def test_ramp_pg_before_vout(ramp_time):
    print("pg rising at 500 us, while vout is 0.75 V")
    figures = supply_events.ramp_figures(ramp_time, *ramp_waveform(ramp_time, pg_rise=500e-6))
    assert figures["pg_early"] == 1


def test_ramp_vout_that_never_arrives(ramp_time):
    print("vout stuck at 0.9 V")
    vin, vout, pg, por = ramp_waveform(ramp_time)
    figures = supply_events.ramp_figures(ramp_time, vin, np.minimum(vout, 0.9), pg, por)
    assert figures["vout_returns"] == 0
    assert "vout_ready_us" not in figures
    assert figures["pg_early"] == 1


def test_dip_known_answer(dip_time):
    print("dip from 40 us to 61 us, vout to 1.15 V, back within 24 mV at 69 us")
    figures = supply_events.dip_figures(dip_time, *dip_waveform(dip_time))
    assert figures["dip_start_us"] == pytest.approx(40.5, abs=0.02)
    assert figures["dip_end_us"] == pytest.approx(61.5, abs=0.02)
    assert figures["vout_before"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_min"] == pytest.approx(1.15, abs=1e-6)
    # vout climbs 50 mV over 8 us from 62 us and enters the window 26 mV up
    assert figures["recovery_us"] == pytest.approx(62 + 8 * 26 / 50 - 61.5, abs=0.02)
    assert figures["pg_fell"] == 0
    assert figures["por_fell"] == 0
    assert figures["vout_returns"] == 1
    assert figures["pg_early"] == 0


def test_dip_power_good_drops(dip_time):
    print("pg low from 45 us to 75 us")
    figures = supply_events.dip_figures(dip_time, *dip_waveform(dip_time, pg_drop=True))
    assert figures["pg_fell"] == 1
    assert figures["pg_fall_us"] == pytest.approx(4.5, abs=0.02)
    assert figures["pg_back_us"] == pytest.approx(13.5, abs=0.02)


def test_dip_pg_high_under_floor(dip_time):
    print("vout to 0.95 V with pg held high, then to 1.05 V with pg held high")
    low = supply_events.dip_figures(dip_time, *dip_waveform(dip_time, vout_low=0.95))
    high = supply_events.dip_figures(dip_time, *dip_waveform(dip_time, vout_low=1.05))
    assert low["pg_early"] == 1
    assert high["pg_early"] == 0


def test_flat_supply_fails(dip_time):
    print("a record with no dip")
    vin, vout, pg, por = dip_waveform(dip_time)
    with pytest.raises(supply_events.WaveformError):
        supply_events.dip_figures(dip_time, np.full_like(vin, 1.8), vout, pg, por)


def test_missing_file_fails(tmp_path):
    print("no waveform")
    assert supply_events.main(["dip", str(tmp_path / "none.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    print("waveform with a text row")
    assert supply_events.main(["ramp", str(CASES / "garbled_supply.dat")]) == 1


def test_main_prints_figures(tmp_path, dip_time, capsys):
    print("whole dip through main")
    path = write_waveform(tmp_path / "dip.dat", dip_time, *dip_waveform(dip_time))
    assert supply_events.main(["dip", path]) == 0
    assert "vout_returns = 1" in capsys.readouterr().out
