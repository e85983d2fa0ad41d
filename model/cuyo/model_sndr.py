# =============================================================================
# model_sndr.py    SNDR from the model with block figures
# =============================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from .converter import (SarModel, input_ktc_noise, noise_shares, sampled_gain, sine_codes,
                        sndr_db)
from .records import RecordError
from .spice import environment, printed_figure, run_bench
from .tracking import LEVELS, read_table, side_delays
from .transfer import FULL_SCALE, CODES, read_plates

SINE_CYCLES     = 101
SINE_POINTS     = 1024
SHARE_CYCLES    = 25857        # odd, so coprime with the record, near 101/1024 fs
SHARE_POINTS    = 1 << 18
NOISE_SEED_BASE = 20261224     # plus the sample's seed, so every sample repeats
SAMPLED_UNITS   = 64
UNIT_AREA_UM2   = 36.0
UNIT_EDGE_UM    = 24.0
CAP_AREA_F      = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CAP_EDGE_F      = 40e-18
LSB_V           = FULL_SCALE / CODES


def sampled_capacitance(cap_corner):
    unit = UNIT_AREA_UM2 * CAP_AREA_F[cap_corner] + UNIT_EDGE_UM * CAP_EDGE_F
    return SAMPLED_UNITS * unit


# -----------------------------------------------------------------------------
# Top-plate reset memory
# -----------------------------------------------------------------------------

def memory_alpha(residue_uv, step_v, gain):
    """Input-referred memory from the step run's residue over the flat run's.

    The residue r = top_p - top_n at the sampling instant is held with the
    input, and the trial keeps a bit when top_n - top_p > 0, so it enters the
    held value as -r. Referred to the input through the sampled gain, the
    error is -r / gain for a step x[n] - x[n-1], and alpha = -r / (gain step).
    """
    if not np.isfinite(step_v) or step_v == 0:
        raise RecordError(f"top_memory: input step {step_v} V gives no alpha")
    if not np.isfinite(gain) or gain <= 0:
        raise RecordError(f"top_memory: sampled gain {gain} is not positive")
    return -residue_uv * 1e-6 / (gain * step_v)


def read_memory(log, where):
    residue_uv = printed_figure(log, "memory_residue_uv", where)
    step_v = printed_figure(log, "memory_step_v", where)
    return residue_uv, step_v


# -----------------------------------------------------------------------------
# Block simulations
# -----------------------------------------------------------------------------

def block_figures(folder):
    run_bench("benches/cdac_linearity.sp", folder / "cdac_linearity")
    plates = read_plates(folder / "cdac_linearity/weights.txt")

    # Each side's delay weighs its plates by their measured transfers, as the
    # sampled charge does.
    run_bench("benches/sampler_tracking.sp", folder / "sampler_tracking")
    delays = side_delays(read_table(folder / "sampler_tracking/tracking.txt"), plates)

    noise_log = run_bench("benches/comp_noise.sp", folder / "comp_noise")
    noise_uv = printed_figure(noise_log, "noise_uv", folder / "comp_noise/run.log")

    memory_log = run_bench("benches/top_memory.sp", folder / "top_memory")
    residue_uv, step_v = read_memory(memory_log, folder / "top_memory/run.log")

    return {"plates": plates, "tau_levels_v": LEVELS, "tau_p_ns": delays["p"],
            "tau_n_ns": delays["n"], "noise_uv": noise_uv, "residue_uv": residue_uv,
            "step_v": step_v}


def build_model(figures, vref, kelvin, cap_corner):
    """The converter at this corner, and its parameters for a record of the run."""
    plates = figures["plates"]
    parameters = {
        "plates":             plates,
        "vref":               vref,
        "comparator_noise_v": figures["noise_uv"] * 1e-6,
        "ktc_noise_v":        float(input_ktc_noise(sampled_capacitance(cap_corner),
                                                    sampled_gain(plates), kelvin)),
        "tau_levels_v":       [float(level) for level in figures["tau_levels_v"]],
        "tau_p_s":            [float(tau) * 1e-9 for tau in figures["tau_p_ns"]],
        "tau_n_s":            [float(tau) * 1e-9 for tau in figures["tau_n_ns"]],
        "memory_alpha":       memory_alpha(figures["residue_uv"], figures["step_v"],
                                           sampled_gain(plates)),
    }
    return model_from(parameters), parameters


def model_from(parameters):
    return SarModel(parameters["plates"], vref=parameters["vref"],
                    comparator_noise_v=parameters["comparator_noise_v"],
                    ktc_noise_v=parameters["ktc_noise_v"],
                    tau_table={side: (np.array(parameters["tau_levels_v"]),
                                      np.array(parameters[f"tau_{side}_s"]))
                               for side in ("p", "n")},
                    memory_alpha=parameters["memory_alpha"])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        figures = block_figures(folder)
        kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
        model, parameters = build_model(figures, float(environment("SIGNOFF_VREF")), kelvin,
                                        environment("SIGNOFF_CAP"))
    except RecordError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # The comparator noise is an estimate from .noise, because ngspice has no
    # periodic noise analysis and its devices are silent in transient.
    # a nominal run sets SIGNOFF_SEED empty
    seed = NOISE_SEED_BASE + int(os.environ.get("SIGNOFF_SEED") or "0")
    codes = sine_codes(model, SINE_CYCLES, SINE_POINTS, rng=np.random.default_rng(seed))
    shares = noise_shares(model, SHARE_CYCLES, SHARE_POINTS, LSB_V, seed)

    print(f"comparator_noise_estimate_uv = {figures['noise_uv']:.2f}")
    print(f"memory_residue_uv = {figures['residue_uv']:.2f}")
    print(f"memory_alpha = {parameters['memory_alpha']:.4e}")
    for name, volts in shares.items():
        print(f"noise_{name}_uv = {volts * 1e6:.1f}")
    print(f"sndr_db = {sndr_db(codes, SINE_CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
