#!/usr/bin/env python3
"""The project's extraction of a drawn block, for signoff's `extracted` key.

Magic extracts the block hierarchically, so that every generated device cell is
extracted on its own, and the netlist is then flattened here with two corrections to
what Magic's flat extraction gives:

- a generated MIM cell's own coupling between its plates is dropped. It is the metal 4
  over metal 3 term that Magic counts across the top plate, which the plate itself
  shields and which the kit's model already holds. Wiring of the block around and
  beyond the plate keeps its coupling.
- a device whose source and drain are joined in the block keeps the junction area and
  perimeter of its own strips, as its cell's extraction gives them, where the flat
  extraction puts the whole net's diffusion on one of its terminals.
"""

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

MAGIC_SCRIPT = """\
if {[catch {
    load %(cell)s
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o %(output)s
} message]} {
    puts stderr "watrail_extract: $message"
    exit 1
}
quit -noprompt
"""

# the top cell's own wires: every instance removed, the cell renamed so that nothing of
# the layout is overwritten
WIRES_SCRIPT = """\
if {[catch {
    load %(cell)s
    foreach instance [cellname list childinst %(cell)s] {
        select cell $instance
        delete
    }
    cellname rename %(cell)s %(cell)s_wires
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o %(output)s
} message]} {
    puts stderr "watrail_extract: $message"
    exit 1
}
quit -noprompt
"""

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
MOS_PATTERN = re.compile(r"^sky130_fd_pr__[np]fet_")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}


