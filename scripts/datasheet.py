#!/usr/bin/env python3
"""Datasheet tables from signoff's spec/values.csv."""

import argparse
import fnmatch
import json
import os
import sys

import signoff_tables
from signoff_tables import TableError, configuration_files, read_status_table

BEGIN_MARKER = ".. datasheet-tables-begin"
END_MARKER = ".. datasheet-tables-end"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = ("met", "missed", "not measured")


class DatasheetError(TableError):
    pass


class Config:
    """One signoff configuration with the files that it includes."""

    def __init__(self, path):
        self.path = path
        self.name = None
        self.kind = None
        self.corners = []
        self.rows = {}
        self.benches = {}
        self.drawn = []
        self.cells = []
        for name, data in configuration_files(path):
            self.read(name, data)
        if self.name is None:
            self.name = os.path.splitext(os.path.basename(path))[0]
        if not self.corners:
            raise DatasheetError(f"{path}: no corners")

    def read(self, path, data):
        if path == self.path:
            self.name = data.get("name")
        self.kind = self.kind or data.get("kind")
        for corner in data.get("corner", []):
            self.corners.append(corner)
        for bench in data.get("bench", []):
            self.benches[bench["name"]] = bench
        self.cells += data.get("library", {}).get("cells", [])
        for cell in data.get("cell", []):
            if "layout" in cell:
                self.drawn.append(cell["name"])
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
            if row["name"] in self.rows:
                raise DatasheetError(f"{path}: row {row['name']} is given twice")
            self.rows[row["name"]] = row

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def row_corners(self, row):
        """Corners at which a row is held: its own list, the typical corner for samples, else all."""
        if "corners" in row:
            return list(row["corners"])
        if "samples" in row:
            return [corner["name"] for corner in self.corners if corner.get("process") == "tt"]
        return self.corner_names

    def view(self, row, netlist):
        bench = row["figure"].split(".")[0]
        if bench == "model":
            return "model"
        if "no_corners" in self.benches.get(bench, {}):
            return "controller logic"
        if netlist not in ("schematic", "layout"):
            raise DatasheetError(f"row {row['name']}: netlist {netlist!r} is neither schematic nor layout")
        if self.kind == "analog":
            cells = ", ".join(self.cells)
            return f"extracted {cells} alone" if netlist == "layout" else f"{cells} schematic"
        if netlist == "layout":
            return "extracted layout"
        if "gruldo_analog" in self.drawn:
            return "extracted analog macro, controller from its cell netlist"
        return "extracted core, schematic periphery" if self.drawn else "schematic"


def read_values(path):
    """Rows of spec/values.csv as dictionaries with a float value."""
    return signoff_tables.read_values(path, VALUE_COLUMNS)


def read_statuses(path):
    """Status of each row in signoff's spec/table.md, by the row's about text."""
    statuses = {}
    for number, cells in read_status_table(path)[1]:
        words = [word for word in STATUS_WORDS if cells[-1].startswith(word)]
        if not words:
            raise DatasheetError(f"{path}:{number}: status {cells[-1]!r} not understood")
        statuses[cells[0]] = words[0]
    return statuses


def read_pending(path):
    """Keys and reasons of signoff/pending."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    entries = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise DatasheetError(f"{path}: {parts[0]} has no reason")
            entries.append((parts[0], parts[1]))
    return entries


def pending_reason(entries, config, row_name):
    """Reason given in signoff/pending for a row, or None."""
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        name, _, item = parts
        if not (fnmatch.fnmatchcase(config.name, name) or fnmatch.fnmatchcase(config.name, name + "-*")):
            continue
        if fnmatch.fnmatchcase(row_name, item) or item.startswith(row_name + "/"):
            return reason
    return None


def part_reason(entries, row):
    """Reason given for a part of the project's own that is named like the row's bench, or None."""
    bench = row["figure"].split(".")[0]
    for key, reason in entries:
        if key == bench:
            return reason
    return None


def number(value, unit=""):
    if not unit and value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.4g}"
    return text.rstrip(".") if "e" not in text else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "no limit"


def corner_figure(row, values):
    """Worst value in the row's sense: greatest for a max, least for a min, both ends for both."""
    numbers = [entry["value"] for entry in values]
    low, high = min(numbers), max(numbers)
    unit = row.get("unit", "")
    if "max" in row and "min" not in row:
        return number(high, unit)
    if "min" in row and "max" not in row:
        return number(low, unit)
    return number(low, unit) if low == high else f"{number(low, unit)} to {number(high, unit)}"


