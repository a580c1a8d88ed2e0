import re
import shlex
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
DIFF, POLY = (65, 20), (66, 20)


class StressError(Exception):
    pass


@dataclass
class Gate:
    box: db.DBox      # um
    length: float     # um, along the channel
    width: float
    sa: float         # um, from the left (or lower) gate edge to the island's edge
    sb: float         # um, from the right (or upper) gate edge


@dataclass
class Device:
    where: str        # file and line
    probe: db.DBox    # um, a point inside the gate
    key: tuple        # model, W and L in nm, gate, bulk and the source/drain pair


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StressError(f"{path}: {error.strerror}") from None


def nm(um):
    return round(um * 1000)


def text(um):
    return f"{um:.4f}".rstrip("0").rstrip(".")


# DRAWN GATES
def read_gates(path):
    if not Path(path).is_file():
        raise StressError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
        top, dbu = layout.top_cell(), layout.dbu
    except RuntimeError as error:
        raise StressError(f"{path}: {error}") from None
    diff, poly = (db.Region(top.begin_shapes_rec(layout.layer(*number))).merged() for number in (DIFF, POLY))

    gates = []
    for polygon in (diff & poly).merged().each():
        box = polygon.bbox()
        where = f"gate at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"
        if not polygon.is_box():
            raise StressError(f"{where} is not a rectangle")
        island = diff.interacting(db.Region(box))
        edge = island.bbox()
        across = (island & db.Region(db.Box(edge.left, box.bottom, edge.right, box.top))).overlapping(db.Region(box))
        along = (island & db.Region(db.Box(box.left, edge.bottom, box.right, edge.top))).overlapping(db.Region(box))
        span_x, span_y = across.bbox(), along.bbox()
        in_x = span_x.left < box.left and span_x.right > box.right
        in_y = span_y.bottom < box.bottom and span_y.top > box.top
        if in_x == in_y:
            raise StressError(f"{where} has no single channel direction")

        # The diffusion must end in one straight edge across the whole channel width, else a
        # single sa or sb would not describe it.
        piece = across if in_x else along
        if piece.count() != 1 or not next(piece.each()).is_box():
            raise StressError(f"{where} sits on an island whose edge is not straight across it")
        if in_x:
            sizes = (box.width(), box.height(), box.left - span_x.left, span_x.right - box.right)
        else:
            sizes = (box.height(), box.width(), box.bottom - span_y.bottom, span_y.top - box.top)
        gates.append(Gate(box.to_dtype(dbu), *(size * dbu for size in sizes)))
    return gates


# MAGIC'S EXTRACTION
def read_unit(path):
    found = re.search(r"^UNIT\s+(\S+)", read(path), re.M)
    if not found:
        raise StressError(f"{path}: no UNIT line (cif scale out)")
    return float(found.group(1))


