# =============================================================================
# test_lsb_parasitic.py    Classes of the lsb capacitors and the bridge width,
#                          on small netlists written by each test
# =============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "lsb_parasitic.py"
KIT_PARAMETERS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib")

spec = importlib.util.spec_from_file_location("lsb_parasitic", SCRIPT)
lsb_parasitic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lsb_parasitic)

FEMTO = 1e-15
UNIT_WIDTHS = {"3": 8, "2": 4, "1": 2, "0": 1, "t": 1}


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def reset_cell(path, extra=()):
    return write(path, [
        "* lsb_reset, extracted by Magic",
        ".subckt lsb_reset lsb reset_n vss",
        "X0 lsb reset_n vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u",
        "Cw0 lsb reset_n 2e-17",
        "Cw1 lsb vss 1.0e-15",
        *extra,
        ".ends lsb_reset",
    ])


def array_cell(path, vss_ff=4.0, fringe_ff=1.0):
    """Both lsb nodes with 16 ideal units each, 32 MSB units and a quiet load.

    Each LSB plate couples to its lsb node by the same fringe per unit as bit
    9 does to its top plate, so every unit, LSB or MSB, weighs U.
    """
    lines = [".subckt cdac vss top_p top_n lsb_p lsb_n bp9 bp3 bp2 bp1 bp0 bpt"
             " bn9 bn3 bn2 bn1 bn0 bnt"]
    for side in ("p", "n"):
        index = 0
        for bit, count in UNIT_WIDTHS.items():
            for _ in range(count):
                lines.append(f"X{side}{index} lsb_{side} b{side}{bit} cap_cmim w=6u l=6u")
                index += 1
            lines.append(f"C{side}{index} lsb_{side} b{side}{bit} {count * fringe_ff}f")
            index += 1
        for _ in range(32):
            lines.append(f"X{side}{index} top_{side} b{side}9 cap_cmim w=6u l=6u")
            index += 1
        lines.append(f"C{side}{index} top_{side} b{side}9 {32 * fringe_ff}f")
        lines.append(f"C{side}{index + 1} lsb_{side} vss {vss_ff}f")
    lines.append(".ends cdac")
    return write(path, lines)


# -----------------------------------------------------------------------------
# Drawn reset cell
# -----------------------------------------------------------------------------

def test_reset_route_and_drain(tmp_path):
    (route, _), (device, _) = lsb_parasitic.read_reset(reset_cell(tmp_path / "r.spice"))
    assert route == pytest.approx(1.02e-15)
    assert device["w"] == pytest.approx(0.3e-6)
    assert device["ad"] == pytest.approx(0.1e-12)
    assert device["pd"] == pytest.approx(1.2e-6)


def test_reset_missing_file_fails(tmp_path):
    with pytest.raises(lsb_parasitic.NetlistError, match="missing"):
        lsb_parasitic.read_reset(tmp_path / "none.spice")


def test_reset_unread_line_fails(tmp_path):
    path = reset_cell(tmp_path / "r.spice", extra=["R0 lsb vss 10"])
    with pytest.raises(lsb_parasitic.NetlistError, match="cannot read"):
        lsb_parasitic.read_reset(path)


def test_reset_without_device_fails(tmp_path):
    path = write(tmp_path / "r.spice", [".subckt lsb_reset lsb reset_n vss",
                                        "Cw1 lsb vss 1e-15", ".ends lsb_reset"])
    with pytest.raises(lsb_parasitic.NetlistError, match="no reset device"):
        lsb_parasitic.read_reset(path)


def test_reset_truncated_fails(tmp_path):
    path = write(tmp_path / "r.spice", [".subckt lsb_reset lsb reset_n vss",
                                        "Cw1 lsb vss 1e-15"])
    with pytest.raises(lsb_parasitic.NetlistError, match="no complete subcircuit"):
        lsb_parasitic.read_reset(path)


# -----------------------------------------------------------------------------
# Classes
# -----------------------------------------------------------------------------

