# =============================================================================
# test_transfer.py    Weights to INL, sawtooth and boundary DNL
# =============================================================================

import numpy as np
import pytest

from conftest import plates_with, write_plates
from cuyo.transfer import (bit_weights, boundary_dnl, figures, ideal_code, inl, read_plates,
                           sawtooth)


def weights_in_lsb(**changes):
    weights = 2.0 ** np.arange(10)
    for name, value in changes.items():
        weights[int(name[1:])] += value
    return weights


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


def test_ideal_plates_are_linear(ideal_plates):
    result = figures(bit_weights(ideal_plates))
    assert result["inl_lsb"] < 1e-9
    assert result["sawtooth_lsb"] < 1e-9
    assert result["boundary_dnl_lsb"] < 1e-9


def test_weights_add_both_sides(ideal_plates):
    weights = bit_weights(ideal_plates)
    assert weights[9] / weights[4] == pytest.approx(32.0)
    assert weights[3] / weights[4] == pytest.approx(0.5)
    assert weights[0] / weights[4] == pytest.approx(1 / 16)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_doubled_bit_weight_is_caught():
    weights = weights_in_lsb(b5=32.0)
    # T(32) = 64, T(1) = 1 and LSB = 1054 / 1022, so INL(32) = 63 * 1022 / 1054 - 31
    assert inl(weights)[31] == pytest.approx(30.087, abs=0.002)
    assert figures(weights)["inl_lsb"] > 30.0


def test_small_bridge_sawtooth():
    # segment scaled by 0.94: LSB = (1008 + 14 * 0.94) / 1022, L15 = 15 * 0.94
    weights = weights_in_lsb()
    weights[:4] *= 0.94
    assert sawtooth(weights) == pytest.approx(0.8884, abs=0.001)


def test_large_bridge_sawtooth_is_positive():
    weights = weights_in_lsb()
    weights[:4] *= 1.045
    assert sawtooth(weights) == pytest.approx(0.6653, abs=0.001)


def test_large_bridge_fails_the_row_from_plates():
    result = figures(bit_weights(plates_with(lsb_scale=1.045)))
    assert result["sawtooth_lsb"] > 0.2


def test_boundary_dnl_sees_msb_carry():
    weights = weights_in_lsb(b9=0.5)
    steps = boundary_dnl(weights)
    assert len(steps) == 63
    assert np.argmax(np.abs(steps)) == 31
    assert sawtooth(weights) < 0.01


# -----------------------------------------------------------------------------
# Largest magnitude, both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("b8, b4, expected", [(0.3, -0.7, 0.6944), (-0.3, 0.7, 0.6939)])
def test_inl_worst_in_both_orders(b8, b4, expected):
    assert figures(weights_in_lsb(b8=b8, b4=b4))["inl_lsb"] == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("b4", [0.4, -0.4])
def test_boundary_dnl_worst_in_both_orders(b4):
    # a wrong bit 4 moves the 32 boundaries where bit 4 rises by b4 and the
    # other 31 by -b4, less the endpoint share
    assert figures(weights_in_lsb(b4=b4))["boundary_dnl_lsb"] == pytest.approx(0.4, abs=0.01)


def test_largest_dnl_away_from_the_boundaries():
    # 0.3 LSB moved from bit 2 to bit 3 keeps the segment at 15 LSB, so the
    # boundaries 16m - 1 stay whole, while the codes 8m - 1 with m odd widen
    # by 0.6 LSB
    results = figures(weights_in_lsb(b3=0.3, b2=-0.3))
    assert results["boundary_dnl_lsb"] < 0.01
    assert results["dnl_lsb"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("b6", [0.25, -0.25])
def test_largest_dnl_in_both_orders(b6):
    assert figures(weights_in_lsb(b6=b6))["dnl_lsb"] == pytest.approx(0.25, abs=0.01)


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

    weights = bit_weights(plates)
    one_side = ideal_plates["bp3"] + ideal_plates["bn3"]
    assert weights[3] == pytest.approx(one_side - coupling)
    assert figures(weights)["sawtooth_lsb"] > 0.1


def test_plates_read_back_without_coupling(tmp_path, ideal_plates):
    plates = read_plates(write_plates(tmp_path / "weights.txt", ideal_plates))
    assert plates == pytest.approx(ideal_plates)
