#!/usr/bin/env python3
# Controller state for operating-point benches

import argparse
import re
import sys

from netlist_to_spice import NetlistError, parse_cells, read_text

MODES = {
    "normal": {},
    "offset": {"offset_en": 1},
    "loop": {"loop_en": 1},
    "leakage": {"leak_en": 1},
}
TRIM_BITS = 6
TRIM_OUTPUT = re.compile(r"^trim_(\d+)$")
REFERENCE_OUTPUT = "ref_sel"
CLOCK_PINS = {"CLK", "CLK_N", "GATE", "GATE_N"}
RAILS = {"VPWR", "VGND"}
INVERTER_STAGES = 3


def log(message):
    print(f"ctrl_state: {message}", flush=True)


def transistors(cell, body):
    """(drain, gate, source, model) of every MOSFET of a flat cell."""
    devices = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if not words[0].upper().startswith("X") or len(words) < 6 or "fet" not in words[5]:
            raise NetlistError(f"cell {cell}: not a MOSFET: {line.strip()}")
        devices.append((words[1], words[2], words[3], words[5]))
    return devices


def driving_gate(cell, devices, net):
    """The input of the static inverter that alone drives `net`."""
    touching = [device for device in devices if net in (device[0], device[2])]
    gates = {gate for _, gate, _, _ in touching}
    ends = {}
    for drain, _, source, model in touching:
        other = source if drain == net else drain
        ends.setdefault(other, set()).add("pfet" if "pfet" in model else "nfet")
    if len(gates) != 1 or ends != {"VPWR": {"pfet"}, "VGND": {"nfet"}}:
        raise NetlistError(f"cell {cell}: {net} is not driven by one inverter")
    return gates.pop()


def in_loop(devices, net):
    """Whether `net` lies on a feedback loop between channel-connected groups."""
    # Group nets joined by channels
    group = {}

    def find(name):
        while group.setdefault(name, name) != name:
            name = group[name]
        return name

    for drain, _, source, _ in devices:
        if drain not in RAILS and source not in RAILS:
            group[find(drain)] = find(source)

    # Join each gate's group to the groups it switches
    fanout = {}
    for drain, gate, source, _ in devices:
        if gate in RAILS:
            continue
        for end in (drain, source):
            if end not in RAILS:
                fanout.setdefault(find(gate), set()).add(find(end))

    # Search for a way back to the start
    start = find(net)
    seen = set()
    pending = list(fanout.get(start, ()))
    while pending:
        current = pending.pop()
        if current == start:
            return True
        if current not in seen:
            seen.add(current)
            pending.extend(fanout.get(current, ()))
    return False


def storage_node(cell, body):
    """The loop node behind Q's inverters, and whether it is the inverse of Q."""
    devices = transistors(cell, body)
    net = "Q"
    for stage in range(1, INVERTER_STAGES + 1):
        net = driving_gate(cell, devices, net)
        if in_loop(devices, net):
            return net, stage % 2 == 1
    raise NetlistError(f"cell {cell}: no storage loop within {INVERTER_STAGES} inverters of Q")


def trim_bit(bit):
    """Expression for one bit of the code that the deck sets as the voltage of node trim_code."""
    code = "(v(trim_code)+0.5)"
    return f"(floor({code}/{2 ** bit}) - 2*floor({code}/{2 ** (bit + 1)}))"


def gain(level, inverted):
    """Share of the supply on a storage node that holds `level`."""
    return f"(1 - {level})" if inverted else f"({level})"


