"""Readers for signoff's configurations and its spec tables"""

import csv
import math
import os
import tomllib


class TableError(Exception):
    pass


def configuration_files(path, root="."):
    """Each file of a configuration as (path, data), the included files first, as signoff reads them."""
    seen = set()
    files = []

    def read(name):
        if name in seen:
            return
        seen.add(name)
        full = os.path.join(root, name)
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise TableError(f"{full}: no such file") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{full}: unreadable ({error})") from None
        include = data.get("include", [])
        for included in [include] if isinstance(include, str) else include:
            read(included)
        files.append((name, data))

    read(path)
    return files


def read_values(path, columns):
    """Rows of spec/values.csv as dictionaries with a float value, its header beginning with `columns`."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if (reader.fieldnames or [])[:len(columns)] != columns:
            raise TableError(f"{path}: header does not begin with {','.join(columns)}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if None in fields or any(fields[name] is None for name in columns):
                raise TableError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(fields["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {fields['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {fields['value']} is not finite")
            values.append({**fields, "value": value, "line": number})
    return values


def read_status_table(path):
    """Header and rows of signoff's spec/table.md, each row as (line number, cells)."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[0] != "Row" or header[-1] != "Status":
        raise TableError(f"{path}: header is not Row, ..., Status")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise TableError(f"{path}:{number}: {len(cells)} cells for {len(header)} columns")
        rows.append((number, cells))
    return header, rows
