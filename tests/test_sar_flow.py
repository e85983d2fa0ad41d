# =============================================================================
# test_sar_flow.py    Flow figure reader on made-up reports
# =============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "sar_flow_figures.py"
DESIGN = Path("ihp-sg13g2/sar_register/base")

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 96,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 0,
}

CORNER_REPORT = """corner          {corner}
setup_slack_ns  {setup}
setup_start     top_held$_SDFF_PN1_/Q
setup_end       sample_top
hold_slack_ns   {hold}
hold_start      data[8]$_SDFFE_PN0P_/Q
hold_end        data[8]$_SDFFE_PN0P_/D
paths
Startpoint: top_held$_SDFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
"""


# -----------------------------------------------------------------------------
# Made-up flow folder and tools
# -----------------------------------------------------------------------------

def write_flow(work, metrics=None, slow=(0.0649, 0.4559), fast=(0.5825, 0.1936)):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    text = json.dumps(ROUTE_METRICS if metrics is None else metrics, indent=2)
    (logs / "5_2_route.json").write_text(text)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (reports / f"corner_{corner}.rpt").write_text(
            CORNER_REPORT.format(corner=corner, setup=setup, hold=hold))
    return work


def fake_env(tmp_path, tools=("openroad", "yosys"), flow_home=True):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in tools:
        path = bin_dir / tool
        path.write_text("#!/bin/sh\nexit 0\n")
        path.chmod(0o755)
    env = {"PATH": str(bin_dir)}
    if flow_home:
        home = tmp_path / "orfs"
        home.mkdir()
        (home / "Makefile").write_text("")
        env["FLOW_HOME"] = str(home)
    return env


def run_reader(work, env):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)],
                          capture_output=True, text=True, env=env)


def report(work, corner):
    return work / "reports" / DESIGN / f"corner_{corner}.rpt"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# -----------------------------------------------------------------------------
# Good reports
# -----------------------------------------------------------------------------

def test_figures_from_good_reports(tmp_path):
    work = write_flow(tmp_path / "flow")
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "slack_slow_ns = 0.0649",
        "slack_fast_ns = 0.1936",
    ]


def test_violations_add_antenna_nets_and_slack_takes_the_worse(tmp_path):
    metrics = dict(ROUTE_METRICS)
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    work = write_flow(tmp_path / "flow", metrics=metrics,
                      slow=(-0.25, 0.4), fast=(0.5, -0.0125))
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 5",
        "slack_slow_ns = -0.2500",
        "slack_fast_ns = -0.0125",
    ]


# -----------------------------------------------------------------------------
# Faults that must stop the reader
# -----------------------------------------------------------------------------

def test_missing_corner_report(tmp_path):
    work = write_flow(tmp_path / "flow")
    report(work, "fast").unlink()
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{report(work, 'fast')}: report is missing" in result.stderr


def test_missing_route_metrics(tmp_path):
    work = write_flow(tmp_path / "flow")
    (work / "logs" / DESIGN / "5_2_route.json").unlink()
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert "5_2_route.json: report is missing" in result.stderr


def test_missing_hold_line(tmp_path):
    work = write_flow(tmp_path / "flow")
    edit(report(work, "slow"), "hold_slack_ns   0.4559\n", "")
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{report(work, 'slow')}: no hold_slack_ns line" in result.stderr


def test_missing_paths_section(tmp_path):
    work = write_flow(tmp_path / "flow")
    path = report(work, "fast")
    path.write_text(path.read_text().split("paths\n")[0])
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{path}: no paths section" in result.stderr


def test_missing_drc_count(tmp_path):
    metrics = dict(ROUTE_METRICS)
    del metrics["detailedroute__route__drc_errors"]
    work = write_flow(tmp_path / "flow", metrics=metrics)
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert "no detailedroute__route__drc_errors" in result.stderr


def test_garbled_slack(tmp_path):
    work = write_flow(tmp_path / "flow")
    edit(report(work, "slow"), "setup_slack_ns  0.0649", "setup_slack_ns  0.06x9")
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{report(work, 'slow')}:2: setup_slack_ns is '0.06x9'" in result.stderr


def test_slack_that_is_not_finite(tmp_path):
    work = write_flow(tmp_path / "flow", fast=(0.5825, "nan"))
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{report(work, 'fast')}:5: hold_slack_ns is 'nan'" in result.stderr


def test_unreadable_line(tmp_path):
    work = write_flow(tmp_path / "flow")
    edit(report(work, "fast"), "setup_end       sample_top", "setup_end")
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{report(work, 'fast')}:4: cannot read 'setup_end'" in result.stderr


def test_report_of_the_wrong_corner(tmp_path):
    work = write_flow(tmp_path / "flow")
    edit(report(work, "fast"), "corner          fast", "corner          slow")
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert "not a report of corner fast" in result.stderr


@pytest.mark.parametrize("value", ["\"0\"", "-1", "1.5", "true"])
def test_garbled_drc_count(tmp_path, value):
    work = write_flow(tmp_path / "flow")
    path = work / "logs" / DESIGN / "5_2_route.json"
    edit(path, '"detailedroute__route__drc_errors": 0',
         f'"detailedroute__route__drc_errors": {value}')
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{path}:3: detailedroute__route__drc_errors is" in result.stderr


def test_route_metrics_that_are_not_json(tmp_path):
    work = write_flow(tmp_path / "flow")
    path = work / "logs" / DESIGN / "5_2_route.json"
    path.write_text('{\n  "detailedroute__route__drc_errors": 0,\n  oops\n}\n')
    result = run_reader(work, fake_env(tmp_path))
    assert result.returncode != 0
    assert f"{path}:3: not JSON" in result.stderr


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["openroad", "yosys"])
def test_missing_tool(tmp_path, missing):
    work = write_flow(tmp_path / "flow")
    tools = [tool for tool in ("openroad", "yosys") if tool != missing]
    result = run_reader(work, fake_env(tmp_path, tools=tools))
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{missing} is not on PATH" in result.stderr


def test_missing_flow_home(tmp_path):
    work = write_flow(tmp_path / "flow")
    result = run_reader(work, fake_env(tmp_path, flow_home=False))
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


def test_flow_home_without_the_flow(tmp_path):
    work = write_flow(tmp_path / "flow")
    env = fake_env(tmp_path)
    os.remove(Path(env["FLOW_HOME"]) / "Makefile")
    result = run_reader(work, env)
    assert result.returncode != 0
    assert "holds no flow Makefile" in result.stderr
