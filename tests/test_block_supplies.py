# =============================================================================
# test_block_supplies.py    Sensed supplies of the top-level copy
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from block_supplies import split  # noqa: E402

TOP = """* top
.subckt cuyo_split vdd vss vref in out
Xone vdd vss in mid first
Xtwo mid out vss vref
+ vdd second
Xwire mid vss cparasitic c=5f
.ends cuyo_split
"""


def test_every_supply_pin_gets_its_own_source():
    text, sensed = split(TOP)
    assert sensed == {"vdd": ["one", "two"], "vref": ["two"]}
    assert "Xone vdd_one vss in mid first" in text
    assert "+ vdd_two second" in text
    assert "Vsense_vdd_one vdd vdd_one 0" in text
    assert "Vsense_vref_two vref vref_two 0" in text
    assert "Xwire mid vss cparasitic c=5f" in text


def test_ports_are_kept():
    text, _ = split(TOP)
    assert text.splitlines()[0] == ".subckt cuyo_split vdd vss vref in out"
    assert text.rstrip().endswith(".ends cuyo_split")


def test_missing_subcircuit_is_refused():
    with pytest.raises(ValueError, match="no .subckt cuyo_split"):
        split(TOP.replace("cuyo_split", "other"))


def test_subcircuit_without_supply_is_refused():
    with pytest.raises(ValueError, match="no block"):
        split(".subckt cuyo_split a b\nXone a b thing\n.ends\n")


def test_product_top_level_splits_every_block(tmp_path):
    output = tmp_path / "blocks.spice"
    result = subprocess.run([sys.executable, ROOT / "scripts/block_supplies.py",
                             ROOT / "spice/cuyo_split.spice", output],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vdd: sampler driver bias preamp latch vdd_bank" in result.stdout
    assert "vdd_d: register register_bank" in result.stdout
    assert "vref: driver bias vref_bank" in result.stdout


def test_missing_file_fails_with_its_name(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "scripts/block_supplies.py",
                             tmp_path / "none.spice", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.spice" in result.stderr