def best_and_worst(row, values):
    """Best and worst values of a row with their places, by the margin to its limits."""
    def margin(entry):
        value = entry["value"]
        sides = []
        if "min" in row:
            sides.append(value - row["min"])
        if "max" in row:
            sides.append(row["max"] - value)
        return min(sides) if sides else 0.0

    ranked = sorted(values, key=margin)
    return ranked[-1], ranked[0]


def collect(config, values_path):
    """The rows of one configuration with their values, view and status."""
    values = read_values(values_path)
    statuses = read_statuses(os.path.join(os.path.dirname(values_path), "table.md"))
    corners = config.corner_names
    by_row = {name: [] for name in config.rows}
    for entry in values:
        row = config.rows.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{values_path}:{entry['line']}: row {entry['row']} is named by no limit "
                                 f"of {config.path}")
        corner = entry["where"].split(" ", 1)[0].rstrip(",")
        if corner not in corners:
            raise DatasheetError(f"{values_path}:{entry['line']}: where {entry['where']!r} names no corner "
                                 f"of {config.path}")
        if entry["unit"] != row.get("unit", ""):
            raise DatasheetError(f"{values_path}:{entry['line']}: unit {entry['unit']!r} where row "
                                 f"{entry['row']} has {row.get('unit', '')!r}")
        entry["corner"] = corner
        entry["view"] = config.view(row, entry["netlist"])
        by_row[entry["row"]].append(entry)

    collected = []
    for name, row in config.rows.items():
        about = row.get("about", name)
        if about not in statuses:
            raise DatasheetError(f"{values_path}: row {name} has no status in table.md")
        collected.append({
            "name": name,
            "row": row,
            "config": config,
            "values": by_row[name],
            "status": statuses[about],
        })
    return collected


