# =============================================================================
# model_codes.py    Model codes against transistor codes
# =============================================================================

import sys
from pathlib import Path

import numpy as np

from .codes import read_conversions
from .converter import SarModel, sampled_gain
from .model_sndr import memory_alpha, read_memory
from .records import RecordError
from .spice import environment, printed_figure, run_bench
from .transfer import read_plates


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        run_bench("benches/cdac_linearity.sp", folder / "cdac_linearity")
        plates = read_plates(folder / "cdac_linearity/weights.txt")

        offset_log = run_bench("benches/comp_offset.sp", folder / "comp_offset")
        offset_mv = printed_figure(offset_log, "offset_mv", folder / "comp_offset/run.log")

        memory_log = run_bench("benches/top_memory.sp", folder / "top_memory")
        residue_uv, step_v = read_memory(memory_log, folder / "top_memory/run.log")
        alpha = memory_alpha(residue_uv, step_v, sampled_gain(plates))

        run_bench("benches/adc_dc.sp", folder / "adc_dc")
        inputs, transistor_codes = read_conversions(folder / "adc_dc/codes.txt")
    except RecordError as error:
        print(f"model_codes: {error}", file=sys.stderr)
        return 1

    # The inputs follow each other as in the bench, and the first follows a
    # reset that held the top plates, so it carries no memory.
    model = SarModel(plates, vref=float(environment("SIGNOFF_VREF")), offset_v=offset_mv * 1e-3,
                     memory_alpha=alpha)
    model_codes = model.convert(0.45 + inputs / 2, 0.45 - inputs / 2, previous=inputs[0])
    for index, (model_code, transistor_code) in enumerate(zip(model_codes, transistor_codes)):
        print(f"model_code_{index} = {model_code}")
        print(f"transistor_code_{index} = {transistor_code}")
    print(f"memory_alpha = {alpha:.4e}")
    print(f"code_delta_lsb = {int(np.max(np.abs(model_codes - transistor_codes)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
