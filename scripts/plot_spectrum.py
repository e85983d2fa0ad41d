#!/usr/bin/env python3
# =============================================================================
# plot_spectrum.py    Model spectrum at the worst corner
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SAMPLE_RATE_HZ = 4e6
FULL_SCALE_CODES = 512         # amplitude of a full-scale sine in codes


def worst_corner(folder):
    """Corner of lowest SNDR among those that model_full wrote."""
    results = {}
    for path in sorted(Path(folder).glob("*/figures.json")):
        results[path.parent.name] = json.loads(path.read_text())
    if not results:
        raise FileNotFoundError(f"{folder}: no corner figures, so model_full has not run")
    corner = min(results, key=lambda name: results[name]["sndr_db"])
    return corner, results[corner]


def spectrum_dbfs(codes):
    codes = np.asarray(codes, dtype=float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / len(codes)
    return 20 * np.log10(np.maximum(amplitude, 1e-9) / FULL_SCALE_CODES)


def main():
    parser = argparse.ArgumentParser(description="Plot the model spectrum at the corner of lowest SNDR.")
    parser.add_argument("folder", help="output folder of cuyo.model_full")
    parser.add_argument("output", help="PNG file to write")
    arguments = parser.parse_args()

    try:
        corner, figures = worst_corner(arguments.folder)
        record = np.load(Path(arguments.folder) / corner / "tone.npz")
    except (FileNotFoundError, KeyError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    codes = record["codes"]
    frequency_mhz = np.arange(len(codes) // 2 + 1) * SAMPLE_RATE_HZ / len(codes) / 1e6

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency_mhz, spectrum_dbfs(codes), linewidth=0.4, color="tab:blue")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.set_xlim(0, SAMPLE_RATE_HZ / 2e6)
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model, {corner}, {len(codes)} points, {int(record['cycles'])} cycles, "
                   f"{float(record['level_dbfs']):.0f} dBFS: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dBc", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
