#!/usr/bin/env python3
# =============================================================================
# layout_rules.py    Latch-up, wide-line spacing and metal over MIM of a GDS
# =============================================================================
#
# Usage: python3 scripts/layout_rules.py GDS [TOPCELL] [--prefix NAME_]
#
# Prints figures as "name = number" and plain text lines that start with "#":
#   lub_distance_um          largest distance from N+ Activ outside an NWell
#                            to the nearest substrate tie (LU.b, limit 20 um)
#   lub_n_areas              count of such N+ areas
#   space_margin_LAYER_um    smallest (space found - space required) over the
#                            wide-line rules of the layer, for metal1..metal5,
#                            topmetal2; negative is a violation
#   space_margin_um          smallest of the layer margins
#   mim_cover_um2            TopMetal1/TopMetal2 over a MIM that is not the
#                            MIM's own top-plate connection
#   mim_count                count of MIMs
# A layer without a wide line, or whose wide lines have no neighbour within
# the search distance, prints a "#" line and no margin. A layout without N+
# Activ prints lub_n_areas = 0, lub_distance_um = 0 and a "#" line that says
# no tie is needed. Bad input exits 1 with the file named on stderr.
#
# Layers and rules come from the kit's KLayout decks under
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/: drc/rule_decks/layers_def.drc
# and sg13g2.lyp (layer numbers), drc/ihp-sg13g2.drc (derived layers),
# drc/rule_decks/feol/7_2_latchup.drc, beol/5_16_metal1.drc,
# beol/5_17_metaln.drc, beol/5_25_topmetal2.drc, sg13g2_tech_default.json
# (values), lvs/rule_decks/cap_derivations.lvs and cap_connections.lvs (MIM).

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype), layers_def.drc and sg13g2.lyp
# -----------------------------------------------------------------------------

ACTIV       = (1, 0)      # Activ.drawing
NSD_BLOCK   = (7, 21)     # nSD.block
PSD         = (14, 0)     # pSD.drawing
IND         = (27, 0)     # IND.drawing, taken out of TM2.bR's wide lines
NWELL       = (31, 0)     # NWell.drawing
PWELL_BLOCK = (46, 21)    # PWell.block
DIGISUB     = (60, 0)     # DigiSub.drawing
MIM         = (36, 0)     # MIM.drawing
TOPVIA1     = (125, 0)    # TopVia1.drawing
TOPMETAL1   = (126, 0)    # TopMetal1.drawing
TOPMETAL1_FILL = (126, 22)  # TopMetal1.filler
VMIM        = (129, 0)    # Vmim.drawing, MIM top plate to TopMetal1
TOPMETAL2   = (134, 0)    # TopMetal2.drawing
TOPMETAL2_FILL = (134, 22)  # TopMetal2.filler

METALS = {
    "metal1":    ("Metal1",    (8, 0)),
    "metal2":    ("Metal2",    (10, 0)),
    "metal3":    ("Metal3",    (30, 0)),
    "metal4":    ("Metal4",    (50, 0)),
    "metal5":    ("Metal5",    (67, 0)),
    "topmetal1": ("TopMetal1", TOPMETAL1),
    "topmetal2": ("TopMetal2", TOPMETAL2),
}

# -----------------------------------------------------------------------------
# Rules, um, from sg13g2_tech_default.json
# -----------------------------------------------------------------------------

# LU.b (feol/7_2_latchup.drc): max. space from any portion of N+Activ inside
# PWell to a pSD-PWell tie is 20 um.
LU_B = 20.0

