# =============================================================================
# records.py    Strict readers for simulator output files
# =============================================================================

import math
from pathlib import Path


class RecordError(Exception):
    """A simulator record that is missing, truncated or garbled."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return value


def _lines(path):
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
# Named values, one per line: "name value"
# -----------------------------------------------------------------------------

def read_named(path, names):
    """Return {name: value} holding exactly the names asked for."""
    values = {}
    for where, fields in _lines(path):
        if len(fields) != 2:
            raise RecordError(f"{where}: expected 'name value', got {len(fields)} fields")
        name, text = fields
        if name not in names:
            raise RecordError(f"{where}: unknown name '{name}'")
        if name in values:
            raise RecordError(f"{where}: '{name}' given twice")
        values[name] = _number(text, where)
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return values


# -----------------------------------------------------------------------------
# Tables of numbers with a fixed column count
# -----------------------------------------------------------------------------

def read_located_rows(path, columns, count=None):
    """Return (file:line, row of floats) pairs, each row with `columns` fields."""
    rows = []
    for where, fields in _lines(path):
        if len(fields) != columns:
            raise RecordError(f"{where}: expected {columns} fields, got {len(fields)}")
        rows.append((where, [_number(text, where) for text in fields]))
    if count is not None and len(rows) != count:
        raise RecordError(f"{path}: expected {count} rows, got {len(rows)}")
    return rows


def read_rows(path, columns, count=None):
    return [row for _, row in read_located_rows(path, columns, count)]
