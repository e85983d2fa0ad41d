# =============================================================================
# test_converter.py    Behavioural model against the ideal transfer
# =============================================================================

import numpy as np
import pytest

from conftest import plates_with
from cuyo.converter import (SAMPLED_PLATES, TERMS, SarModel, ideal_plates, input_ktc_noise,
                            ktc_noise, noise_power, noise_shares, sine_codes, sndr_db)
from cuyo.transfer import TRIALS, ideal_code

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


@pytest.mark.parametrize("name", TRIALS)
def test_doubled_plate_moves_codes(name):
    inputs = (np.arange(-512, 512) + 0.5) * LSB
    model = SarModel(plates_with(bit_scale={name: 2.0}))
    assert np.any(convert(model, inputs) != ideal_code(inputs))


def test_ideal_array_transitions():
    model = SarModel(plates_with())
    expected = (np.arange(1, 1024) * LSB - 0.9) * model.gain_p
    assert model.transitions() == pytest.approx(expected, rel=0, abs=1e-12)


def test_model_refuses_plates_without_r():
    plates = plates_with()
    del plates["bnr"]
    with pytest.raises(ValueError, match="bnr"):
        SarModel(plates)


def test_ideal_plates_hold_r():
    plates = ideal_plates(0.64, 0.64)
    assert plates["bp9"] == pytest.approx(0.31)
    assert plates["bpr"] == plates["bp4"] == plates["bpe"] == pytest.approx(0.01)
    assert plates["bnt"] == pytest.approx(0.01 / 16)


# -----------------------------------------------------------------------------
# DAC error within the redundancy
# -----------------------------------------------------------------------------

SWEEP = (np.arange(102400) + 0.5) * 0.01 * LSB - 0.9
TOLERANCE = {"9": (-8, 24), "8": (-8, 8), "7": (-8, 8), "6": (-8, 8), "5": (-8, 8), "r": (-8, 8)}


def wrong_codes(name, error_lsb):
    """Codes off the ideal over the whole range, 0.01 LSB apart, with one trial's level moved."""
    plates = ideal_plates(0.76, 0.76)
    lsb_level = 0.9 * (plates["bp0"] + plates["bn0"])
    model = SarModel(plates, dac_error_v={name: error_lsb * lsb_level})
    return int(np.count_nonzero(convert(model, SWEEP) != ideal_code(SWEEP)))


@pytest.mark.parametrize("name", TOLERANCE)
def test_dac_error_at_the_edges_gives_exact_codes(name):
    low, high = TOLERANCE[name]
    assert wrong_codes(name, low) == 0
    assert wrong_codes(name, high) == 0


@pytest.mark.parametrize("name", TOLERANCE)
def test_dac_error_just_beyond_the_edges_gives_wrong_codes(name):
    # one sweep step beyond each edge, and the sweep is offset by half a
    # step, so one input lands in the window of wrong codes
    low, high = TOLERANCE[name]
    assert wrong_codes(name, low - 0.01) > 0
    assert wrong_codes(name, high + 0.01) > 0


@pytest.mark.parametrize("name", ["4", "3", "2", "1", "0"])
def test_trials_after_r_have_no_redundancy(name):
    assert wrong_codes(name, 0.01) > 0
    assert wrong_codes(name, -0.01) > 0


def test_dac_error_refuses_unknown_trial():
    with pytest.raises(ValueError, match="no trial named 'e'"):
        SarModel(plates_with(), dac_error_v={"e": 1e-3})


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_moves_codes_by_its_sign(sign):
    inputs = (np.arange(-500, 500, 37) + 0.5) * LSB
    plates = plates_with()
    gain = sum(plates[f"bp{name}"] for name in SAMPLED_PLATES)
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


def test_ktc_noise_referred_through_the_gain():
    bare = ktc_noise(3.5e-12, 358.15)
    assert input_ktc_noise(3.5e-12, 1.0, 358.15) == pytest.approx(bare)
    assert input_ktc_noise(3.5e-12, 0.5, 358.15) == pytest.approx(bare * np.sqrt(2))
    with pytest.raises(ValueError, match="not between 0 and 1"):
        input_ktc_noise(3.5e-12, 1.3, 358.15)



# -----------------------------------------------------------------------------
# Top-plate reset memory
# -----------------------------------------------------------------------------

STEPS = np.array([-0.6, 0.2, 0.25, -0.4, 0.7, 0.0])


