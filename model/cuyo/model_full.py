# =============================================================================
# model_full.py    Long model records at every corner
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np

from .converter import noise_power, sfdr_db, sine_codes, sndr_db
from .model_sndr import LSB_V, NOISE_SEED_BASE, model_from
from .records import RecordError
from .transfer import PLATE_NAMES, histogram_levels, inl, levels_dnl, levels_inl

TONE_CYCLES     = 1613         # prime, near 101/1024 fs
TONE_POINTS     = 1 << 14
SLOW_CYCLES     = 7
SLOW_POINTS     = 1 << 20
SLOW_LEVEL_DBFS = 20 * np.log10(1.02)
TONE_LEVEL_DBFS = -1.0
TAU_KEYS        = ("tau_levels_v", "tau_p_s", "tau_n_s")


def model_record(folder, corner):
    """The parameters that model_sndr wrote in its run folder at this corner."""
    found = sorted((folder / corner).glob(f"**/model_sndr/{corner}/model.json"))
    if len(found) != 1:
        raise RecordError(f"{folder / corner}: expected one model.json of model_sndr, found {len(found)}")
    record = json.loads(found[0].read_text())
    missing = [name for name in PLATE_NAMES if name not in record.get("plates", {})]
    if missing:
        raise RecordError(f"{found[0]}: plates lack {', '.join(missing)}")
    missing = [name for name in TAU_KEYS if name not in record]
    if missing:
        raise RecordError(f"{found[0]}: no delay table {', '.join(missing)}")
    return record


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def corner_figures(parameters, seed=NOISE_SEED_BASE):
    model = model_from(parameters)
    tone = sine_codes(model, TONE_CYCLES, TONE_POINTS, level_dbfs=TONE_LEVEL_DBFS,
                      rng=np.random.default_rng([seed, 0]))
    slow = sine_codes(model, SLOW_CYCLES, SLOW_POINTS, level_dbfs=SLOW_LEVEL_DBFS,
                      rng=np.random.default_rng([seed, 1]))
    levels = histogram_levels(slow, SLOW_POINTS)
    integral = levels_inl(levels)
    differential = levels_dnl(levels)
    sndr = sndr_db(tone, TONE_CYCLES)
    figures = {
        "sndr_db":        sndr,
        "sfdr_db":        sfdr_db(tone, TONE_CYCLES),
        # referred to full scale, from a record 1 dB below it
        "enob_bits":      (sndr - TONE_LEVEL_DBFS - 1.76) / 6.02,
        "noise_uv":       np.sqrt(noise_power(tone, TONE_CYCLES)) * LSB_V * 1e6,
        "inl_lsb":        float(np.max(np.abs(integral))),
        "dnl_lsb":        float(np.max(np.abs(differential))),
        "missing_codes":  int(np.sum(differential <= -1 + 1e-12)),
        "weights_inl_lsb": float(np.max(np.abs(inl(model.weights)))),
        "memory_alpha":   parameters["memory_alpha"],
    }
    return figures, tone, integral, differential


def write_corner(folder, figures, tone, integral, differential):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    np.savez_compressed(folder / "tone.npz", codes=tone, cycles=TONE_CYCLES,
                        level_dbfs=TONE_LEVEL_DBFS)
    rows = ["# code inl_lsb dnl_lsb"]
    rows += [f"{code} {integral[code - 1]:.4f} {differential[code - 1]:.4f}"
             for code in range(1, len(differential) + 1)]
    (folder / "linearity.txt").write_text("\n".join(rows) + "\n")


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def summary(results):
    lines = [
        "Cuyo-Split model at every corner, nominal matching",
        "",
        f"SNDR, SFDR and ENOB come from a {TONE_POINTS}-point coherent sine at "
        f"{TONE_CYCLES}/{TONE_POINTS} fs and {TONE_LEVEL_DBFS:.0f} dBFS, with ENOB referred "
        "to full scale. INL and DNL come from the code histogram of a "
        f"{SLOW_POINTS}-point sine of {SLOW_CYCLES} cycles at 102 % of full scale, "
        "endpoint fit, through the same model with its noise.",
        "",
        "| corner | SNDR (dB) | SFDR (dBc) | ENOB (bits) | INL (LSB) | DNL (LSB) | memory alpha |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures in results.items():
        lines.append(f"| {corner} | {figures['sndr_db']:.2f} | {figures['sfdr_db']:.1f} | "
                     f"{figures['enob_bits']:.2f} | {figures['inl_lsb']:.3f} | "
                     f"{figures['dnl_lsb']:.3f} | {figures['memory_alpha']:.2e} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 2:
        print("usage: python3 -m cuyo.model_full FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = Path(arguments[0]), arguments[1:]
    results = {}
    try:
        for corner in corners:
            figures, *records = corner_figures(model_record(folder, corner))
            write_corner(folder / corner, figures, *records)
            results[corner] = figures
    except (RecordError, ValueError) as error:
        print(f"model_full: {error}", file=sys.stderr)
        return 1
    text = summary(results)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
