# =============================================================================
# test_layout_rules.py    Layout rule figures on small drawn GDS files
# =============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "layout_rules.py"

ACTIV, PSD, NWELL           = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3      = (8, 0), (10, 0), (30, 0)
IND                         = (27, 0)
MIM, VMIM                   = (36, 0), (129, 0)
TOPVIA1, TOPMETAL1          = (125, 0), (126, 0)
TOPMETAL2                   = (134, 0)

FRAME_MIM = (500, 500, 506, 506)


def write_gds(path, boxes, frame=True, cells=("top",)):
    """Boxes {layer: [(x1, y1, x2, y2) um]} in every named top cell.

    The frame is a MIM far away with only its own TopMetal1 over its Vmim,
    which adds nothing to any figure and lets the script accept the file.
    """
    boxes = dict(boxes)
    if frame:
        x, y = FRAME_MIM[:2]
        boxes[MIM] = boxes.get(MIM, []) + [FRAME_MIM]
        boxes[TOPMETAL1] = boxes.get(TOPMETAL1, []) + [(x + 0.6, y + 0.6, x + 5.4, y + 5.4)]
        boxes[VMIM] = boxes.get(VMIM, []) + [(x + 2.8, y + 2.8, x + 3.2, y + 3.2)]

    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for (layer, datatype), items in boxes.items():
            index = layout.layer(layer, datatype)
            for box in items:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def figures(path, *extra):
    result = run(path, *extra)
    assert result.returncode == 0, result.stderr
    found, notes = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("note:"):
            notes.append(line)
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found, "\n".join(notes)


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [25.0, 10.0])
def test_nplus_distance_to_tie(tmp_path, gap):
    gds = write_gds(tmp_path / "lub.gds", {
        ACTIV: [(0, 0, 1, 1), (gap, 0, gap + 1, 1), (40, 0, 41, 1)],
        PSD:   [(gap, 0, gap + 1, 1)],
        NWELL: [(39, -1, 42, 2)],
    })
    found, _ = figures(gds)
    assert found["lu_b_nplus_areas"] == 1
    assert found["lu_b_max_um"] == pytest.approx(gap, abs=0.002)


