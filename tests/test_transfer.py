# =============================================================================
# test_transfer.py    Weights to INL, DNL, sawtooth and boundary DNL
# =============================================================================

import numpy as np
import pytest

from conftest import plates_with, write_plates
from cuyo.transfer import (CARRY_CODES, CODE_WEIGHTS, SEGMENT_CODES, SEGMENT_TRIALS, TRIALS,
                           boundary_dnl, code_steps, dnl, figures, ideal_code, inl, read_plates,
                           sawtooth, transitions, trial_weights)


def weights_in_lsb(**changes):
    """Ideal trial weights in LSB, with b9=0.3 adding 0.3 LSB to bit 9's plate."""
    weights = CODE_WEIGHTS.astype(float)
    for name, value in changes.items():
        weights[TRIALS.index(name[1:])] += value
    return weights


def weight_of(weights, name):
    return weights[TRIALS.index(name)]


# -----------------------------------------------------------------------------
# Ideal transfer
# -----------------------------------------------------------------------------

def test_ideal_code_edges():
    lsb = 1.8 / 1024
    assert ideal_code(-0.9) == 0
    assert ideal_code(0.9) == 1023
    assert ideal_code(0.0) == 512
    assert ideal_code(-lsb / 2) == 511
    assert ideal_code(-1.5) == 0
    assert ideal_code(1.5) == 1023


def test_ideal_search_steps_once_per_code():
    steps = code_steps(weights_in_lsb())
    assert [code for _, _, code in steps] == list(range(1024))
    assert np.array_equal(transitions(weights_in_lsb()), np.arange(1, 1024))


def test_ideal_plates_are_linear(ideal_plates):
    result = figures(trial_weights(ideal_plates))
    for name in ["inl_lsb", "sawtooth_lsb", "boundary_dnl_lsb", "segment_dnl_lsb",
                 "carry_dnl_lsb", "dnl_lsb"]:
        assert result[name] < 1e-9
    print("ideal array:", ", ".join(f"{name} = {value:.2e}" for name, value in result.items()))


def test_weights_add_both_sides(ideal_plates):
    weights = trial_weights(ideal_plates)
    unit = weight_of(weights, "4")
    assert weight_of(weights, "9") / unit == pytest.approx(31.0)
    assert weight_of(weights, "r") / unit == pytest.approx(1.0)
    assert weight_of(weights, "3") / unit == pytest.approx(0.5)
    assert weight_of(weights, "0") / unit == pytest.approx(1 / 16)


def test_boundary_codes():
    assert list(SEGMENT_CODES[[0, -1]]) == [15, 1007] and len(SEGMENT_CODES) == 63
    assert list(CARRY_CODES[[0, -1]]) == [7, 1016] and len(CARRY_CODES) == 128
    assert {263, 264, 503, 504, 759, 760} <= set(CARRY_CODES)


# -----------------------------------------------------------------------------
# Doubled plates
# -----------------------------------------------------------------------------

def test_doubled_bit_5_known_answer():
    # below b6's level at 72 LSB neither b6 nor b5 (64 LSB, level 72) is
    # kept, so the trials after them stop at code 47 from 47 to 72 LSB. With
    # T(1) = 1 and T(1023) = 1055, LSB = 1054 / 1022.
    weights = weights_in_lsb(b5=32.0)
    assert dnl(weights)[47 - 1] == pytest.approx(25 * 1022 / 1054 - 1, abs=1e-9)
    assert figures(weights)["inl_lsb"] > 20.0


