# =============================================================================
# test_crossings_table.py    Crossing table from made-up sim output
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
from crossings_table import CrossingError, build_table, main

CORNERS = ["hot", "cold"]
BENCHES = ["sampler_tracking", "comp_offset"]

CONFIG = """
include = "limits.toml"

[[spec]]
name   = "tg_tau"
figure = "sampler_tracking.tau_ns"
max    = 0.4
unit   = "ns"
"""

LIMITS = """
[[spec]]
name      = "comparator_offset"
figure    = "comp_offset.offset_mv"
min       = -5.0
max       = 5.0
unit      = "mV"
statistic = "3sigma"

[[spec]]
name    = "comparator_offset_stretch"
figure  = "comp_offset.offset_mv"
min     = -3.5
max     = 3.5
stretch = true
"""

LOGS = {
    ("hot", "sampler_tracking"): [
        "sampler_tracking hot: tau_ns=0.089537, tau_spread_ns=0.060177",
        "row tg_tau, met on the schematic: 0.0895367 ns (at most 0.4) at hot",
    ],
    ("cold", "sampler_tracking"): [
        "sampler_tracking cold: tau_ns=0.52, tau_spread_ns=0.31",
        "row tg_tau, missed on the schematic: 0.52 ns (at most 0.4) at cold",
    ],
    ("hot", "comp_offset"): [
        "comp_offset hot mismatch: offset_mv=-0.71289..0.029297(sigma 0.525), decision_ns=1.5966",
        "row comparator_offset, met on the schematic: -1.916215 mV (at least -5, at most 5) at hot, "
        "3sigma of 2 samples; 2 values from -1.9162 to 1.2326",
        "row comparator_offset_stretch, met on the schematic: -1.916215 mV (at least -3.5, at most 3.5) "
        "at hot, 3sigma of 2 samples; 2 values from -1.9162 to 1.2326",
    ],
    ("cold", "comp_offset"): [
        "comp_offset cold mismatch: offset_mv=1.1..2.3(sigma 0.85), decision_ns=2.25",
        "row comparator_offset, met on the schematic: 4.85 mV (at least -5, at most 5) at cold, "
        "3sigma of 2 samples; 2 values from -1.45 to 4.85",
        "row comparator_offset_stretch, missed on the schematic: 4.85 mV (at least -3.5, at most 3.5) "
        "at cold, 3sigma of 2 samples; 2 values from -1.45 to 4.85, 1 outside",
    ],
}

END = "Not a sign-off. Schematic of sampler, cdac, bias; runs in build/spec"


def write_results(root, logs=LOGS):
    (root / "config.toml").write_text(CONFIG)
    (root / "limits.toml").write_text(LIMITS)
    for (corner, bench), lines in logs.items():
        folder = root / "runs" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{bench}.log").write_text("\n".join(lines + [END]) + "\n")
    return root / "runs"


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_known_table(tmp_path):
    text, problems = build_table(write_results(tmp_path), "config.toml", CORNERS, BENCHES, tmp_path)
    assert problems == []
    assert "Figures from make crossings on the schematic array." in text
    assert "| Figure | Row and limit | hot | cold |" in text
    assert "| sampler_tracking.tau_ns | tg_tau: at most 0.4 ns | 0.08954 | **0.52** missed |" in text
    assert "| sampler_tracking.tau_spread_ns |  | 0.060177 | 0.31 |" in text
    assert ("| comp_offset.offset_mv | comparator_offset: -5 to 5 mV, 3sigma | -1.916 | 4.85 |") in text
    assert "| comp_offset.decision_ns |  | 1.5966 | 2.25 |" in text