# Wide-line spacing: (rule, space, width, parallel run). A line is wide where
# it survives sizing by -width/2 then +width/2 (so wider than width), and the
# space counts where the run of the facing edges is above the run, as in
# beol/5_16_metal1.drc (M1.e, M1.f), beol/5_17_metaln.drc (Mn.e, Mn.f) and
# beol/5_25_topmetal2.drc (TM2.bR, a recommended rule; IND is taken out of
# its wide lines). TopMetal1 has no wide-line rule.
SPACE_RULES = {
    "metal1": [("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0)],
    **{f"metal{n}": [(f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.60, 10.0, 10.0)]
       for n in range(2, 6)},
    "topmetal2": [("TM2.bR", 5.0, 5.0, 50.0)],
}

# Neighbours are looked for up to the required space plus this, um.
SEARCH = {"topmetal2": 10.0}
SEARCH_DEFAULT = 5.0

# Vertices of the inscribed polygon that stands for a disc in LU.b.
DISC_POINTS = 128


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load(path, top_name=None):
    """Layout and cell to check; LayoutError names the file on every failure."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: missing, no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError with the reader's text
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise LayoutError(f"{path}: holds no cell")
    if top_name is None:
        if len(tops) > 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), name one")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top_name} (top cells: {', '.join(tops)})")
    return layout, cell


def shapes(layout, cell, layer):
    """Merged region of one GDS layer/datatype under the cell, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def um(layout, value_dbu):
    return value_dbu * layout.dbu


def where(layout, box):
    centre = box.center()
    return f"({um(layout, centre.x):.3f}, {um(layout, centre.y):.3f})"


# -----------------------------------------------------------------------------
# LU.b: N+ Activ outside an NWell to the nearest substrate tie
# -----------------------------------------------------------------------------

def disc(radius):
    """Inscribed polygon of a disc, with vertices on the axes, in dbu."""
    points = []
    for k in range(DISC_POINTS):
        angle = 2 * math.pi * k / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    """Dict with n_areas, distance (dbu or None without ties) and the worst spot."""
    # Derived as in drc/ihp-sg13g2.drc: pwell, nactiv, nact_fet, pactiv, ptap.
    chip = db.Region(cell.bbox())
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL)
             - (digisub - digisub.sized(-1)))
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nplus = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    result = {"n_areas": nplus.count(), "distance": 0, "worst": None, "n_ties": ties.count()}
    if nplus.is_empty():
        return result
    if ties.is_empty():
        result["distance"] = None
        return result

    def uncovered(radius):
        return nplus - ties.minkowski_sum(disc(radius))

    # The inscribed polygon covers less than the disc, so the search ends on
    # a distance at or above the true one, by at most 1 dbu plus 0.03 %.
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) * 1.01) + 2
    if not uncovered(high).is_empty():
        raise AssertionError("LU.b search bound does not cover the N+ areas")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    result["distance"] = high
    result["worst"] = uncovered(low).bbox()
    return result


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

def spacing(layout, cell, key):
    """Dict with has_wide and, where a neighbour is found, margin, rule, space, spot."""
    metal = shapes(layout, cell, METALS[key][1])
    candidate = metal - shapes(layout, cell, IND) if key == "topmetal2" else metal
    search = SEARCH.get(key, SEARCH_DEFAULT)
    found = []
    has_wide = False
    for rule, space, width, run in SPACE_RULES[key]:
        half = to_dbu(layout, width / 2)
        wide = candidate.sized(-half).sized(half)
        if wide.is_empty():
            continue
        has_wide = True
        # Same call as the kit's metal.sep(wide, space, projection_limits(run + 0.001, nil)),
        # widened by the search distance so that passing spaces are measured too.
        pairs = metal.separation_check(wide, to_dbu(layout, space + search), False,
                                       db.Metrics.Euclidian, None,
                                       to_dbu(layout, run) + 1, None)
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