class ExtractError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []      # (name, nodes, model, parameters)
        self.capacitors = []   # (name, a, b, farads)
        self.instances = []    # (name, nodes, subcircuit)


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text.strip())
    if not match:
        raise ExtractError(f"capacitance {text!r} is not a number")
    try:
        return float(match[1]) * SCALE[match[2]]
    except ValueError:
        raise ExtractError(f"capacitance {text!r} is not a number") from None


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # ext2spice marks floating nets with a trailing comment
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuits of a hierarchical ext2spice netlist, by name."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ExtractError(f"unexpected line {line!r}")
            current = Subcircuit(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise ExtractError(".ends outside a subcircuit")
            circuits[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            continue
        elif current is None:
            raise ExtractError(f"element outside a subcircuit: {line!r}")
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractError(f"unreadable capacitor {line!r}")
            current.capacitors.append((words[0], words[1], words[2], farads(words[3])))
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise ExtractError(f"unreadable instance {line!r}")
            *nodes, model = positional
            if parameters:
                current.devices.append((words[0], nodes, model, parameters))
            else:
                current.instances.append((words[0], nodes, model))
        else:
            raise ExtractError(f"element Magic does not write: {line!r}")
    if current is not None:
        raise ExtractError(f"subcircuit {current.name} has no .ends")
    return circuits


def plain(node):
    return re.sub(r"[^A-Za-z0-9_]", "", node.replace("/", "_"))


def flatten(circuits, top, substrate):
    """Devices and capacitors of top with every instance expanded, and the corrections' records."""
    if top not in circuits:
        raise ExtractError(f"the netlist has no subcircuit {top}")
    devices, capacitors = [], []
    plates, strips = [], []

    # Magic calls an instance "X" + its id, and names the nets inside it "id/net"
    def walk(circuit, mapping, prefix, net_prefix, depth):
        if depth > 16:
            raise ExtractError(f"{circuit.name} nests too deeply")
        node = lambda name: mapping.get(name) or (substrate if name == "VSUBS" else plain(net_prefix + name))
        mims = [device for device in circuit.devices if device[2] in MIM_MODELS]
        own_plates = set()
        if mims and circuit is not circuits[top]:
            if len(mims) != 1 or len(circuit.devices) != 1 or circuit.instances:
                raise ExtractError(f"{circuit.name} holds more than one generated MIM device")
            own_plates = {frozenset(mims[0][1][:2])}
        for name, a, b, value in circuit.capacitors:
            if frozenset((a, b)) in own_plates:
                plates.append((prefix + mims[0][0], mims[0][3], value))
                continue
            capacitors.append((node(a), node(b), value))
        for name, nodes, model, parameters in circuit.devices:
            devices.append((plain(prefix + name), [node(each) for each in nodes], model, parameters, len(set(nodes[:3:2])) == 1))
        for name, nodes, child in circuit.instances:
            if child not in circuits:
                raise ExtractError(f"{circuit.name} places {child}, which the netlist does not define")
            definition = circuits[child]
            if len(nodes) != len(definition.ports):
                raise ExtractError(f"{name} gives {child} {len(nodes)} nodes for {len(definition.ports)} ports")
            instance = name[1:] if name[:1] in "Xx" else name
            walk(definition, {port: node(each) for port, each in zip(definition.ports, nodes)},
                 prefix + name + "_", net_prefix + instance + "_", depth + 1)

    walk(circuits[top], {}, "", "", 0)
    for name, nodes, model, parameters, shorted_inside in devices:
        if MOS_PATTERN.match(model) and nodes[0] == nodes[2]:
            if shorted_inside:
                raise ExtractError(f"{name} has source and drain joined inside its own cell, so its strips are not its own")
            strips.append((name, parameters))
    return devices, capacitors, plates, strips


def merged(capacitors):
    total = defaultdict(float)
    for a, b, value in capacitors:
        if a != b:
            total[tuple(sorted((a, b)))] += value
    negative = [pair for pair, value in total.items() if value < -1e-18]
    if negative:
        raise ExtractError(f"negative capacitance between {' and '.join(negative[0])}")
    return {pair: value for pair, value in total.items() if value > 0}


def schematic_ports(path, cell):
    text = Path(path).read_text()
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path} has no .subckt {cell}")


def netlist(cell, ports, devices, capacitors):
    nets = {node for _, nodes, *_ in devices for node in nodes} | {node for pair in capacitors for node in pair}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractError(f"no net of the layout is labelled {' '.join(missing)}")
    lines = [f"* {cell}, the project's extraction, written by tools/watrail_extract.py", f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, parameters, _ in devices:
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(nodes)} {model} {values}")
    for index, ((a, b), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{index} {a} {b} {value:.6g}")
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def correct(hierarchical, cell, ports, substrate):
    """The flat, corrected netlist and a report, from the text of Magic's hierarchical netlist."""
    circuits = parse(hierarchical)
    devices, capacitors, plates, strips = flatten(circuits, cell, substrate)
    if not devices:
        raise ExtractError(f"{cell} holds no device")
    text = netlist(cell, ports, devices, merged(capacitors))
    report = [f"plate_term_removed_ff = {1e15 * sum(value for *_, value in plates):.4g}"]
    report += [f"plate {name} w={parameters.get('w')} l={parameters.get('l')}: {1e15 * value:.4g} fF" for name, parameters, value in plates]
    report += [f"own strips {name}: as={parameters.get('as')} ad={parameters.get('ad')}" for name, parameters in strips]
    return text, report


def wire_loads(text, cell, nets):
    """Each named net's capacitance, to the substrate and to every other wire, in a netlist
    of the top cell's wires alone (WIRES_SCRIPT)."""
    circuits = parse(text)
    if cell not in circuits:
        raise ExtractError(f"the netlist has no subcircuit {cell}")
    capacitors = circuits[cell].capacitors
    if any(value < 0 for *_, value in capacitors):
        raise ExtractError(f"{cell} holds a negative capacitance")
    named = {plain(a) for _, a, b, _ in capacitors} | {plain(b) for _, a, b, _ in capacitors}
    missing = [net for net in nets if net not in named]
    if missing:
        raise ExtractError(f"no wire of {cell} is labelled {' '.join(missing)}")
    return {net: sum(value for _, a, b, value in capacitors if plain(a) != plain(b) and net in (plain(a), plain(b)))
            for net in nets}


def run_magic(folder, cell, magicrc, template, stem, what):
    """Run one of the Magic scripts above on folder/cell.mag and return the netlist it
    writes, folder/cell.stem.spice, with its script and log beside it."""
    folder = Path(folder)
    if not (folder / f"{cell}.mag").is_file():
        raise ExtractError(f"{folder}/{cell}.mag: no such layout")
    output = f"{cell}.{stem}.spice"
    (folder / output).unlink(missing_ok=True)
    script = folder / f"{cell}.{stem}.tcl"
    script.write_text(template % {"cell": cell, "output": output})
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script.name], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    log = folder / f"{cell}.{stem}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / output).is_file():
        raise ExtractError(f"Magic did not extract {what}; see {log}")
    return (folder / output).read_text(errors="replace")


def extract_wires(folder, cell, magicrc):
    """Magic's netlist of folder/cell.mag with its instances removed."""
    return run_magic(folder, cell, magicrc, WIRES_SCRIPT, "wires", f"the wires of {cell}")


def extract_hierarchy(folder, cell, magicrc):
    """Magic's hierarchical netlist of folder/cell.mag."""
    return run_magic(folder, cell, magicrc, MAGIC_SCRIPT, "hierarchy", cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("folder", help="folder holding CELL.mag and its generated cells")
    parser.add_argument("schematic", help="SPICE file whose .subckt CELL gives the port order")
    parser.add_argument("--out", help="default FOLDER/CELL.extracted.spice")
    parser.add_argument("--hierarchy", help="read this netlist of Magic's instead of running Magic")
    parser.add_argument("--substrate", default="VSSA", help="net of the substrate where no tap names it")
    parser.add_argument("--magicrc", default=None)
    parser.add_argument("--wires", nargs="+", metavar="NET", help="print these nets' capacitance in CELL's own wires, and write no netlist")
    arguments = parser.parse_args(argv)
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell)
        import os
        magicrc = arguments.magicrc or f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc"
        if arguments.wires:
            wires = extract_wires(arguments.folder, arguments.cell, magicrc)
            loads = wire_loads(wires, arguments.cell + "_wires", arguments.wires)
            print("\n".join(f"{net} = {1e15 * value:.4g} fF" for net, value in loads.items()))
            return 0
        if arguments.hierarchy:
            path = Path(arguments.hierarchy)
            if not path.is_file():
                raise ExtractError(f"{path}: no such file")
            hierarchical = path.read_text(errors="replace")
        else:
            hierarchical = extract_hierarchy(arguments.folder, arguments.cell, magicrc)
        text, report = correct(hierarchical, arguments.cell, ports, arguments.substrate)
    except (ExtractError, OSError, KeyError) as error:
        print(f"watrail_extract: error: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out or Path(arguments.folder) / f"{arguments.cell}.extracted.spice")
    out.write_text(text)
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
