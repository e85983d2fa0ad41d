# =============================================================================
# vref_error.py    Post script of the reference error bench
# =============================================================================

import os
import sys
from pathlib import Path

from .records import RecordError, number, record_lines

TRIALS     = ("b9", "b8", "b7", "b6", "b5", "r", "b4", "b3", "b2", "b1", "b0")
REDUNDANT  = TRIALS[:6]
LSB_TRIALS = TRIALS[6:]
CODES      = 1024


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def read_errors(path):
    """Return (reference in V, one {trial: error in V} per conversion).

    The record holds a line 'reference VOLTS' and then one line
    'conversion trial instant_s error_v' for every trial, eleven a conversion
    in the order of the search.
    """
    rows = record_lines(path)
    first = next(rows, None)
    if first is None:
        raise RecordError(f"{path}: file is empty")
    where, fields = first
    if len(fields) != 2 or fields[0] != "reference":
        raise RecordError(f"{where}: expected 'reference VOLTS' first")
    reference = number(fields[1], where, "reference")
    if reference <= 0:
        raise RecordError(f"{where}: reference {reference} V is not positive")

    conversions = []
    trials, instants = {}, []
    last_where = where
    for where, fields in rows:
        last_where = where
        if len(fields) != 4:
            raise RecordError(f"{where}: expected 4 fields, got {len(fields)}")
        conversion_text, trial, instant_text, error_text = fields
        if not conversion_text.isdigit() or int(conversion_text) < 1:
            raise RecordError(f"{where}: conversion '{conversion_text}' is not a positive integer")
        conversion = int(conversion_text)
        if conversion == len(conversions) + 2 and trials:
            _close(conversions, trials, where)
            trials, instants = {}, []
        if conversion != len(conversions) + 1:
            raise RecordError(f"{where}: conversion {conversion} out of order")
        if trial not in TRIALS:
            raise RecordError(f"{where}: unknown trial '{trial}'")
        if trial in trials:
            raise RecordError(f"{where}: trial {trial} of conversion {conversion} given twice")
        if instant_text == "missing":
            raise RecordError(f"{where}: decision instant of trial {trial} in conversion {conversion} is missing")
        instant = number(instant_text, where, "decision instant")
        if instant <= 0 or (instants and instant <= instants[-1]):
            raise RecordError(f"{where}: decision instant {instant} s of trial {trial} is not after the one before")
        if error_text == "missing":
            raise RecordError(f"{where}: reference error of trial {trial} in conversion {conversion} is missing")
        trials[trial] = number(error_text, where, "reference error")
        instants.append(instant)
    if not trials:
        raise RecordError(f"{last_where}: file ends before the first trial")
    _close(conversions, trials, last_where)
    return reference, conversions


def _close(conversions, trials, where):
    number = len(conversions) + 1
    if len(trials) != len(TRIALS):
        raise RecordError(f"{where}: conversion {number} has {len(trials)} trials, not {len(TRIALS)}")
    if tuple(trials) != TRIALS:
        raise RecordError(f"{where}: trials of conversion {number} are not in the search's order")
    conversions.append(dict(trials))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def lsb_at_top_plates(error_v, reference):
    """Worst case over the DAC levels, at level 0 or full scale: d 1024 / (2 vref)."""
    return abs(error_v) * CODES / (2 * reference)


def largest_errors(conversions):
    """Largest |error| in V of each trial over the conversions."""
    return {trial: max(abs(trials[trial]) for trials in conversions) for trial in TRIALS}


def figures(reference, conversions):
    largest = largest_errors(conversions)
    lines = []
    for trial in TRIALS:
        lines.append((f"vref_error_{trial}_mv", 1e3 * largest[trial]))
        lines.append((f"vref_error_{trial}_lsb", lsb_at_top_plates(largest[trial], reference)))
    redundant = max(lsb_at_top_plates(largest[trial], reference) for trial in REDUNDANT)
    lsb_trials = max(lsb_at_top_plates(largest[trial], reference) for trial in LSB_TRIALS)
    lines.append(("vref_error_redundant_lsb", redundant))
    lines.append(("vref_error_lsb_trials_lsb", lsb_trials))
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    run_folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        reference, conversions = read_errors(run_folder / "vref_error.txt")
    except RecordError as error:
        print(f"vref_error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(reference, conversions):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
