# =============================================================================
# tracking.py    Post script of the sampler_tracking bench
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .converter import SAMPLED_PLATES
from .records import RecordError, number, record_lines

LEVELS          = 0.05 + np.arange(7) * 0.8 / 6     # V, symmetric about 0.45 V
LEVEL_TOLERANCE = 1e-4                               # V, the deck prints six digits
SIDES           = ("p", "n")
PLATES          = tuple(f"b{side}{name}" for side in SIDES for name in SAMPLED_PLATES)
UNITS           = {"9": 31, "8": 16, "7": 8, "6": 4, "5": 2, "r": 1, "4": 1, "e": 1}
NOMINAL_WEIGHTS = {f"b{side}{name}": float(count) for side in SIDES
                   for name, count in UNITS.items()}


# -----------------------------------------------------------------------------
# Table of the bench
# -----------------------------------------------------------------------------

def level_index(text, where):
    level = number(text, where)
    index = int(np.argmin(np.abs(LEVELS - level)))
    if abs(LEVELS[index] - level) > LEVEL_TOLERANCE:
        raise RecordError(f"{where}: level {text} V is not one of the bench's seven levels")
    return index


def read_table(path):
    """Rows 'plate level_v tg_tau_ns path_tau_ns' to {plate: (tg, path)}.

    Each entry holds one value per level of LEVELS, in ns, for every sampled
    plate of both sides. The level is that of the plate's own input.
    """
    tg = {plate: np.full(len(LEVELS), np.nan) for plate in PLATES}
    delay = {plate: np.full(len(LEVELS), np.nan) for plate in PLATES}
    for where, fields in record_lines(path):
        if len(fields) != 4:
            raise RecordError(f"{where}: expected a plate and 3 values, got {len(fields)} fields")
        plate = fields[0]
        if plate not in tg:
            raise RecordError(f"{where}: unknown plate '{plate}'")
        index = level_index(fields[1], where)
        if not np.isnan(tg[plate][index]):
            raise RecordError(f"{where}: {plate} at {LEVELS[index]:.4f} V given twice")
        for values, text_value, name in ((tg, fields[2], "TG share"), (delay, fields[3], "path delay")):
            value = number(text_value, where)
            if value <= 0:
                raise RecordError(f"{where}: {name} of {plate} is {text_value} ns, not positive")
            values[plate][index] = value

    missing = [f"{plate} at {LEVELS[index]:.4f} V" for plate in PLATES
               for index in np.flatnonzero(np.isnan(tg[plate]))]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise RecordError(f"{path}: no rows for {', '.join(missing[:3])}{more}")
    return {plate: (tg[plate], delay[plate]) for plate in PLATES}


# -----------------------------------------------------------------------------
# Time constants of each side
# -----------------------------------------------------------------------------

def side_delays(table, weights):
    """Path delay of each side at each level, in ns, weighted by plate.

    A plate holds C_x (v(t - tau_x) - v_top), so the top plate holds the
    input delayed by the mean of tau_x weighted by C_x. The weights are the
    plates' transfers (or unit counts) keyed by plate name.
    """
    delays = {}
    for side in SIDES:
        names = [f"b{side}{name}" for name in SAMPLED_PLATES]
        shares = np.array([weights[name] for name in names], dtype=float)
        if not np.all(shares > 0):
            raise RecordError(f"plate weights of side {side} are not all positive")
        paths = np.array([table[name][1] for name in names])
        delays[side] = shares @ paths / shares.sum()
    return delays


def even_part(delays):
    """Differential delay at each level pair, P at LEVELS[k] and N mirrored.

    With vinp = cm + x/2 and vinn = cm - x/2 the held difference lags by the
    mean of the two sides' delays. The part of one side's delay that is odd
    about the common mode cancels in it, and what remains sets the tracking
    distortion.
    """
    return (delays["p"] + delays["n"][::-1]) / 2


def figures(table, weights=None):
    delays = side_delays(table, NOMINAL_WEIGHTS if weights is None else weights)
    shares = np.array([table[plate][0] for plate in PLATES])
    differential = even_part(delays)
    return {
        "tau_ns":             float(shares.max()),
        "tau_spread_ns":      float(np.max(shares.max(axis=1) - shares.min(axis=1))),
        "path_tau_ns":        float(max(delays["p"].max(), delays["n"].max())),
        "path_tau_spread_ns": float(differential.max() - differential.min()),
    }


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(read_table(run_folder / "tracking.txt"))
    except RecordError as error:
        print(f"sampler_tracking: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