def test_each_other_net_in_its_class(tmp_path):
    path = array_cell(tmp_path / "a.spice")
    couplings, mims = lsb_parasitic.read_extracted(path)
    couplings += [("lsb_p", "top_p", 2e-15, "t"), ("top_n", "lsb_p", 0.5e-15, "t"),
                  ("lsb_p", "bp9", 0.3e-15, "t"), ("bp0", "top_p", 0.6e-15, "t"),
                  ("bp1", "top_n", 0.1e-15, "t")]
    classes, others, unit_fringe = lsb_parasitic.classify(couplings, mims, "p")
    assert classes["parallel"] == pytest.approx(2e-15)
    assert classes["cross"] == pytest.approx(0.5e-15)
    assert classes["lsb_plates"] == pytest.approx(16e-15)
    assert classes["terminator"] == pytest.approx(1e-15)
    assert classes["msb_plates"] == pytest.approx(0.3e-15)
    assert classes["direct"] == pytest.approx(0.5e-15)
    assert others == {"vss": pytest.approx(4e-15)}
    assert unit_fringe == pytest.approx(1e-15)


def test_fifteen_units_count_against_missing_one(tmp_path):
    path = array_cell(tmp_path / "a.spice")
    text = path.read_text().replace("Xp0 lsb_p bp3 cap_cmim w=6u l=6u\n", "")
    path.write_text(text)
    couplings, mims = lsb_parasitic.read_extracted(path)
    with pytest.raises(lsb_parasitic.NetlistError, match="15 LSB units"):
        lsb_parasitic.classify(couplings, mims, "p")


# -----------------------------------------------------------------------------
# Bridge
# -----------------------------------------------------------------------------

