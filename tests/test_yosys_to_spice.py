# =============================================================================
# test_yosys_to_spice.py    Register netlist as a SPICE subcircuit
# =============================================================================

import json
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/yosys_to_spice.py"

KIT = """.subckt cell_inv Y A VDD VSS
.ends
.subckt cell_buf X A VDD VSS
.ends
"""


def netlist(tmp_path):
    """A top with its ports in routed order: out before the input vector."""
    cells = {
        "cell_inv": {"ports": {"A": {"direction": "input", "bits": [2]},
                               "Y": {"direction": "output", "bits": [3]}}},
        "cell_buf": {"ports": {"A": {"direction": "input", "bits": [2]},
                               "X": {"direction": "output", "bits": [3]}}},
    }
    top = {
        "ports": {
            "out":  {"direction": "output", "bits": [4]},
            "data": {"direction": "input", "bits": [5, 6]},
        },
        "netnames": {},
        "cells": {
            "buffer": {"type": "cell_buf", "connections": {"A": [5], "X": [4]}},
            "load":   {"type": "cell_inv", "connections": {"A": [6]}},
        },
    }
    path = tmp_path / "top.json"
    path.write_text(json.dumps({"modules": {"top": top, **cells}}))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return path, kit


def convert(tmp_path, *options):
    path, kit = netlist(tmp_path)
    output = tmp_path / "top.spice"
    result = subprocess.run([sys.executable, SCRIPT, path, kit, output, "--top", "top",
                             "--prefix", "data=d", *options], capture_output=True, text=True)
    return result, output


def subckt_line(text):
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith(".subckt"))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_ports_in_the_given_order(tmp_path):
    result, output = convert(tmp_path, "--ports", "data out")
    assert result.returncode == 0, result.stderr
    assert subckt_line(output.read_text()) == [".subckt", "top", "d1", "d0", "out", "vdd", "vss"]


def test_ports_in_the_netlist_order_by_default(tmp_path):
    result, output = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    assert subckt_line(output.read_text())[2:5] == ["out", "d1", "d0"]


def test_port_list_that_misses_a_port_is_refused(tmp_path):
    result, _ = convert(tmp_path, "--ports", "data")
    assert result.returncode != 0
    assert "does not match the ports of top" in result.stderr


def test_open_output_gets_its_own_net(tmp_path):
    result, output = convert(tmp_path, "--ports", "data out")
    assert result.returncode == 0, result.stderr
    load = [line for line in output.read_text().splitlines() if line.endswith("cell_inv")]
    assert load and load[0].split()[1].startswith("open")


def test_open_input_is_refused(tmp_path):
    path, kit = netlist(tmp_path)
    data = json.loads(path.read_text())
    del data["modules"]["top"]["cells"]["load"]["connections"]["A"]
    data["modules"]["top"]["cells"]["load"]["connections"]["Y"] = [6]
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, SCRIPT, path, kit, tmp_path / "out.spice",
                             "--top", "top"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "pin A of cell_inv is not connected" in result.stderr


def test_one_bit_port_renamed(tmp_path):
    result, output = convert(tmp_path, "--ports", "data out", "--rename", "out=q")
    assert result.returncode == 0, result.stderr
    assert subckt_line(output.read_text()) == [".subckt", "top", "d1", "d0", "q", "vdd", "vss"]


@pytest.mark.parametrize("rename, message", [
    ("data=x", "--rename data: not a one-bit port"),
    ("carry=c", "--rename carry: no such port"),
])
def test_rename_that_cannot_apply_is_refused(tmp_path, rename, message):
    result, _ = convert(tmp_path, "--rename", rename)
    assert result.returncode != 0
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Register views
# ----------------------------------------------------------------------------

# Ports of the routed register in the order that its netlist lists them
ROUTED_PORTS = [("clk", "input", 1), ("comp", "input", 1), ("conv", "output", 1),
                ("r", "output", 1), ("rst_n", "input", 1), ("sample", "output", 1),
                ("sample_top", "output", 1), ("valid", "output", 1),
                ("bits", "output", 10), ("data", "output", 10)]


def flow_options():
    """Options that the cell netlist rule of flow/flow.mk gives the script,
    less the routed parasitics, which only the flow writes."""
    text = (ROOT / "flow/flow.mk").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        if "scripts/yosys_to_spice.py $<" in line:
            options = shlex.split(line.split("$@", 1)[1])
            if "--spef" in options:
                at = options.index("--spef")
                del options[at:at + 2]
            return options
    raise AssertionError("flow/flow.mk runs no scripts/yosys_to_spice.py")


def test_cell_netlist_pins_match_the_cosimulation_view(tmp_path):
    # Instances connect to the register by position, so both views must
    # list the same pins in the same order.
    ports = {}
    bit = 2
    for name, direction, width in ROUTED_PORTS:
        ports[name] = {"direction": direction, "bits": list(range(bit, bit + width))}
        bit += width
    path = tmp_path / "sar_register.json"
    path.write_text(json.dumps({"modules": {"sar_register": {
        "ports": ports, "netnames": {}, "cells": {}}}}))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    output = tmp_path / "cells.spice"

    result = subprocess.run([sys.executable, SCRIPT, path, kit, output, *flow_options()],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    cosim = (ROOT / "spice/sar_register_cosim.spice").read_text()
    assert subckt_line(output.read_text()) == subckt_line(cosim)


# -----------------------------------------------------------------------------
# Routed wire loads
# -----------------------------------------------------------------------------

SPEF = """*SPEF "IEEE 1481-1998"
*T_UNIT 1 NS
*C_UNIT 1 PF
*NAME_MAP
*1 out
*2 data\\[1\\]
*PORTS
out O
*D_NET *1 0.002
*CONN
*END
*D_NET *2 0.001
*CONN
*END
"""


def convert_with_spef(tmp_path, spef_text):
    path, kit = netlist(tmp_path)
    design = json.loads(path.read_text())
    design["modules"]["top"]["netnames"] = {"out": {"bits": [4]}, "data": {"bits": [5, 6]}}
    path.write_text(json.dumps(design))
    spef = tmp_path / "top.spef"
    spef.write_text(spef_text)
    output = tmp_path / "top.spice"
    result = subprocess.run([sys.executable, SCRIPT, path, kit, output, "--top", "top",
                             "--prefix", "data=d", "--spef", spef],
                            capture_output=True, text=True)
    return result, output


def test_spef_totals_become_capacitors_to_vss(tmp_path):
    result, output = convert_with_spef(tmp_path, SPEF)
    assert result.returncode == 0, result.stderr
    wires = sorted(line.split()[1:] for line in output.read_text().splitlines()
                   if line.startswith("cwire"))
    assert wires == [["d1", "vss", "1.0000e-15"], ["out", "vss", "2.0000e-15"]]


@pytest.mark.parametrize("change, message", [
    (("*2 data\\[1\\]", "*2 other"), "net other is not in the netlist"),
    (("*C_UNIT 1 PF\n", ""), "no *C_UNIT line"),
    (("*D_NET *2 0.001", "*D_NET *2 lots"), "capacitance lots of net data[1]"),
])
def test_bad_spef_fails_with_its_reason(tmp_path, change, message):
    result, output = convert_with_spef(tmp_path, SPEF.replace(*change))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
