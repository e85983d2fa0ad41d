# =============================================================================
# transfer.py    Bit weights to transitions, INL, DNL and sawtooth
# =============================================================================

import numpy as np

from .records import RecordError, read_named_rows

BITS       = 10
CODES      = 1 << BITS
SEGMENT    = 16            # codes per LSB-segment period
FULL_SCALE = 1.8           # V, differential, with vref = 0.9 V

PLATE_NAMES = ([f"bp{i}" for i in range(9, -1, -1)] + ["bpe", "bpt"]
               + [f"bn{i}" for i in range(9, -1, -1)] + ["bne", "bnt"])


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


def bit_weights(plates):
    """Differential weight of each bit, index 0 = LSB: W_i = a_p,i + a_n,i."""
    weights = np.array([plates[f"bp{i}"] + plates[f"bn{i}"] for i in range(BITS)])
    if np.any(weights <= 0):
        raise RecordError("a bit weight is zero or negative")
    return weights


def code_bits(codes):
    """Matrix of bit values, one row per code, column i = bit i."""
    codes = np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS)) & 1


def transitions(weights):
    """DAC level at which each code 1..1023 begins: T(k) = sum of b_i(k) W_i."""
    return code_bits(np.arange(1, CODES)) @ np.asarray(weights, dtype=float)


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


def inl(weights):
    """INL of codes 1..1023 in LSB, endpoint fit on the transitions."""
    return levels_inl(transitions(weights))


def dnl(weights):
    """DNL of codes 1..1022 in LSB (width of each code less one LSB)."""
    return levels_dnl(transitions(weights))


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


def boundary_dnl(weights):
    """DNL of each code 16m - 1 (m = 1..63), the widths at the segment boundaries."""
    widths = dnl(weights)
    return widths[np.arange(SEGMENT - 1, CODES - 1, SEGMENT) - 1]


def sawtooth(weights):
    """Step the LSB segment leaves at each boundary, |15 LSB - L15| / LSB."""
    weights = np.asarray(weights, dtype=float)
    lsb = endpoint_lsb(transitions(weights))
    segment_full_scale = weights[:4].sum()
    return abs((SEGMENT - 1) * lsb - segment_full_scale) / lsb


def figures(weights):
    return {
        "inl_lsb":          float(np.max(np.abs(inl(weights)))),
        "sawtooth_lsb":     float(sawtooth(weights)),
        "boundary_dnl_lsb": float(np.max(np.abs(boundary_dnl(weights)))),
        "dnl_lsb":          float(np.max(np.abs(dnl(weights)))),
    }
