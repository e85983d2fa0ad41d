# =============================================================================
# sine.py    Transistor codes of a sine against the model's
# =============================================================================

import sys
from pathlib import Path

import numpy as np

from .codes import logic_level
from .model_full import model_record
from .model_sndr import LSB_V, model_from
from .records import RecordError, read_located_rows, read_rows
from .transfer import BITS, FULL_SCALE, ideal_code

TOLERANCE_LSB = 1
DELAY_GRID_NS = np.arange(-10.0, 20.0, 0.005)
MODEL_TERMS   = ("mismatch", "tracking", "memory")


# -----------------------------------------------------------------------------
# Records of one run
# -----------------------------------------------------------------------------

class Sine:
    """The bench's input, v = common +- amplitude / 2 sin(w t + theta)."""

    def __init__(self, path):
        (frequency, amplitude, phase, theta, common, conversions), = read_rows(path, 6, 1)
        if frequency <= 0 or amplitude <= 0 or conversions < 1:
            raise RecordError(f"{path}: frequency, amplitude or count is not positive")
        self.omega = 2 * np.pi * frequency
        self.amplitude = amplitude
        self.phase = phase
        self.theta = np.radians(theta)
        self.common = common
        self.conversions = int(conversions)

    def differential(self, seconds):
        return self.amplitude * np.sin(self.omega * seconds + self.theta)

    def slope(self, seconds):
        return self.amplitude * self.omega * np.cos(self.omega * seconds + self.theta)


def read_run(folder):
    """The sine, and the sampling edges (s), top-plate openings (s), vcm at
    each edge (V) and codes."""
    sine = Sine(folder / "sine.txt")
    path = folder / "codes.txt"
    edges, openings, common, codes = [], [], [], []
    for where, (edge_ns, open_ns, vcm, vdd, valid, *data) in read_located_rows(
            path, 5 + BITS, sine.conversions):
        if logic_level(valid, vdd, where) != 1:
            raise RecordError(f"{where}: valid is not asserted when the code is read")
        code = 0
        for volts in data:
            code = 2 * code + logic_level(volts, vdd, where)
        edges.append(edge_ns * 1e-9)
        openings.append(open_ns * 1e-9)
        common.append(vcm)
        codes.append(code)
    return sine, np.array(edges), np.array(openings), np.array(common), np.array(codes)


def run_folders(folder, corner):
    found = sorted((folder / corner).glob(f"**/adc_sine/{corner}*/codes.txt"))
    if not found:
        raise RecordError(f"{folder / corner}: no codes.txt of adc_sine")
    return [path.parent for path in found]


# -----------------------------------------------------------------------------
# Model codes and effective delay
# -----------------------------------------------------------------------------

def model_codes(model, sine, edges):
    """Model codes for samples at the clock edges, in the bench's order.

    The first conversion follows reset, with the top plates held at vcm
    through it, so it takes no memory term.
    """
    differential = sine.differential(edges)
    slope = sine.slope(edges)
    return model.convert(sine.common + differential / 2, sine.common - differential / 2,
                         slope / 2, -slope / 2, previous=differential[0])


def model_delay(model, sine, edges):
    """Delay that the model applies, the sides weighted by their gains."""
    differential = sine.differential(edges)
    delay_p = model.tau(sine.common + differential / 2, "p")
    delay_n = model.tau(sine.common - differential / 2, "n")
    return (model.gain_p * delay_p + model.gain_n * delay_n) / (model.gain_p + model.gain_n)


