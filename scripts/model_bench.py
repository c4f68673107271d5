#!/usr/bin/env python3
"""Gruldo model bench"""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_fit as fit

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
MODEL = Path("build/model/gruldo.osdi")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set skywaterpdk
"""
STEP_TIME = 1e-6
PASS_GATE_STEP = 0.025
PASS_VOUT_STEP = 0.05


def log(message):
    print(f"model: {message}", flush=True)


def run_deck(folder, deck, expected):
    """Run one deck in batch and return its output, failing on an error or a missing file."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(output)
    if result.returncode != 0:
        raise fit.FitError(f"{deck}: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        if line.lower().startswith("error") or "no such vector" in line:
            raise fit.FitError(f"{deck}: {line.strip()}")
    for name in expected:
        if not (folder / name).is_file():
            raise fit.FitError(f"{deck}: wrote no {name}")
    return output


def echoed(output, name):
    """A value that a deck echoed as `name = value`."""
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise fit.FitError(f"no value for {name}")


def prepare(folder):
    """Copy the decks, link the sign-off header and cells, and load the compiled model."""
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, folder / deck.name)
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise fit.FitError(f"{variable} names no file")
        if (folder / name).resolve() != Path(source).resolve():
            shutil.copy(source, folder / name)
    if not MODEL.is_file():
        raise fit.FitError(f"{MODEL} is missing (make model)")
    shutil.copy(MODEL, folder / MODEL.name)
    (folder / ".spiceinit").write_text(SPICEINIT)


