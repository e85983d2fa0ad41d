# =============================================================================
# test_model_sndr.py    Model benches on canned block records
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import plates_with, write_plates
from cuyo import model_codes, model_sndr
from cuyo.records import RecordError

CASES = Path(__file__).parent / "cases"

TAU_ROWS = "".join(f"b{side}{plate} {0.05 + k * 0.8 / 6:.6f} {0.03 + 0.01 * k:.4f} "
                   f"{3.9 + 0.02 * k:.4f}\n"
                   for k in range(7) for side in "pn" for plate in "98765r4e")
NOISE_LOG = "preamp_gain = 5.4\nnoise_uv = 150.0\n"
MEMORY_LOG = ("memory_step_v = 0.499219\nmemory_residue_uv = 153.3\n"
              "top_residue_step_uv = 159.8\ntop_residue_flat_uv = 6.4\n")
OFFSET_LOG = "offset_mv = -0.05\n"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder whose benches return canned records instead of ngspice.

    The weights entry holds the text of the weight record, and the others
    the logs of the benches.
    """
    records = {"benches/comp_noise.sp": NOISE_LOG, "benches/top_memory.sp": MEMORY_LOG,
               "benches/comp_offset.sp": OFFSET_LOG, "weights": None}

    def run_bench(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if deck == "benches/cdac_linearity.sp":
            if records["weights"] is None:
                write_plates(folder / "weights.txt", plates_with())
            else:
                (folder / "weights.txt").write_text(records["weights"])
        if deck == "benches/sampler_tracking.sp":
            (folder / "tracking.txt").write_text(TAU_ROWS)
        if deck == "benches/adc_dc.sp":
            (folder / "codes.txt").write_text((CASES / "codes_typical.txt").read_text())
        return records.get(deck, "")

    monkeypatch.setattr(model_sndr, "run_bench", run_bench)
    monkeypatch.setattr(model_codes, "run_bench", run_bench)
    for name, value in [("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VREF", "0.9"), ("SIGNOFF_CAP", "typ"), ("SIGNOFF_SEED", "")]:
        monkeypatch.setenv(name, value)
    return records


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# -----------------------------------------------------------------------------
# Memory coefficient
# -----------------------------------------------------------------------------

def test_alpha_takes_the_residue_against_the_step():
    # a positive residue on top_p - top_n lowers the held value
    assert model_sndr.memory_alpha(150.0, 0.5, 0.75) == pytest.approx(-150e-6 / 0.375)
    assert model_sndr.memory_alpha(-150.0, 0.5, 0.75) > 0


@pytest.mark.parametrize("step, gain", [(0.0, 0.75), (float("nan"), 0.75), (0.5, 0.0)])
def test_alpha_refuses_degenerate_bench(step, gain):
    with pytest.raises(RecordError):
        model_sndr.memory_alpha(150.0, step, gain)


@pytest.mark.parametrize("log, words", [
    ("memory_step_v = 0.5\n", "memory_residue_uv' printed 0 times"),
    ("top_memory: the residue at the sampling instant was not measured\n", "printed 0 times"),
    ("memory_step_v = 0.5\nmemory_residue_uv = ***\n", "is not a number"),
    ("memory_step_v = 0.5\nmemory_residue_uv = nan\n", "not a finite number"),
    ("memory_residue_uv = 12.0\n", "memory_step_v' printed 0 times"),
])
def test_bad_memory_record_fails(log, words):
    with pytest.raises(RecordError, match=words):
        model_sndr.read_memory(log, "top_memory/run.log")


# -----------------------------------------------------------------------------
# Whole command
# -----------------------------------------------------------------------------

def test_model_sndr_prints_alpha_shares_and_sndr(signoff_run, capsys):
    assert model_sndr.main() == 0
    found = figures(capsys.readouterr().out)
    gain = 64 / 65
    assert float(found["memory_alpha"]) == pytest.approx(-153.3e-6 / (gain * 0.499219), rel=1e-3)
    for name in ["quantization", "ktc", "comparator", "mismatch", "tracking", "memory", "total"]:
        assert f"noise_{name}_uv" in found
    assert float(found["noise_mismatch_uv"]) == 0
    assert float(found["noise_comparator_uv"]) == pytest.approx(150 / gain, rel=0.05)
    assert 57 < float(found["sndr_db"]) < 61


def test_small_memory_barely_moves_single_tone_sndr(signoff_run, capsys):
    assert model_sndr.main() == 0
    with_memory = figures(capsys.readouterr().out)["sndr_db"]
    signoff_run["benches/top_memory.sp"] = MEMORY_LOG.replace("153.3", "0")
    assert model_sndr.main() == 0
    without = figures(capsys.readouterr().out)["sndr_db"]
    # a small linear memory moves a single tone's SNDR by re-rounding alone
    assert abs(float(with_memory) - float(without)) < 0.2


@pytest.mark.parametrize("log", ["memory_step_v = 0.5\n", "memory_step_v = 0.5\nmemory_residue_uv = x\n"])
def test_model_sndr_fails_without_residue(signoff_run, capsys, log):
    signoff_run["benches/top_memory.sp"] = log
    assert model_sndr.main() == 1
    captured = capsys.readouterr()
    assert "memory_residue_uv" in captured.err
    assert "sndr_db" not in captured.out


@pytest.mark.parametrize("case", ["weights_missing_r.txt", "weights_missing_bnr.txt",
                                  "weights_truncated.txt", "weights_garbled.txt"])
def test_model_sndr_fails_on_bad_weights(signoff_run, capsys, case):
    signoff_run["weights"] = (CASES / case).read_text()
    assert model_sndr.main() == 1
    captured = capsys.readouterr()
    assert "cdac_linearity/weights.txt:" in captured.err
    assert "sndr_db" not in captured.out


# -----------------------------------------------------------------------------
# Model codes against the transistor codes
# -----------------------------------------------------------------------------

def test_model_codes_match_transistor_codes(signoff_run, capsys):
    assert model_codes.main() == 0
    found = figures(capsys.readouterr().out)
    assert [int(found[f"model_code_{index}"]) for index in range(8)] == [
        28, 166, 304, 442, 581, 719, 857, 995]
    assert found["code_delta_lsb"] == "0"


def test_model_codes_see_a_doubled_plate(signoff_run, capsys, tmp_path):
    doubled = write_plates(tmp_path / "doubled_r.txt", plates_with(bit_scale={"r": 2.0}))
    signoff_run["weights"] = doubled.read_text()
    assert model_codes.main() == 0
    assert int(figures(capsys.readouterr().out)["code_delta_lsb"]) > 0


@pytest.mark.parametrize("case", ["weights_missing_r.txt", "weights_garbled.txt"])
def test_model_codes_fail_on_bad_weights(signoff_run, capsys, case):
    signoff_run["weights"] = (CASES / case).read_text()
    assert model_codes.main() == 1
    captured = capsys.readouterr()
    assert "cdac_linearity/weights.txt:" in captured.err
    assert "code_delta_lsb" not in captured.out
