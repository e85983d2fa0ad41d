#!/usr/bin/env python3
# =============================================================================
# crossings_table.py    Corner crossing runs as one Markdown table
# =============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER  = r"[-+]?(?:\d+(?:\.(?!\.)\d*)?|\.\d+)(?:[eE][-+]?\d+)?"   # "0..1.14" is a range
VALUE   = rf"none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?"
FIGURE  = re.compile(rf"(\w+)=({VALUE})")
FIGURES = re.compile(rf"\w+=(?:{VALUE})(?:, \w+=(?:{VALUE}))*")
ROW     = re.compile(r"row ([\w.+-]+), (met|missed|not measured)(?: on the [^:]+)?: .*")
END     = "Not a sign-off."
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunFailure(Exception):
    pass


@dataclass
class Row:
    name:   str
    limit:  str
    worst:  str
    unit:   str
    where:  str
    status: str


@dataclass
class Run:
    figures:   dict = field(default_factory=dict)
    rows:      dict = field(default_factory=dict)
    schematic: list = field(default_factory=list)
    notes:     list = field(default_factory=list)
    failure:   str  = ""


# -----------------------------------------------------------------------------
# Printed log
# -----------------------------------------------------------------------------

def read_log(path, bench, corner):
    """Figures, printed row lines and end line of one signoff sim."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RunFailure(f"{path}: missing") from None

    run = Run()
    names = []
    summary = re.compile(rf"{re.escape(bench)} {re.escape(corner)}( mismatch)?: (.*)")
    summaries = {}
    finished = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if finished:
            raise RunFailure(f"{where}: line after the end of the run: {line!r}")

        if line.startswith("note: "):
            run.notes.append(line[len("note: "):])

        # A bench with rows over samples and rows at nominal matching prints
        # one summary of each.
        elif match := summary.fullmatch(line):
            kind = "mismatch" if match[1] else "nominal"
            if kind in summaries or run.failure:
                raise RunFailure(f"{where}: second summary of {bench} at {corner}")
            text = match[2]
            if not text:
                raise RunFailure(f"{where}: no figures")
            if FIGURES.fullmatch(text):
                summaries[kind] = dict(FIGURE.findall(text))
            elif re.match(r"\w+=", text):
                raise RunFailure(f"{where}: garbled figures: {text!r}")
            else:
                run.failure = f"{path}:{number}: {text}"

        elif match := ROW.fullmatch(line):
            names.append((match[1], match[2], where))

        elif line.startswith(END):
            found = re.search(r"Schematic of ([^;]*);", line)
            run.schematic = found[1].split(", ") if found else []
            finished = True

        else:
            raise RunFailure(f"{where}: unreadable line: {line!r}")

    # beside the figures over samples, the nominal ones are named apart
    nominal = summaries.get("nominal", {})
    if "mismatch" in summaries:
        nominal = {f"{name} (nominal)": value for name, value in nominal.items()}
    run.figures = {**summaries.get("mismatch", {}), **nominal}

    if not run.figures and not run.failure:
        raise RunFailure(f"{path}: no summary of {bench} at {corner}")
    if not finished:
        raise RunFailure(f"{path}: ends before signoff sim finished")
    return run, names


# -----------------------------------------------------------------------------
# Row table that sim writes
# -----------------------------------------------------------------------------

def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_rows(path):
    """Limit, worst value, unit, where and status of each row, in order."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RunFailure(f"{path}: missing") from None

    if not lines or split_cells(lines[0]) != COLUMNS:
        raise RunFailure(f"{path}:1: not the row table's header")
    if len(lines) < 2 or lines[1] != "|" + "---|" * len(COLUMNS):
        raise RunFailure(f"{path}:2: not the row table's rule")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(COLUMNS):
            raise RunFailure(f"{path}:{number}: garbled row: {line!r}")
        rows.append(cells)
    return rows


