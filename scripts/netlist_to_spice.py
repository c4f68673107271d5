#!/usr/bin/env python3
# Yosys netlist to transistor SPICE

import argparse
import json
import re
import sys

SUPPLY = "vin"
GROUND = "vss"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}


class NetlistError(Exception):
    pass


def log(message):
    print(f"netlist_to_spice: {message}", flush=True)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None


def parse_cells(text):
    """Return {name: (pins, lines)} for every .subckt in a SPICE file."""
    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            pins = [word for word in words[2:] if "=" not in word]
            current = (words[1], pins, [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                name, pins, body = current
                if name in cells:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                cells[name] = (pins, body)
                current = None
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return cells


def load_module(path, top):
    text = read_text(path, "netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules table")
    modules = design["modules"]
    if top not in modules:
        known = ", ".join(sorted(modules)) or "none"
        raise NetlistError(f"module {top} not found in {path} (modules: {known})")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"module {top} has a malformed {key} table")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def name_nets(module):
    """Map every bit number to a SPICE net name, ports first."""
    names = {}
    taken = {SUPPLY, GROUND}
    port_nodes = []

    def claim(bit, wanted):
        name = wanted
        count = 1
        while name.lower() in taken:
            name = f"{wanted}_{count}"
            count += 1
        taken.add(name.lower())
        names[bit] = name
        return name

    # Name the ports
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port} share one net")
            wanted = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if wanted.lower() in taken:
                raise NetlistError(f"port name {wanted} clashes with another port or a supply")
            port_nodes.append(claim(bit, wanted))

    # Name internal nets, visible names before hidden ones
    entries = sorted(module.get("netnames", {}).items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net, info in entries:
        if info.get("hide_name", 0):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                claim(bit, spice_name(net if len(bits) == 1 else f"{net}_{index}"))
    return names, port_nodes


def net_of(names, bit, where):
    if isinstance(bit, int):
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]
    raise NetlistError(f"{where} is tied to constant {bit!r}, map constants to tie cells")


def build_instances(module, kit, names):
    instances = []
    used = []
    for number, (cell, info) in enumerate(module.get("cells", {}).items()):
        kind = info.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {cell} has type {kind}, which is not in the cell file")
        pins, _ = kit[kind]
        connections = info.get("connections", {})
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell} has malformed connections")
        extra = sorted(set(connections) - set(pins) - set(POWER_PINS))
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) connects {', '.join(extra)}, "
                               "which the cell file does not list")

        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) has {len(bits)} bits")
            nodes.append(net_of(names, bits[0], f"pin {pin} of cell {cell}"))

        label = spice_name(cell) if not info.get("hide_name", 0) else f"c{number}"
        instances.append(f"X{label} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    return instances, used


def with_children(used, kit):
    """Add every kit cell that a used cell instantiates, children first."""
    ordered = []

    def visit(name, path):
        if name in ordered:
            return
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        for line in kit[name][1][1:]:
            words = line.split()
            if words and words[0][0] in "xX" and words[-1] in kit:
                visit(words[-1], path + [name])
        ordered.append(name)

    for name in used:
        visit(name, [])
    return ordered


def convert(json_path, cells_path, top, out_path):
    log(f"reading cells from {cells_path}")
    kit = parse_cells(read_text(cells_path, "cell file"))
    if not kit:
        raise NetlistError(f"{cells_path} defines no subcircuits")
    log(f"found {len(kit)} subcircuits")

    log(f"reading module {top} from {json_path}")
    module = load_module(json_path, top)
    names, port_nodes = name_nets(module)
    instances, used = build_instances(module, kit, names)
    if not instances:
        raise NetlistError(f"module {top} has no cells")
    log(f"placed {len(instances)} instances of {len(used)} cell types")

    # Write the top subcircuit and the cells it uses
    lines = [f"* {top}, synthesised to sky130_fd_sc_hd",
             "",
             f".subckt {top} {' '.join(port_nodes + [SUPPLY, GROUND])}"]
    lines += instances
    lines += [f".ends {top}", "", "* Cells copied from " + cells_path, ""]
    for name in with_children(used, kit):
        lines += kit[name][1]
        lines.append("")
    try:
        with open(out_path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise NetlistError(f"cannot write {out_path}: {error.strerror}") from None
    log(f"wrote {out_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn a Yosys JSON netlist into a SPICE subcircuit.")
    parser.add_argument("--json", required=True, help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="SPICE file of the standard cells")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    try:
        convert(args.json, args.cells, args.top, args.output)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
