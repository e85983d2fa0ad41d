# =============================================================================
# register_timing.py    Post script of the register timing bench
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .records import RecordError

RECORD      = "register_timing.txt"
BAND_SHARE  = 0.1          # of the supply, settled band around the final level
EDGE_SHARE  = 0.5          # of the supply, clock and reset threshold
TOGGLE_SHARE = 0.5         # of the supply, least change that counts as a toggle

# The groups to the drivers and the sampler have the 1 ns budget. sample is
# launched by the falling edge, so it is timed from that edge.
GROUPS = {
    "bits":       ("rise", ["b9", "b8", "b7", "b6", "b5", "br", "b4", "b3", "b2", "b1", "b0"]),
    "conv":       ("rise", ["conv"]),
    "sample_top": ("rise", ["sample_top"]),
    "sample":     ("fall", ["sample"]),
}

# data and valid leave the chip and are read a quarter cycle after the edge,
# so they are printed beside the budget but not in it.
PADS = ("rise", ["d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "valid"])

SUPPORT = ["clk", "rst_n", "vddd_src", "vdd_d", "vss_d"]


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def signal_name(header):
    """'v(b9)' to 'b9'."""
    name = header.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_waveforms(path):
    """The wrdata table with a single time scale, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two time points")
    names = [signal_name(field) for field in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(f"{path}:1: header does not start with time")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    waveforms = dict(zip(names, table.T))
    needed = SUPPORT + [name for _, names in list(GROUPS.values()) + [PADS] for name in names]
    missing = [name for name in needed if name not in waveforms]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return waveforms


# -----------------------------------------------------------------------------
# Edges and settling
# -----------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising or falling."""
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def settling_time(time, values, start, end, band):
    """Time after start at which values last enter band around their level at end.

    Zero where they never leave it.
    """
    final = value_at(time, values, end)
    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window = np.concatenate(([value_at(time, values, start)], values[inside], [final]))
    outside = np.abs(window - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window[last], window[last + 1]
    edge = final + band if v0 > final else final - band
    entered = t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
    return entered - start


def launch_edges(waveforms, direction, supply):
    """Clock edges of one direction at the pin, after reset is released."""
    time = waveforms["time"]
    edges = crossings(time, waveforms["clk"], EDGE_SHARE * supply, direction)
    released = [edge for edge in edges
                if value_at(time, waveforms["rst_n"], edge) > EDGE_SHARE * supply]
    if len(released) < 2:
        raise RecordError(f"fewer than two {direction} clock edges after reset")
    return released


def group_time(waveforms, direction, names, supply):
    """Worst settling time of the group's outputs over every full cycle."""
    time = waveforms["time"]
    edges = launch_edges(waveforms, direction, supply)
    band = BAND_SHARE * supply
    worst = 0.0
    for name in names:
        values = waveforms[name]
        toggles = 0
        for start, end in zip(edges[:-1], edges[1:]):
            before = value_at(time, values, start)
            after = value_at(time, values, end)
            if abs(after - before) > TOGGLE_SHARE * supply:
                toggles += 1
            worst = max(worst, settling_time(time, values, start, end, band))
        if toggles == 0:
            raise RecordError(f"{name} never switches, so its timing is not measured")
    return worst


def supply_droop(waveforms, supply):
    """Largest drop of vdd_d - vss_d below the supply after reset."""
    time = waveforms["time"]
    start = launch_edges(waveforms, "rise", supply)[0]
    across = waveforms["vdd_d"] - waveforms["vss_d"]
    return supply - float(np.min(across[time >= start]))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(waveforms):
    supply = float(np.median(waveforms["vddd_src"]))
    if supply <= 0:
        raise RecordError("the register supply is not positive")
    results = {}
    for group, (direction, names) in GROUPS.items():
        results[f"{group}_ns"] = 1e9 * group_time(waveforms, direction, names, supply)
    results["register_output_ns"] = max(results[f"{group}_ns"] for group in GROUPS)
    results["data_ns"] = 1e9 * group_time(waveforms, PADS[0], PADS[1], supply)
    results["register_droop_mv"] = 1e3 * supply_droop(waveforms, supply)
    return results


def main(arguments=None):
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(read_waveforms(run_folder / RECORD))
    except RecordError as error:
        print(f"register_timing: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
