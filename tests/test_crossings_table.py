# =============================================================================
# test_crossings_table.py    Crossing table from made-up sim output
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
from crossings_table import build_table, main

CORNERS = ["hot_low", "cold_fast"]
BENCHES = ["sampler_tracking", "comp_offset"]
HEADER  = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
           "|---|---|---|---|---|---|---|---|\n")

# -----------------------------------------------------------------------------
# Made-up runs in the shape that signoff sim leaves
# -----------------------------------------------------------------------------

LOGS = {
    ("hot_low", "sampler_tracking"): [
        "sampler_tracking hot_low: tau_ns=0.0912, tau_spread_ns=0.0634, tau_source_ns=2.81, "
        "edge=1.6675e-08..6.355e-08, level=0..1.14",
        "row tg_tau, met on the schematic: 0.0912 ns (at most 0.4) at hot_low",
        "row tg_tau_spread, met on the schematic: 0.0634 ns (at most 0.28) at hot_low",
    ],
    ("cold_fast", "sampler_tracking"): [
        "sampler_tracking cold_fast: tau_ns=0.213, tau_spread_ns=0.297, tau_source_ns=2.47, "
        "edge=1.7e-08..6.4e-08, level=0..1.26",
        "row tg_tau, met on the schematic: 0.213 ns (at most 0.4) at cold_fast",
        "row tg_tau_spread, missed on the schematic: 0.297 ns (at most 0.28) at cold_fast",
    ],
    ("hot_low", "comp_offset"): [
        "comp_offset hot_low mismatch: offset_mv=-0.5512..0.1203(sigma 0.474), "
        "decision_ns=1.61..1.63(sigma 0.0141)",
        "row comparator_offset, met on the schematic: -1.8372 mV (at least -5, at most 5) at hot_low, "
        "3sigma of 2 samples; 2 values from -1.8372 to 1.4063",
        "row comparator_offset_stretch, met on the schematic: -1.8372 mV (at least -3.5, at most 3.5) "
        "at hot_low, "
        "3sigma of 2 samples; 2 values from -1.8372 to 1.4063",
    ],
    ("cold_fast", "comp_offset"): [
        "comp_offset cold_fast mismatch: offset_mv=0.3105..1.2741(sigma 0.681), "
        "decision_ns=2.31..2.34(sigma 0.0212)",
        "row comparator_offset, met on the schematic: 2.8361 mV (at least -5, at most 5) at cold_fast, "
        "3sigma of 2 samples; 2 values from -1.2638 to 2.8361",
        "row comparator_offset_stretch, met on the schematic: 2.8361 mV (at least -3.5, at most 3.5) "
        "at cold_fast, "
        "3sigma of 2 samples; 2 values from -1.2638 to 2.8361",
    ],
}

TABLES = {
    ("hot_low", "sampler_tracking"): [
        "| time constant | at most 0.4 | 0.0912 | ns | hot_low | 0.0912 | 0.0912 | met on the schematic |",
        "| its spread | at most 0.28 | 0.0634 | ns | hot_low | 0.0634 | 0.0634 | met on the schematic |",
    ],
    ("cold_fast", "sampler_tracking"): [
        "| time constant | at most 0.4 | 0.213 | ns | cold_fast | 0.213 | 0.213 | met on the schematic |",
        "| its spread | at most 0.28 | 0.297 | ns | cold_fast | 0.297 | 0.297 | missed on the schematic |",
    ],
    ("hot_low", "comp_offset"): [
        "| offset, \\|mean\\| + 3 sigma | at least -5, at most 5 | -1.8372 | mV "
        "| hot_low, 3sigma of 2 samples "
        "| -1.8372 | 1.4063 | met on the schematic |",
        "| offset, stretch | at least -3.5, at most 3.5 | -1.8372 | mV | hot_low, 3sigma of 2 samples "
        "| -1.8372 | 1.4063 | met on the schematic (stretch) |",
    ],
    ("cold_fast", "comp_offset"): [
        "| offset, \\|mean\\| + 3 sigma | at least -5, at most 5 | 2.8361 | mV "
        "| cold_fast, 3sigma of 2 samples "
        "| -1.2638 | 2.8361 | met on the schematic |",
        "| offset, stretch | at least -3.5, at most 3.5 | 2.8361 | mV | cold_fast, 3sigma of 2 samples "
        "| -1.2638 | 2.8361 | met on the schematic (stretch) |",
    ],
}

