#!/usr/bin/env python3
"""Icarus runs of the Gruldo test controller."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gruldo_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "gruldo_ctrl.v"
BENCHES = ROOT / "benches" / "ctrl"
CELL_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TIMEOUT_SECONDS = 300

TESTS = {
    "bench": {
        "sources": [BENCHES / "ctrl_tb.sv", BENCHES / "regulator_model.sv"],
        "counts": ["checks", "failures"],
    },
    "reset": {
        "sources": [BENCHES / "ctrl_reset_tb.sv"],
        "counts": ["unknown"],
    },
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d+)\s*$")


class SimulationError(Exception):
    pass


def read_counts(text, names, source):
    """Take each named count from a run's 'name = integer' lines."""
    counts = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise SimulationError(f"{source}: unparsed line: {line.strip()}")
        name, value = match.groups()
        if name in counts:
            raise SimulationError(f"{source}: {name} printed twice")
        counts[name] = int(value)
    for name in names:
        if name not in counts:
            raise SimulationError(f"{source}: no {name} line")
        if counts[name] < 0:
            raise SimulationError(f"{source}: negative {name}")
    return {name: counts[name] for name in names}


def add_counts(runs, names):
    """Sum each count over the views."""
    return {name: sum(run[name] for run in runs.values()) for name in names}


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    files = [Path(pdk_root) / CELL_FOLDER / name for name in CELL_FILES]
    for path in files:
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return files


def views():
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST}: no such file, run make ctrl")
    return {
        "rtl": ([RTL], []),
        "netlist": ([NETLIST, *cell_models()], CELL_DEFINES),
    }


def run_tool(command, work, source):
    try:
        return subprocess.run(command, cwd=work, capture_output=True, text=True,
                              timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise SimulationError(f"{source}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{source}: {command[0]} timed out") from None


def simulate(name, sources, defines, work):
    """Compile and run one testbench, echo its progress and return its output."""
    for path in sources:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such file")
    image = work / f"{name}.vvp"

    # Compile
    compiled = run_tool(["iverilog", "-g2012", *defines, "-o", str(image),
                         *[str(path) for path in sources]], work, name)
    if compiled.returncode != 0:
        raise SimulationError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")

    # Simulate
    result = run_tool(["vvp", "-n", str(image)], work, name)
    for line in result.stdout.splitlines():
        if "=" not in line:
            print(f"{name}: {line}", flush=True)
    if result.returncode != 0:
        raise SimulationError(f"{name}: vvp exited with {result.returncode}\n"
                              f"{result.stderr.strip()}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(TESTS))
    parser.add_argument("--work", type=Path,
                        help="folder for compiled images (default: $SIGNOFF_DIR or build/ctrl/sim)")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl" / "sim")
    test = TESTS[args.test]
    try:
        work.mkdir(parents=True, exist_ok=True)
        runs = {}
        for view, (design, defines) in views().items():
            name = f"{args.test}_{view}"
            output = simulate(name, [*test["sources"], *design], defines, work)
            runs[view] = read_counts(output, test["counts"], name)
            print(f"{view}: " + ", ".join(f"{count} {key}" for key, count in runs[view].items()),
                  flush=True)
        if args.test == "bench" and any(run["checks"] == 0 for run in runs.values()):
            raise SimulationError("a testbench made no checks")
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the totals over both views
    for name, value in add_counts(runs, test["counts"]).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
