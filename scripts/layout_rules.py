#!/usr/bin/env python3
# =============================================================================
# layout_rules.py    Latch-up, wide-line space and MIM cover of a GDS
# =============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

ACTIV            = (1, 0)
NSD_BLOCK        = (7, 21)
PSD              = (14, 0)
IND              = (27, 0)
NWELL            = (31, 0)
MIM              = (36, 0)
PWELL_BLOCK      = (46, 21)
DIGISUB          = (60, 0)
TOPVIA1          = (125, 0)
TOPMETAL1        = (126, 0)
TOPMETAL1_FILLER = (126, 22)
VMIM             = (129, 0)
TOPVIA2          = (133, 0)
TOPMETAL2        = (134, 0)
TOPMETAL2_FILLER = (134, 22)

METALS = {
    "metal1":    ("Metal1",    (8, 0)),
    "metal2":    ("Metal2",    (10, 0)),
    "metal3":    ("Metal3",    (30, 0)),
    "metal4":    ("Metal4",    (50, 0)),
    "metal5":    ("Metal5",    (67, 0)),
    "topmetal1": ("TopMetal1", TOPMETAL1),
    "topmetal2": ("TopMetal2", TOPMETAL2),
}

# Every layer above the MIM's Metal5 bottom plate that can lie over a MIM
COVER_LAYERS = {
    "TopMetal1 filler": TOPMETAL1_FILLER,
    "TopVia2":          TOPVIA2,
    "TopMetal2":        TOPMETAL2,
    "TopMetal2 filler": TOPMETAL2_FILLER,
}

# -----------------------------------------------------------------------------
# Rules, um
# -----------------------------------------------------------------------------

LU_B = 20.0

# (rule, space, line wider than, parallel run longer than)
# M1.e is taken without the kit's 1 um parallel run, so its margin is never
# larger than the kit's.
SPACE_RULES = {
    "metal1":    [("M1.e", 0.22, 0.30, None), ("M1.f", 0.60, 10.0, 10.0)],
    **{f"metal{n}": [(f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.60, 10.0, 10.0)]
       for n in range(2, 6)},
    "topmetal2": [("TM2.bR", 5.0, 5.0, 50.0)],
}

SEARCH_DEFAULT = 5.0
SEARCH         = {"topmetal2": 10.0}

DISC_POINTS  = 128
COVER_LISTED = 10


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: cannot be opened, {error.strerror}") from None
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream, no HEADER record at offset 0")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = re.sub(r",? in file: .*$", "", " ".join(str(error).split()))
        message = message.replace(" in Layout.read", "")
        raise LayoutError(f"{path}: unreadable GDS, {message}") from None

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise LayoutError(f"{path}: holds no cell")
    if cell_name is None:
        if len(tops) > 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), "
                              "choose one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name} (top cells: {', '.join(tops)})")
    return layout, cell


class Layers:
    """Merged, flattened regions of the cell, read once per layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def __getitem__(self, layer):
        if layer not in self.cache:
            index = self.layout.find_layer(*layer)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index)).merged()
            self.cache[layer] = region
        return self.cache[layer]


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def disc(radius):
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layers, cell):
    # well and diffusion derivations of the kit's DRC deck
    chip = db.Region(cell.bbox())
    digisub = layers[DIGISUB]
    pwell = (chip - layers[PWELL_BLOCK] - layers[NWELL]
             - (digisub - digisub.sized(-1)))
    activ = layers[ACTIV]
    nplus = ((activ - (layers[PSD] + layers[NSD_BLOCK])) & pwell).merged()
    ties = (activ & layers[PSD] & pwell).merged()

    result = {"areas": nplus.count(), "ties": ties.count(), "distance": None, "spot": None}
    if nplus.is_empty() or ties.is_empty():
        return result

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disc(radius))

    # Bisect on the radius of a 128-gon inscribed in the disc. The 128-gon
    # covers a little less than the disc, so the distance found is at most
    # 1 dbu plus 0.03 % above the true one, never below it.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) * 1.01) + 2
    if not uncovered(high).is_empty():
        raise RuntimeError("LU.b bisection bound does not reach every N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    result["distance"] = high
    result["spot"] = uncovered(low).bbox()
    return result


# -----------------------------------------------------------------------------
# Wide-line space
# -----------------------------------------------------------------------------

def spacing(layers, key):
    layout = layers.layout
    metal = layers[METALS[key][1]]
    candidates = metal - layers[IND] if key == "topmetal2" else metal
    search = SEARCH.get(key, SEARCH_DEFAULT)

    found = []
    has_wide = False
    for rule, space, width, run in SPACE_RULES[key]:
        half = to_dbu(layout, width / 2)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue
        has_wide = True

        # Unshielded, because a wide line's own copy in the wide layer shields
        # it from a wide neighbour and the pair would be lost.
        pairs = metal.separation_check(
            wide, to_dbu(layout, space + search),
            metrics=db.Metrics.Euclidian,
            min_projection=None if run is None else to_dbu(layout, run + 0.001),
            shielded=False)
        required = to_dbu(layout, space)
        for pair in pairs.each():
            spot = pair.bbox()
            found.append((pair.distance() - required, spot.center().x, spot.center().y,
                          rule, pair.distance(), spot))

    result = {"has_wide": has_wide, "search": search}
    if found:
        margin, _, _, rule, distance, spot = min(found, key=lambda item: item[:3])
        result.update(margin=margin, rule=rule, space=distance, spot=spot)
    return result


# -----------------------------------------------------------------------------
# Metal over a MIM
# -----------------------------------------------------------------------------

def mim_cover(layers):
    # TopMetal1 over a MIM is its own top-plate connection only where the
    # merged TopMetal1 shape touches a Vmim or TopVia1 inside that MIM. Every
    # other layer above Metal5 over a MIM is cover, because TopVia2 is not traced.
    mims = layers[MIM]
    vias = ((layers[VMIM] + layers[TOPVIA1]) & mims).merged()
    topmetal1 = layers[TOPMETAL1]
    always = {name: layers[layer] & mims for name, layer in COVER_LAYERS.items()}

    total = db.Region()
    covered = []
    for polygon in mims.each():
        mim = db.Region(polygon)
        own_vias = vias & mim
        parts = {"TopMetal1": topmetal1.overlapping(mim).not_interacting(own_vias) & mim}
        for name, region in always.items():
            parts[name] = region & mim
        cover = db.Region()
        for region in parts.values():
            cover += region
        cover.merge()
        if not cover.is_empty():
            names = [name for name, region in parts.items() if not region.is_empty()]
            covered.append((cover.area(), polygon.bbox(), names))
            total += cover
    total.merge()
    covered.sort(key=lambda item: (-item[0], item[1].center().x, item[1].center().y))
    return {"count": mims.count(), "area": total.area(), "covered": covered}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def netlist_mims(path, cell_name):
    """Number of cap_cmim in the subcircuit cell_name of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    count = None
    closed = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == cell_name:
            count = 0
        elif count is not None and not closed:
            if head == ".ends":
                closed = True
            elif head.startswith("x") and "cap_cmim" in fields:
                count += 1
    if count is None:
        raise LayoutError(f"{path}: no subcircuit {cell_name}")
    if not closed:
        raise LayoutError(f"{path}: subcircuit {cell_name} has no .ends, the file is truncated")
    return count


