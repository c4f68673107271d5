#!/usr/bin/env python3
"""Gruldo diffusion-stress bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress" / "dc.sp"
MACRO = ROOT / "spice" / "gruldo.spice"
LAYOUT = Path("build/layout/gruldo_core/gruldo_core.gds")
CELL = "gruldo_core"
LOADS = (("50u", "50u"), ("5m", "5m"))
SAMPLES = 16

# SKY130 GDS layers
DIFF = (65, 20)
POLY = (66, 20)

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
       "sky130_fd_pr__pfet_01v8_lvt")

EXTRACT_TCL = """crashbackups stop
if {[catch {
drc off
gds read flat.gds
load %(cell)s
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
extract no resistance
extract all
} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }
quit -noprompt
"""


class StressError(Exception):
    pass


def log(message):
    print(f"stress: {message}", flush=True)


# Layout side

class Device:
    """One device: its model, size, pins as (role, net), and for a drawn one its gate point."""

    def __init__(self, name, model, size, pins, point=None):
        self.name = name
        self.model = model
        self.size = size
        self.pins = pins
        self.point = point
        self.stress = None

    @property
    def is_mos(self):
        return self.model in MOS

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.size}, {self.pins})"


def flatten(gds, cell, out):
    """Write the drawn cell flattened, as signoff extracts it."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise StressError(f"{gds} holds no cell {cell}")
    top.flatten(-1, True)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(other)
    layout.write(str(out))
    return layout


def extract(folder, cell):
    """Run Magic on flat.gds in folder and return the .ext text and its unit in um."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "extract.tcl").write_text(EXTRACT_TCL % {"cell": cell})
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=900, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if "SCRIPT FINISHED" not in done.stdout:
        raise StressError(f"Magic's extraction stopped, see {folder / 'extract.log'}")
    unit = re.search(r"^UNIT (\S+)", done.stdout, re.M)
    ext = folder / f"{cell}.ext"
    if not unit or not ext.is_file():
        raise StressError(f"Magic wrote no {ext.name}")
    return ext.read_text(), float(unit[1])


def parse_ext(text, unit):
    """The devices of a flat .ext, with sizes and gate points in um."""
    devices = []
    for number, line in enumerate(text.splitlines()):
        if not line.startswith("device "):
            continue
        tokens = re.findall(r'"[^"]*"|\S+', line)
        kind, model = tokens[1], tokens[2]
        x, y = (int(tokens[3]) + 0.5) * unit, (int(tokens[4]) + 0.5) * unit
        rest = tokens[7:]
        params = {}
        while rest and not rest[0].startswith('"'):
            key, _, value = rest.pop(0).partition("=")
            params[key] = value
        # The substrate, then each terminal as its node, length and attributes
        substrate, terminals = rest[0].strip('"'), [name.strip('"') for name in rest[1::3]]
        size = lambda key: round(int(params[key]) * unit, 3)
        if kind == "msubckt" and model in MOS:
            gate, *channel = terminals
            if len(channel) != 2:
                raise StressError(f".ext line {number + 1}: a MOSFET with {len(channel)} channel terminals")
            pins = [("g", gate), ("sd", channel[0]), ("sd", channel[1]), ("b", substrate)]
            devices.append(Device(f"ext{number + 1}", model, (size("w"), size("l")), pins, (x, y)))
        elif kind == "rsubckt":
            _, *ends = terminals
            # Magic's .ext holds a resistor's length less its heads, so resistors match by model alone
            pins = [("r", end) for end in ends] + [("b", substrate)]
            devices.append(Device(f"ext{number + 1}", model, (), pins, (x, y)))
        elif kind == "csubckt":
            top, bottom = terminals
            devices.append(Device(f"ext{number + 1}", model, (size("w"), size("l")), [("top", top), ("bottom", bottom)], (x, y)))
        else:
            raise StressError(f".ext line {number + 1}: device {kind} {model} is not handled")
    return devices


def gate_lengths(diff, poly, point, dbu, gates=None, samples=SAMPLES):
    """sa, sb, W and L of the gate under point, from merged diffusion and poly regions."""
    import klayout.db as db
    x, y = (round(value / dbu) for value in point)
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    gates = (gates if gates is not None else (diff & poly).merged()).interacting(probe)
    if gates.count() != 1:
        raise StressError(f"{gates.count()} gates at ({point[0]:.3f}, {point[1]:.3f}) um")
    gate = next(iter(gates.each())).bbox()
    region = diff.interacting(probe)
    if region.count() != 1:
        raise StressError(f"no single diffusion under the gate at ({point[0]:.3f}, {point[1]:.3f}) um")
    # The channel runs where diffusion lies beyond the gate on both sides
    beside_x = region & db.Region(db.Box(gate.left - 2, gate.center().y - 1, gate.right + 2, gate.center().y + 1))
    along_x = beside_x.bbox().left < gate.left and beside_x.bbox().right > gate.right
    length = gate.width() if along_x else gate.height()
    width = gate.height() if along_x else gate.width()
    inverse = [0.0, 0.0]
    far = region.bbox()
    for i in range(samples):
        if along_x:
            at = gate.bottom + round((i + 0.5) * width / samples)
            line = db.Box(far.left - 10, at - 1, far.right + 10, at + 1)
        else:
            at = gate.left + round((i + 0.5) * width / samples)
            line = db.Box(at - 1, far.bottom - 10, at + 1, far.top + 10)
        segments = [box.bbox() for box in (region & db.Region(line)).merged().each()]
        if along_x:
            inside = [s for s in segments if s.left <= gate.left and s.right >= gate.right]
        else:
            inside = [s for s in segments if s.bottom <= gate.bottom and s.top >= gate.top]
        if len(inside) != 1:
            raise StressError(f"the diffusion across the gate at ({point[0]:.3f}, {point[1]:.3f}) um is broken")
        s = inside[0]
        near, farther = ((gate.left - s.left, s.right - gate.right) if along_x else (gate.bottom - s.bottom, s.top - gate.top))
        inverse[0] += 1 / (near + length / 2) / samples
        inverse[1] += 1 / (farther + length / 2) / samples
    sa, sb = (round((1 / value - length / 2) * dbu, 4) for value in inverse)
    return sa, sb, round(width * dbu, 3), round(length * dbu, 3)


# Netlist side

def parse_subckt(text, cell):
    """The ports and devices of one subcircuit of a SPICE netlist."""
    inside, ports, devices = False, None, []
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside or words[0][0] not in "xX":
            continue
        model_at = next((i for i, word in enumerate(words) if i > 0 and "=" not in word and word.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise StressError(f"{cell}: no kit model in {line[:60]}")
        model, nodes = words[model_at], words[1:model_at]
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words[model_at + 1:])}
        number = lambda key: round(float(params[key]), 3)
        if model in MOS:
            drain, gate, source, bulk = nodes
            pins = [("g", gate), ("sd", drain), ("sd", source), ("b", bulk)]
            devices.append(Device(words[0], model, (number("w"), number("l")), pins))
        elif model.startswith("sky130_fd_pr__res_"):
            pins = [("r", nodes[0]), ("r", nodes[1]), ("b", nodes[2])]
            devices.append(Device(words[0], model, (), pins))
        elif model.startswith("sky130_fd_pr__cap_mim"):
            devices.append(Device(words[0], model, (number("w"), number("l")), [("top", nodes[0]), ("bottom", nodes[1])]))
        else:
            raise StressError(f"{cell}: device {words[0]} of model {model} is not handled")
    if ports is None:
        raise StressError(f"the netlist holds no subcircuit {cell}")
    return ports, devices


def _code(table, signature):
    return table.setdefault(signature, len(table))


def match_nets(drawn, extracted, ports):
    """Map every net of the drawn devices to a net of the extracted ones, by colour refinement."""
    sides = []
    for devices in (drawn, extracted):
        incident = {}
        for index, device in enumerate(devices):
            for role, net in device.pins:
                incident.setdefault(net, []).append((index, role))
        sides.append((devices, incident))
    missing = [port for port in ports if port not in sides[0][1] or port not in sides[1][1]]
    if missing:
        raise StressError(f"ports {', '.join(missing)} have no device on one side")
    table = {}
    colours = [{net: _code(table, ("port", net) if net in ports else ("inner",)) for net in incident} for _, incident in sides]
    fixed = 0
    while True:
        count = -1
        while True:
            device_colours = [[_code(table, (d.model, d.size, tuple(sorted((role, colour[net]) for role, net in d.pins))))
                               for d in devices] for (devices, _), colour in zip(sides, colours)]
            colours = [{net: _code(table, (colour[net], tuple(sorted((dc[i], role) for i, role in pins))))
                        for net, pins in incident.items()}
                       for (_, incident), colour, dc in zip(sides, colours, device_colours)]
            classes = len(set(colours[0].values()) | set(colours[1].values()))
            if classes == count:
                break
            count = classes
        groups = [{}, {}]
        for side, colour in enumerate(colours):
            for net, value in colour.items():
                groups[side].setdefault(value, []).append(net)
        if {k: len(v) for k, v in groups[0].items()} != {k: len(v) for k, v in groups[1].items()}:
            raise StressError("the drawn layout and the extracted netlist are not the same circuit")
        tied = sorted((value for value, nets in groups[0].items() if len(nets) > 1), key=lambda v: sorted(groups[0][v]))
        if not tied:
            return {nets[0]: groups[1][value][0] for value, nets in groups[0].items()}
        # Fix one symmetric pair and refine again
        fixed += 1
        value = tied[0]
        mark = _code(table, ("fixed", fixed))
        colours[0][sorted(groups[0][value])[0]] = mark
        colours[1][sorted(groups[1][value])[0]] = mark


def device_key(device, nets=None):
    rename = (lambda net: nets[net]) if nets else (lambda net: net)
    pins = tuple(sorted((role, rename(net)) for role, net in device.pins))
    return device.model, device.size, pins


def assign(drawn, extracted, ports):
    """Give each extracted MOSFET the sa and sb of a drawn one in its parallel group."""
    nets = match_nets(drawn, extracted, ports)
    pool = {}
    for device in drawn:
        if device.is_mos:
            pool.setdefault(device_key(device, nets), []).append(device.stress)
    wanted = {}
    for device in extracted:
        if device.is_mos:
            wanted.setdefault(device_key(device), []).append(device)
    for key, devices in wanted.items():
        have = pool.get(key, [])
        if len(have) != len(devices):
            raise StressError(f"{len(devices)} extracted and {len(have)} drawn MOSFETs of {key[0]} {key[1]} on {key[2]}")
        for device, stress in zip(devices, sorted(have)):
            device.stress = stress
    left = [key for key in pool if key not in wanted]
    if left:
        raise StressError(f"drawn MOSFETs with no extracted match: {left[0]}")
    return nets


def logical_lines(text):
    """The lines of a SPICE netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_stress(text, cell, devices):
    """The netlist with sa and sb set on each MOSFET of the cell."""
    stress = {device.name: device.stress for device in devices if device.is_mos}
    out, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0] in stress:
            if stress[words[0]] is None:
                raise StressError(f"{words[0]} has no sa and sb")
            sa, sb = stress.pop(words[0])
            line = re.sub(r"(?i)\s(sa|sb)=\S+", "", line) + f" sa={sa:.4g} sb={sb:.4g}"
        out.append(line)
    if stress:
        raise StressError(f"{len(stress)} MOSFETs were not found to write, such as {next(iter(stress))}")
    return "\n".join(out) + "\n"


