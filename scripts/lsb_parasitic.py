#!/usr/bin/env python3
# =============================================================================
# lsb_parasitic.py    Extracted capacitors by net: bridge and unit coupling
# =============================================================================

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_cdac import (LSB_BITS, MSB_BITS, UNIT_SIDE, cmim, cmim_width, snap,  # noqa: E402
                      unit_plate, unit_track)

SIDES      = ["p", "n"]
EPSILON_OX = 3.45e-11        # F/m, SiO2
FEMTO      = 1e-15


class NetlistError(Exception):
    """An input that is missing, truncated or cannot be read."""


def number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a value")
    try:
        value = float(match.group(1))
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a value") from None
    return value * scale.get(match.group(2), 1.0)


def spice_lines(path):
    """Logical lines of a SPICE file as (file:line, fields), continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file is missing")
    lines = []
    for index, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{index}: continuation with no line before it")
            lines[-1][1].extend(text[1:].split())
            continue
        lines.append([f"{path}:{index}", text.split()])
    if not lines:
        raise NetlistError(f"{path}: file is empty")
    return lines


# -----------------------------------------------------------------------------
# Extracted array
# -----------------------------------------------------------------------------

def read_extracted(path):
    """Coupling capacitors and MIM devices of the one subcircuit in the file."""
    couplings = []
    mims = []
    opened = closed = False
    for where, fields in spice_lines(path):
        head = fields[0].lower()
        if head == ".subckt":
            opened = True
        elif head == ".ends":
            closed = True
        elif head.startswith("c") and len(fields) == 4:
            couplings.append((fields[1], fields[2], number(fields[3], where), where))
        elif head.startswith("x") and len(fields) == 6 and fields[3] == "cap_cmim":
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"{where}: cap_cmim without w and l")
            mims.append((fields[1], fields[2],
                         number(sizes["w"], where) * 1e6, number(sizes["l"], where) * 1e6, where))
        elif head.startswith("r") and len(fields) == 4:
            continue
        else:
            raise NetlistError(f"{where}: cannot read '{' '.join(fields)}'")
    if not opened:
        raise NetlistError(f"{path}: no .subckt line")
    if not closed:
        raise NetlistError(f"{path}: truncated, no .ends line")
    return couplings, mims


# -----------------------------------------------------------------------------
# Drawn lsb reset: route from the array's pin and the switch's drain
# -----------------------------------------------------------------------------

def read_reset(path):
    """Route capacitance on the cell's lsb port and the device draining it."""
    route = 0.0
    routes = device = None
    opened = closed = False
    for where, fields in spice_lines(path):
        head = fields[0].lower()
        if head == ".subckt":
            opened = True
            if "lsb" not in fields[2:]:
                raise NetlistError(f"{where}: the subcircuit has no lsb port")
        elif head == ".ends":
            closed = True
        elif head.startswith("c") and len(fields) == 4:
            if "lsb" in fields[1:3]:
                route += number(fields[3], where)
                routes = where
        elif head.startswith("x") and len(fields) >= 6 and fields[5].endswith("_nmos"):
            if fields[1] != "lsb":
                raise NetlistError(f"{where}: the reset device's drain is not on lsb")
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            missing = [key for key in ("w", "ad", "pd") if key not in values]
            if missing:
                raise NetlistError(f"{where}: reset device without {', '.join(missing)}")
            device = ({key: number(values[key], where) for key in ("w", "ad", "pd")}, where)
        else:
            raise NetlistError(f"{where}: cannot read '{' '.join(fields)}'")
    if not opened or not closed:
        raise NetlistError(f"{path}: no complete subcircuit")
    if routes is None:
        raise NetlistError(f"{path}: no extracted capacitance on lsb")
    if device is None:
        raise NetlistError(f"{path}: no reset device with its drain on lsb")
    return (route, path), device