def storage_elements(cells, top):
    """(instance, Q net, storage node, inverted) of every flip-flop and latch of `top`."""
    elements = []
    for line in cells[top][1][1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in cells:
            raise NetlistError(f"instance {instance}: cell {cell} not in the file")
        pins = cells[cell][0]
        if not CLOCK_PINS & set(pins):
            continue
        if "Q" not in pins:
            raise NetlistError(f"instance {instance}: storage cell {cell} has no Q pin")
        if len(nets) != len(pins):
            raise NetlistError(f"instance {instance}: {len(nets)} nets for {len(pins)} pins")
        node, inverted = storage_node(cell, cells[cell][1])
        elements.append((instance, nets[pins.index("Q")], node, inverted))
    return elements


def storage_paths(text, top, prefix):
    """(instance, node path, Q net, inverted, trim bit or None) of every storage element of `top`."""
    cells = parse_cells(text)
    if top not in cells:
        raise NetlistError(f"subcircuit {top} not found")
    for instance, output, node, inverted in storage_elements(cells, top):
        trim = TRIM_OUTPUT.match(output)
        bit = int(trim.group(1)) if trim and int(trim.group(1)) < TRIM_BITS else None
        yield instance, f"{prefix}.{instance.lower()}.{node.lower()}", output, inverted, bit


def holds(text, top, prefix, mode, supply, switched=()):
    """Lines that hold every flip-flop and latch of `top` in `mode`.

    An output in `switched` follows node OUTPUT_on (0 or 1) of the deck instead, so that one run can
    change the mode by alter between operating points and keep its mismatch sample.
    """
    unknown = [output for output in switched if output not in MODES["offset"] | MODES["loop"] | MODES["leakage"]]
    if unknown:
        raise NetlistError(f"only the mode enables can be switched, not {', '.join(unknown)}")
    wanted = MODES[mode]
    sources = []
    resistors = []
    seen = []
    for instance, path, output, inverted, bit in storage_paths(text, top, prefix):
        if bit is not None:
            # Follow the supply with the bit of the code on node trim_code, which a deck can sweep or
            # alter without a reset
            target = f"trim_hold{bit}"
            sources.append(f"Btrim_hold{bit} {target} 0 v=v({supply})*{gain(trim_bit(bit), inverted)}")
        elif output in switched:
            target = f"{output}_hold"
            sources.append(f"B{target} {target} 0 v=v({supply})*{gain(f'v({output}_on)', inverted)}")
        elif output == REFERENCE_OUTPUT:
            target = "ref_sel_hold"
            sources.append(f"Eref_sel_hold {target} 0 {supply} 0 {{{gain('ref_int', inverted)}}}")
        else:
            high = bool(wanted.get(output, 0)) != inverted
            target = supply if high else "0"
        resistors.append(f"Rhold_{instance.lower()} {path} {target} 1k")
        seen.append(output)

    check_outputs(top, seen, [*wanted, *switched])
    return sources + resistors


def check_outputs(top, seen, wanted):
    """Refuse a netlist without every expected storage element, or with one driven twice."""
    if not seen:
        raise NetlistError(f"subcircuit {top} has no flip-flop")
    expected = [*wanted, *(f"trim_{bit}" for bit in range(TRIM_BITS)), REFERENCE_OUTPUT]
    missing = [output for output in expected if output not in seen]
    if missing:
        raise NetlistError(f"no flip-flop or latch drives {', '.join(missing)}")
    repeated = sorted({output for output in expected if seen.count(output) > 1})
    if repeated:
        raise NetlistError(f"more than one storage element drives {', '.join(repeated)}")


def initial_conditions(text, top, prefix, mode, supply="vdd"):
    """.ic lines that start every flip-flop and latch of `top` in `mode` and then let it go.

    The levels are expressions of the deck's parameters: `supply` for the supply, trim for the code
    and ref_int for the strap.
    """
    wanted = MODES[mode]
    lines = []
    seen = []
    for _, path, output, inverted, bit in storage_paths(text, top, prefix):
        if bit is not None:
            level = f"(floor(trim/{2 ** bit}) - 2*floor(trim/{2 ** (bit + 1)}))"
        elif output == REFERENCE_OUTPUT:
            level = "ref_int"
        else:
            level = str(int(bool(wanted.get(output, 0))))
        lines.append(f".ic v({path})={{{supply}*{gain(level, inverted)}}}")
        seen.append(output)
    check_outputs(top, seen, list(wanted))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the holds that set the controller's state.")
    parser.add_argument("--spice", required=True, help="transistor netlist of the controller")
    parser.add_argument("--top", default="gruldo_ctrl")
    parser.add_argument("--prefix", required=True, help="instance path of the controller, such as xdut.xctrl")
    parser.add_argument("--mode", required=True, choices=sorted(MODES))
    parser.add_argument("--supply", default="vin", help="bench node of the controller's supply")
    parser.add_argument("--switch", action="append", default=[], metavar="OUTPUT",
                        help="mode enable whose hold follows node OUTPUT_on of the deck (0 or 1)")
    parser.add_argument("--ic", action="store_true",
                        help="write initial conditions on parameter vdd, which the transient lets go, in place of holds")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    if args.ic and args.switch:
        log("error: --switch needs holds, not initial conditions")
        return 1
    try:
        log(f"reading {args.spice}")
        text = read_text(args.spice, "netlist")
        if args.ic:
            lines = initial_conditions(text, args.top, args.prefix, args.mode)
        else:
            lines = holds(text, args.top, args.prefix, args.mode, args.supply, tuple(args.switch))
    except NetlistError as error:
        log(f"error: {error}")
        return 1
    if args.ic:
        with open(args.output, "w") as handle:
            handle.write(f"* Controller started in {args.mode} mode, written by scripts/ctrl_state.py\n")
            handle.write("* Each storage node starts at its level in the operating point and is let go in the\n")
            handle.write("* transient. The code follows parameter trim and the strap parameter ref_int.\n")
            handle.write("\n".join(lines) + "\n")
        log(f"wrote {len(lines)} initial conditions to {args.output}")
        return 0
    with open(args.output, "w") as handle:
        handle.write(f"* Controller held in {args.mode} mode, written by scripts/ctrl_state.py\n")
        handle.write("* 1 kOhm onto each storage node makes the held state the only operating point.\n")
        handle.write("* Nodesets are dropped once ngspice falls back to gmin stepping, so they cannot serve.\n")
        handle.write("* The trim code follows the voltage of node trim_code (0 to 63) and the reference strap\n")
        handle.write("* the parameter ref_int (0 or 1). Drive trim_code and define ref_int in the deck, and tie\n")
        handle.write("* the ref_int pin to match.\n")
        for output in args.switch:
            handle.write(f"* {output} follows node {output}_on (0 or 1), which the deck drives.\n")
        handle.write("\n".join(lines) + "\n")
    log(f"wrote {sum(line.startswith('R') for line in lines)} storage states to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
