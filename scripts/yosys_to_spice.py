#!/usr/bin/env python3
# ============================================================================
# yosys_to_spice.py    Yosys JSON netlist to a SPICE subcircuit
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------

def read_pin_orders(kit_netlist):
    orders = {}
    for line in Path(kit_netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

def bit_indices(wire):
    """Index of each of a wire's bits, in the order of its bits, or None for a
    scalar."""
    width = len(wire["bits"])
    if width == 1 and "offset" not in wire:
        return None
    offset = wire.get("offset", 0)
    indices = list(range(offset, offset + width))
    return indices[::-1] if wire.get("upto") else indices


def wire_bit_names(name, wire, prefixes, renames=None):
    indices = bit_indices(wire)
    if indices is None:
        return [(renames or {}).get(name, name)]
    stem = prefixes.get(name, name + "_")
    return [f"{stem}{index}" for index in indices]


def name_nets(module, prefixes, renames):
    for port in renames:
        wire = module["ports"].get(port)
        if wire is None:
            sys.exit(f"--rename {port}: no such port")
        if len(wire["bits"]) != 1 or "offset" in wire:
            sys.exit(f"--rename {port}: not a one-bit port, use --prefix")

    names = {}
    ports = {}
    for port, wire in module["ports"].items():
        bit_names = wire_bit_names(port, wire, prefixes, renames)
        for bit, bit_name in zip(wire["bits"], bit_names):
            if isinstance(bit, str):
                sys.exit(f"port {port} is tied to a constant, add a tie cell")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {bit_name} share a net")
            names[bit] = bit_name
        ports[port] = list(reversed(bit_names) if not wire.get("upto") else bit_names)

    # Public wires keep a readable name, the rest are numbered.
    taken = set(names.values())
    for wire_name, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name") or wire_name.startswith("$"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", wire_name)
        for bit, bit_name in zip(wire["bits"], wire_bit_names(clean, wire, {})):
            if isinstance(bit, int) and bit not in names and bit_name not in taken:
                names[bit] = bit_name
                taken.add(bit_name)
    return names, ports


def spef_names(module, names):
    """SPEF net name of every named bit, mapped to its SPICE net."""
    by_spef = {}
    for wire_name, wire in module["netnames"].items():
        indices = bit_indices(wire)
        for position, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int) or bit not in names:
                continue
            spef = wire_name if indices is None else f"{wire_name}[{indices[position]}]"
            by_spef[spef] = names[bit]
    return by_spef


def read_wire_loads(spef_path, by_spef):
    """Total capacitance of each routed net, in farads, by SPICE net."""
    try:
        text = Path(spef_path).read_text()
    except OSError as error:
        sys.exit(f"{spef_path}: {error.strerror}")
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF)\s*$", text, re.MULTILINE)
    if not unit:
        sys.exit(f"{spef_path}: no *C_UNIT line")
    scale = float(unit.group(1)) * (1e-15 if unit.group(2) == "FF" else 1e-12)
    mapped = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?!\d)", text, re.MULTILINE | re.DOTALL)
    for line in (block.group(1).splitlines() if block else []):
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("*"):
            mapped[fields[0]] = fields[1].replace("\\", "")
    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = mapped.get(key, key).replace("\\", "")
        if name not in by_spef:
            sys.exit(f"{spef_path}: net {name} is not in the netlist")
        try:
            loads[by_spef[name]] = float(value) * scale
        except ValueError:
            sys.exit(f"{spef_path}: capacitance {value} of net {name} is not a number")
    if not loads:
        sys.exit(f"{spef_path}: no *D_NET section")
    return loads


def net(bit, names):
    if isinstance(bit, str):
        sys.exit(f"constant {bit} on a cell pin, run hilomap before writing")
    return names.setdefault(bit, f"net{bit}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="absolute path of the kit's cell netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", help="port order of the subcircuit, vectors by name, "
                        "in place of the netlist's own")
    parser.add_argument("--prefix", action="append", default=[],
                        metavar="VECTOR=STEM",
                        help="name the bits of a vector port STEM<index>")
    parser.add_argument("--rename", action="append", default=[],
                        metavar="PORT=NET",
                        help="name the net of a one-bit port NET")
    parser.add_argument("--spef", help="routed parasitics, each net's total as a capacitor "
                        "to vss")
    args = parser.parse_args()

    prefixes = dict(item.split("=", 1) for item in args.prefix)
    renames = dict(item.split("=", 1) for item in args.rename)
    modules = json.loads(Path(args.netlist).read_text())["modules"]
    module = modules[args.top]
    orders = read_pin_orders(args.kit)
    names, ports = name_nets(module, prefixes, renames)

    lines = []
    for index, (_, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {kind} is not in {args.kit}")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0], names))
            elif modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                # the clock tree's dummy loads leave their outputs open
                pins.append(f"open{index}_{pin.lower()}")
            else:
                sys.exit(f"pin {pin} of {kind} is not connected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")

    # Each routed net's wire capacitance, couplings included, is lumped to
    # vss, which is enough for the supply's charge and the output delays.
    if args.spef:
        loads = read_wire_loads(args.spef, spef_names(module, names))
        for index, (name, farads) in enumerate(sorted(loads.items()), 1):
            lines.append(f"cwire{index} {name} vss {farads:.4e}")

    rule = "* " + "=" * 76
    header = [
        rule,
        f"* {Path(args.output).name}    generated by scripts/yosys_to_spice.py,"
        " do not edit",
        rule,
        "",
        f".include {args.kit}",
        "",
    ]
    # A routed netlist lists its ports in another order than the RTL, so the
    # order that the instances expect is given here.
    order = args.ports.split() if args.ports else list(ports)
    if sorted(order) != sorted(ports):
        sys.exit(f"--ports {' '.join(order)} does not match the ports of {args.top}: "
                 f"{' '.join(ports)}")
    pins = [bit for port in order for bit in ports[port]]
    subckt = wrap(f".subckt {args.top} " + " ".join(pins + list(SUPPLIES.values())))
    text = "\n".join(header + subckt + lines + [f".ends {args.top}", ""])
    Path(args.output).write_text(text)


def wrap(line, width=78):
    out = []
    words = line.split()
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current += " " + word
    out.append(current)
    return out


if __name__ == "__main__":
    main()