def kit_nmos_parameters(path):
    """Zero-bias junction and overlap parameters of sg13g2_lv_nmos_psp."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file is missing")
    text = path.read_text()
    start = text.find(".model sg13g2_lv_nmos_psp ")
    if start < 0:
        raise NetlistError(f"{path}: no model sg13g2_lv_nmos_psp")
    body = text[start:text.find(".model", start + 1)]
    values = {}
    for key in ("cjorbot", "cjorsti", "cjorgat", "toxovo", "lov"):
        match = re.search(rf"\+\s.*?\b{key}\s*=\s*'?([-+0-9.eE]+)", body)
        if not match:
            raise NetlistError(f"{path}: sg13g2_lv_nmos_psp has no {key}")
        values[key] = float(match.group(1))
    return values


def drain_capacitance(device, kit):
    """Bottom, STI and gate-edge junctions at zero bias plus the gate overlap, in F."""
    width = device["w"]
    junction = (kit["cjorbot"] * device["ad"] + kit["cjorsti"] * (device["pd"] - width)
                + kit["cjorgat"] * width)
    overlap = EPSILON_OX / kit["toxovo"] * kit["lov"] * width
    return junction + overlap


# -----------------------------------------------------------------------------
# Classes and bridge
# -----------------------------------------------------------------------------

def classify(couplings, mims, side):
    other = "n" if side == "p" else "p"
    node = f"lsb_{side}"
    lsb_plates = {f"b{side}{bit}" for bit, _ in LSB_BITS}
    classes = {"parallel": 0.0, "cross": 0.0, "lsb_plates": 0.0, "msb_plates": 0.0,
               "other": 0.0, "terminator": 0.0}
    others = {}
    for first, second, value, _ in couplings:
        if node not in (first, second) or first == second:
            continue
        net = second if first == node else first
        if net == f"top_{side}":
            classes["parallel"] += value
        elif net == f"top_{other}":
            classes["cross"] += value
        elif net in lsb_plates:
            classes["lsb_plates"] += value
            if net == f"b{side}t":
                classes["terminator"] += value
        elif re.fullmatch(rf"b{side}[0-9e]", net):
            classes["msb_plates"] += value
        else:
            classes["other"] += value
            others[net] = others.get(net, 0.0) + value

    # The plates of bits 0 to 3 couple onto the top plates too, which adds to
    # their weight without the bridge's division by 16. The terminator holds
    # no code, so its share is kept apart.
    bits = {f"b{side}{bit}" for bit in range(4)}
    direct = 0.0
    for first, second, value, _ in couplings:
        pair = {first, second}
        if pair & bits and f"top_{side}" in pair:
            direct += value
        elif pair & bits and f"top_{other}" in pair:
            direct -= value
    classes["direct"] = direct

    units = [m for m in mims if m[0] == node and m[1] in lsb_plates]
    if len(units) != 16 or sum(m[1] == f"b{side}t" for m in units) != 1:
        raise NetlistError(f"{node}: {len(units)} LSB units in the extracted array, 16 with one"
                           f" terminator expected")
    msb = [m for m in mims if m[0] == f"top_{side}" and m[1] == f"b{side}9"]
    msb_fringe = sum(v for a, b, v, _ in couplings if {a, b} == {f"top_{side}", f"b{side}9"})
    if not msb or msb_fringe <= 0:
        raise NetlistError(f"top_{side}: no MSB units or no fringe to b{side}9 to scale the unit")
    return classes, others, msb_fringe / len(msb)


def report(extracted, reset, parameters):
    couplings, mims = read_extracted(extracted)
    kit = kit_nmos_parameters(parameters)
    (wire, wire_where), (device, device_where) = read_reset(reset)
    drain = drain_capacitance(device, kit)
    unit_mim = cmim(UNIT_SIDE, UNIT_SIDE)
    widths = []
    for side in SIDES:
        classes, others, unit_fringe = classify(couplings, mims, side)

        # C_LT is every capacitance on the node but the bridge's. Bits 0 to 3
        # switch S15 of it, and D straight onto the top plate. They span
        # 15/16 of a unit U, the step that leaves no sawtooth, when
        # Cb = X C_LT / (S15 - X) with X = 15 U / 16 - D, which is
        # (16 U + Cp) / 15 for ideal units and D = 0.
        unit = unit_mim + unit_fringe / FEMTO
        segment = 16 * unit_mim + classes["lsb_plates"] / FEMTO
        quiet = (classes["msb_plates"] + classes["other"] + wire + drain) / FEMTO
        total = segment + quiet
        parasitic = total - 16 * unit
        direct = classes["direct"] / FEMTO
        switched = segment - unit_mim - classes["terminator"] / FEMTO
        target = 15 * unit / 16 - direct
        bridge = target * total / (switched - target)
        drawn = bridge - classes["parallel"] / FEMTO
        width = cmim_width(drawn, UNIT_SIDE)
        widths.append(width)

        print(f"lsb_{side}")
        print(f"  unit U                  {unit:8.3f} fF  MIM {unit_mim:.3f}, fringe to its own"
              f" plate {unit_fringe / FEMTO:.3f} (bit 9)")
        print(f"  to top_{side}, parallel     {classes['parallel'] / FEMTO:8.3f} fF  subtracted from"
              f" the drawn bridge")
        print(f"  to top_{'n' if side == 'p' else 'p'}, cross weight {classes['cross'] / FEMTO:8.3f}"
              f" fF")
        print(f"  to LSB plates           {classes['lsb_plates'] / FEMTO:8.3f} fF  switched, in S")
        print(f"  bits 0-3 to top, D      {direct:8.3f} fF  straight onto the top plate")
        print(f"  to MSB plates           {classes['msb_plates'] / FEMTO:8.3f} fF  quiet")
        for net, value in sorted(others.items()):
            print(f"  to {net:<20} {value / FEMTO:8.3f} fF  quiet")
        print(f"  route to reset switch   {wire / FEMTO:8.3f} fF  quiet ({wire_where})")
        print(f"  reset drain             {drain / FEMTO:8.3f} fF  quiet ({device_where})")
        print(f"  LSB segment S           {segment:8.3f} fF  against 16 U = {16 * unit:.3f}")
        print(f"  bits 0-3, S15           {switched:8.3f} fF")
        print(f"  C_LT                    {total:8.3f} fF")
        print(f"  Cp = C_LT - 16 U        {parasitic:8.3f} fF")
        print(f"  bridge Cb               {bridge:8.3f} fF  = X C_LT / (S15 - X)")
        print(f"  drawn MIM               {drawn:8.3f} fF  width {width:.3f} um,"
              f" length {UNIT_SIDE:g} um")
        print(f"cp_{side}_ff = {parasitic:.3f}")
        print(f"cross_{side}_ff = {classes['cross'] / FEMTO:.3f}")
    print(f"bridge_width_um = {snap(sum(widths) / len(widths)):.3f}")


# -----------------------------------------------------------------------------
# Each MSB unit's coupling onto its own top plate
# -----------------------------------------------------------------------------

UNIT_NET = re.compile(r"([ut])([pn])([0-9er])_([0-9]{2})")


def unit_couplings(path):
    """Plate, track and bus share of every MSB and E unit's coupling onto its
    own top plate, from the extraction of cdac_units, in which each unit's
    plate (u) and track (t) are nets of their own."""
    couplings, mims = read_extracted(path)
    counts = {str(bit): count for bit, count in MSB_BITS}

    def expected(net, where):
        match = UNIT_NET.fullmatch(net)
        if not match:
            return None
        _, side, bit, index = match.groups()
        if bit not in counts or int(index) >= counts[bit]:
            raise NetlistError(f"{where}: {net} is no MSB or E unit of the array")
        return side, bit, index

    plates = {}
    for top, plate, _, _, where in mims:
        key = expected(plate, where)
        if key is None:
            continue
        if key in plates:
            raise NetlistError(f"{where}: {plate} holds a second MIM")
        if top != f"top_{key[0]}":
            raise NetlistError(f"{where}: the MIM on {plate} has its top plate on {top},"
                               f" not top_{key[0]}")
        plates[key] = where

    toward = {}
    for first, second, value, where in couplings:
        for net, other in ((first, second), (second, first)):
            expected(net, where)
            toward[(net, other)] = toward.get((net, other), 0.0) + value

    nets = {net for net, _ in toward}
    found = Counter(key[:2] for key in plates)
    missing = [f"{side}{bit}: {found[side, bit]} of {count}"
               for side in SIDES for bit, count in counts.items() if found[side, bit] != count]
    if missing:
        raise NetlistError(f"{path}: units missing from the extraction ({', '.join(missing)})")

    units = []
    for (side, bit, index), where in sorted(plates.items()):
        other = "n" if side == "p" else "p"
        plate, track = unit_plate(side, bit, int(index)), unit_track(side, bit, int(index))
        bus = f"b{side}{bit}"
        if track not in nets:
            raise NetlistError(f"{where}: {plate} has no track {track} in the extraction")
        if bus not in nets:
            raise NetlistError(f"{path}: no bus {bus} in the extraction")
        rim = toward.get((plate, f"top_{side}"), 0.0)
        if rim <= 0:
            raise NetlistError(f"{where}: {plate} has no coupling onto top_{side}, so the"
                               " unit cannot be classified")
        parts = {
            "rim":   rim / FEMTO,
            "track": toward.get((track, f"top_{side}"), 0.0) / FEMTO,
            "bus":   toward.get((bus, f"top_{side}"), 0.0) / counts[bit] / FEMTO,
        }
        cross = toward.get((plate, f"top_{other}"), 0.0) + toward.get((track, f"top_{other}"), 0.0)
        units.append({"name": plate, "bit": bit, **parts, "total": sum(parts.values()),
                      "cross": cross / FEMTO})
    return units


def unit_report(path):
    units = unit_couplings(path)
    print(f"{'unit':<8} {'rim':>8} {'track':>8} {'bus':>8} {'total':>8} {'cross':>8}  fF")
    for unit in units:
        print(f"{unit['name']:<8} {unit['rim']:8.4f} {unit['track']:8.4f} {unit['bus']:8.4f}"
              f" {unit['total']:8.4f} {unit['cross']:8.4f}")

    msb = [unit["total"] for unit in units if unit["bit"] != "e"]
    mean = sum(msb) / len(msb)
    e_offsets = [unit["total"] - mean for unit in units if unit["bit"] == "e"]
    print(f"{len(msb)} MSB units onto their own top plate: {min(msb):.4f} to {max(msb):.4f} fF")
    print(f"unit_coupling_ff = {mean:.4f}")
    print(f"unit_spread_ff = {max(msb) - min(msb):.4f}")
    print(f"unit_e_offset_ff = {max(e_offsets, key=abs):.4f}")
    print(f"unit_cross_ff = {max(unit['cross'] for unit in units):.4f}")


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    parser = argparse.ArgumentParser(description="Classify the extracted lsb capacitors"
                                     " and print the bridge width, or with --units each"
                                     " MSB unit's coupling onto its own top plate.")
    parser.add_argument("extracted", nargs="?", default="build/extracted/cdac.spice")
    parser.add_argument("--units", action="store_true",
                        help="the argument is the extraction of cdac_units")
    parser.add_argument("--reset", default="build/extracted/lsb_reset.spice",
                        help="extracted lsb_reset cell, from signoff extract")
    parser.add_argument("--parameters", default=str(kit / "sg13g2_moslv_parm.lib"))
    args = parser.parse_args()
    try:
        if args.units:
            unit_report(args.extracted)
        else:
            report(args.extracted, args.reset, args.parameters)
    except NetlistError as error:
        print(f"lsb_parasitic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