def mim_cover(layout, cell):
    """MIM count and the area (dbu2) of foreign TopMetal1/TopMetal2 over the MIMs.

    A merged TopMetal1 polygon over a MIM is that MIM's own top-plate connection
    where it touches a via lying in that MIM. The via is Vmim or TopVia1 and
    MIM, as mim_via of lvs/rule_decks/cap_derivations.lvs, which
    cap_connections.lvs connects to the MIM top and to TopMetal1. Every other
    TopMetal1 over the MIM counts, as do TopMetal1 filler and all TopMetal2:
    connectivity through TopVia2 is not traced.
    """
    mims = shapes(layout, cell, MIM)
    vias = (shapes(layout, cell, VMIM) + shapes(layout, cell, TOPVIA1)) & mims
    topmetal1 = shapes(layout, cell, TOPMETAL1)
    always = (shapes(layout, cell, TOPMETAL1_FILL) + shapes(layout, cell, TOPMETAL2)
              + shapes(layout, cell, TOPMETAL2_FILL))

    foreign = db.Region()
    for polygon in mims.each():
        mim = db.Region(polygon)
        over = topmetal1.overlapping(mim)
        foreign += over.not_interacting(vias & mim) & mim
    foreign = (foreign + (always & mims)).merged()
    return {"count": mims.count(), "area": foreign.area(),
            "spot": None if foreign.is_empty() else foreign.bbox()}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def check(path, top_name=None, prefix=""):
    """All lines of the report; LayoutError before any line on bad input."""
    layout, cell = load(path, top_name)
    name = f"{path} cell {cell.name}"
    if shapes(layout, cell, MIM).is_empty():
        raise LayoutError(f"{name}: no MIM ({MIM[0]}/{MIM[1]}) shapes")
    if all(shapes(layout, cell, layer).is_empty() for _, layer in METALS.values()):
        raise LayoutError(f"{name}: none of Metal1-5, TopMetal1, TopMetal2 has shapes")

    lines = [f"# {prefix}layout {name}"]

    def figure(key, value):
        lines.append(f"{prefix}{key} = {value}")

    def text(words):
        lines.append(f"# {prefix}{words}")

    area2 = layout.dbu ** 2

    # LU.b
    lub = latchup(layout, cell)
    figure("lub_n_areas", lub["n_areas"])
    if lub["n_areas"] == 0:
        figure("lub_distance_um", 0)
        text("lub: no N+ Activ outside an NWell, so no substrate tie is needed (LU.b)")
    elif lub["distance"] is None:
        text(f"lub: {lub['n_areas']} N+ areas outside an NWell and no substrate tie at all;"
             " no distance is printed (LU.b fails)")
    else:
        figure("lub_distance_um", number(um(layout, lub["distance"])))
        text(f"lub: limit {LU_B:g} um (LU.b), farthest N+ near {where(layout, lub['worst'])},"
             f" {lub['n_ties']} ties")

    # Wide-line spacing
    margins = []
    for key in SPACE_RULES:
        label = METALS[key][0]
        result = spacing(layout, cell, key)
        narrowest = SPACE_RULES[key][0][2]
        if not result["has_wide"]:
            text(f"space_{key}: no {label} line wider than {narrowest:g} um, no margin")
        elif "margin" not in result:
            text(f"space_{key}: no line within {result['search']:g} um beyond the required space"
                 f" of a wide {label} line, no margin")
        else:
            margins.append(result["margin"])
            figure(f"space_margin_{key}_um", number(um(layout, result["margin"])))
            text(f"space_{key}: worst {result['rule']}, space"
                 f" {number(um(layout, result['space']))} um at {where(layout, result['spot'])}")
    if margins:
        figure("space_margin_um", number(um(layout, min(margins))))
    else:
        text("space: no layer has a measured wide-line space, no overall margin")

    # Metal over a MIM
    cover = mim_cover(layout, cell)
    figure("mim_count", cover["count"])
    figure("mim_cover_um2", number(cover["area"] * area2))
    if cover["spot"] is not None:
        text(f"mim: foreign TopMetal1/TopMetal2 over MIMs within {where(layout, cover['spot'])}"
             " (centre of their bounding box)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b, wide-line spacing and metal over MIM of an IHP SG13G2 GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("topcell", nargs="?", help="cell to check (default: the single top cell)")
    parser.add_argument("--prefix", default="", help="prepended to every figure name")
    arguments = parser.parse_args(argv)
    try:
        lines = check(arguments.gds, arguments.topcell, arguments.prefix)
    except LayoutError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