def read_drawn(config, values_path):
    """Area, DRC and LVS of each cell of a drawn configuration, from the report.json of its run."""
    path = os.path.join(os.path.dirname(os.path.dirname(values_path)), "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path) as handle:
            report = json.load(handle)
        checks = report["checks"]
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})") from None
    lines = []
    for cell in config.cells:
        results = []
        for check in ("drc", "lvs"):
            items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
            if len(items) != 1:
                raise DatasheetError(f"{path}: {check} has {len(items)} items for {cell}")
            results.append(f"{items[0]['status']}, {items[0]['text']}")
        area = figures.get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)):
            raise DatasheetError(f"{path}: no area for {cell}")
        lines.append([f"``{cell}``", f"{area:,.0f}", *results, f"``signoff run {config.path}``"])
    return lines


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def corner_table(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        lines.append([f"``{corner['name']}``", corner.get("process", ""), f"{corner['vdd']:.2f} V",
                      f"{corner['temp']:g} C", passives])
    header = ["Corner", "Process", "vin", "Temperature", "Resistors and capacitors"]
    return list_table("Corners", header, lines)


def figures_table(rows, corners):
    lines = []
    for entry in rows:
        row = entry["row"]
        config = entry["config"]
        held = config.row_corners(row)
        cells = []
        for corner in corners:
            here = [value for value in entry["values"] if value["corner"] == corner]
            if here:
                cells.append(corner_figure(row, here))
            elif corner in held and corner in config.corner_names:
                cells.append("not measured")
            else:
                cells.append("")
        views = sorted({value["view"] for value in entry["values"]})
        label = f"``{entry['name']}``, stretch" if row.get("stretch") else f"``{entry['name']}``"
        lines.append([f"{row.get('about', entry['name'])} ({label})", limit_text(row), row.get("unit", ""),
                      *cells, entry["status"], ", ".join(views), f"``signoff run {config.path}``"])
    header = ["Row", "Limit", "Unit", *[f"``{corner}``" for corner in corners], "Status", "View", "Run"]
    return list_table("Figures at each corner", header, lines)


def open_rows(rows, pending):
    """Rows that are missed, not measured or pending, with their figures and reasons."""
    lines = []
    for entry in rows:
        row = entry["row"]
        reason = pending_reason(pending, entry["config"], entry["name"])
        status = entry["status"]
        if status == "met" and reason is None:
            continue
        if reason is None:
            reason = part_reason(pending, row)
        if reason is None:
            reason = "stretch row, which gates nothing" if row.get("stretch") else "not in signoff/pending"
        unit = row.get("unit", "")
        if entry["values"]:
            best, worst = best_and_worst(row, entry["values"])
            best_text = f"{number(best['value'], unit)} {unit} at {best['where']}".replace("  ", " ")
            worst_text = f"{number(worst['value'], unit)} {unit} at {worst['where']}".replace("  ", " ")
        else:
            best_text = worst_text = "not measured"
        lines.append([f"``{entry['name']}``", f"{limit_text(row)} {unit}".strip(), best_text, worst_text,
                      status, reason])
    return lines


def region_text(sources, rows, corners, pending):
    runs = ", ".join(f"``signoff run {config.path}``" for config, _ in sources)
    text = [f".. Generated by scripts/datasheet.py from spec/values.csv and report.json of {runs.replace('``', '')}.",
            ".. Rerun make datasheet after a sign-off run in place of editing it.", ""]
    drawn = [line for config, values_path in sources if config.kind == "analog"
             for line in read_drawn(config, values_path)]
    if drawn:
        text.append(list_table("Drawn cells", ["Cell", "Area (um2)", "DRC", "LVS", "Run"], drawn))
    text.append(corner_table(corners))
    text.append(figures_table(rows, [corner["name"] for corner in corners]))
    lines = open_rows(rows, pending)
    if lines:
        text.append(list_table("Rows that are open",
                               ["Row", "Limit", "Best figure", "Worst figure", "Status", "Reason"], lines))
    else:
        text.append("Every row is met.\n")
    return "\n".join(text), len(lines)


def replace_region(path, region):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN_MARKER]
    ends = [index for index, line in enumerate(lines) if line.strip() == END_MARKER]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{path}: needs one {BEGIN_MARKER} line followed by one {END_MARKER} line")
    text = "".join(lines[:begins[0] + 1]) + "\n" + region + "\n" + "".join(lines[ends[0]:])
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES"),
                        help="a signoff configuration and the spec/values.csv of its run")
    parser.add_argument("--pending", required=True, help="signoff/pending")
    parser.add_argument("--doc", required=True, help="the datasheet, rewritten between its markers")
    args = parser.parse_args(argv)

    try:
        # Read every configuration and its run
        sources = []
        rows = []
        corners = []
        for config_path, values_path in args.source:
            print(f"datasheet: reading {config_path} and {values_path}")
            config = Config(config_path)
            rows += collect(config, values_path)
            sources.append((config, values_path))
            for corner in config.corners:
                if corner["name"] not in [known["name"] for known in corners]:
                    corners.append(corner)
        pending = read_pending(args.pending)

        # Rewrite the generated region
        region, open_count = region_text(sources, rows, corners, pending)
        replace_region(args.doc, region)
    except TableError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    measured = sum(1 for entry in rows if entry["values"])
    print(f"datasheet: {len(rows)} rows, {measured} measured, {open_count} open, written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
