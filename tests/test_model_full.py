# =============================================================================
# test_model_full.py    Long records, sine histogram and summary
# =============================================================================

import json

import numpy as np
import pytest

from conftest import plates_with
from cuyo import model_full
from cuyo.converter import SarModel, sine_codes
from cuyo.transfer import histogram_levels, levels_dnl, levels_inl

POINTS = 1 << 20


def slow_sine(model):
    return sine_codes(model, 7, POINTS, level_dbfs=model_full.SLOW_LEVEL_DBFS)


def parameters(**changes):
    record = {"plates": plates_with(), "vref": 0.9, "comparator_noise_v": 0.0,
              "ktc_noise_v": 0.0, "tau_levels_v": [0.05, 0.85], "tau_p_s": [0.0, 0.0],
              "tau_n_s": [0.0, 0.0],
              "memory_alpha": 0.0}
    record.update(changes)
    return record


# -----------------------------------------------------------------------------
# Sine histogram
# -----------------------------------------------------------------------------

def test_histogram_of_ideal_converter_is_flat():
    levels = histogram_levels(slow_sine(SarModel(plates_with())), POINTS)
    assert np.max(np.abs(levels_dnl(levels))) < 0.02
    assert np.max(np.abs(levels_inl(levels))) < 0.02


def test_histogram_finds_a_wide_code():
    # bit 4 a quarter LSB heavy: the code below each boundary where bit 4
    # sets widens by that much
    plates = plates_with(bit_scale={4: 1.0 + 0.25 / 16})
    differential = levels_dnl(histogram_levels(slow_sine(SarModel(plates)), POINTS))
    assert 0.2 < np.max(differential) < 0.3


def test_histogram_needs_both_end_codes():
    codes = sine_codes(SarModel(plates_with()), 7, POINTS, level_dbfs=-3.0)
    with pytest.raises(ValueError, match="end codes"):
        histogram_levels(codes, POINTS)


# -----------------------------------------------------------------------------
# Corners and summary
# -----------------------------------------------------------------------------

def test_ideal_corner_figures():
    figures, tone, integral, differential = model_full.corner_figures(parameters())
    assert 60.5 < figures["sndr_db"] < 61.5
    assert figures["enob_bits"] == pytest.approx(9.9, abs=0.1)
    assert figures["inl_lsb"] < 0.02 and figures["dnl_lsb"] < 0.02
    assert figures["missing_codes"] == 0
    assert len(tone) == model_full.TONE_POINTS
    assert len(integral) == 1023 and len(differential) == 1022


def test_main_writes_summary_of_each_corner(tmp_path, capsys):
    for corner in ["typical", "slow_cold"]:
        run = tmp_path / corner / "sim/spec/model_sndr" / corner
        run.mkdir(parents=True)
        (run / "model.json").write_text(json.dumps(parameters(ktc_noise_v=60e-6)))
    assert model_full.main([str(tmp_path), "typical", "slow_cold"]) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert "| typical |" in text and "| slow_cold |" in text
    assert json.loads((tmp_path / "slow_cold/figures.json").read_text())["sndr_db"] > 60
    assert (tmp_path / "typical/tone.npz").is_file()


def test_main_fails_without_model_record(tmp_path, capsys):
    assert model_full.main([str(tmp_path), "fast_hot"]) == 1
    assert "model.json" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()


def test_main_fails_on_plates_without_r(tmp_path, capsys):
    plates = plates_with()
    del plates["bpr"], plates["bnr"]
    run = tmp_path / "typical/sim/spec/model_sndr/typical"
    run.mkdir(parents=True)
    (run / "model.json").write_text(json.dumps(parameters(plates=plates)))
    assert model_full.main([str(tmp_path), "typical"]) == 1
    assert "model.json: plates lack bpr, bnr" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()