BLOCKS = {"sampler_tracking": "sampler, cdac, bias", "comp_offset": "bias, preamp, latch"}


def write_runs(root, logs=LOGS, tables=TABLES):
    for (corner, bench), lines in logs.items():
        folder = root / corner
        (folder / bench / "spec").mkdir(parents=True, exist_ok=True)
        end = f"Not a sign-off. Schematic of {BLOCKS[bench]}; runs in {folder / bench / 'spec'}"
        (folder / f"{bench}.log").write_text("\n".join(lines + [end]) + "\n")
        rows = "".join(line + "\n" for line in tables[corner, bench])
        (folder / bench / "spec" / "table.md").write_text(HEADER + rows)
    return root


def run_main(root, capsys):
    output = root / "table.md"
    status = main([str(root), str(output), "--run", "a test run",
                   "--corners", *CORNERS, "--benches", *BENCHES])
    return status, output.read_text(), capsys.readouterr().err


# -----------------------------------------------------------------------------
# Complete runs
# -----------------------------------------------------------------------------

def test_known_table(tmp_path, capsys):
    status, text, errors = run_main(write_runs(tmp_path), capsys)
    assert status == 0 and errors == ""
    assert text.startswith("The table below holds the figures and row verdicts that signoff sim printed "
                           "for a test run, one column for each crossing. "
                           "Blocks simulated from their schematic: sampler, cdac, bias, preamp, latch.\n\n"
                           "This file was written by scripts/crossings_table.py from the run's logs.\n")
    assert "| Figure or row | Limit | hot_low | cold_fast |\n|---|---|---|---|\n" in text
    assert "| sampler_tracking.tau_ns | | 0.0912 | 0.213 |" in text
    assert "| sampler_tracking.tau_source_ns | | 2.81 | 2.47 |" in text
    assert "| sampler_tracking.edge | | 1.6675e-08..6.355e-08 | 1.7e-08..6.4e-08 |" in text
    assert "| sampler_tracking.level | | 0..1.14 | 0..1.26 |" in text
    assert ("| comp_offset.offset_mv | | -0.5512..0.1203 (sigma 0.474) "
            "| 0.3105..1.2741 (sigma 0.681) |") in text
    assert ("| row comparator_offset | at least -5, at most 5 "
            "| -1.8372 mV (3sigma of 2 samples), met on the schematic "
            "| 2.8361 mV (3sigma of 2 samples), met on the schematic |") in text
    assert "no result" not in text


def test_missed_row_is_shown_as_given(tmp_path, capsys):
    status, text, _ = run_main(write_runs(tmp_path), capsys)
    assert ("| row tg_tau_spread | at most 0.28 | 0.0634 ns, met on the schematic "
            "| 0.297 ns, missed on the schematic |") in text
    assert ("| row comparator_offset_stretch | at least -3.5, at most 3.5 "
            "| -1.8372 mV (3sigma of 2 samples), met on the schematic (stretch) |") in text
    assert status == 0


# -----------------------------------------------------------------------------
# Runs that gave no result
# -----------------------------------------------------------------------------

def test_missing_run_fails_after_writing_table(tmp_path, capsys):
    root = write_runs(tmp_path)
    (root / "cold_fast" / "comp_offset.log").unlink()
    status, text, errors = run_main(root, capsys)
    assert status == 1
    assert "| comp_offset.offset_mv | | -0.5512..0.1203 (sigma 0.474) | failed (1) |" in text
    assert "| row comparator_offset | at least -5, at most 5 | -1.8372 mV" in text
    assert f"1. {root}/cold_fast/comp_offset.log: missing" in text
    assert f"error: {root}/cold_fast/comp_offset.log: missing" in errors