def held_values(model, differential, previous=None):
    return model.sample(0.45 + differential / 2, 0.45 - differential / 2, previous=previous)


def test_zero_memory_leaves_codes_unchanged():
    inputs = (np.arange(-512, 512, 7) + 0.5) * LSB
    plain = SarModel(plates_with())
    still = SarModel(plates_with(), memory_alpha=0.0)
    assert np.array_equal(convert(still, inputs), convert(plain, inputs))
    assert np.array_equal(convert(still, inputs), ideal_code(inputs))


@pytest.mark.parametrize("alpha", [-2e-3, 5e-4])
def test_memory_moves_held_value_by_alpha_times_step(alpha):
    plates = plates_with()
    plain = SarModel(plates)
    remembering = SarModel(plates, memory_alpha=alpha)
    gain = (plain.gain_p + plain.gain_n) / 2
    moved = held_values(remembering, STEPS, previous=0.1) - held_values(plain, STEPS)
    before = np.concatenate(([0.1], STEPS[:-1]))
    assert moved == pytest.approx(alpha * gain * (STEPS - before), abs=1e-15)


def test_memory_wraps_a_record_without_previous_input():
    plates = plates_with()
    moved = (held_values(SarModel(plates, memory_alpha=1e-3), STEPS)
             - held_values(SarModel(plates), STEPS))
    gain = sum(plates[f"bp{name}"] for name in SAMPLED_PLATES)
    assert moved[0] == pytest.approx(1e-3 * gain * (STEPS[0] - STEPS[-1]), abs=1e-15)


def test_negative_memory_pulls_code_toward_previous_input():
    # alpha of -0.01 on a 1.4 V step moves the held input by 7.96 LSB
    model = SarModel(plates_with(), memory_alpha=-0.01)
    inputs = np.array([-0.7, 0.7 + 0.5 * LSB])
    codes = convert(model, inputs)
    assert codes[1] == ideal_code(0.7 + 0.5 * LSB) - 8


# -----------------------------------------------------------------------------
# Share of each term
# -----------------------------------------------------------------------------

SHARE_CYCLES = 25857
SHARE_POINTS = 1 << 18


def test_ideal_model_has_only_quantization():
    shares = noise_shares(SarModel(plates_with()), SHARE_CYCLES, SHARE_POINTS, LSB, 1)
    assert shares["quantization"] == pytest.approx(LSB / np.sqrt(12), rel=0.01)
    assert all(shares[term] == 0 for term in TERMS)
    assert shares["total"] == shares["quantization"]


def test_noise_shares_recover_their_inputs():
    plates = plates_with()
    gain = SarModel(plates).gain_p
    model = SarModel(plates, ktc_noise_v=100e-6, comparator_noise_v=gain * 200e-6)
    shares = noise_shares(model, SHARE_CYCLES, SHARE_POINTS, LSB, 1)
    assert shares["ktc"] == pytest.approx(100e-6, rel=0.1)
    assert shares["comparator"] == pytest.approx(200e-6, rel=0.05)
    assert shares["mismatch"] == shares["tracking"] == shares["memory"] == 0
    expected = np.sqrt(shares["quantization"] ** 2 + 100e-6 ** 2 + 200e-6 ** 2)
    assert shares["total"] == pytest.approx(expected, rel=0.02)


def test_mismatch_share_comes_from_measured_weights():
    model = SarModel(plates_with(bit_scale={5: 1.02}))
    shares = noise_shares(model, SHARE_CYCLES, SHARE_POINTS, LSB, 1)
    assert shares["mismatch"] > 50e-6
    assert shares["ktc"] == shares["comparator"] == 0


def test_only_refuses_unknown_term():
    with pytest.raises(ValueError, match="offset"):
        SarModel(plates_with()).only(("offset",))


def test_ideal_plates_give_ideal_codes_at_any_gain():
    inputs = (np.arange(-512, 512) + 0.5) * LSB
    model = SarModel(ideal_plates(0.76, 0.76))
    assert np.array_equal(convert(model, inputs), ideal_code(inputs))


def test_noise_power_of_a_known_tone_and_offset():
    points = 4096
    phase = 2 * np.pi * 101 * np.arange(points) / points
    record = 3.0 + 100 * np.sin(phase) + 0.5 * np.cos(2 * np.pi * 7 * np.arange(points) / points)
    assert noise_power(record, 101) == pytest.approx(0.125, rel=1e-9)