def test_doubled_bit_0_known_answer():
    # every odd code is missing and every even code is two LSB wide
    differential = dnl(weights_in_lsb(b0=1.0))
    assert np.allclose(differential[0::2], -1.0) and np.allclose(differential[1::2], 1.0)
    assert figures(weights_in_lsb(b0=1.0))["inl_lsb"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", TRIALS)
def test_doubled_plate_is_caught(name):
    result = figures(trial_weights(plates_with(bit_scale={name: 2.0})))
    assert result["inl_lsb"] > 0.9
    assert result["dnl_lsb"] > 0.9


# -----------------------------------------------------------------------------
# Sawtooth
# -----------------------------------------------------------------------------

def test_small_bridge_sawtooth():
    # segment scaled by 0.94: LSB = (1008 + 14 * 0.94) / 1022, L15 = 15 * 0.94
    weights = weights_in_lsb()
    weights[SEGMENT_TRIALS] *= 0.94
    assert sawtooth(weights) == pytest.approx(0.8884, abs=0.001)


def test_large_bridge_sawtooth_is_positive():
    weights = weights_in_lsb()
    weights[SEGMENT_TRIALS] *= 1.045
    assert sawtooth(weights) == pytest.approx(0.6653, abs=0.001)


def test_large_bridge_fails_the_row_from_plates():
    result = figures(trial_weights(plates_with(lsb_scale=1.045)))
    assert result["sawtooth_lsb"] > 0.2


# -----------------------------------------------------------------------------
# MSB carries under the raised levels
# -----------------------------------------------------------------------------

def heavy_bit_9_plates(lsb):
    # bit 9 is 31 units, 496 LSB, so lsb more is a scale of 1 + lsb / 496
    return plates_with(bit_scale={9: 1 + lsb / 496})


def test_boundary_dnl_sees_heavy_bit_9_carry():
    weights = trial_weights(heavy_bit_9_plates(0.3))
    result = figures(weights)
    assert result["segment_dnl_lsb"] < 0.01
    assert result["boundary_dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    # the heavier b9 widens the code above its carry
    assert CARRY_CODES[np.argmax(np.abs(boundary_dnl(weights, CARRY_CODES)))] == 504


def test_boundary_dnl_sees_light_bit_9_carry():
    weights = trial_weights(heavy_bit_9_plates(-0.3))
    result = figures(weights)
    assert result["segment_dnl_lsb"] < 0.01
    assert result["boundary_dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    # the lighter b9 narrows the code below its carry
    assert CARRY_CODES[np.argmax(np.abs(boundary_dnl(weights, CARRY_CODES)))] == 503


def test_heavy_bit_9_widens_code_504():
    # bit 9 decides at 504.3 LSB, and below that r's path already gives
    # code 504 from 504 LSB, so code 504 is 1.3 LSB wide
    weights = weights_in_lsb(b9=0.3)
    differential = dnl(weights)
    assert np.argmax(np.abs(differential)) + 1 == 504
    assert figures(weights)["dnl_lsb"] == pytest.approx(0.3, abs=0.01)


def test_carries_sit_at_the_codes_16m_plus_7():
    # a light plate of each redundant trial narrows the code below its carries
    for name, first in [("8", 263), ("7", 135), ("6", 71), ("5", 39), ("r", 23)]:
        differential = dnl(weights_in_lsb(**{f"b{name}": -0.3}))
        assert differential[first - 1] == pytest.approx(-0.3, abs=0.01)


# -----------------------------------------------------------------------------
# Largest magnitude, both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("b8, b4, expected", [(0.3, -0.7, 0.6944), (-0.3, 0.7, 0.6939)])
def test_inl_worst_in_both_orders(b8, b4, expected):
    assert figures(weights_in_lsb(b8=b8, b4=b4))["inl_lsb"] == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("b4", [0.4, -0.4])
def test_boundary_dnl_worst_in_both_orders(b4):
    # b4 is decided without redundancy, so the codes 16m - 1 see its error
    # in either sign
    result = figures(weights_in_lsb(b4=b4))
    assert result["segment_dnl_lsb"] == pytest.approx(0.4, abs=0.01)
    assert result["boundary_dnl_lsb"] == pytest.approx(0.4, abs=0.01)


def test_bit_3_rise_is_a_carry_code():
    # 0.3 LSB moved from bit 2 to bit 3 keeps the segment at 15 LSB, so the
    # codes 16m - 1 stay whole, while the codes 8m - 1 with m odd, which are
    # the codes 16m + 7, widen by 0.6 LSB
    results = figures(weights_in_lsb(b3=0.3, b2=-0.3))
    assert results["segment_dnl_lsb"] < 0.01
    assert results["carry_dnl_lsb"] == pytest.approx(0.6, abs=0.01)


def test_largest_dnl_away_from_the_boundaries():
    # 0.3 LSB moved from bit 1 to bit 2 widens the codes 4m - 1 with m odd
    results = figures(weights_in_lsb(b2=0.3, b1=-0.3))
    assert results["boundary_dnl_lsb"] < 0.01
    assert results["dnl_lsb"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("b6", [0.25, -0.25])
def test_largest_dnl_in_both_orders(b6):
    assert figures(weights_in_lsb(b6=b6))["dnl_lsb"] == pytest.approx(0.25, abs=0.01)


# -----------------------------------------------------------------------------
# Level errors of the search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, low, high", [("9", -8, 24), ("8", -8, 8), ("7", -8, 8),
                                             ("6", -8, 8), ("5", -8, 8), ("r", -8, 8)])
def test_transitions_hold_within_the_redundancy(name, low, high):
    ideal = np.arange(1, 1024)
    for error, exact in [(low, True), (high, True), (low - 1e-3, False), (high + 1e-3, False)]:
        errors = np.zeros(len(TRIALS))
        errors[TRIALS.index(name)] = error
        assert np.allclose(transitions(weights_in_lsb(), errors), ideal, rtol=0, atol=1e-9) == exact


# -----------------------------------------------------------------------------
# Differential reading of the top plates
# -----------------------------------------------------------------------------

def test_cross_coupling_lowers_the_bit(tmp_path, ideal_plates):
    # bp3 also lifts top_n by a quarter of its own gain, as a strap of bp3
    # under the N side's top plate would. Read on top_p alone, bit 3 would
    # keep its full weight and the sawtooth would stay at zero.
    coupling = ideal_plates["bp3"] / 4
    path = write_plates(tmp_path / "weights.txt", ideal_plates, cross={"bp3": coupling})
    plates = read_plates(path)
    assert plates["bp3"] == pytest.approx(ideal_plates["bp3"] - coupling)
    assert plates["bn3"] == pytest.approx(ideal_plates["bn3"])

    weights = trial_weights(plates)
    one_side = ideal_plates["bp3"] + ideal_plates["bn3"]
    assert weight_of(weights, "3") == pytest.approx(one_side - coupling)
    assert figures(weights)["sawtooth_lsb"] > 0.1


def test_plates_read_back_without_coupling(tmp_path, ideal_plates):
    plates = read_plates(write_plates(tmp_path / "weights.txt", ideal_plates))
    assert plates == pytest.approx(ideal_plates)
