"""Gruldo model fits and waveform measurements"""

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class FitError(RuntimeError):
    pass


# Tables written by ngspice wrdata

def read_table(path, columns):
    """Read a wrdata table with a header line and `columns` numeric columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise FitError(f"{path.name}: fewer than two rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path.name}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path.name}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path.name}: a value is not finite")
    return table


def read_complex(path, signals):
    """Frequency and the complex signals of an AC wrdata table."""
    table = read_table(path, 1 + 2 * signals)
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(signals)]


def read_grid(path, inner_step, outer_start, outer_step):
    """Unfold a nested DC sweep (inner source in the first column) into two axes and a value."""
    table = read_table(path, 2)
    inner = table[:, 0]
    restarts = np.flatnonzero(np.diff(inner) < -inner_step / 2)
    length = restarts[0] + 1 if len(restarts) else len(inner)
    if len(inner) % length:
        raise FitError(f"{Path(path).name}: sweep of {len(inner)} rows is not a whole grid of {length}")
    outer = outer_start + outer_step * np.repeat(np.arange(len(inner) // length), length)
    return inner, outer, table[:, 1]


# Log-domain least squares on complex responses

def _complex_fit(function, start, lower, upper, frequency, data, limit, name):
    s = 2j * np.pi * frequency

    def residual(parameters):
        error = np.log(function(parameters, s) / data)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > limit:
        raise FitError(f"{name}: fit failed, rms log error {rms:.3f} over a bound of {limit}")
    return result.x, rms


# Pass device, large signal

PASS_NAMES = ["pass_beta", "pass_threshold", "pass_slope", "pass_exponent",
              "pass_saturation", "pass_saturation_floor", "pass_lambda", "pass_dibl"]


def pass_current(parameters, vsg, vsd):
    """Source-drain current of the pass device, the model's own equation."""
    beta, threshold, slope, exponent, saturation, floor, lam, dibl = (parameters[name] for name in PASS_NAMES)
    effective = slope * np.logaddexp(0, (vsg - threshold + dibl * vsd) / slope)
    return beta * effective ** exponent * (1 + lam * vsd) * np.tanh(vsd / (saturation * effective + floor))


def fit_pass(vsg, vsd, current, vsd_range=(0.05, 1.4), floor_current=10e-6, limit=0.05):
    """Fit the pass device's current over source-gate and source-drain voltage."""
    used = (vsd >= vsd_range[0]) & (vsd <= vsd_range[1])
    if np.count_nonzero(used) < 50 or current.max() < 1e-3:
        raise FitError("pass device: the sweep does not reach the operating range")

    def residual(values):
        model = pass_current(dict(zip(PASS_NAMES, values)), vsg[used], vsd[used])
        return (model - current[used]) / (np.abs(current[used]) + floor_current)

    start = [0.05, 0.6, 0.08, 1.5, 0.5, 0.05, 0.1, 0.05]
    lower = [1e-5, -0.5, 0.005, 0.8, 0.01, 0.001, -1, 0]
    upper = [10, 1.5, 0.3, 3, 3, 1, 3, 1]
    result = least_squares(residual, start, bounds=(lower, upper))
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > limit:
        raise FitError(f"pass device: fit failed, rms relative error {rms:.3f} over a bound of {limit}")
    return dict(zip(PASS_NAMES, result.x)), rms


def fit_coupling(frequency, drain_current, limit=0.05):
    """Gate to vout coupling of the pass cell from the drain current per volt on the gate."""
    def function(p, s):
        return -p[0] * 1e-3 + s * p[1] * 1e-12 + s * p[2] * 1e-12 / (1 + s * p[3] * 1e3 * p[2] * 1e-12)

    values, rms = _complex_fit(function, [30, 0.1, 0.4, 7], [0, 0, 0, 0.01], [1e3, 10, 10, 1e3],
                               frequency, drain_current, limit, "pass coupling")
    return {"pass_gate_drain": values[1] * 1e-12, "damping_capacitance": values[2] * 1e-12,
            "damping_resistance": values[3] * 1e3}, rms


def coupling_admittance(parameters, s):
    return (s * parameters["pass_gate_drain"]
            + s * parameters["damping_capacitance"]
            / (1 + s * parameters["damping_resistance"] * parameters["damping_capacitance"]))


# Amplifier, small signal

