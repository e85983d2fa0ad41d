# =============================================================================
# test_converter.py    Behavioural model against the ideal transfer
# =============================================================================

import numpy as np
import pytest

from conftest import plates_with
from cuyo.converter import SarModel, ktc_noise, sine_codes, sndr_db
from cuyo.transfer import ideal_code

EIGHT_INPUTS = -0.85 + np.arange(8) * 1.7 / 7
LSB = 1.8 / 1024


def convert(model, differential):
    return model.convert(0.45 + differential / 2, 0.45 - differential / 2)


def test_ideal_array_gives_ideal_codes_at_eight_inputs():
    model = SarModel(plates_with())
    assert list(convert(model, EIGHT_INPUTS)) == list(ideal_code(EIGHT_INPUTS))


def test_ideal_array_over_full_range():
    # inputs half an LSB off every transition, so no comparison is a tie
    inputs = (np.arange(-512, 512) + 0.5) * LSB
    model = SarModel(plates_with())
    assert np.array_equal(convert(model, inputs), ideal_code(inputs))


def test_doubled_bit_weight_moves_codes():
    model = SarModel(plates_with(bit_scale={5: 2.0}))
    assert np.any(convert(model, EIGHT_INPUTS) != ideal_code(EIGHT_INPUTS))


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_moves_codes_by_its_sign(sign):
    inputs = (np.arange(-500, 500, 37) + 0.5) * LSB
    plates = plates_with()
    gain = sum(plates[f"bp{name}"] for name in ["9", "8", "7", "6", "5", "4", "e"])
    model = SarModel(plates, offset_v=sign * gain * LSB)
    assert np.all(convert(model, inputs) == ideal_code(inputs) - sign)


def test_sndr_of_ideal_quantizer():
    # 10 bits at -1 dBFS: 6.02 * 10 + 1.76 - 1 = 60.96 dB, less the
    # spread of one coherent 1024-point record
    result = sndr_db(sine_codes(SarModel(plates_with())), 101)
    assert 60.2 < result < 61.5


def test_sndr_sees_doubled_bit():
    result = sndr_db(sine_codes(SarModel(plates_with(bit_scale={8: 2.0}))), 101)
    assert result < 40


def test_sndr_falls_with_noise():
    rng = np.random.default_rng(20261224)
    plates = plates_with()
    quiet = sndr_db(sine_codes(SarModel(plates)), 101)
    noisy = sndr_db(sine_codes(SarModel(plates, comparator_noise_v=LSB), rng=rng), 101)
    # one LSB rms of noise against 0.29 LSB of quantization: about 11 dB lower
    assert 8 < quiet - noisy < 14


def test_ktc_noise_of_both_sides():
    # 3.5 pF a side at 85 C: sqrt(2 kT / C) = 53 uV
    assert ktc_noise(3.5e-12, 358.15) == pytest.approx(53.2e-6, rel=0.01)

