# =============================================================================
# transfer.py    Plate transfers to transitions, INL, DNL and sawtooth
# =============================================================================

import numpy as np

from .records import RecordError, read_named_rows

BITS       = 10
CODES      = 1 << BITS
SEGMENT    = 16            # codes per LSB-segment period
FULL_SCALE = 1.8           # V, differential, with vref = 0.9 V

# -----------------------------------------------------------------------------
# Trials of the redundant search, in the order they are decided
# -----------------------------------------------------------------------------

TRIALS         = ("9", "8", "7", "6", "5", "r", "4", "3", "2", "1", "0")
CODE_WEIGHTS   = np.array([496, 256, 128, 64, 32, 16, 16, 8, 4, 2, 1])
HELD_TRIAL     = TRIALS.index("3")
HOLDS_BIT_3    = np.arange(len(TRIALS)) < TRIALS.index("4")
SEGMENT_TRIALS = [TRIALS.index(name) for name in ("3", "2", "1", "0")]

PLATES         = TRIALS + ("e", "t")
PLATE_NAMES    = [f"bp{name}" for name in PLATES] + [f"bn{name}" for name in PLATES]

SEGMENT_CODES  = np.arange(SEGMENT - 1, CODES - 1, SEGMENT)     # 16m - 1, m = 1..63
# A trial from b9 to r whose plate is lighter than the trials that stand in
# for it narrows the code 16m + 7 below its carry, and a heavier one widens
# the code 16m + 8 above it, so both are taken.
CARRY_CODES    = np.sort(np.concatenate((np.arange(SEGMENT // 2 - 1, CODES - 1, SEGMENT),
                                         np.arange(SEGMENT // 2, CODES - 1, SEGMENT))))


# -----------------------------------------------------------------------------
# Ideal transfer
# -----------------------------------------------------------------------------

def ideal_code(differential_v):
    """Offset-binary code of an ideal converter, clipped to the code range."""
    code = np.floor((np.asarray(differential_v, dtype=float) + FULL_SCALE / 2)
                    / FULL_SCALE * CODES)
    return np.clip(code, 0, CODES - 1).astype(int)


# -----------------------------------------------------------------------------
# Weights from plate transfers
# -----------------------------------------------------------------------------

def read_plates(path):
    """Gain of each plate onto top_p - top_n, taken positive for its own side.

    The bench steps one plate at a time and writes the real parts of both top
    plates. A P plate's gain is the rise of top_p - top_n and an N plate's the
    rise of top_n - top_p, so a plate's coupling onto the other side's top
    plate counts against it.
    """
    rows = read_named_rows(path, PLATE_NAMES, 2)
    plates = {}
    for name, (top_p, top_n) in rows.items():
        plates[name] = top_p - top_n if name.startswith("bp") else top_n - top_p
    return plates


def trial_weights(plates):
    """Differential weight W = a_p + a_n of each trial's plate, in trial order."""
    weights = np.array([plates[f"bp{name}"] + plates[f"bn{name}"] for name in TRIALS])
    small = [f"b{name}" for name, weight in zip(TRIALS, weights) if not weight > 0]
    if small:
        raise RecordError(f"weight of {', '.join(small)} is zero or negative")
    return weights


# -----------------------------------------------------------------------------
# Transitions of the search
# -----------------------------------------------------------------------------

def code_steps(weights, level_errors=None):
    """The code as a step function of the held level, as (lower, upper, code) rows.

    A held level h in (lower, upper] gives code. Trial j is kept when h lies
    above the kept plates' weights plus its own, plus W_3 while bit 3 is held,
    plus its level error. Each range is split at each trial's level, so every
    step is exact, and a search that is not monotonic gives more than one
    step for a code.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(TRIALS),):
        raise ValueError(f"expected {len(TRIALS)} trial weights, got shape {weights.shape}")
    errors = np.zeros(len(TRIALS)) if level_errors is None else np.asarray(level_errors, float)
    raised = np.where(HOLDS_BIT_3, weights[HELD_TRIAL], 0.0) + errors
    steps = []

    def decide(trial, lower, upper, dac, code):
        if trial == len(TRIALS):
            steps.append((lower, upper, code))
            return
        level = dac + weights[trial] + raised[trial]
        if level > lower:
            decide(trial + 1, lower, min(level, upper), dac, code)
        if level < upper:
            decide(trial + 1, max(level, lower), upper, dac + weights[trial],
                   code + int(CODE_WEIGHTS[trial]))

    decide(0, -np.inf, np.inf, 0.0, 0)
    return steps


def code_widths(steps):
    """Width of each code 0..1023 in level, summed over its steps."""
    widths = np.zeros(CODES)
    for lower, upper, code in steps:
        widths[code] += upper - lower
    return widths


def transitions(weights, level_errors=None):
    """Level at which each code 1..1023 begins.

    T(1) is the lowest level that gives a code of 1 or more, and each later
    transition adds the width of the code below it, as a code histogram would.
    """
    steps = code_steps(weights, level_errors)
    first = next(lower for lower, _, code in steps if code >= 1)
    widths = code_widths(steps)[1:CODES - 1]
    return first + np.concatenate(([0.0], np.cumsum(widths)))


# -----------------------------------------------------------------------------
# Linearity, endpoint fit
# -----------------------------------------------------------------------------

def endpoint_lsb(levels):
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def levels_inl(levels):
    """INL in LSB of transition levels in code order, endpoint fit."""
    levels = np.asarray(levels, dtype=float)
    return (levels - levels[0]) / endpoint_lsb(levels) - np.arange(len(levels))


def levels_dnl(levels):
    """DNL in LSB of the codes between transition levels in code order."""
    levels = np.asarray(levels, dtype=float)
    return np.diff(levels) / endpoint_lsb(levels) - 1


def inl(weights, level_errors=None):
    """INL of codes 1..1023 in LSB, endpoint fit on the transitions."""
    return levels_inl(transitions(weights, level_errors))


def dnl(weights, level_errors=None):
    """DNL of codes 1..1022 in LSB, each code's width less one LSB."""
    return levels_dnl(transitions(weights, level_errors))


def histogram_levels(codes, points):
    """Transition levels of codes 1..1023 from the codes of a sine record.

    A sine spends a share of its phase below level T equal to
    arccos(-T / A) / pi, so T = -A cos(pi H / N) with H the count of codes
    below. The endpoint fit removes A and the sine's offset, so A is 1 here.
    The sine must overdrive both ends, and the record must take every phase
    once, as a coherent record with cycles coprime to its length does.
    """
    counts = np.bincount(np.asarray(codes), minlength=CODES)
    if len(counts) != CODES or counts.sum() != points:
        raise ValueError("codes fall outside the converter's range")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes")
    below = np.cumsum(counts)[:-1]
    return -np.cos(np.pi * below / points)


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values)
    return values[np.argmax(np.abs(values))]


# -----------------------------------------------------------------------------
# Boundaries and sawtooth
# -----------------------------------------------------------------------------

def boundary_dnl(weights, codes=SEGMENT_CODES):
    """DNL of the listed codes, each code's width less one LSB."""
    return dnl(weights)[np.asarray(codes) - 1]


def sawtooth(weights, levels=None):
    """Step the LSB segment leaves at each boundary 16m - 1, |15 LSB - L15| / LSB.

    levels are the search's transitions of these weights, when already found.
    """
    weights = np.asarray(weights, dtype=float)
    lsb = endpoint_lsb(transitions(weights) if levels is None else levels)
    segment_full_scale = weights[SEGMENT_TRIALS].sum()
    return abs((SEGMENT - 1) * lsb - segment_full_scale) / lsb


def figures(weights):
    levels = transitions(weights)
    differential = levels_dnl(levels)
    segment = differential[SEGMENT_CODES - 1]
    carry = differential[CARRY_CODES - 1]
    return {
        "inl_lsb":          float(np.max(np.abs(levels_inl(levels)))),
        "sawtooth_lsb":     float(sawtooth(weights, levels)),
        "boundary_dnl_lsb": float(max(np.max(np.abs(segment)), np.max(np.abs(carry)))),
        "segment_dnl_lsb":  float(np.max(np.abs(segment))),
        "carry_dnl_lsb":    float(np.max(np.abs(carry))),
        "dnl_lsb":          float(np.max(np.abs(differential))),
    }
