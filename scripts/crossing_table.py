#!/usr/bin/env python3
"""Table of the bench runs at the crossings, with the status that signoff gave each row."""

import argparse
import os
import sys

import signoff_tables
from signoff_tables import TableError, configuration_files, read_status_table

COLUMNS = ["Crossing", "Bench", "Figure", "Value", "Limit", "Status", "Command"]


def load_rows(config, root="."):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    rows = {}
    for _, data in configuration_files(config, root):
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """Rows of signoff's spec/values.csv as (row, where, value, unit)."""
    values = [(entry["row"], entry["where"], entry["value"], entry["unit"])
              for entry in signoff_tables.read_values(path, ["row", "where", "value", "unit"])]
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def read_verdicts(path):
    """Limit and status of each row in signoff's spec/table.md, by the row's about text."""
    header, rows = read_status_table(path)
    if header[1] != "Limit":
        raise TableError(f"{path}: header is not Row, Limit, ..., Status")
    if not rows:
        raise TableError(f"{path}: no rows")
    return {cells[0]: (cells[1], cells[-1]) for _, cells in rows}


def expected_rows(rows, bench, crossing):
    """Rows that a run without samples must report for a bench at a crossing."""
    return {
        name for name, row in rows.items()
        if row["figure"].split(".")[0] == bench and "samples" not in row
        and crossing in row.get("corners", [crossing])
    }


def bench_lines(rows, runs, crossing, bench):
    """Table lines of one run, with signoff's own limit and status, and the problems found in it."""
    base = os.path.join(runs, crossing, bench)
    problems = []
    command_path = base + ".cmd"
    if os.path.isfile(command_path):
        with open(command_path) as handle:
            command = handle.read().strip()
    else:
        command = ""
        problems.append(f"{command_path}: no such file")
    try:
        values = read_values(os.path.join(base, "spec", "values.csv"))
        verdicts = read_verdicts(os.path.join(base, "spec", "table.md"))
    except TableError as error:
        problems.append(str(error))
        return [[crossing, bench, "", "", "", "no figures", command]], problems

    lines = []
    for name, where, value, unit in values:
        row = rows.get(name)
        if row is None:
            problems.append(f"{crossing}/{bench}: row {name} is not in the configuration")
            continue
        # Rows that the specification holds at named corners only are left out
        if crossing not in row.get("corners", [crossing]):
            continue
        verdict = verdicts.get(row.get("about", ""))
        if verdict is None:
            problems.append(f"{crossing}/{bench}: row {name} has no status in table.md")
            verdict = ("", "no status")
        limit, status = verdict
        point = where.split(" ", 1)[1] if " " in where else ""
        figure = f"{name} {point}".strip()
        lines.append([crossing, bench, figure, f"{value:.4g} {unit}".strip(), limit, status, command])
    missing = expected_rows(rows, bench, crossing) - {name for name, *_ in values}
    for name in sorted(missing):
        problems.append(f"{crossing}/{bench}: row {name} has no value")
        lines.append([crossing, bench, name, "", "", "no value", command])
    return lines, problems


def rst_table(lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(COLUMNS, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def format_line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [rule, format_line(COLUMNS), rule]
    text += [format_line(line) for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with CROSSING/BENCH runs")
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        rows = load_rows(args.config)
    except TableError as error:
        print(f"crossing_table: {error}", file=sys.stderr)
        return 1

    lines = []
    problems = []
    for crossing in args.crossings:
        for bench in args.benches:
            print(f"crossing_table: reading {crossing}/{bench}", file=sys.stderr)
            bench_rows, bench_problems = bench_lines(rows, args.runs, crossing, bench)
            lines += bench_rows
            problems += bench_problems

    with open(args.output, "w") as handle:
        handle.write(rst_table(lines))
    missed = sum(1 for line in lines if line[5].startswith("missed") and "stretch" not in line[5])
    print(f"crossing_table: {len(lines)} figures, {missed} missed, written to {args.output}",
          file=sys.stderr)
    for problem in problems:
        print(f"crossing_table: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