def test_nplus_distance_is_euclidean(tmp_path):
    gds = write_gds(tmp_path / "lub.gds", {ACTIV: [(0, 0, 1, 1), (16, 16, 17, 17)],
                                           PSD:   [(16, 16, 17, 17)]})
    found, _ = figures(gds)
    assert found["lu_b_max_um"] == pytest.approx(16 * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_nplus_farthest_area_in_either_order(tmp_path, order):
    areas = [(0, 0, 1, 1), (-4, 0, -3, 1)][::order]
    gds = write_gds(tmp_path / "lub.gds", {ACTIV: areas + [(25, 0, 26, 1)],
                                           PSD:   [(25, 0, 26, 1)]})
    found, _ = figures(gds)
    assert found["lu_b_nplus_areas"] == 2
    assert found["lu_b_max_um"] == pytest.approx(29.0, abs=0.002)


def test_no_nplus_prints_no_distance(tmp_path):
    found, notes = figures(write_gds(tmp_path / "mim_only.gds", {}))
    assert found["lu_b_nplus_areas"] == 0
    assert "lu_b_max_um" not in found
    assert "no N+ Activ outside an NWell" in notes


def test_nplus_without_tie_prints_no_distance(tmp_path):
    found, notes = figures(write_gds(tmp_path / "lub.gds", {ACTIV: [(0, 0, 1, 1)]}))
    assert found["lu_b_nplus_areas"] == 1
    assert "lu_b_max_um" not in found
    assert "no substrate tie" in notes


# -----------------------------------------------------------------------------
# Wide-line space
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap, margin", [(0.2, -0.04), (0.3, 0.06)])
def test_wide_metal2_beside_narrow_line(tmp_path, gap, margin):
    gds = write_gds(tmp_path / "m2.gds", {METAL2: [(0, 0, 1, 5), (1 + gap, 0, 1.2 + gap, 5)]})
    found, notes = figures(gds)
    assert found["wide_space_margin_metal2_um"] == pytest.approx(margin, abs=1e-9)
    assert found["wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert "wide_space_margin_metal1_um" not in found
    assert "wide_space_margin_um is set by Metal2 (M2.e)" in notes


def test_two_wide_metal2_lines(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", {METAL2: [(0, 0, 1, 5), (1.2, 0, 2.2, 5)]})
    found, _ = figures(gds)
    assert found["wide_space_margin_metal2_um"] == pytest.approx(-0.04, abs=1e-9)


def test_metal2_short_run_is_exempt(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", {METAL2: [(0, 0, 1, 5), (1.2, 1, 1.4, 1.8)]})
    found, notes = figures(gds)
    assert "wide_space_margin_metal2_um" not in found
    assert "wide_space_margin_um" not in found
    assert "Metal2 has wide lines but no neighbour" in notes


def test_very_wide_metal2_takes_the_larger_space(tmp_path):
    gds = write_gds(tmp_path / "m2.gds", {METAL2: [(0, 0, 12, 20), (12.5, 0, 24.5, 20)]})
    found, notes = figures(gds)
    assert found["wide_space_margin_metal2_um"] == pytest.approx(-0.1, abs=1e-9)
    assert "(M2.f)" in notes


def test_metal1_short_run_still_counts(tmp_path):
    gds = write_gds(tmp_path / "m1.gds", {METAL1: [(0, 0, 0.5, 5), (0.69, 2, 0.89, 2.8)]})
    found, _ = figures(gds)
    assert found["wide_space_margin_metal1_um"] == pytest.approx(-0.03, abs=1e-9)


@pytest.mark.parametrize("length, inductor, margin", [
    (60, False, -1.0), (40, False, None), (60, True, None)])
def test_topmetal2_wide_run(tmp_path, length, inductor, margin):
    boxes = {TOPMETAL2: [(0, 0, 6, length), (10, 0, 16, length)]}
    if inductor:
        boxes[IND] = [(-1, -1, 17, length + 1)]
    found, _ = figures(write_gds(tmp_path / "tm2.gds", boxes))
    if margin is None:
        assert "wide_space_margin_topmetal2_um" not in found
    else:
        assert found["wide_space_margin_topmetal2_um"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margin_over_layers(tmp_path, order):
    metal2 = [(0, 0, 1, 5), (1.2, 0, 1.4, 5), (10, 0, 11, 5), (11.25, 0, 11.45, 5)]
    metal3 = [(0, 10, 1, 15), (1.23, 10, 1.43, 15)]
    found, notes = figures(write_gds(tmp_path / "m23.gds", {
        METAL2: metal2[::order], METAL3: metal3[::order]}))
    assert found["wide_space_margin_metal2_um"] == pytest.approx(-0.04, abs=1e-9)
    assert found["wide_space_margin_metal3_um"] == pytest.approx(-0.01, abs=1e-9)
    assert found["wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-9)
    assert "set by Metal2" in notes


# -----------------------------------------------------------------------------
# Metal over a MIM
# -----------------------------------------------------------------------------

def test_strap_of_another_net_over_mim(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {
        MIM:       [(0, 0, 20, 10)],
        VMIM:      [(4, 4, 5, 5)],
        TOPMETAL1: [(0.5, 0.5, 9.5, 9.5), (12, -5, 14, 15)],
    })
    found, notes = figures(gds)
    assert found["mim_count"] == 2
    assert found["mim_cover_um2"] == pytest.approx(20.0, abs=1e-6)
    assert "20 um2 of TopMetal1 over the MIM at (10.000, 5.000)" in notes


def test_own_top_plate_only(tmp_path):
    found, _ = figures(write_gds(tmp_path / "mim.gds", {}))
    assert found["mim_count"] == 1
    assert found["mim_cover_um2"] == 0


def test_own_connection_through_topvia1(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {MIM:       [(0, 0, 6, 6)],
                                           TOPVIA1:   [(2.8, 2.8, 3.2, 3.2)],
                                           TOPMETAL1: [(0.6, 0.6, 5.4, 5.4)]})
    found, _ = figures(gds)
    assert found["mim_cover_um2"] == 0


def test_own_patch_reaching_over_another_mim(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {
        MIM:       [(0, 0, 6, 6), (8, 0, 14, 6)],
        VMIM:      [(2.8, 2.8, 3.2, 3.2), (12.5, 2.8, 12.9, 3.2)],
        TOPMETAL1: [(0.6, 0.6, 10, 5.4), (12, 0.6, 13.4, 5.4)],
    })
    found, notes = figures(gds)
    assert found["mim_cover_um2"] == pytest.approx(2 * 4.8, abs=1e-6)
    assert "over the MIM at (11.000, 3.000)" in notes


def test_topmetal2_over_mim(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {TOPMETAL2: [(501, 499, 504, 507)]})
    found, _ = figures(gds)
    assert found["mim_cover_um2"] == pytest.approx(18.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Cell choice
# -----------------------------------------------------------------------------

def test_cell_is_chosen_by_name(tmp_path):
    gds = write_gds(tmp_path / "two.gds", {METAL2: [(0, 0, 1, 5)]}, cells=("first", "second"))
    found, notes = figures(gds, "--cell", "second")
    assert found["mim_count"] == 1
    assert "cell second" in notes


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def truncated(path):
    write_gds(path, {METAL2: [(0, 0, 1, 5)]})
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


BAD_INPUT = {
    "missing":   (lambda path: None,                                      [], "no such file"),
    "empty":     (lambda path: path.write_bytes(b""),                     [], "not a GDS"),
    "text":      (lambda path: path.write_text("not a layout\n"),         [], "not a GDS"),
    "garbled":   (lambda path: path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4),
                  [], "position="),
    "truncated": (truncated,                                              [], "position="),
    "no_mim":    (lambda path: write_gds(path, {METAL2: [(0, 0, 1, 5)]}, frame=False),
                  [], "no MIM"),
    "no_metal":  (lambda path: write_gds(path, {MIM: [(0, 0, 6, 6)], ACTIV: [(0, 0, 1, 1)]},
                                         frame=False),
                  [], "no shapes on Metal1"),
    "two_tops":  (lambda path: write_gds(path, {}, cells=("first", "second")),
                  [], "2 top cells"),
    "no_cell":   (lambda path: write_gds(path, {}), ["--cell", "absent"], "no cell absent"),
}


@pytest.mark.parametrize("case", BAD_INPUT)
def test_bad_input_fails(tmp_path, case):
    make, extra, words = BAD_INPUT[case]
    path = tmp_path / f"{case}.gds"
    make(path)
    result = run(path, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0] and words in lines[0]


# -----------------------------------------------------------------------------
# Extracted netlist of the same layout
# -----------------------------------------------------------------------------

def netlist(path, mims, ends=True):
    lines = [".subckt top a b"] + [f"X{k} a b cap_cmim l=6u w=6u" for k in range(mims)]
    path.write_text("\n".join(lines + ([".ends top"] if ends else [])) + "\n")
    return path


def test_netlist_with_as_many_mims(tmp_path):
    gds = write_gds(tmp_path / "mim.gds", {})
    found, notes = figures(gds, "--netlist", str(netlist(tmp_path / "top.spice", 1)))
    assert found["mim_count"] == 1
    assert "holds the same 1 MIMs" in notes


@pytest.mark.parametrize("mims, ends, words", [
    (2, True, "not this layout's netlist"),
    (1, False, "truncated"),
])
def test_other_netlist_fails(tmp_path, mims, ends, words):
    gds = write_gds(tmp_path / "mim.gds", {})
    result = run(gds, "--netlist", str(netlist(tmp_path / "top.spice", mims, ends)))
    assert result.returncode == 1
    assert words in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(write_gds(tmp_path / "mim.gds", {}), "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "none.spice: no such file" in result.stderr
