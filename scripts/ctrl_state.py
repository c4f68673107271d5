#!/usr/bin/env python3
# Controller state for operating-point benches

import argparse
import sys

from netlist_to_spice import NetlistError, parse_cells, read_text

MODES = {
    "normal": {},
    "offset": {"offset_en": 1},
    "loop": {"loop_en": 1},
    "leakage": {"leak_en": 1},
}


def log(message):
    print(f"ctrl_state: {message}", flush=True)


def storage_node(cell, body):
    """The net whose inverter drives Q, for a flip-flop cell."""
    gates = set()
    for line in body[1:]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source = words[1], words[2], words[3]
        if "Q" in (drain, source) and {drain, source} & {"VPWR", "VGND"}:
            gates.add(gate)
    if len(gates) != 1:
        raise NetlistError(f"cell {cell}: Q is not driven by one inverter")
    return gates.pop()


def holds(text, top, prefix, mode, supply):
    """Resistor lines that hold every flip-flop of `top` in `mode`."""
    cells = parse_cells(text)
    if top not in cells:
        raise NetlistError(f"subcircuit {top} not found")
    wanted = MODES[mode]
    lines = []
    seen = set()
    for line in cells[top][1][1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in cells:
            raise NetlistError(f"instance {instance}: cell {cell} not in the file")
        pins = cells[cell][0]
        if "CLK" not in pins or "Q" not in pins:
            continue
        if len(nets) != len(pins):
            raise NetlistError(f"instance {instance}: {len(nets)} nets for {len(pins)} pins")
        output = nets[pins.index("Q")]
        level = wanted.get(output, 0)
        node = storage_node(cell, cells[cell][1])
        # The storage node is the inverse of Q
        rail = "0" if level else supply
        lines.append(f"Rhold_{instance.lower()} {prefix}.{instance.lower()}.{node.lower()} {rail} 1k")
        seen.add(output)
    missing = set(wanted) - seen
    if missing:
        raise NetlistError(f"no flip-flop drives {', '.join(sorted(missing))}")
    if not lines:
        raise NetlistError(f"subcircuit {top} has no flip-flop")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write resistors that hold the controller in a mode.")
    parser.add_argument("--spice", required=True, help="transistor netlist of the controller")
    parser.add_argument("--top", default="gruldo_ctrl")
    parser.add_argument("--prefix", required=True, help="instance path of the controller, such as xdut.xctrl")
    parser.add_argument("--mode", required=True, choices=sorted(MODES))
    parser.add_argument("--supply", default="vin", help="bench node of the controller's supply")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        log(f"reading {args.spice}")
        lines = holds(read_text(args.spice, "netlist"), args.top, args.prefix, args.mode, args.supply)
    except NetlistError as error:
        log(f"error: {error}")
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* Controller held in {args.mode} mode, written by scripts/ctrl_state.py\n")
        handle.write("* 1 kOhm to a rail makes the matching latch state the only operating point.\n")
        handle.write("* Nodesets are dropped once ngspice falls back to gmin stepping, so they cannot serve.\n")
        handle.write("\n".join(lines) + "\n")
    log(f"wrote {len(lines)} flip-flop states to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
