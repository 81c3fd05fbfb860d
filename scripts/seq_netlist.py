#!/usr/bin/env python3
"""Write a SPICE subcircuit of kit standard cells from a Yosys JSON netlist."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}  # kit supply pin to subcircuit port
RESERVED = {"0", "gnd"}  # global ground in ngspice
WIRE_CAP = "2f"  # estimated load of an internal net, block of about 30 um by 30 um


class NetlistError(Exception):
    pass


# KIT CELLS

def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit cell file cannot be found")
    return Path(root) / KIT_SPICE


def kit_pins(path):
    """Pin lists of every .subckt in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the kit cell file ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines in the kit cell file")
    return cells


# YOSYS NETLIST

def load_module(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path}: no modules in the netlist")
    module = design["modules"].get(name)
    if not isinstance(module, dict):
        known = ", ".join(sorted(design["modules"])) or "none"
        raise NetlistError(f"{path}: module {name} not found (modules: {known})")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: module {name} has a malformed {key} section")
    return module, str(design.get("creator", "an unknown tool"))


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


def bit_index(net, position):
    width = len(net["bits"])
    offset = int(net.get("offset", 0))
    return offset + (width - 1 - position if net.get("upto") else position)


def port_nets(module):
    names = {}
    for port, entry in module.get("ports", {}).items():
        bits = entry.get("bits", [])
        if len(bits) != 1:
            raise NetlistError(f"port {port} has {len(bits)} bits, only single-bit ports are written")
        if spice_name(port) != port:
            raise NetlistError(f"port {port} is not a plain SPICE node name")
        if port.upper() in SUPPLIES.values() or port.lower() in RESERVED:
            raise NetlistError(f"port {port} clashes with a supply or ground node")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to the constant {bit!r}, which has no net to map")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net, buffer one of them")
        names[bit] = port
    return names


def net_names(module):
    """A SPICE node name for every net bit, ports first, then public wires, then the rest."""
    names = port_nets(module)
    taken = {name.lower() for name in names.values()} | {name.lower() for name in SUPPLIES.values()} | RESERVED

    def claim(bit, wanted):
        name = wanted if wanted.lower() not in taken else f"{wanted}_{bit}"
        taken.add(name.lower())
        names[bit] = name

    wires = sorted(module.get("netnames", {}).items(), key=lambda item: (item[0].startswith("$"), item[0]))
    for wire, net in wires:
        if wire.startswith("$") or net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = spice_name(wire) if len(bits) == 1 else f"{spice_name(wire)}_{bit_index(net, position)}"
                claim(bit, label)

    for cell in module.get("cells", {}).values():
        for bits in cell.get("connections", {}).values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    claim(bit, f"n{bit}")
    return names


# SUBCIRCUIT

def instance_names(module):
    names, taken, count = {}, set(), 0
    for cell in module.get("cells", {}):
        if cell.startswith("$"):
            count += 1
            wanted = f"xu{count}"
        else:
            wanted = "x" + spice_name(cell)
        name = wanted
        while name.lower() in taken:
            count += 1
            name = f"{wanted}_{count}"
        taken.add(name.lower())
        names[cell] = name
    return names


def check_cells(module, kit):
    """Every cell is a kit cell with each signal pin on exactly one net."""
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is a {kind}, which is not in the kit cell file")
        connections = cell.get("connections", {})
        for pin in connections:
            if pin in SUPPLIES:
                raise NetlistError(f"cell {cell_name} connects its supply pin {pin} in the netlist")
            if pin not in kit[kind]:
                raise NetlistError(f"cell {cell_name} ({kind}) has no pin {pin} in the kit cell file")
        for pin in kit[kind]:
            if pin in SUPPLIES:
                continue
            bits = connections.get(pin, [])
            if len(bits) != 1:
                state = "unconnected" if not bits else f"{len(bits)} bits wide"
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is {state}")
            if isinstance(bits[0], str):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to the constant {bits[0]!r}, "
                                   f"map constants to tie cells before writing")
        if not isinstance(cell.get("port_directions"), dict):
            raise NetlistError(f"cell {cell_name} has no pin directions, read the Liberty file with read_liberty -lib")


def check_drivers(module, nets):
    """Every net read by a cell or an output port comes from a cell output or an input port."""
    driven = {bit for bit, name in nets.items()
              if module["ports"].get(name, {}).get("direction") in ("input", "inout")}
    readers = {}
    for cell_name, cell in module.get("cells", {}).items():
        directions = cell["port_directions"]
        for pin, bits in cell["connections"].items():
            if directions.get(pin) in ("output", "inout"):
                driven.add(bits[0])
            else:
                readers.setdefault(bits[0], f"pin {pin} of cell {cell_name}")
    for port, entry in module.get("ports", {}).items():
        if entry.get("direction") == "output":
            readers.setdefault(entry["bits"][0], f"output port {port}")
    for bit, reader in readers.items():
        if bit not in driven:
            raise NetlistError(f"net {nets[bit]} at {reader} has no driver")


def subcircuit(module, name, kit, source, creator):
    check_cells(module, kit)
    nets = net_names(module)
    check_drivers(module, nets)
    instances = instance_names(module)
    ports = [*module.get("ports", {}), *SUPPLIES.values()]

    lines = [
        f"* Generated by seq_netlist.py from {source} ({creator}). Do not edit, rebuild with make seq.",
        f".subckt {name} {' '.join(ports)}",
        "",
        "* CELLS",
    ]
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell["type"]
        nodes = [SUPPLIES[pin] if pin in SUPPLIES else nets[cell["connections"][pin][0]] for pin in kit[kind]]
        lines.append(f"{instances[cell_name]} {' '.join(nodes)} {kind}")

    internal = sorted({net for net in nets.values() if net not in module.get("ports", {})}, key=str.lower)
    if internal:
        lines += ["", "* WIRE LOADS"]
        lines += [f"cw_{net} {net} VSS {WIRE_CAP}" for net in internal]

    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("module", help="module to write as a subcircuit")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    options = parser.parse_args(argv)

    output = Path(options.output)
    try:
        kit = kit_pins(kit_path())
        module, creator = load_module(options.netlist, options.module)
        text = subcircuit(module, options.module, kit, options.netlist, creator)
        partial = output.with_name(output.name + ".partial")
        partial.write_text(text)
        partial.replace(output)
    except NetlistError as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    except (AttributeError, IndexError, KeyError, TypeError, ValueError) as error:
        print(f"seq_netlist: {options.netlist}: malformed netlist ({type(error).__name__}: {error})", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"seq_netlist: {output}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
