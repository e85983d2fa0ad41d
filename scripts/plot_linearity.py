#!/usr/bin/env python3
# =============================================================================
# plot_linearity.py    INL of the sized and unit bridges
# =============================================================================

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cuyo.records import RecordError
from cuyo.transfer import inl, read_plates, trial_weights


def main():
    parser = argparse.ArgumentParser(description="Plot INL from cdac_linearity weight files.")
    parser.add_argument("sized", help="weights.txt with the sized bridge")
    parser.add_argument("unit", help="weights.txt with a bridge of one unit")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="cdac_linearity, typical, nominal matching")
    arguments = parser.parse_args()

    codes = np.arange(1, 1024)
    try:
        curves = {label: inl(trial_weights(read_plates(path)))
                  for path, label in [(arguments.unit, "bridge of one unit"),
                                      (arguments.sized, "sized bridge")]}
    except RecordError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1

    # the sized bridge again on its own scale, which the unit bridge hides
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for label, values in curves.items():
        axes[0].plot(codes, values, linewidth=0.8, label=label)
    axes[1].plot(codes, curves["sized bridge"], linewidth=0.8, color="C1")

    axes[0].set_title(arguments.title, fontsize=9)
    axes[0].legend(fontsize=8, loc="lower left")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.set_ylabel("INL (LSB)")
        axis.set_xlim(0, 1024)
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