def fit_amplifier(frequency, from_fb, from_vout, from_vin, gate_impedance, coupling, limit=0.15):
    """Fit the gate node and the three paths into it, each against the measured gate admittance.

    The input path is fitted up to 50 MHz, where its loop gain is far below unity, and the
    others up to 100 MHz.
    """
    s = 2j * np.pi * frequency
    gate_admittance = 1 / gate_impedance
    own = gate_admittance - coupling_admittance(coupling, s)
    transconductance = from_fb * gate_admittance
    cc_path = from_vout * gate_admittance - coupling_admittance(coupling, s)
    supply = from_vin * gate_admittance
    band = frequency <= 1e8
    input_band = frequency <= 5e7

    gate, gate_rms = _complex_fit(
        lambda p, s: p[0] * 1e-7 + s * p[1] * 1e-12 + s * p[2] * 1e-12 / (1 + s * p[2] * 1e-12 * p[3] * 1e3),
        [1, 0.5, 0.1, 100], [1e-4, 0, 0, 1e-3], [1e4, 100, 1e3, 1e6], frequency[band], own[band], limit, "gate node")
    pair, pair_rms = _complex_fit(
        lambda p, s: p[0] * 1e-5 / ((1 + s * p[1] * 1e-9) * (1 + s * p[2] * 1e-9)),
        [10, 10, 1], [1e-3, 0, 0], [1e4, 1e4, 1e4], frequency[input_band], transconductance[input_band],
        limit, "input path")
    cc, cc_rms = _complex_fit(
        lambda p, s: s * p[0] * 1e-12 / ((1 + s * p[1] * 1e-9) * (1 + s * p[2] * 1e-9)) + s * p[3] * 1e-12,
        [4, 20, 1, 0], [0, 0, 0, -10], [100, 1e4, 1e4, 10], frequency[band], cc_path[band], limit, "Cc path")
    rail, rail_rms = _complex_fit(lambda p, s: p[0] * 1e-9 + s * p[1] * 1e-12, [0, 0.3], [-1e4, 0], [1e4, 10],
                                  frequency[band], supply[band], 2 * limit, "supply path")

    parameters = {
        "gate_conductance": gate[0] * 1e-7, "gate_capacitance": gate[1] * 1e-12,
        "split_capacitance": gate[2] * 1e-12, "channel_resistance": gate[3] * 1e3,
        "transconductance": pair[0] * 1e-5, "pair_tau": max(pair[1], pair[2]) * 1e-9,
        "mirror_tau": min(pair[1], pair[2]) * 1e-9,
        "coupling": cc[0] * 1e-12, "split_tau": max(cc[1], cc[2]) * 1e-9,
        "upper_tau": min(cc[1], cc[2]) * 1e-9, "feedthrough": cc[3] * 1e-12,
        "supply_conductance": rail[0] * 1e-9, "supply_capacitance": rail[1] * 1e-12,
    }
    return parameters, {"gate": gate_rms, "input": pair_rms, "cc": cc_rms, "supply": rail_rms}


# Amplifier, large signal

def swing_limits(difference, gate, fraction=0.05):
    """Gate levels at which the amplifier's gain has fallen to `fraction` of its peak."""
    if len(difference) < 5 or np.any(np.diff(difference) <= 0):
        raise FitError("swing: the input sweep must rise")
    gain = np.gradient(gate, difference)
    peak = np.argmax(gain)
    if gain[peak] <= 0:
        raise FitError("swing: the gate does not rise with fb")
    useful = np.flatnonzero(gain >= fraction * gain[peak])
    if useful[0] == 0 or useful[-1] == len(gate) - 1:
        raise FitError("swing: the sweep ends before the gain falls")
    return gate[useful[0]], gate[useful[-1]]


def limited_current(difference, transconductance, source, sink):
    """Pair current into the gate, limited to `source` above and `sink` below."""
    limit = np.where(difference > 0, source, sink)
    return limit * np.tanh(transconductance * difference / limit)


def fit_current_limit(difference, current, transconductance, limit=0.05):
    """Source and sink limits of the output current, with gm from the small-signal fit.

    The sweep is centred on its own zero of current, because the gate is held away from its
    operating point.
    """
    scale = np.abs(current).max()
    crossings = np.flatnonzero((current[:-1] <= 0) & (current[1:] > 0))
    if len(crossings) != 1:
        raise FitError("output current: the sweep does not cross zero once")
    k = crossings[0]
    centre = difference[k] - current[k] * (difference[k + 1] - difference[k]) / (current[k + 1] - current[k])
    difference = difference - centre

    def residual(values):
        return (limited_current(difference, transconductance, *values) - current) / scale

    result = least_squares(residual, [scale, scale], bounds=([scale * 0.2] * 2, [scale * 20] * 2))
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > limit:
        raise FitError(f"output current: fit failed, rms error {rms:.3f} of full scale")
    return result.x[0], result.x[1], rms


# Ladder

def fit_ladder(frequency, tap, current, tap_level, vout=1.2, limit=0.05):
    """Tap ratio and resistance from the ladder's DC operating point, and the tap's own pole."""
    if current <= 0 or not 0 < tap_level < vout:
        raise FitError("ladder: no current drawn from vout, or the tap outside the ladder")
    ratio = tap_level / vout
    values, rms = _complex_fit(lambda p, s: ratio / (1 + s * p[0] * 1e-9), [10], [0], [1e5],
                               frequency, tap, limit, "ladder")
    resistance = vout / current
    return {"ladder_ratio": ratio, "ladder_resistance": resistance,
            "tap_capacitance": values[0] * 1e-9 / (ratio * (1 - ratio) * resistance)}, rms


# Waveform measurements

def window_average(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FitError("average: window outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def undershoot(time, vout, step, settle=0.5e-6, window=3e-6):
    """Drop of vout below its level just before a rising load step, in volts."""
    before = window_average(time, vout, step - settle, step)
    after = (time >= step) & (time <= step + window)
    if not np.any(after):
        raise FitError("undershoot: no samples after the step")
    return before - vout[after].min()


def gate_swing(time, gate, step, settle=0.5e-6, window=3e-6):
    """Fall of the gate from its level before the step to its lowest, in volts."""
    return undershoot(time, gate, step, settle, window)


def phase_margin(frequency, ratio):
    """Phase margin at the last unity crossing of a return ratio."""
    magnitude = np.abs(ratio)
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(crossings):
        raise FitError("phase margin: the return ratio never falls through unity")
    k = crossings[-1]
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.round(phase[0] / 360)
    weight = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    return 180 + phase[k] + weight * (phase[k + 1] - phase[k])


def rejection(frequency, transfer, at):
    """Supply rejection in dB at one frequency, from vout per volt on vin."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError("rejection: frequency outside the sweep")
    level = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(transfer)))
    return -level


def percent_error(model, reference):
    """Magnitude of the model's difference from the reference, in percent of the reference."""
    if reference == 0:
        raise FitError("error: reference is zero")
    return 100 * abs(model - reference) / abs(reference)
