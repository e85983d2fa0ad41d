# =============================================================================
# codes.py    Post script of the whole-converter benches
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from .records import RecordError, read_located_rows
from .transfer import BITS, ideal_code

INPUTS      = 8
LOW_SHARE   = 0.2          # of vdd, largest level read as 0
HIGH_SHARE  = 0.8          # of vdd, smallest level read as 1


# -----------------------------------------------------------------------------
# Logic levels to codes
# -----------------------------------------------------------------------------

def logic_level(volts, vdd, where):
    if volts >= HIGH_SHARE * vdd:
        return 1
    if volts <= LOW_SHARE * vdd:
        return 0
    raise RecordError(f"{where}: {volts:.3f} V is neither 0 nor 1 at vdd = {vdd:.3f} V")


def read_conversions(path, count=INPUTS):
    """Rows 'vin vdd valid d9 .. d0' to (differential inputs, codes)."""
    inputs, codes = [], []
    for where, (vin, vdd, valid, *data) in read_located_rows(path, 3 + BITS, count):
        if logic_level(valid, vdd, where) != 1:
            raise RecordError(f"{where}: valid is not asserted when the code is read")
        code = 0
        for volts in data:
            code = 2 * code + logic_level(volts, vdd, where)
        inputs.append(vin)
        codes.append(code)
    return np.array(inputs), np.array(codes)


def code_errors(inputs, codes):
    return np.asarray(codes) - ideal_code(inputs)


def largest_error(inputs, codes):
    return int(np.max(np.abs(code_errors(inputs, codes))))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    count = int(arguments[0]) if arguments else INPUTS
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        inputs, codes = read_conversions(run_folder / "codes.txt", count)
    except RecordError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"code_error_lsb = {largest_error(inputs, codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
