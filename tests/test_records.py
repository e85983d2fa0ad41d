# =============================================================================
# test_records.py    Missing, truncated and garbled simulator output
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from conftest import plates_with, write_plates
from cuyo import codes, linearity
from cuyo.records import RecordError, read_named_rows, read_rows
from cuyo.transfer import read_plates

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Conversion records
# -----------------------------------------------------------------------------

def test_typical_codes_read_back():
    inputs, found = codes.read_conversions(CASES / "codes_typical.txt")
    assert list(found) == [28, 166, 304, 442, 581, 719, 857, 995]
    assert codes.largest_error(inputs, found) == 0


def test_code_error_is_largest_magnitude_both_orders():
    inputs = np.array([-0.85, 0.85])
    assert codes.largest_error(inputs, np.array([28 + 3, 995 - 1])) == 3
    assert codes.largest_error(inputs, np.array([28 - 3, 995 + 1])) == 3
    assert codes.largest_error(inputs, np.array([28 + 1, 995 - 3])) == 3


@pytest.mark.parametrize("case, words", [
    ("codes_midlevel.txt",  ":5"),
    ("codes_garbled.txt",   ":3"),
    ("codes_truncated.txt", "expected 8 rows"),
    ("codes_not_valid.txt", "valid is not asserted"),
    ("no_such_file.txt",    "missing"),
])
def test_bad_conversion_records_fail(case, words):
    with pytest.raises(RecordError, match=words):
        codes.read_conversions(CASES / case)


def test_codes_post_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "codes.txt").write_text((CASES / "codes_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main([]) == 1
    assert "code_error_lsb" not in capsys.readouterr().out


def test_short_record_reads_with_its_count():
    inputs, found = codes.read_conversions(CASES / "codes_truncated.txt", 7)
    assert len(found) == 7


def test_codes_post_prints_error(tmp_path, monkeypatch, capsys):
    (tmp_path / "codes.txt").write_text((CASES / "codes_typical.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main([]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Plate transfers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("weights_garbled.txt",       "weights_garbled.txt:3: '1.23O8e-01' is not a number"),
    ("weights_missing_plate.txt", "weights_missing_plate.txt:25: file ends here, missing bn0$"),
    ("weights_missing_r.txt",     "weights_missing_r.txt:24: file ends here, missing bpr, bnr$"),
    ("weights_missing_bnr.txt",   "weights_missing_bnr.txt:25: file ends here, missing bnr$"),
    ("weights_truncated.txt",     "weights_truncated.txt:13: file ends here, missing bn9, bn8"),
    ("weights_one_top.txt",       "weights_one_top.txt:2: expected a name and 2 values"),
    ("no_such_file.txt",          "no_such_file.txt: file is missing"),
])
def test_bad_weight_records_fail(case, words):
    with pytest.raises(RecordError, match=words):
        read_plates(CASES / case)


def test_linearity_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_plates(tmp_path / "weights.txt", plates_with(lsb_scale=0.94))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"inl_lsb", "sawtooth_lsb", "boundary_dnl_lsb", "segment_dnl_lsb",
                            "carry_dnl_lsb", "dnl_lsb"}
    assert float(printed["sawtooth_lsb"]) == pytest.approx(0.888, abs=0.001)


@pytest.mark.parametrize("case", ["weights_missing_r.txt", "weights_garbled.txt"])
def test_linearity_post_fails_on_bad_record(tmp_path, monkeypatch, capsys, case):
    (tmp_path / "weights.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 1
    captured = capsys.readouterr()
    assert "weights.txt:" in captured.err
    assert captured.out == ""


def test_linearity_post_fails_without_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_repeated_and_unknown_names_fail(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("bp9 1.0 0.0\nbp9 1.0 0.0\n")
    with pytest.raises(RecordError, match="twice"):
        read_named_rows(path, ["bp9"], 2)
    path.write_text("bq9 1.0 0.0\n")
    with pytest.raises(RecordError, match="unknown"):
        read_named_rows(path, ["bp9"], 2)


def test_rows_reject_empty_and_infinite(tmp_path):
    path = tmp_path / "rows.txt"
    path.write_text("\n")
    with pytest.raises(RecordError, match="empty"):
        read_rows(path, 2)
    path.write_text("1.0 inf\n")
    with pytest.raises(RecordError, match="finite"):
        read_rows(path, 2)
