#!/usr/bin/env python3
"""Stock OpenROAD flow on the Gruldo test controller."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
THREADS = 2
CORNERS = ["slow", "fast"]
FLOW_TIMEOUT_SECONDS = 1800
REPORT_TIMEOUT_SECONDS = 300
FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                  "KLAYOUT_DRC_FILE"]

# Violations counted
# Detailed routing DRC errors and nets that break the antenna rule, both after
# the router's own repair, then the final max slew, max capacitance and max
# fanout violators at either corner, and the items of the platform's KLayout
# DRC deck on the final GDS.
ROUTE_METRICS = {
    "detailedroute__route__drc_errors": "routing DRC",
    "detailedroute__antenna__violating__nets": "antenna nets",
}
FINISH_METRICS = {
    "finish__timing__drv__max_slew": "max slew",
    "finish__timing__drv__max_cap": "max capacitance",
    "finish__timing__drv__max_fanout": "max fanout",
}
FLOW_SLACK_METRICS = {
    "setup": "finish__timing__setup__ws",
    "hold": "finish__timing__hold__ws",
}

SLACK_LINE = re.compile(r"^corner (\S+) setup (\S+) hold (\S+)$")
VARIABLE_LINE = re.compile(r"^([A-Z_]+): (.*)$")
THREADS_LINE = re.compile(r"^threads\(\d+\)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_variables(text, names):
    """Values from the flow's print- targets, one 'NAME: value' line each."""
    values = {}
    for line in text.splitlines():
        match = VARIABLE_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"flow variable {name} is empty")
    return values


def single_thread_deck(deck, copy):
    """Copy a KLayout DRC deck with its threads line set to one."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise FlowError(f"{deck}: unreadable ({error})") from None
    text, count = THREADS_LINE.subn("threads(1)", text)
    if count != 1:
        raise FlowError(f"{deck}: {count} threads lines, expected one")
    Path(copy).parent.mkdir(parents=True, exist_ok=True)
    Path(copy).write_text(text)
    return Path(copy)


def read_metrics(path, names):
    """Integer counts from a flow metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable ({error})") from None
    counts = {}
    for name in names:
        value = metrics.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{path}: {name} missing or not a number")
        if value < 0 or value != int(value):
            raise FlowError(f"{path}: {name} is {value}, not a count")
        counts[name] = int(value)
    return counts


def read_flow_slack(path):
    """The flow's own worst setup and hold slack, in ns."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: unreadable ({error})") from None
    slack = {}
    for check, name in FLOW_SLACK_METRICS.items():
        value = metrics.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {name} missing or not a number")
        slack[check] = float(value)
    return slack


def count_drc_items(path):
    """Items in a KLayout report database."""
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: unreadable ({error})") from None
    database = tree.getroot()
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(database.findall("items/item"))


def count_violations(logs, reports):
    """Each kind of violation that the flow reports, by name."""
    counts = {}
    for path, names in ((Path(logs) / "5_2_route.json", ROUTE_METRICS),
                        (Path(logs) / "6_report.json", FINISH_METRICS)):
        for name, value in read_metrics(path, names).items():
            counts[names[name]] = value
    counts["KLayout DRC"] = count_drc_items(Path(reports) / "6_drc.lyrdb")
    return counts


def read_corner_slack(text, corners):
    """Setup and hold slack of each corner from corner_slack.tcl, in ns."""
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner = match.group(1)
        if corner in slack:
            raise FlowError(f"corner {corner} reported twice")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line.strip()}") from None
        # An unconstrained corner reads as infinite slack
        if not (math.isfinite(setup) and math.isfinite(hold)) or max(setup, hold) > 1e6:
            raise FlowError(f"corner {corner} has no constrained path")
        slack[corner] = {"setup": setup, "hold": hold}
    for corner in corners:
        if corner not in slack:
            raise FlowError(f"no slack reported for corner {corner}")
    return slack


def worst_slack(slack):
    """Worst setup and hold over the corners."""
    return {check: min(corner[check] for corner in slack.values()) for check in ("setup", "hold")}


def run(command, log, env, timeout, what):
    """Run a tool with its output in a log, and fail with the log's tail."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                    cwd=ROOT, timeout=timeout)
    except FileNotFoundError:
        raise FlowError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what}: timed out after {timeout} s, see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"{what} exited with {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def flow_environment(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home}: no flow Makefile")

    # Keep tool settings and histories under build
    # KLayout and Yosys write into HOME, which is empty in CI.
    home = work / "home"
    home.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), TMPDIR="/tmp")
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]
    return env, make


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="flow folder, emptied first (default: $SIGNOFF_DIR/flow or build/ctrl/flow)")
    args = parser.parse_args(argv)
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "ctrl" / "flow"

    try:
        # Start from an empty folder, so no old report is read
        if work.exists():
            if any(work.iterdir()) and not (work / "flow.log").exists():
                raise FlowError(f"{work} holds other files and is not emptied")
            shutil.rmtree(work)
        work.mkdir(parents=True)
        env, make = flow_environment(work)

        # Ask the flow for its folders, Liberty files and DRC deck
        variables = read_variables(
            run([*make, "-s", *[f"print-{name}" for name in FLOW_VARIABLES]],
                work / "variables.log", env, REPORT_TIMEOUT_SECONDS, "flow variables"),
            FLOW_VARIABLES)

        # Run the flow and the platform's DRC deck
        # The deck asks for four threads, so a copy with one is run.
        deck = single_thread_deck(variables["KLAYOUT_DRC_FILE"], work / "drc" / "drc.lydrc")
        print(f"flow in {work} on {THREADS} threads", flush=True)
        start = time.monotonic()
        run([*make, f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"], work / "flow.log", env,
            FLOW_TIMEOUT_SECONDS, "flow")
        print(f"flow done in {time.monotonic() - start:.0f} s", flush=True)
        logs = Path(variables["LOG_DIR"])
        reports = Path(variables["REPORTS_DIR"])

        # Count violations
        counts = count_violations(logs, reports)
        for what, value in counts.items():
            print(f"{what}: {value}", flush=True)

        # Time each corner of the routed design
        slack_env = dict(env, RESULTS=variables["RESULTS_DIR"], SDC=str(SDC),
                         SLOW_LIB=variables["SLOW_LIB_FILES"], FAST_LIB=variables["FAST_LIB_FILES"])
        slack = read_corner_slack(
            run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                 str(SLACK_SCRIPT)], work / "corner_slack.log", slack_env,
                REPORT_TIMEOUT_SECONDS, "corner slack"),
            CORNERS)
        for corner, values in slack.items():
            print(f"{corner}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns", flush=True)
        flow_slack = read_flow_slack(logs / "6_report.json")
        print(f"flow's own worst: setup {flow_slack['setup']:.4f} ns, "
              f"hold {flow_slack['hold']:.4f} ns", flush=True)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    worst = worst_slack(slack)
    print(f"setup_slack = {worst['setup']:.4f}")
    print(f"hold_slack = {worst['hold']:.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