def code_delay(runs, codes):
    """Delay d for which the ideal code of the input at t - d best matches.

    Returns the range of d (ns) with the fewest squared code errors, the
    least-squares d of the code centres against the input, and that fewest
    sum of squared code errors.
    """
    costs = np.zeros(len(DELAY_GRID_NS))
    centres = []
    for (sine, edges), run_codes in zip(runs, codes):
        shifted = edges[None, :] - DELAY_GRID_NS[:, None] * 1e-9
        errors = run_codes[None, :] - ideal_code(sine.differential(shifted))
        costs += np.sum(errors ** 2, axis=1)
        centres.append((run_codes + 0.5) * LSB_V - FULL_SCALE / 2 - sine.differential(shifted))
    best = DELAY_GRID_NS[costs == costs.min()]
    squares = np.sum(np.concatenate(centres, axis=1) ** 2, axis=1)
    return best.min(), best.max(), float(DELAY_GRID_NS[np.argmin(squares)]), int(costs.min())


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def compare(folder, corner):
    record = model_record(folder, corner)
    model = model_from(record).only(MODEL_TERMS)
    lines = [f"Corner {corner}", "",
             "| phase (deg) | conversion | edge (ns) | input (mV) | vcm (V) | ideal | transistor "
             "| model | difference (LSB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    runs, transistor, modelled, delays, openings, commons = [], [], [], [], [], []
    worst = 0
    for run in run_folders(folder, corner):
        sine, edges, opened, common, codes = read_run(run)
        predicted = model_codes(model, sine, edges)
        differential = sine.differential(edges)
        for index, edge in enumerate(edges):
            difference = int(codes[index] - predicted[index])
            worst = max(worst, abs(difference))
            lines.append(f"| {sine.phase:g} | {index} | {edge * 1e9:.3f} | "
                         f"{differential[index] * 1e3:.2f} | {common[index]:.3f} | "
                         f"{ideal_code(differential[index])} | "
                         f"{codes[index]} | {predicted[index]} | {difference:+d} |")
        runs.append((sine, edges))
        transistor.append(codes)
        modelled.append(predicted)
        delays.append(model_delay(model, sine, edges))
        openings.append(opened - edges)
        commons.append(common)

    first = [int(codes[0] - predicted[0]) for codes, predicted in zip(transistor, modelled)]
    later = [int(difference) for codes, predicted in zip(transistor, modelled)
             for difference in (codes[1:] - predicted[1:])]
    later_runs = [(sine, edges[1:]) for sine, edges in runs]
    fits = {"transistor": code_delay(runs, transistor),
            "transistor, after the first": code_delay(later_runs,
                                                      [codes[1:] for codes in transistor]),
            "model": code_delay(runs, modelled)}
    applied = float(np.mean(np.concatenate(delays))) * 1e9
    opening = float(np.mean(np.concatenate(openings))) * 1e9

    lines += [
        "",
        f"Largest |transistor - model| is {worst} LSB against {TOLERANCE_LSB} LSB.",
        f"The first conversions after reset differ by {', '.join(f'{value:+d}' for value in first)} "
        f"LSB and the later ones by {min(later, default=0):+d} to {max(later, default=0):+d} LSB. "
        f"vcm reads {np.mean([values[0] for values in commons]):.3f} V at the first sampling "
        f"instant and {np.mean([values[-1] for values in commons]):.3f} V at the last, against "
        f"its settled {record['vref'] / 3:.3f} V. The top plates float at the operating point, "
        "and their first reset moves vcm, which has not settled when the first conversions "
        "sample. The model has no term for the common mode of the top plates. The first "
        "conversion also has no memory of an earlier sample, and the model takes none for it.",
        "",
        "The effective delay d is that for which the ideal code of the input at "
        "t_edge - d best matches the codes.",
        "",
        "| codes | best match (ns) | squared code errors | least squares (ns) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {low:.3f} to {high:.3f} | {misses} | {centre:.3f} |"
              for name, (low, high, centre, misses) in fits.items()]
    lines += [
        "",
        f"The model applies a path delay of {applied:.3f} ns at the clock edge. The top "
        f"plates open {opening:.3f} ns after it on the transistors, so they hold the input "
        f"of about {applied - opening:.3f} ns before the edge.",
    ]
    return worst, "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 2:
        print("usage: python3 -m cuyo.sine FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = Path(arguments[0]), arguments[1:]
    texts, worst = [], 0
    try:
        for corner in corners:
            corner_worst, text = compare(folder, corner)
            worst = max(worst, corner_worst)
            texts.append(text)
    except (RecordError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    text = "\n".join(texts)
    (folder / "summary.md").write_text(text)
    print(text, end="")
    if worst > TOLERANCE_LSB:
        print(f"sine: a transistor code is {worst} LSB from the model's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