def test_run_missing_at_every_crossing(tmp_path, capsys):
    root = write_runs(tmp_path)
    for corner in CORNERS:
        (root / corner / "sampler_tracking.log").unlink()
    status, text, _ = run_main(root, capsys)
    assert status == 1
    assert "| sampler_tracking | | failed (1) | failed (2) |" in text


def test_failed_sim_shows_its_reason(tmp_path, capsys):
    logs = dict(LOGS)
    tables = dict(TABLES)
    reason = "2 of 2 runs failed: timestep too small; see build/run.log"
    logs["cold_fast", "comp_offset"] = [
        f"comp_offset cold_fast mismatch: {reason}",
        f"row comparator_offset, not measured: 2 of 2 runs gave no value: {reason}",
        f"row comparator_offset_stretch, not measured: 2 of 2 runs gave no value: {reason}",
    ]
    tables["cold_fast", "comp_offset"] = [
        "| offset | at least -5, at most 5 |  | mV |  |  |  | not measured |",
        "| offset, stretch | at least -3.5, at most 3.5 |  | mV |  |  |  | not measured (stretch) |",
    ]
    status, text, _ = run_main(write_runs(tmp_path, logs, tables), capsys)
    assert status == 1
    assert "| row comparator_offset | at least -5, at most 5 | -1.8372 mV (3sigma of 2 samples), " \
           "met on the schematic | failed (1) |" in text
    assert f"1. {tmp_path}/cold_fast/comp_offset.log:1: {reason}" in text


def test_absent_figure_and_unmeasured_row(tmp_path, capsys):
    logs = dict(LOGS)
    tables = dict(TABLES)
    logs["hot_low", "sampler_tracking"] = [
        "sampler_tracking hot_low: tau_spread_ns=0.0634, tau_source_ns=none, edge=1.6675e-08..6.355e-08, level=0..1.14",
        "row tg_tau, not measured: 1 of 1 runs gave no value: the measure tau found nothing",
        "row tg_tau_spread, met on the schematic: 0.0634 ns (at most 0.28) at hot_low",
    ]
    tables["hot_low", "sampler_tracking"] = [
        "| time constant | at most 0.4 |  | ns |  |  |  | not measured |",
        TABLES["hot_low", "sampler_tracking"][1],
    ]
    status, text, _ = run_main(write_runs(tmp_path, logs, tables), capsys)
    log = tmp_path / "hot_low" / "sampler_tracking.log"
    assert status == 1
    assert "| sampler_tracking.tau_source_ns | | none (1) | 2.47 |" in text
    assert "| sampler_tracking.tau_ns | | absent (2) | 0.213 |" in text
    assert "| row tg_tau | at most 0.4 | not measured (3) | 0.213 ns, met on the schematic |" in text
    assert f"2. {log}: no figure tau_ns" in text
    assert f"3. {log}: row tg_tau not measured" in text


# -----------------------------------------------------------------------------
# Garbled and cut-off files
# -----------------------------------------------------------------------------

def test_garbled_log_names_file_and_line(tmp_path, capsys):
    logs = dict(LOGS)
    logs["cold_fast", "sampler_tracking"] = [
        LOGS["cold_fast", "sampler_tracking"][0],
        "row tg_tau met 0.213",
        LOGS["cold_fast", "sampler_tracking"][2],
    ]
    status, text, errors = run_main(write_runs(tmp_path, logs), capsys)
    assert status == 1
    assert "| sampler_tracking.tau_ns | | 0.0912 | failed (1) |" in text
    log = tmp_path / "cold_fast" / "sampler_tracking.log"
    assert f"error: {log}:2: unreadable line: 'row tg_tau met 0.213'" in errors


def test_garbled_figures_name_file_and_line(tmp_path, capsys):
    logs = dict(LOGS)
    logs["hot_low", "comp_offset"] = [
        "comp_offset hot_low mismatch: offset_mv=-0.55x..0.12(sigma 0.47), decision_ns=1.61",
        *LOGS["hot_low", "comp_offset"][1:],
    ]
    status, _, errors = run_main(write_runs(tmp_path, logs), capsys)
    assert status == 1
    assert f"{tmp_path}/hot_low/comp_offset.log:1: garbled figures" in errors


