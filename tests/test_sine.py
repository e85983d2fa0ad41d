# =============================================================================
# test_sine.py    Records of the sine run
# =============================================================================

import numpy as np
import pytest

from cuyo.records import RecordError
from cuyo.sine import read_run

SINE = """# frequency_hz amplitude_v phase_deg theta_deg common_v conversions
394531.25 0.802 0 -10.2 0.45 2
"""

CODES = """# edge_ns reset_open_ns vcm_v vdd valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
1161.25 1161.52 0.307876 1.2 1.2 0 1.2 1.2 1.2 1.2 1.2 1.2 0 1.2 1.2
1411.25 1411.52 0.304536 1.2 1.2 1.2 1.2 0 0 0 0 0 1.2 0 1.2
"""


def write_run(folder, sine=SINE, codes=CODES):
    (folder / "sine.txt").write_text(sine)
    (folder / "codes.txt").write_text(codes)
    return folder


def test_codes_and_edges_of_a_good_run(tmp_path):
    sine, edges, openings, common, codes = read_run(write_run(tmp_path))
    assert sine.conversions == 2
    assert list(codes) == [0b0111111011, 0b1100000101]
    assert np.allclose(edges, [1161.25e-9, 1411.25e-9])
    assert np.all(openings > edges)
    assert common[0] == pytest.approx(0.307876)


@pytest.mark.parametrize("codes", [
    "\n".join(CODES.splitlines()[:2]) + "\n",
    CODES.replace("0.304536", "lots"),
    CODES.replace("1411.52 0.304536 1.2 1.2", "1411.52 0.304536 1.2 0.6"),
])
def test_truncated_garbled_or_undecided_codes_fail(tmp_path, codes):
    with pytest.raises(RecordError):
        read_run(write_run(tmp_path, codes=codes))


def test_a_sine_without_conversions_fails(tmp_path):
    with pytest.raises(RecordError):
        read_run(write_run(tmp_path, sine=SINE.replace(" 0.45 2", " 0.45 0")))
