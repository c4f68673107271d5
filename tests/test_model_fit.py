"""Tests of the model fits and waveform measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_fit as fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
FREQUENCY = np.logspace(3, 9, 121)
S = 2j * np.pi * FREQUENCY

PASS = {"pass_beta": 0.05, "pass_threshold": 0.85, "pass_slope": 0.085, "pass_exponent": 1.4,
        "pass_saturation": 0.45, "pass_saturation_floor": 0.08, "pass_lambda": 0.06, "pass_dibl": 0.11}
COUPLING = {"pass_gate_drain": 0.14e-12, "damping_capacitance": 0.4e-12, "damping_resistance": 7e3}


def write_complex(path, frequency, *signals):
    columns = [frequency]
    for signal in signals:
        columns += [signal.real, signal.imag]
    np.savetxt(path, np.column_stack(columns), header="frequency values", comments="")


# Tables

def test_read_complex_round_trip(tmp_path):
    print("reading an AC table back")
    signal = 1 / (1 + S * 1e-6)
    write_complex(tmp_path / "ac.dat", FREQUENCY, signal)
    frequency, (read,) = fit.read_complex(tmp_path / "ac.dat", 1)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(read, signal)


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_table(tmp_path / "absent.dat", 2)


def test_garbled_table_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_table(CASES / "garbled.dat", 2)


def test_short_row_fails():
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_table(CASES / "short_row.dat", 2)


def test_grid_unfolds_the_outer_sweep(tmp_path):
    print("unfolding a nested DC sweep")
    inner = np.tile(np.arange(0, 1.01, 0.25), 3)
    values = np.arange(len(inner), dtype=float)
    np.savetxt(tmp_path / "grid.dat", np.column_stack([inner, values]), header="v-sweep i", comments="")
    gate, vout, current = fit.read_grid(tmp_path / "grid.dat", 0.25, 0.0, 0.5)
    assert np.allclose(vout, np.repeat([0.0, 0.5, 1.0], 5))
    assert np.allclose(gate, inner)
    assert current[7] == 7


# Pass device

def test_pass_fit_recovers_its_currents():
    print("fitting the pass device to its own equation")
    vsg, vsd = np.meshgrid(np.arange(0, 1.81, 0.025), np.arange(0, 1.61, 0.05))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    current = fit.pass_current(PASS, vsg, vsd)
    fitted, rms = fit.fit_pass(vsg, vsd, current)
    assert rms < 0.01
    operating = (vsd > 0.3) & (current > 50e-6)
    assert np.allclose(fit.pass_current(fitted, vsg, vsd)[operating], current[operating], rtol=0.03)


def test_pass_current_rises_with_source_gate_voltage():
    low = fit.pass_current(PASS, 0.8, 0.6)
    high = fit.pass_current(PASS, 1.0, 0.6)
    assert 2 < high / low < 20


def test_pass_fit_refuses_a_sweep_that_stays_off():
    vsg, vsd = np.meshgrid(np.arange(0, 0.3, 0.025), np.arange(0, 1.61, 0.05))
    with pytest.raises(fit.FitError, match="operating range"):
        fit.fit_pass(vsg.ravel(), vsd.ravel(), fit.pass_current(PASS, vsg.ravel(), vsd.ravel()))


def test_coupling_fit_recovers_the_damping_network():
    print("fitting the gate to vout coupling")
    drain = -0.03 + fit.coupling_admittance(COUPLING, S)
    fitted, rms = fit.fit_coupling(FREQUENCY, drain)
    for name, value in COUPLING.items():
        assert fitted[name] == pytest.approx(value, rel=0.02)


# Amplifier

def amplifier_data(gm=88e-6, gate=1.3e-7, capacitance=0.4e-12, coupling=4.2e-12, feedthrough=-0.3e-12,
                   supply_conductance=-6e-9):
    admittance = gate + S * capacitance + fit.coupling_admittance(COUPLING, S)
    from_fb = gm / ((1 + S * 17e-9) * (1 + S * 3e-9)) / admittance
    cc_path = S * coupling / ((1 + S * 30e-9) * (1 + S * 0.5e-9)) + S * feedthrough
    from_vout = (cc_path + fit.coupling_admittance(COUPLING, S)) / admittance
    from_vin = (supply_conductance + S * 0.36e-12) / admittance
    return from_fb, from_vout, from_vin, 1 / admittance


def test_amplifier_fit_recovers_each_path():
    print("fitting the amplifier's paths into the gate")
    parameters, errors = fit.fit_amplifier(FREQUENCY, *amplifier_data(), COUPLING)
    assert parameters["transconductance"] == pytest.approx(88e-6, rel=0.02)
    assert parameters["gate_conductance"] == pytest.approx(1.3e-7, rel=0.02)
    assert parameters["gate_capacitance"] == pytest.approx(0.4e-12, rel=0.02)
    assert parameters["coupling"] == pytest.approx(4.2e-12, rel=0.02)
    assert parameters["split_tau"] == pytest.approx(30e-9, rel=0.02)
    assert parameters["pair_tau"] == pytest.approx(17e-9, rel=0.02)
    assert parameters["feedthrough"] == pytest.approx(-0.3e-12, rel=0.05)
    assert parameters["supply_conductance"] == pytest.approx(-6e-9, rel=0.05)


def test_amplifier_fit_keeps_the_sign_of_the_supply_path():
    parameters, _ = fit.fit_amplifier(FREQUENCY, *amplifier_data(supply_conductance=6e-9), COUPLING)
    assert parameters["supply_conductance"] == pytest.approx(6e-9, rel=0.05)


def test_amplifier_fit_refuses_a_gate_it_cannot_follow():
    from_fb, from_vout, from_vin, impedance = amplifier_data()
    with pytest.raises(fit.FitError, match="gate node"):
        fit.fit_amplifier(FREQUENCY, from_fb, from_vout, from_vin, impedance / (1 + S * 50e-9) ** 2, COUPLING)


def test_swing_limits_find_both_edges():
    print("finding the amplifier's swing")
    difference = np.linspace(-10e-3, 10e-3, 201)
    gate = 0.95 + 0.65 * np.tanh(difference / 2e-3)
    floor, ceiling = fit.swing_limits(difference, gate)
    edge = 2e-3 * np.arccosh(np.sqrt(1 / 0.05))
    assert floor == pytest.approx(0.95 - 0.65 * np.tanh(edge / 2e-3), abs=0.02)
    assert ceiling == pytest.approx(0.95 + 0.65 * np.tanh(edge / 2e-3), abs=0.02)
    assert floor < ceiling


def test_swing_limits_refuse_a_falling_sweep():
    difference = np.linspace(10e-3, -10e-3, 201)
    with pytest.raises(fit.FitError, match="must rise"):
        fit.swing_limits(difference, np.tanh(difference / 2e-3))


def test_swing_limits_refuse_a_sweep_that_never_saturates():
    difference = np.linspace(-10e-3, 10e-3, 201)
    with pytest.raises(fit.FitError, match="ends before"):
        fit.swing_limits(difference, 100 * difference)


@pytest.mark.parametrize("source, sink", [(10e-6, 13e-6), (13e-6, 10e-6)])
def test_current_limits_keep_their_sides(source, sink):
    print(f"fitting output limits {source} out, {sink} in")
    difference = np.linspace(-0.3, 0.3, 121)
    current = fit.limited_current(difference, 88e-6, source, sink)
    fitted_source, fitted_sink, rms = fit.fit_current_limit(difference, current, 88e-6)
    assert fitted_source == pytest.approx(source, rel=0.02)
    assert fitted_sink == pytest.approx(sink, rel=0.02)


def test_current_limits_find_their_own_centre():
    difference = np.linspace(-0.3, 0.3, 121)
    current = fit.limited_current(difference - 0.05, 88e-6, 10e-6, 13e-6)
    source, sink, rms = fit.fit_current_limit(difference, current, 88e-6)
    assert source == pytest.approx(10e-6, rel=0.02)
    assert sink == pytest.approx(13e-6, rel=0.02)


def test_current_limits_refuse_a_sweep_without_a_zero():
    difference = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(fit.FitError, match="cross zero"):
        fit.fit_current_limit(difference, 1e-6 + 0 * difference, 88e-6)


# Ladder

def test_ladder_fit_uses_its_operating_point():
    print("fitting the ladder tap")
    tap = 0.5 / (1 + S * 30e-9 * 1e-9 / 1e-9)
    fitted, rms = fit.fit_ladder(FREQUENCY[FREQUENCY <= 2e8], tap[FREQUENCY <= 2e8], 10e-6, 0.6)
    assert fitted["ladder_ratio"] == pytest.approx(0.5)
    assert fitted["ladder_resistance"] == pytest.approx(120e3)
    assert fitted["tap_capacitance"] == pytest.approx(30e-9 / 30e3, rel=0.02)


def test_ladder_fit_refuses_a_tap_outside_the_ladder():
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_ladder(FREQUENCY, 0.5 + 0 * S, 10e-6, 1.3)


# Waveforms

def step_waveform(drop, step=1e-6):
    time = np.linspace(0, 4e-6, 4001)
    vout = 1.2 - drop * np.exp(-((time - step - 30e-9) / 20e-9) ** 2)
    return time, vout


def test_undershoot_of_a_known_dip():
    print("measuring a 100 mV dip")
    time, vout = step_waveform(0.1)
    assert fit.undershoot(time, vout, 1e-6) == pytest.approx(0.1, abs=1e-3)


def test_undershoot_ignores_a_dip_before_the_step():
    time, vout = step_waveform(0.1)
    assert fit.undershoot(time, vout, 2.5e-6) == pytest.approx(0, abs=1e-6)


def test_undershoot_of_a_rise_is_not_a_drop():
    time, vout = step_waveform(-0.05)
    assert fit.undershoot(time, vout, 1e-6) == pytest.approx(0, abs=1e-3)


def test_window_average_of_a_ramp():
    time = np.array([0, 1e-6, 1.5e-6, 4e-6])
    value = time * 1e6
    assert fit.window_average(time, value, 1e-6, 3e-6) == pytest.approx(2.0)


def test_window_outside_the_waveform_fails():
    time, vout = step_waveform(0.1)
    with pytest.raises(fit.FitError, match="outside"):
        fit.undershoot(time, vout, 0.2e-6)


def test_phase_margin_of_a_two_pole_loop():
    print("measuring a known phase margin")
    first, second, gain = 1e4, 1.2e7, 1000
    ratio = gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))
    crossover = FREQUENCY[np.argmin(np.abs(np.abs(ratio) - 1))]
    fine = np.logspace(np.log10(crossover) - 1, np.log10(crossover) + 1, 4001)
    fine_ratio = gain / ((1 + 2j * np.pi * fine / (2 * np.pi * first)) * (1 + 2j * np.pi * fine / (2 * np.pi * second)))
    exact = 180 + np.degrees(np.angle(fine_ratio[np.argmin(np.abs(np.abs(fine_ratio) - 1))]))
    assert fit.phase_margin(FREQUENCY, ratio) == pytest.approx(exact, abs=0.5)
    assert 40 < exact < 70


def test_phase_margin_needs_a_crossing():
    with pytest.raises(fit.FitError, match="never falls"):
        fit.phase_margin(FREQUENCY, 0.5 / (1 + S * 1e-6))


def test_rejection_of_a_known_transfer():
    transfer = 0.01 * (1 + S / (2 * np.pi * 1e6))
    assert fit.rejection(FREQUENCY, transfer, 1e4) == pytest.approx(40, abs=0.01)
    assert fit.rejection(FREQUENCY, transfer, 1e6) == pytest.approx(40 - 3.01, abs=0.1)


@pytest.mark.parametrize("model, reference", [(120, 100), (80, 100)])
def test_percent_error_is_a_magnitude(model, reference):
    assert fit.percent_error(model, reference) == pytest.approx(20)


def test_percent_error_uses_the_transistors_as_reference():
    assert fit.percent_error(100, 80) == pytest.approx(25)
    assert fit.percent_error(80, 100) == pytest.approx(20)


def test_percent_error_of_a_zero_reference_fails():
    with pytest.raises(fit.FitError):
        fit.percent_error(1, 0)