def check(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    layers = Layers(layout, cell)
    name = f"{path} cell {cell.name}"
    if layers[MIM].is_empty():
        raise LayoutError(f"{name}: no MIM shapes ({MIM[0]}/{MIM[1]})")
    if all(layers[layer].is_empty() for _, layer in METALS.values()):
        raise LayoutError(f"{name}: no shapes on Metal1 to Metal5, TopMetal1 or TopMetal2")

    lines = [f"note: layout {name}"]

    def figure(key, value):
        lines.append(f"{key} = {value}")

    def note(words):
        lines.append(f"note: {words}")

    dbu = layout.dbu

    # LU.b
    lub = latchup(layers, cell)
    figure("lu_b_nplus_areas", lub["areas"])
    if lub["areas"] == 0:
        note("lu_b_max_um is not printed because the cell holds no N+ Activ outside an"
             " NWell, so there is no distance to a substrate tie")
    elif lub["ties"] == 0:
        note(f"lu_b_max_um is not printed because {lub['areas']} N+ areas lie outside an"
             f" NWell and the cell holds no substrate tie, so every one fails LU.b")
    else:
        figure("lu_b_max_um", number(lub["distance"] * dbu))
        note(f"LU.b limit {LU_B:g} um, farthest N+ Activ near {where(layout, lub['spot'])},"
             f" {lub['ties']} substrate ties")

    # Wide-line space
    worst = None
    for key in SPACE_RULES:
        label = METALS[key][0]
        result = spacing(layers, key)
        narrowest = SPACE_RULES[key][0][2]
        if not result["has_wide"]:
            note(f"{label} has no line wider than {narrowest:g} um")
            continue
        if "margin" not in result:
            note(f"{label} has wide lines but no neighbour within {result['search']:g} um"
                 " beyond the required space")
            continue
        figure(f"wide_space_margin_{key}_um", number(result["margin"] * dbu))
        if worst is None or result["margin"] < worst[1]["margin"]:
            worst = (label, result)
    if worst is None:
        note("wide_space_margin_um is not printed because no layer has a wide line with a"
             " neighbour in reach")
    else:
        label, result = worst
        figure("wide_space_margin_um", number(result["margin"] * dbu))
        note(f"wide_space_margin_um is set by {label} ({result['rule']}), space"
             f" {number(result['space'] * dbu)} um near {where(layout, result['spot'])}")

    # Metal over a MIM
    cover = mim_cover(layers)
    if netlist is not None:
        extracted = netlist_mims(netlist, cell.name)
        if extracted != cover["count"]:
            raise LayoutError(f"{name}: {cover['count']} MIMs, but {netlist} holds {extracted}"
                              f" in {cell.name}, so it is not this layout's netlist")
        note(f"netlist {netlist} holds the same {extracted} MIMs")
    figure("mim_count", cover["count"])
    figure("mim_cover_um2", number(cover["area"] * dbu * dbu))
    for area, box, names in cover["covered"][:COVER_LISTED]:
        note(f"{number(area * dbu * dbu)} um2 of {', '.join(names)} over the MIM at"
             f" {where(layout, box)}")
    hidden = len(cover["covered"]) - COVER_LISTED
    if hidden > 0:
        note(f"{hidden} more covered MIMs are not listed")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b distance, wide-line space margin and metal over MIM of an SG13G2 GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist that must hold as many MIMs")
    arguments = parser.parse_args(argv)
    try:
        lines = check(arguments.gds, arguments.cell, arguments.netlist)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