def test_bridge_is_sixteen_units_and_cp_over_fifteen(tmp_path):
    # With equal units and no coupling onto the top plate, the script's bridge
    # X C_LT / (S15 - X) reduces to the plan's (16 U + Cp) / 15, and Cp is the
    # quiet load, the route and the drain.
    array = array_cell(tmp_path / "a.spice")
    reset = reset_cell(tmp_path / "r.spice")
    result = subprocess.run([sys.executable, str(SCRIPT), str(array), "--reset", str(reset),
                             "--parameters", str(KIT_PARAMETERS)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    unit = float(re.search(r"unit U\s+([0-9.]+) fF", result.stdout).group(1))
    drain = float(re.search(r"reset drain\s+([0-9.]+) fF", result.stdout).group(1))
    parasitic = float(re.search(r"Cp = C_LT - 16 U\s+([0-9.]+) fF", result.stdout).group(1))
    bridge = float(re.search(r"bridge Cb\s+([0-9.]+) fF", result.stdout).group(1))
    assert 0.1 < drain < 0.5
    assert parasitic == pytest.approx(4.0 + 1.02 + drain, abs=0.002)
    assert bridge == pytest.approx((16 * unit + parasitic) / 15, abs=0.002)


def test_missing_array_fails_with_message(tmp_path):
    reset = reset_cell(tmp_path / "r.spice")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             "--reset", str(reset), "--parameters", str(KIT_PARAMETERS)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


# -----------------------------------------------------------------------------
# Each MSB unit's coupling onto its own top plate
# -----------------------------------------------------------------------------

MSB_UNITS = {"9": 31, "8": 16, "7": 8, "6": 4, "5": 2, "r": 1, "4": 1, "e": 1}


def units_cell(path, rim=None, track=None, bus_ff=0.32, drop=(), extra=()):
    """cdac_units with every plate coupling 0.688 fF onto its top plate, each
    track 0.001 fF and each bus bus_ff in all, changed by rim and track."""
    rim = rim or {}
    track = track or {}
    lines = [".subckt cdac_units vss top_p top_n"]
    index = 0
    for side in ("p", "n"):
        for bit, count in MSB_UNITS.items():
            for k in range(count):
                name = f"{side}{bit}_{k:02d}"
                if name in drop:
                    continue
                lines.append(f"X{index} top_{side} u{name} cap_cmim w=6u l=6u")
                lines.append(f"Cu{index} u{name} top_{side} {rim.get(name, 0.688)}f")
                lines.append(f"Ct{index} t{name} top_{side} {track.get(name, 0.001)}f")
                index += 1
            lines.append(f"Cb{side}{bit} b{side}{bit} top_{side} {bus_ff}f")
    lines += [*extra, ".ends cdac_units"]
    return write(path, lines)


def run_units(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--units", str(path)],
                          capture_output=True, text=True)


def figure(text, name):
    return float(re.search(rf"^{name} = ([-0-9.]+)$", text, re.M).group(1))


def test_unit_parts_and_spread(tmp_path):
    path = units_cell(tmp_path / "u.spice", rim={"p9_05": 0.700}, track={"n5_01": 0.011})
    result = run_units(path)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: [float(v) for v in line.split()[1:]]
            for line in result.stdout.splitlines() if re.match(r"u[pn][0-9er]_", line)}
    assert len(rows) == 128
    assert rows["up9_05"] == pytest.approx([0.700, 0.001, 0.32 / 31, 0.701 + 0.32 / 31, 0.0],
                                           abs=1e-4)
    assert rows["un5_01"] == pytest.approx([0.688, 0.011, 0.16, 0.859, 0.0])
    assert rows["up4_00"][2] == pytest.approx(0.32)
    assert rows["upr_00"][2] == pytest.approx(0.32)
    # bit 4's and r's one unit take their whole bus, bit 9's units a 31st each
    assert figure(result.stdout, "unit_spread_ff") == pytest.approx(1.009 - 0.689 - 0.32 / 31,
                                                                    abs=1e-4)


@pytest.mark.parametrize("high", ["p9_00", "n4_00"])
def test_spread_takes_highest_and_lowest_in_any_order(tmp_path, high):
    low = "n4_00" if high == "p9_00" else "p9_00"
    path = units_cell(tmp_path / "u.spice", bus_ff=0.0,
                      rim={high: 0.700, low: 0.650})
    result = run_units(path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unit_spread_ff") == pytest.approx(0.050, abs=1e-4)


def test_cross_coupling_reported(tmp_path):
    path = units_cell(tmp_path / "u.spice", extra=["Cx up8_03 top_n 0.0097f"])
    result = run_units(path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unit_cross_ff") == pytest.approx(0.0097, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("missing", "file is missing"),
    ("truncated", "truncated"),
    ("garbled", "is not a value"),
    ("unit_gone", "units missing from the extraction"),
    ("no_rim", "cannot be classified"),
    ("no_track", "has no track"),
    ("wrong_top", "not top_p"),
    ("stranger", "no MSB or E unit"),
])
def test_unit_input_that_cannot_be_read_fails(tmp_path, case, message):
    path = tmp_path / "u.spice"
    if case == "missing":
        path = tmp_path / "none.spice"
    elif case == "unit_gone":
        units_cell(path, drop=("p9_30",))
    elif case == "stranger":
        units_cell(path, extra=["X999 top_p up9_40 cap_cmim w=6u l=6u"])
    else:
        units_cell(path)
        text = path.read_text()
        text = {
            "truncated": text.replace(".ends cdac_units\n", ""),
            "garbled":   text.replace("Cu3 up9_03 top_p 0.688f", "Cu3 up9_03 top_p 0.6#8f"),
            "no_rim":    text.replace("Cu3 up9_03 top_p 0.688f", "Cu3 up9_03 vss 0.688f"),
            "no_track":  text.replace("Ct3 tp9_03 top_p 0.001f\n", ""),
            "wrong_top": text.replace("X3 top_p up9_03", "X3 top_n up9_03"),
        }[case]
        path.write_text(text)
    result = run_units(path)
    assert result.returncode == 1
    assert message in result.stderr
    assert "unit_spread_ff" not in result.stdout