def measure_layout(gds, cell, folder):
    """The drawn devices of the cell with each MOSFET's sa and sb."""
    import klayout.db as db
    layout = flatten(gds, cell, folder / "flat.gds")
    ext, unit = extract(folder, cell)
    devices = parse_ext(ext, unit)
    top = layout.cell(cell)
    diff = db.Region(top.begin_shapes_rec(layout.layer(*DIFF))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY))).merged()
    gates = (diff & poly).merged()
    for device in devices:
        if not device.is_mos:
            continue
        sa, sb, width, length = gate_lengths(diff, poly, device.point, layout.dbu, gates)
        if (width, length) != device.size:
            raise StressError(f"the gate at {device.point} is {width} by {length} um, Magic read {device.size}")
        device.stress = (sa, sb)
    return devices


# Bench

def macro_text(netlist, top=MACRO):
    """The hand-written levels above the cells, from the macro and its includes, less the cells
    that the netlist already defines (the extracted core)."""
    defined = {words[1].lower() for words in (line.split() for line in netlist.splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    out, keep = [], True
    for line in top.read_text().splitlines(True):
        words = line.split()
        if words and words[0].lower() == ".include":
            out.append(macro_text(netlist, top.parent / words[1].strip("'\"")))
            continue
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() not in defined
        if keep:
            out.append(line)
        if words and words[0].lower() == ".ends":
            keep = True
    return "".join(out)


def check_placed(text, top, cell):
    """Fail unless the hierarchy under top places cell, so that its sa and sb are simulated."""
    children, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            children.setdefault(current, set())
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            model = next((word for word in reversed(words) if "=" not in word), "")
            children[current].add(model.lower())
    seen, stack = set(), [top]
    while stack:
        name = stack.pop()
        if name == cell:
            return
        if name not in seen:
            seen.add(name)
            stack.extend(children.get(name, ()))
    raise StressError(f"{top} does not place {cell}, so the drawn sa and sb would not be simulated")


def run_deck(folder, name, cells, load):
    deck = DECK.read_text().replace("cells.spice", cells).replace("{LOAD}", load).replace("$ROOT", str(ROOT))
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    found = re.search(r"^vout = (\S+)", output, re.M)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors or not found:
        raise StressError(f"{name}: {errors[0] if errors else 'no settled vout'}, see {folder / (name + '.log')}")
    return float(found[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=LAYOUT)
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not folder.is_dir():
            raise StressError("SIGNOFF_DIR names no folder")
        for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
            source = os.environ.get(variable)
            if not source or not Path(source).is_file():
                raise StressError(f"{variable} names no file")
            if (folder / name).resolve() != Path(source).resolve():
                shutil.copy(source, folder / name)
        netlist = (folder / "cells.spice").read_text()
        (folder / "gruldo.spice").write_text(macro_text(netlist))
        work = folder / "layout"
        work.mkdir(exist_ok=True)
        drawn = measure_layout(args.gds, args.cell, work)
        ports, extracted = parse_subckt(netlist, args.cell)
        assign(drawn, extracted, ports)
        mos = [d for d in extracted if d.is_mos]
        log(f"{len(mos)} MOSFETs of {args.cell} given their drawn sa and sb")
        stressed = with_stress(netlist, args.cell, extracted)
        check_placed(stressed + (folder / "gruldo.spice").read_text(), "gruldo", args.cell)
        (folder / "cells_stress.spice").write_text(stressed)
        (folder / "stress.csv").write_text("device,model,w,l,sa,sb\n" + "".join(
            f"{d.name},{d.model},{d.size[0]},{d.size[1]},{d.stress[0]},{d.stress[1]}\n" for d in mos))
        runs = [(f"{kind}_{load}", cells, value) for load, value in LOADS
                for kind, cells in (("plain", "cells.spice"), ("drawn", "cells_stress.spice"))]
        with ThreadPoolExecutor(max_workers=4) as pool:
            results = dict(zip([name for name, _, _ in runs],
                               pool.map(lambda run: run_deck(folder, *run), runs)))
    except (StressError, OSError, subprocess.TimeoutExpired) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for load, _ in LOADS:
        plain, drawn_value = results[f"plain_{load}"], results[f"drawn_{load}"]
        print(f"vout_{load} = {plain:.6g}")
        print(f"vout_stress_{load} = {drawn_value:.6g}")
        print(f"shift_{load} = {1e3 * abs(drawn_value - plain):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