def test_missed_row_shows_in_either_order(tmp_path):
    rows = "\n[[spec]]\nname = \"tg_tau_copy\"\nfigure = \"sampler_tracking.tau_ns\"\nmax = 0.5\n"
    logs = dict(LOGS)
    for first, second in [("met", "missed"), ("missed", "met")]:
        logs["hot", "sampler_tracking"] = [
            "sampler_tracking hot: tau_ns=0.45, tau_spread_ns=0.06",
            f"row tg_tau, {first} on the schematic: 0.45 ns (at most 0.4) at hot",
            f"row tg_tau_copy, {second} on the schematic: 0.45 (at most 0.5) at hot",
        ]
        logs["cold", "sampler_tracking"] = LOGS["cold", "sampler_tracking"] + [
            "row tg_tau_copy, missed on the schematic: 0.52 (at most 0.5) at cold",
        ]
        runs = write_results(tmp_path, logs)
        (tmp_path / "config.toml").write_text(CONFIG + rows)
        text, _ = build_table(runs, "config.toml", CORNERS, BENCHES, tmp_path)
        assert "| **0.45** missed | **0.52** missed |" in text


def test_failed_run_is_marked_and_reported(tmp_path):
    logs = dict(LOGS)
    logs["cold", "comp_offset"] = [
        "comp_offset cold mismatch: 2 of 2 runs failed: timestep too small; see build/run.log",
        "row comparator_offset, not measured: 2 of 2 runs gave no value: timestep too small",
        "row comparator_offset_stretch, not measured: 2 of 2 runs gave no value: timestep too small",
    ]
    text, problems = build_table(write_results(tmp_path, logs), "config.toml", CORNERS, BENCHES, tmp_path)
    assert "| comp_offset.offset_mv | comparator_offset: -5 to 5 mV, 3sigma | -1.916 | run failed |" in text
    assert len(problems) == 2
    assert all("cold/comp_offset.log" in problem for problem in problems)


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_missing_log_names_file(tmp_path):
    runs = write_results(tmp_path)
    (runs / "cold" / "comp_offset.log").unlink()
    with pytest.raises(CrossingError, match=r"cold/comp_offset\.log: missing"):
        build_table(runs, "config.toml", CORNERS, BENCHES, tmp_path)


def test_missing_log_fails_command(tmp_path, monkeypatch, capsys):
    runs = write_results(tmp_path)
    (runs / "hot" / "sampler_tracking.log").unlink()
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "table.md"
    status = main(["runs", str(output), "--config", "config.toml",
                   "--corners", *CORNERS, "--benches", *BENCHES])
    assert status == 1
    assert "hot/sampler_tracking.log: missing" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_figure_names_file_and_line(tmp_path):
    logs = dict(LOGS)
    logs["cold", "sampler_tracking"] = [
        "sampler_tracking cold: tau_ns=0.0x9, tau_spread_ns=0.31",
        "row tg_tau, met on the schematic: 0.09 ns (at most 0.4) at cold",
    ]
    with pytest.raises(CrossingError, match=r"cold/sampler_tracking\.log:1: garbled figures"):
        build_table(write_results(tmp_path, logs), "config.toml", CORNERS, BENCHES, tmp_path)


def test_garbled_row_value_names_file_and_line(tmp_path):
    logs = dict(LOGS)
    logs["hot", "sampler_tracking"] = [
        "sampler_tracking hot: tau_ns=0.089537, tau_spread_ns=0.060177",
        "row tg_tau, met on the schematic: n/a ns (at most 0.4) at hot",
    ]
    with pytest.raises(CrossingError, match=r"hot/sampler_tracking\.log:2: garbled value of row tg_tau"):
        build_table(write_results(tmp_path, logs), "config.toml", CORNERS, BENCHES, tmp_path)


def test_truncated_log_fails(tmp_path):
    runs = write_results(tmp_path)
    path = runs / "hot" / "comp_offset.log"
    path.write_text(path.read_text().replace(END + "\n", ""))
    with pytest.raises(CrossingError, match=r"hot/comp_offset\.log: ends before the sim finished"):
        build_table(runs, "config.toml", CORNERS, BENCHES, tmp_path)


def test_missing_row_line_fails(tmp_path):
    logs = dict(LOGS)
    logs["cold", "sampler_tracking"] = ["sampler_tracking cold: tau_ns=0.52, tau_spread_ns=0.31"]
    with pytest.raises(CrossingError, match=r"cold/sampler_tracking\.log: no line for row tg_tau"):
        build_table(write_results(tmp_path, logs), "config.toml", CORNERS, BENCHES, tmp_path)