def read_ext(path, unit):
    """Magic's MOS devices, and a function from each node name to its equivalence class."""
    parent, found = {}, []

    def root(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.startswith(("equiv ", "device ")):
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise StressError(f"{path}:{number}: unreadable line") from None
        if words[0] == "equiv":
            if len(words) != 3:
                raise StressError(f"{path}:{number}: unreadable equiv line")
            parent[root(words[1])] = root(words[2])
        elif len(words) > 2 and words[2] in MODELS:
            found.append((f"{path}:{number}", words))

    devices = []
    for where, words in found:
        try:
            corner = [int(word) * unit for word in words[3:7]]
            rest, sizes = words[7:], {}
            while rest and "=" in rest[0]:
                key, value = rest.pop(0).split("=", 1)
                sizes[key] = int(value) * unit
            bulk, gate, _, _, first, _, _, second, _, _ = rest
            key = (words[2], nm(sizes["w"]), nm(sizes["l"]), root(gate), root(bulk), frozenset((root(first), root(second))))
        except (ValueError, KeyError):
            raise StressError(f"{where}: unreadable device line") from None
        devices.append(Device(where, db.DBox(*corner), key))
    return devices, root


def instances(path):
    """The lines of a netlist and its X lines as (line index, name, nodes, model, {parameter: value})."""
    lines, found = read(path).splitlines(), []
    for index, line in enumerate(lines):
        if line.startswith(("X", "x")):
            words = line.split()
            positional = [word for word in words if "=" not in word]
            try:
                values = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
            except ValueError:
                raise StressError(f"{path}:{index + 1}: unreadable instance line") from None
            if len(positional) < 3:
                raise StressError(f"{path}:{index + 1}: unreadable instance line")
            found.append((index, positional[0], positional[1:-1], positional[-1], values))
        elif line.startswith("+") and found and found[-1][0] == index - 1:
            raise StressError(f"{path}:{index + 1}: continued instance lines are not read")
    return lines, found


# MATCH
def place(devices, gates):
    """The drawn gate of each extracted device, found by the point that Magic gives inside it."""
    if len(devices) != len(gates):
        raise StressError(f"{len(devices)} MOS devices extracted, {len(gates)} gates drawn")
    taken, placed = set(), []
    for device in devices:
        hits = [index for index, gate in enumerate(gates) if gate.box.overlaps(device.probe)]
        if len(hits) != 1:
            raise StressError(f"{device.where}: {len(hits)} drawn gates at its point")
        gate = gates[hits[0]]
        if hits[0] in taken:
            raise StressError(f"{device.where}: its gate belongs to another device too")
        if (nm(gate.width), nm(gate.length)) != device.key[1:3]:
            raise StressError(f"{device.where}: drawn W/L {gate.width:g}/{gate.length:g} differ from the extraction")
        taken.add(hits[0])
        placed.append((device, gate))
    return placed


def annotate(gds, ext, magic_netlist, log, netlist):
    """The netlist's lines with sa and sb (um) on every 5 V MOS instance."""
    gates = read_gates(gds)
    devices, root = read_ext(ext, read_unit(log))
    lines, ours = instances(netlist)
    _, theirs = instances(magic_netlist)

    # The project's netlist is Magic's with schematic names, instance for instance; check that
    # and keep Magic's node names, which the extraction's devices use.
    if len(ours) != len(theirs):
        raise StressError(f"{netlist} has {len(ours)} instances, {magic_netlist} {len(theirs)}")
    names, back = {}, {}
    for (index, name, nodes, model, values), (_, _, magic_nodes, magic_model, magic_values) in zip(ours, theirs):
        if (model, values, len(nodes)) != (magic_model, magic_values, len(magic_nodes)):
            raise StressError(f"{netlist}:{index + 1}: {name} is not in the order of {magic_netlist}")
        for node, magic_node in zip(nodes, map(root, magic_nodes)):
            if names.setdefault(magic_node, node) != node or back.setdefault(node, magic_node) != magic_node:
                raise StressError(f"{netlist}:{index + 1}: node {node} is not the same net as in {magic_netlist}")

    # Fingers with the same terminals and size are interchangeable, so each takes the next
    # measured gate of its class.
    pool = defaultdict(list)
    for device, gate in place(devices, gates):
        pool[device.key].append(gate)
    for (index, name, nodes, model, values), (_, _, magic_nodes, _, _) in zip(ours, theirs):
        if model not in MODELS:
            continue
        if len(nodes) != 4 or "w" not in values or "l" not in values:
            raise StressError(f"{netlist}:{index + 1}: {name} needs four nodes, w and l")
        if "sa" in values or "sb" in values:
            raise StressError(f"{netlist}:{index + 1}: {name} already has sa or sb")
        drain, gate_node, source, bulk = map(root, magic_nodes)
        key = (model, nm(values["w"]), nm(values["l"]), gate_node, bulk, frozenset((drain, source)))
        if not pool[key]:
            raise StressError(f"{netlist}:{index + 1}: {name} has no drawn gate left in its class")
        gate = pool[key].pop(0)
        lines[index] += f" sa={text(gate.sa)} sb={text(gate.sb)}"
    if left := sum(map(len, pool.values())):
        raise StressError(f"{left} extracted devices found no instance in {netlist}")
    return lines


def main(argv):
    if len(argv) != 5:
        print("usage: stress_geometry.py GDS EXTRACTION_FOLDER NETLIST OUTPUT", file=sys.stderr)
        return 2
    gds, folder, netlist, output = argv[1], Path(argv[2]), argv[3], Path(argv[4])
    try:
        lines = annotate(gds, folder / "flat.ext", folder / "flat.spice", folder / "extract.log", netlist)
    except StressError as error:
        print(f"stress_geometry: {error}", file=sys.stderr)
        return 1
    output.write_text("\n".join(lines) + "\n")
    count = sum(" sa=" in line for line in lines)
    print(f"wrote {output}: sa and sb on {count} MOS instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