def read_run(results, corner, bench):
    """One run, or the reason that it gave nothing to show."""
    log = results / corner / f"{bench}.log"
    try:
        run, names = read_log(log, bench, corner)
        table = results / corner / bench / "spec" / "table.md"
        rows = read_rows(table)
        if len(rows) != len(names):
            raise RunFailure(f"{table}: {len(rows)} rows against {len(names)} row lines in {log}")
        for (name, status, where), cells in zip(names, rows):
            if not cells[7].startswith(status):
                raise RunFailure(f"{where}: row {name} is {status}, and {table} says {cells[7]}")
            run.rows[name] = Row(name, cells[1], cells[2], cells[3], cells[4], cells[7])
    except RunFailure as failure:
        return Run(failure=str(failure))
    return run


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def row_cell(row, corner):
    where = row.where
    if where.split(" ")[0].rstrip(",") == corner:
        where = where[len(corner):].lstrip(", ")
    if not row.worst:
        return row.status
    value = f"{row.worst} {row.unit}".strip()
    value += f" ({where})" if where else ""
    return f"{value}, {row.status}"


def build_table(results, corners, benches, run_name):
    """Markdown text, and the problems that left a cell without a result."""
    runs = {(corner, bench): read_run(results, corner, bench) for corner in corners for bench in benches}
    problems = []

    def problem(text):
        if text not in problems:
            problems.append(text)
        return f"({problems.index(text) + 1})"

    lines = []
    for bench in benches:
        figures, rows = [], []
        for corner in corners:
            run = runs[corner, bench]
            figures += [name for name in run.figures if name not in figures]
            rows += [name for name in run.rows if name not in rows]

        if all(runs[corner, bench].failure for corner in corners):
            cells = [f"failed {problem(runs[corner, bench].failure)}" for corner in corners]
            lines.append(f"| {bench} | | " + " | ".join(cells) + " |")
            continue

        for name in figures:
            cells = []
            for corner in corners:
                run = runs[corner, bench]
                value = run.figures.get(name)
                if run.failure:
                    cells.append(f"failed {problem(run.failure)}")
                elif value is None:
                    log = results / corner / f"{bench}.log"
                    cells.append(f"absent {problem(f'{log}: no figure {name}')}")
                elif value == "none":
                    log = results / corner / f"{bench}.log"
                    cells.append(f"none {problem(f'{log}: {name}=none')}")
                else:
                    cells.append(value.replace("(sigma", " (sigma"))
            lines.append(f"| {bench}.{name} | | " + " | ".join(cells) + " |")

        for name in rows:
            cells, limits = [], []
            for corner in corners:
                run = runs[corner, bench]
                row = run.rows.get(name)
                if run.failure:
                    cells.append(f"failed {problem(run.failure)}")
                    continue
                log = results / corner / f"{bench}.log"
                if row is None:
                    cells.append(f"absent {problem(f'{log}: no line for row {name}')}")
                    continue
                if row.limit not in limits:
                    limits.append(row.limit)
                cells.append(row_cell(row, corner))
                if row.status.startswith("not measured"):
                    cells[-1] += " " + problem(f"{log}: row {name} not measured")
            lines.append(f"| row {name} | {'; '.join(limits)} | " + " | ".join(cells) + " |")

    schematic = []
    for run in runs.values():
        schematic += [block for block in run.schematic if block not in schematic]
    netlists = f" Blocks simulated from their schematic: {', '.join(schematic)}." if schematic else ""

    text = [
        f"The table below holds the figures and row verdicts that signoff sim printed for {run_name}, "
        f"one column for each crossing.{netlists}",
        "",
        "This file was written by scripts/crossings_table.py from the run's logs.",
        "",
        "| Figure or row | Limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
        *lines,
    ]
    if problems:
        text += ["", "The numbered cells gave no result, for these reasons.", ""]
        text += [f"{number}. {reason}" for number, reason in enumerate(problems, 1)]

    notes = []
    for (corner, bench), run in runs.items():
        notes += [f"{bench} at {corner}: {note}" for note in run.notes]
    if notes:
        text += ["", "signoff sim printed these notes.", ""]
        text += [f"- {note}" for note in notes]
    return "\n".join(text) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the corner crossing runs.")
    parser.add_argument("results", type=Path, help="folder with CORNER/BENCH.log and CORNER/BENCH/spec")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--run", default="make crossings", help="name of the run for the table's text")
    arguments = parser.parse_args(argv)

    text, problems = build_table(arguments.results, arguments.corners, arguments.benches, arguments.run)
    arguments.output.write_text(text)
    print(text, end="")
    for reason in problems:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