def test_garbled_row_table_names_file_and_line(tmp_path, capsys):
    tables = dict(TABLES)
    tables["hot_low", "comp_offset"] = [
        TABLES["hot_low", "comp_offset"][0],
        "| offset, stretch | at least -3.5 |",
    ]
    status, _, errors = run_main(write_runs(tmp_path, tables=tables), capsys)
    assert status == 1
    assert f"{tmp_path}/hot_low/comp_offset/spec/table.md:4: garbled row" in errors


def test_row_table_that_disagrees_with_log(tmp_path, capsys):
    tables = dict(TABLES)
    tables["cold_fast", "sampler_tracking"] = list(reversed(TABLES["cold_fast", "sampler_tracking"]))
    status, _, errors = run_main(write_runs(tmp_path, tables=tables), capsys)
    assert status == 1
    assert f"{tmp_path}/cold_fast/sampler_tracking.log:2: row tg_tau is met" in errors


def test_cut_off_log_fails(tmp_path, capsys):
    root = write_runs(tmp_path)
    path = root / "hot_low" / "comp_offset.log"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    status, _, errors = run_main(root, capsys)
    assert status == 1
    assert f"{path}: ends before signoff sim finished" in errors


def test_crash_fails(tmp_path, capsys):
    root = write_runs(tmp_path)
    path = root / "cold_fast" / "comp_offset.log"
    path.write_text("Traceback (most recent call last):\n  File \"signoff\", line 1\nKeyError: 'vref'\n")
    status, text, errors = run_main(root, capsys)
    assert status == 1
    assert "| comp_offset.decision_ns | | 1.61..1.63 (sigma 0.0141) | failed (1) |" in text
    assert f"{path}:1: unreadable line" in errors


def test_notes_are_kept(tmp_path, capsys):
    logs = dict(LOGS)
    note = "note: tau_source_ns is not held by any row"
    logs["hot_low", "sampler_tracking"] = [note] + LOGS["hot_low", "sampler_tracking"]
    status, text, _ = run_main(write_runs(tmp_path, logs), capsys)
    assert status == 0
    assert "- sampler_tracking at hot_low: tau_source_ns is not held by any row" in text


def test_table_without_runs_directly(tmp_path):
    text, problems = build_table(tmp_path, ["hot_low"], ["comp_offset"], "nothing")
    assert "| comp_offset | | failed (1) |" in text
    assert problems == [f"{tmp_path}/hot_low/comp_offset.log: missing"]


# -----------------------------------------------------------------------------
# Rows over samples and at nominal matching in one bench
# -----------------------------------------------------------------------------

NOMINAL = {corner: f"comp_offset {corner}: offset_mv=0.0123, decision_ns=1.62" for corner in CORNERS}


def test_nominal_summary_beside_mismatch_in_either_order(tmp_path, capsys):
    for ahead in (False, True):
        logs = dict(LOGS)
        for corner in CORNERS:
            first, *rows = LOGS[corner, "comp_offset"]
            pair = [NOMINAL[corner], first] if ahead else [first, NOMINAL[corner]]
            logs[corner, "comp_offset"] = [*pair, *rows]
        status, text, errors = run_main(write_runs(tmp_path / str(ahead), logs), capsys)
        assert status == 0, errors
        assert "| comp_offset.offset_mv (nominal) | | 0.0123 | 0.0123 |" in text
        assert "| comp_offset.offset_mv | | -0.5512..0.1203 (sigma 0.474) |" in text


def test_two_summaries_of_one_kind_fail(tmp_path, capsys):
    logs = dict(LOGS)
    logs["hot_low", "comp_offset"] = [NOMINAL["hot_low"], NOMINAL["hot_low"],
                                      *LOGS["hot_low", "comp_offset"][1:]]
    status, _, errors = run_main(write_runs(tmp_path, logs), capsys)
    assert status == 1
    assert f"{tmp_path}/hot_low/comp_offset.log:2: second summary of comp_offset at hot_low" in errors
