# =============================================================================
# model_sndr.py    SNDR from the model with block figures
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .converter import SarModel, ktc_noise, sine_codes, sndr_db
from .records import RecordError, read_rows
from .spice import environment, printed_figure, run_bench
from .transfer import read_plates

SINE_CYCLES     = 101
SINE_POINTS     = 1024
NOISE_SEED_BASE = 20261224     # plus the sample's seed, so every sample repeats
SAMPLED_UNITS   = 64
UNIT_AREA_UM2   = 36.0
UNIT_EDGE_UM    = 24.0
CAP_AREA_F      = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CAP_EDGE_F      = 40e-18


def sampled_capacitance(cap_corner):
    unit = UNIT_AREA_UM2 * CAP_AREA_F[cap_corner] + UNIT_EDGE_UM * CAP_EDGE_F
    return SAMPLED_UNITS * unit


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        run_bench("benches/cdac_linearity.sp", folder / "cdac_linearity")
        plates = read_plates(folder / "cdac_linearity/weights.txt")

        run_bench("benches/sampler_tracking.sp", folder / "sampler_tracking")
        levels, taus = np.array(read_rows(folder / "sampler_tracking/tau.txt", 2, 7)).T
        noise_log = run_bench("benches/comp_noise.sp", folder / "comp_noise")
        noise_uv = printed_figure(noise_log, "noise_uv", folder / "comp_noise/run.log")
    except RecordError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    # The comparator noise is an estimate from .noise, because ngspice has no
    # periodic noise analysis and its devices are silent in transient.
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    model = SarModel(plates, vref=float(environment("SIGNOFF_VREF")),
                     comparator_noise_v=noise_uv * 1e-6,
                     ktc_noise_v=ktc_noise(sampled_capacitance(environment("SIGNOFF_CAP")), kelvin),
                     tau_table=(levels, taus * 1e-9))
    # a nominal run sets SIGNOFF_SEED empty
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    rng = np.random.default_rng(NOISE_SEED_BASE + int(seed))
    codes = sine_codes(model, SINE_CYCLES, SINE_POINTS, rng=rng)
    print(f"comparator_noise_estimate_uv = {noise_uv:.2f}")
    print(f"sndr_db = {sndr_db(codes, SINE_CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