def block_runs(folder):
    """Simulate the amplifier, pass device and ladder, and the transistors' load step."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        step = pool.submit(run_deck, folder, "step.sp", ["step.dat"])
        amplifier = run_deck(folder, "amplifier_ac.sp", ["amplifier_fb.dat", "amplifier_vout.dat",
                                                          "amplifier_vin.dat", "amplifier_gate.dat"])
        fb_op = echoed(amplifier, "fb_op")
        gate_op = echoed(amplifier, "gate_op")
        log(f"operating point fb {fb_op:.5f} V, gate {gate_op:.4f} V, pass {1e3 * echoed(amplifier, 'pass_op'):.3f} mA")
        (folder / "operating_point.spice").write_text(f".param fb_op={fb_op!r} gate_op={gate_op!r}\n")
        ladder = run_deck(folder, "ladder.sp", ["ladder.dat"])
        large = pool.submit(run_deck, folder, "amplifier_dc.sp",
                            ["amplifier_swing.dat", "amplifier_current.dat", "amplifier_output.dat"])
        run_deck(folder, "pass.sp", ["pass_gate.dat", "pass_vout.dat", "pass_dc.dat"])
        large.result()
        step.result()
    return {"fb_op": fb_op, "gate_op": gate_op, "ladder_current": echoed(ladder, "ladder_current"),
            "tap_op": echoed(ladder, "tap_op")}


def fit_model(folder, vdd, operating):
    """Fit every model parameter from the block runs."""
    parameters = {"vin_rest": vdd, "gate_rest": operating["gate_op"]}
    parameters["offset"] = operating["fb_op"] - 0.6

    gate, vout, current = fit.read_grid(folder / "pass_dc.dat", PASS_GATE_STEP, 0.0, PASS_VOUT_STEP)
    device, rms = fit.fit_pass(vdd - gate, vdd - vout, current)
    parameters.update(device)
    log(f"pass device fitted, rms relative error {rms:.3f}")

    frequency, (drain,) = fit.read_complex(folder / "pass_gate.dat", 1)
    coupling, rms = fit.fit_coupling(frequency, drain)
    parameters.update(coupling)
    log(f"pass coupling fitted, rms log error {rms:.3f}")

    frequency, (from_fb, fb_current) = fit.read_complex(folder / "amplifier_fb.dat", 2)
    _, (from_vout,) = fit.read_complex(folder / "amplifier_vout.dat", 1)
    _, (from_vin,) = fit.read_complex(folder / "amplifier_vin.dat", 1)
    _, (gate_impedance,) = fit.read_complex(folder / "amplifier_gate.dat", 1)
    amplifier, errors = fit.fit_amplifier(frequency, from_fb, from_vout, from_vin, gate_impedance, coupling)
    parameters.update(amplifier)
    log("amplifier fitted, rms log errors " + ", ".join(f"{name} {value:.3f}" for name, value in errors.items()))
    near = abs(frequency - 1e6).argmin()
    parameters["input_capacitance"] = -fb_current[near].imag / (2 * math.pi * frequency[near])
    if parameters["input_capacitance"] <= 0:
        raise fit.FitError("input capacitance: not positive")

    swing = fit.read_table(folder / "amplifier_swing.dat", 2)
    floor, ceiling = fit.swing_limits(swing[:, 0], swing[:, 1])
    parameters["gate_floor"] = floor
    parameters["gate_headroom"] = vdd - ceiling
    log(f"gate swing {floor:.3f} V to {ceiling:.3f} V")

    output = fit.read_table(folder / "amplifier_current.dat", 2)
    source, sink, rms = fit.fit_current_limit(output[:, 0], output[:, 1], parameters["transconductance"])
    parameters["source_limit"] = source
    parameters["sink_limit"] = sink
    parameters["upper_current"] = source
    log(f"output current limits {1e6 * source:.2f} uA out, {1e6 * sink:.2f} uA in, rms error {rms:.3f}")

    frequency, (vout_current,) = fit.read_complex(folder / "amplifier_output.dat", 1)
    total = -vout_current[0].imag / (2 * math.pi * frequency[0])
    parameters["output_capacitance"] = total - coupling["pass_gate_drain"] - coupling["damping_capacitance"]
    if parameters["output_capacitance"] <= 0:
        raise fit.FitError("output capacitance: not positive")

    # Fit the tap's one pole up to 50 MHz, ten times the loop's crossover, because the ladder's
    # distributed capacitance to the substrate bends its response above that
    frequency, (tap,) = fit.read_complex(folder / "ladder.dat", 1)
    ladder, rms = fit.fit_ladder(frequency[frequency <= 5e7], tap[frequency <= 5e7], operating["ladder_current"],
                                 operating["tap_op"])
    parameters.update(ladder)
    log(f"ladder fitted, rms log error {rms:.3f}")
    return parameters


def write_card(folder, parameters):
    lines = [".model gruldo_fitted gruldo_model"]
    lines += [f"+ {name}={float(value):.9g}" for name, value in sorted(parameters.items())]
    (folder / "model_card.spice").write_text("\n".join(lines) + "\n")


def measure(folder):
    """Compare the model with the transistors and print the figures."""
    run_deck(folder, "model.sp", ["model_loop.dat", "model_rejection.dat", "model_step.dat"])
    transistors = fit.read_table(folder / "step.dat", 3)
    model = fit.read_table(folder / "model_step.dat", 3)
    figures = {
        "undershoot": 1e3 * fit.undershoot(model[:, 0], model[:, 1], STEP_TIME),
        "undershoot_transistors": 1e3 * fit.undershoot(transistors[:, 0], transistors[:, 1], STEP_TIME),
        "gate_swing": 1e3 * fit.gate_swing(model[:, 0], model[:, 2], STEP_TIME),
        "gate_swing_transistors": 1e3 * fit.gate_swing(transistors[:, 0], transistors[:, 2], STEP_TIME),
    }
    figures["undershoot_error"] = fit.percent_error(figures["undershoot"], figures["undershoot_transistors"])
    figures["gate_swing_error"] = fit.percent_error(figures["gate_swing"], figures["gate_swing_transistors"])

    frequency, (light_tap, light_fb, heavy_tap, heavy_fb) = fit.read_complex(folder / "model_loop.dat", 4)
    for name, ratio in (("pm_50u", -light_tap / light_fb), ("pm_5m", -heavy_tap / heavy_fb)):
        if abs(ratio).max() < 1:
            log(f"{name} not printed: the loop gain stays under 1, as when the gate rests past its swing")
            continue
        figures[name] = fit.phase_margin(frequency, ratio)
    frequency, (ripple,) = fit.read_complex(folder / "model_rejection.dat", 1)
    figures["psrr_10k"] = fit.rejection(frequency, ripple, 1e4)
    figures["psrr_1m"] = fit.rejection(frequency, ripple, 1e6)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print("model: SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        prepare(folder)
        log(f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')}")
        operating = block_runs(folder)
        parameters = fit_model(folder, vdd, operating)
        write_card(folder, parameters)
        log("model and transistors stepping 50 uA to 5 mA")
        figures = measure(folder)
    except (fit.FitError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
