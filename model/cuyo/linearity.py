# =============================================================================
# linearity.py    Post script of the cdac_linearity bench
# =============================================================================

import os
import sys
from pathlib import Path

from .records import RecordError
from .transfer import figures, read_plates, trial_weights


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plates = read_plates(run_folder / "weights.txt")
        results = figures(trial_weights(plates))
    except RecordError as error:
        print(f"cdac_linearity: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
