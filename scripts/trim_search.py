#!/usr/bin/env python3
"""Gruldo trim search"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim" / "trim.sp"

TARGET = 1.200
CODES = 64
MID = 32
SECOND = 48
LEAST_STEP = 0.25e-3
CHECK_STEPS = 0.75
READS = ("cold_50u", "cold_5m", "hot_50u", "hot_5m")
CURVE_TEMPS = (-20, 0, 27, 50, 75, 100)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set skywaterpdk
"""


class TrimError(Exception):
    pass


def log(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def parse_values(output, names):
    """Values that a run echoed as `name = value`, each exactly once."""
    values = {}
    for line in output.splitlines():
        fields = line.strip().strip('"').split("=")
        if len(fields) != 2 or fields[0].strip() not in names:
            continue
        name = fields[0].strip()
        if name in values:
            raise TrimError(f"{name} printed twice")
        try:
            values[name] = float(fields[1])
        except ValueError:
            raise TrimError(f"{name}: unreadable value {fields[1].strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"no value for {missing[0]}")
    return values


def choose_code(code_a, vout_a, code_b, vout_b, target=TARGET):
    """Code at which the line through two readings crosses the target, rounded half up and held to
    the range, with the slope of vout against the code."""
    if code_a == code_b:
        raise TrimError("the two readings share a code")
    slope = (vout_b - vout_a) / (code_b - code_a)
    if abs(slope) < LEAST_STEP:
        raise TrimError(f"the trim moves vout by {1e3 * slope:.3f} mV a code, too little to search")
    code = math.floor(code_a + (target - vout_a) / slope + 0.5)
    return min(max(code, 0), CODES - 1), slope


def at_end(code):
    return int(code in (0, CODES - 1))


def judge(values):
    """Figures of one search, after checking the deck's choice and its reading at 27 C."""
    code, slope = choose_code(MID, values["search_mid"], SECOND, values["search_48"])
    if values["search_code"] != code:
        raise TrimError(f"the deck chose code {values['search_code']:g} where the readings give {code}")
    trimmed = values["read_trimmed"]
    if not at_end(code) and abs(trimmed - TARGET) > CHECK_STEPS * abs(slope):
        raise TrimError(f"code {code} gives {trimmed:.5f} V, more than {CHECK_STEPS} of a step from {TARGET} V")
    figures = {"untrimmed": values["search_mid"], "code": code, "code_at_end": at_end(code),
               "step": 1e3 * abs(slope), "trimmed": trimmed}
    figures.update({name: values[f"read_{name}"] for name in READS})
    return figures


def curve_lines(temps=CURVE_TEMPS):
    """Control lines that read vout at 50 uA at each temperature, at the mid code and the chosen
    code, after the search in the same run."""
    lines = ["* vout against temperature at the mid code and the chosen code, 50 uA", "alter iload dc=50u"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}",
                  f"alter vtrim_code dc={MID}", "op", "let curve_point = v(vout)",
                  f'echo "curve_mid_{index} = $&curve_point"',
                  "alter vtrim_code dc=$&code", "op", "let curve_point = v(vout)",
                  f'echo "curve_trimmed_{index} = $&curve_point"']
    return lines


def add_curve(deck_text, temps=CURVE_TEMPS):
    """The deck with the curve's readings before the end of its control block."""
    if deck_text.count(".endc") != 1:
        raise TrimError("the deck has no single .endc to add the curve before")
    return deck_text.replace(".endc", "\n".join(curve_lines(temps)) + "\n.endc")


def curve_table(values, temps=CURVE_TEMPS):
    """Rows of temperature, vout at the mid code and vout at the chosen code."""
    rows = []
    for index, temp in enumerate(temps):
        rows.append((temp, values[f"curve_mid_{index}"], values[f"curve_trimmed_{index}"]))
    return rows


def write_curve(path, rows):
    with open(path, "w") as handle:
        handle.write("temp mid trimmed\n")
        for temp, mid, trimmed in rows:
            handle.write(f"{temp:g} {mid:.6f} {trimmed:.6f}\n")


def prepare(folder, curve=False):
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise TrimError(f"{variable} names no file")
        if (folder / name).resolve() != Path(source).resolve():
            shutil.copy(source, folder / name)
    if not DECK.is_file():
        raise TrimError(f"{DECK} is missing")
    text = DECK.read_text()
    (folder / DECK.name).write_text(add_curve(text) if curve else text)
    (folder / ".spiceinit").write_text(SPICEINIT)


def check_log(output):
    """Refuse a run with an error, or with an operating point that ngspice found only by a transient
    from rest, which can settle on a state that is not the regulator's."""
    for line in output.splitlines():
        if line.lower().startswith("error") or "no such vector" in line:
            raise TrimError(line.strip())
        if "Transient op started" in line:
            raise TrimError("an operating point failed every stepping method and fell back to a transient op")


def run(folder, curve=False):
    """Search and read in one ngspice run, so that every reading is of the same mismatch sample."""
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / "trim.log").write_text(output)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}")
    check_log(output)
    names = ["search_mid", "search_48", "search_code", "read_trimmed"] + [f"read_{name}" for name in READS]
    if curve:
        names += [f"curve_{code}_{index}" for code in ("mid", "trimmed") for index in range(len(CURVE_TEMPS))]
    return parse_values(output, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of one mismatch sample.")
    parser.add_argument("--curve", action="store_true",
                        help="also read vout from -20 to 100 C at the mid and the chosen code into curve.dat")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print("trim: SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    try:
        prepare(folder, args.curve)
        log(f"searching at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}")
        values = run(folder, args.curve)
        figures = judge(values)
        if args.curve:
            write_curve(folder / "curve.dat", curve_table(values))
        log(f"code {figures['code']} gives {figures['trimmed']:.5f} V at 27 C")
    except (TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
