#!/usr/bin/env python3
# =============================================================================
# crossings_table.py    Corner crossing figures as a Markdown table
# =============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE  = rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}\(sigma {NUMBER}\))?)"
FIGURES = re.compile(rf"{FIGURE}(?:, {FIGURE})*")
ROW     = re.compile(r"row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
VALUE   = re.compile(rf"({NUMBER})(?: [^\s(]+)? \(")


class CrossingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Configuration rows
# -----------------------------------------------------------------------------

def read_rows(config, root):
    """Rows of the configuration and of every file it includes."""
    path = root / config
    try:
        settings = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None

    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(name, root)
    return rows + settings.get("spec", [])


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        bound = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        bound = f"at most {row['max']:g}{unit}"
    else:
        bound = f"at least {row['min']:g}{unit}"
    statistic = f", {row['statistic']}" if row.get("statistic") else ""
    return f"{row['name']}: {bound}{statistic}"


# -----------------------------------------------------------------------------
# Printed output of one sim
# -----------------------------------------------------------------------------

def read_log(path, bench, corner):
    """Figures, rows and fault that one signoff sim printed."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CrossingError(f"{path}: missing") from None

    run = {"figures": None, "fault": None, "rows": {}, "schematic": None}
    summary = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: mismatch)?: (.*)")
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("note: "):
            continue

        if match := summary.fullmatch(line):
            if run["figures"] is not None or run["fault"] is not None:
                raise CrossingError(f"{where}: a second summary of {bench} at {corner}")
            text = match[1]
            if not re.match(r"\w+=", text):
                run["fault"] = text
            elif FIGURES.fullmatch(text):
                run["figures"] = dict(re.findall(FIGURE, text))
            else:
                raise CrossingError(f"{where}: garbled figures: {text!r}")

        elif match := ROW.fullmatch(line):
            name, status, detail = match.groups()
            value = None
            if status != "not measured":
                if not (found := VALUE.match(detail)):
                    raise CrossingError(f"{where}: garbled value of row {name}: {detail!r}")
                value = float(found[1])
            run["rows"][name] = (status, value)

        elif line.startswith("Not a sign-off."):
            found = re.search(r"Schematic of ([^;]*);", line)
            run["schematic"] = found[1].split(", ") if found else []

        else:
            raise CrossingError(f"{where}: unreadable line: {line!r}")

    if run["figures"] is None and run["fault"] is None:
        raise CrossingError(f"{path}: no summary of {bench} at {corner}")
    if run["schematic"] is None:
        raise CrossingError(f"{path}: ends before the sim finished")
    return run


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def build_table(results, config, corners, benches, root=Path(".")):
    """Markdown text and the problems that leave a cell without a figure."""
    rows = [row for row in read_rows(config, root) if not row.get("stretch")]
    runs = {(corner, bench): read_log(results / corner / f"{bench}.log", bench, corner)
            for corner in corners for bench in benches}
    problems = []
    lines = []

    for bench in benches:
        names = []
        for corner in corners:
            for name in runs[corner, bench]["figures"] or {}:
                if name not in names:
                    names.append(name)
        if not names:
            names = [""]

        for name in names:
            judged = [row for row in rows if row.get("figure") == f"{bench}.{name}"]
            cells = []
            for corner in corners:
                path, run = results / corner / f"{bench}.log", runs[corner, bench]
                if run["fault"] is not None:
                    cells.append("run failed")
                    problems.append(f"{path}: {run['fault']}")
                elif judged:
                    missing = [row["name"] for row in judged if row["name"] not in run["rows"]]
                    if missing:
                        raise CrossingError(f"{path}: no line for row {', '.join(missing)}")
                    found = [run["rows"][row["name"]] for row in judged]
                    value = found[0][1]
                    if value is None:
                        cells.append("not measured")
                        problems.append(f"{path}: row {judged[0]['name']} not measured")
                    elif any(status == "missed" for status, _ in found):
                        cells.append(f"**{value:.4g}** missed")
                    else:
                        cells.append(f"{value:.4g}")
                else:
                    text = run["figures"].get(name)
                    if text is None or text == "none":
                        cells.append("no value")
                        problems.append(f"{path}: {bench}.{name} gave no value")
                    else:
                        cells.append(text.split("(sigma")[0])
            limit = "; ".join(limit_text(row) for row in judged)
            lines.append(f"| {bench}.{name} | {limit} | " + " | ".join(cells) + " |")

    schematic = any("cdac" in (run["schematic"] or []) for run in runs.values())
    title = f"make crossings on the {'schematic' if schematic else 'extracted'} array"
    head = [
        "# Corner crossings",
        "",
        f"Figures from {title}. A figure held by a row shows that row's worst value over its samples;",
        "a range is the least and greatest over the samples.",
        "",
        "| Figure | Row and limit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    return "\n".join(head + lines) + "\n", problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the corner crossing runs.")
    parser.add_argument("results", type=Path, help="folder with CORNER/BENCH.log")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    arguments = parser.parse_args(argv)

    try:
        text, problems = build_table(arguments.results, arguments.config, arguments.corners, arguments.benches)
    except CrossingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    print(text, end="")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
