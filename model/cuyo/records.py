# =============================================================================
# records.py    Strict readers for simulator output files
# =============================================================================

import math
from pathlib import Path


class RecordError(Exception):
    """A simulator record that is missing, truncated or garbled."""


def number(text, where, what=""):
    """The finite number in text, or a RecordError naming where it was read."""
    label = f"{where}: {what} " if what else f"{where}: "
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{label}'{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{label}'{text}' is not a finite number")
    return value


def record_lines(path):
    """(file:line, fields) of every line that is not blank or a comment."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file is missing")
    text = path.read_text()
    if not text.strip():
        raise RecordError(f"{path}: file is empty")
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            yield f"{path}:{number}", stripped.split()


# -----------------------------------------------------------------------------
# Named rows: "name value ..."
# -----------------------------------------------------------------------------

def read_named_rows(path, names, columns):
    """Return {name: [values]} with `columns` numbers after each name, every name once."""
    rows = {}
    where = str(path)
    for where, fields in record_lines(path):
        if len(fields) != columns + 1:
            raise RecordError(f"{where}: expected a name and {columns} values, got {len(fields)} fields")
        name = fields[0]
        if name not in names:
            raise RecordError(f"{where}: unknown name '{name}'")
        if name in rows:
            raise RecordError(f"{where}: '{name}' given twice")
        rows[name] = [number(text, where) for text in fields[1:]]
    missing = [name for name in names if name not in rows]
    if missing:
        raise RecordError(f"{where}: file ends here, missing {', '.join(missing)}")
    return rows


# -----------------------------------------------------------------------------
# Tables of numbers with a fixed column count
# -----------------------------------------------------------------------------

def read_located_rows(path, columns, count=None):
    """Return (file:line, row of floats) pairs, each row with `columns` fields."""
    rows = []
    for where, fields in record_lines(path):
        if len(fields) != columns:
            raise RecordError(f"{where}: expected {columns} fields, got {len(fields)}")
        rows.append((where, [number(text, where) for text in fields]))
    if count is not None and len(rows) != count:
        raise RecordError(f"{path}: expected {count} rows, got {len(rows)}")
    return rows


def read_rows(path, columns, count=None):
    return [row for _, row in read_located_rows(path, columns, count)]
