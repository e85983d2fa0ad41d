# =============================================================================
# test_layout_rules.py    LU.b, wide-line spacing and metal over MIM on small GDS
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "layout_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)
MIM, VMIM, TOPMETAL1 = (36, 0), (129, 0), (126, 0)


def write_gds(path, boxes, frame=True):
    """GDS with one top cell of boxes {layer: [(x1, y1, x2, y2) in um]}.

    The frame adds a MIM with only its own TopMetal1 patch far away, which
    the script needs to accept the file and which adds nothing to any figure.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if frame:
        boxes = dict(boxes)
        x, y = 500, 500
        boxes[MIM] = boxes.get(MIM, []) + [(x, y, x + 6, y + 6)]
        boxes[TOPMETAL1] = boxes.get(TOPMETAL1, []) + [(x + 0.6, y + 0.6, x + 5.4, y + 5.4)]
        boxes[VMIM] = boxes.get(VMIM, []) + [(x + 2.8, y + 2.8, x + 3.2, y + 3.2)]
    for (layer, datatype), items in boxes.items():
        index = layout.layer(layer, datatype)
        for box in items:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()
             if not line.startswith("#")]
    return {name: float(value) for name, value in pairs}, result.stdout


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, passes", [(25.0, False), (10.0, True)])
def test_nplus_distance_to_tie(tmp_path, gap, passes):
    gds = write_gds(tmp_path / "lub.gds", {
        ACTIV: [(0, 0, 1, 1), (gap, 0, gap + 1, 1), (40, 0, 41, 1)],
        PSD:   [(gap, 0, gap + 1, 1)],
        NWELL: [(39, -1, 42, 2)],           # an N+ well tap, not counted
    })
    found, _ = figures(gds)
    assert found["lub_n_areas"] == 1
    assert found["lub_distance_um"] == pytest.approx(gap, abs=0.002)
    assert (found["lub_distance_um"] <= 20.0) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_nplus_worst_both_orders(tmp_path, order):
    areas = [(0, 0, 1, 1), (-4, 0, -3, 1)][::order]    # 25 um and 29 um from the tie
    gds = write_gds(tmp_path / "lub.gds", {ACTIV: areas + [(25, 0, 26, 1)],
                                           PSD: [(25, 0, 26, 1)]})
    found, _ = figures(gds)
    assert found["lub_n_areas"] == 2
    assert found["lub_distance_um"] == pytest.approx(29.0, abs=0.002)


def test_no_nplus_needs_no_tie(tmp_path):
    found, text = figures(write_gds(tmp_path / "mim_only.gds", {}))
    assert found["lub_n_areas"] == 0 and found["lub_distance_um"] == 0
    assert "no substrate tie is needed" in text


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, margin", [(0.2, -0.04), (0.3, 0.06)])
def test_wide_metal2_margin(tmp_path, gap, margin):
    gds = write_gds(tmp_path / "m2.gds", {METAL2: [(0, 0, 1, 5), (1 + gap, 0, 1.2 + gap, 5)]})
    found, text = figures(gds)
    assert found["space_margin_metal2_um"] == pytest.approx(margin, abs=1e-9)
    assert found["space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert "space_margin_metal1_um" not in found
    assert "no Metal1 line wider than 0.3 um" in text


def test_wide_metal1_margin_ignores_short_run(tmp_path):
    gds = write_gds(tmp_path / "m1.gds", {METAL1: [
        (0, 0, 0.5, 5),
        (0.75, 0, 0.95, 5),          # 0.25 um over a 5 um run: margin +0.03
        (-0.39, 2, -0.19, 2.8),      # 0.19 um over a 0.8 um run: no rule applies
    ]})
    found, _ = figures(gds)
    assert found["space_margin_metal1_um"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_space_both_orders(tmp_path, order):
    lines = [(0, 0, 1, 5), (1.2, 0, 1.4, 5), (10, 0, 11, 5), (11.22, 0, 11.42, 5)]
    found, _ = figures(write_gds(tmp_path / "m2.gds", {METAL2: lines[::order]}))
    assert found["space_margin_um"] == pytest.approx(-0.04, abs=1e-9)


# -----------------------------------------------------------------------------
# Metal over a MIM
# -----------------------------------------------------------------------------

def test_foreign_strap_over_mim(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {
        MIM:       [(0, 0, 20, 10)],
        VMIM:      [(4, 4, 5, 5)],
        TOPMETAL1: [(0.5, 0.5, 9.5, 9.5), (12, -5, 14, 15)],    # own patch, 2 um strap
    }, frame=False)
    found, _ = figures(gds)
    assert found["mim_count"] == 1
    assert found["mim_cover_um2"] == pytest.approx(20.0, abs=1e-6)


def test_own_patch_only(tmp_path):
    found, _ = figures(write_gds(tmp_path / "mim.gds", {}))
    assert found["mim_count"] == 1 and found["mim_cover_um2"] == 0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["missing", "garbled", "no_mim", "no_metal", "top_cell"])
def test_bad_input_fails(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    extra = []
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    elif case == "no_mim":
        write_gds(path, {METAL2: [(0, 0, 1, 5)]}, frame=False)
    elif case == "no_metal":
        write_gds(path, {MIM: [(0, 0, 6, 6)], ACTIV: [(0, 0, 1, 1)]}, frame=False)
    elif case == "top_cell":
        write_gds(path, {})
        extra = ["no_such_cell"]
    result = run(path, *extra)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert result.stdout == ""
