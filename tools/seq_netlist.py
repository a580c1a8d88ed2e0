#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}
RAILS = {"1": "vddl", "0": "vss"}
SUPPLY_PORTS = ["vddl", "vss"]


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE library."""
    pins = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library: {error}")

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def node_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_").lower() or "net"


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(f"cannot read the Yosys netlist {path}: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} holds no Yosys modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} is not in {path}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    return module


def name_nets(module):
    """Node name of every bit: ports first, then named wires, then n<bit>."""
    names = {}
    used = set(SUPPLY_PORTS)

    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            name = node_name(port) if len(bits) == 1 else f"{node_name(port)}_{index}"
            if name in used:
                raise NetlistError(f"port name {name} is used twice")
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant {bit}; map it onto a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net; buffer one of them")
            names[bit] = name
            used.add(name)

    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = node_name(wire) if len(bits) == 1 else f"{node_name(wire)}_{index}"
            if name in used:
                name = f"{name}_n{bit}"
            names[bit] = name
            used.add(name)
    return names


def convert(module, kit_pins, subckt):
    names = name_nets(module)
    ports = []
    for port, info in module["ports"].items():
        if info.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {port} has no direction")
        bits = info["bits"]
        ports.extend(names[bit] for bit in bits)

    lines = [f".subckt {subckt} {' '.join(ports + SUPPLY_PORTS)}"]
    for count, (cell, info) in enumerate(module["cells"].items()):
        kind = info.get("type")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell} is of type {kind}, which the kit does not hold")
        connections = info.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell} has no connections")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER_PINS:
                if pin in connections:
                    raise NetlistError(f"cell {cell} connects its supply pin {pin}")
                nodes.append(POWER_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if info.get("port_directions", {}).get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of cell {cell} is not connected")
                nodes.append(f"nc_{count}_{node_name(pin)}")
                continue
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} is not one bit")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in RAILS:
                    raise NetlistError(f"pin {pin} of cell {cell} is tied to {bit}")
                nodes.append(RAILS[bit])
            else:
                nodes.append(names.get(bit, f"n{bit}"))

        extra = set(connections) - set(kit_pins[kind])
        if extra:
            raise NetlistError(f"cell {cell} has pins {sorted(extra)} that {kind} lacks")
        lines.append(f"xc{count} {' '.join(nodes)} {kind}")

    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    kit_default = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--subckt", default="sequencer_cells")
    parser.add_argument("--kit", default=kit_default, help="the kit's cell SPICE library")
    args = parser.parse_args(argv)

    try:
        module = load_module(args.netlist, args.top)
        text = convert(module, read_kit_pins(args.kit), args.subckt)
    except NetlistError as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
