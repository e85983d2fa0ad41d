#!/usr/bin/env python3
# =============================================================================
# plot_linearity.py    INL of the sized and unit bridges
# =============================================================================

import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cuyo.transfer import bit_weights, inl, read_plates


def main():
    parser = argparse.ArgumentParser(description="Plot INL from cdac_linearity weight files.")
    parser.add_argument("sized", help="weights.txt with the sized bridge")
    parser.add_argument("unit", help="weights.txt with a bridge of one unit")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="cdac_linearity, typical, nominal matching")
    arguments = parser.parse_args()

    codes = np.arange(1, 1024)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path, label in [(arguments.unit, "bridge of one unit"), (arguments.sized, "sized bridge")]:
        axis.plot(codes, inl(bit_weights(read_plates(path))), linewidth=0.8, label=label)

    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_xlim(0, 1024)
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
