# =============================================================================
# test_vref_error.py    Reference error record and its figures
# =============================================================================

from pathlib import Path

import pytest

from cuyo import vref_error
from cuyo.records import RecordError
from cuyo.vref_error import TRIALS

CASES = Path(__file__).parent / "cases"


def write_record(path, conversions, reference=0.9):
    lines = [f"reference {reference}"]
    instant = 122.1875e-9
    for number, errors in enumerate(conversions, start=1):
        for trial in TRIALS:
            lines.append(f"{number} {trial} {instant:.6e} {errors.get(trial, 1e-6):.6e}")
            instant += 15.625e-9
        instant += 5 * 15.625e-9
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(capsys, folder):
    assert vref_error.main([str(folder)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# -----------------------------------------------------------------------------
# Good record
# -----------------------------------------------------------------------------

def test_good_record_reads_back():
    reference, conversions = vref_error.read_errors(CASES / "vref_error_good.txt")
    assert reference == 0.9
    assert len(conversions) == 2
    assert conversions[0]["b9"] == -2.0e-3
    assert conversions[1]["b8"] == -3.0e-3
    assert list(conversions[1]) == list(TRIALS)


def test_good_record_figures(tmp_path, capsys):
    (tmp_path / "vref_error.txt").write_text((CASES / "vref_error_good.txt").read_text())
    figures = printed(capsys, tmp_path)
    # b9 is worst in the first conversion and b8 in the second, both negative
    assert figures["vref_error_b9_mv"] == pytest.approx(2.0)
    assert figures["vref_error_b8_mv"] == pytest.approx(3.0)
    assert figures["vref_error_b8_lsb"] == pytest.approx(3.0e-3 * 1024 / 1.8, rel=1e-5)
    assert figures["vref_error_redundant_lsb"] == pytest.approx(1.706667, rel=1e-5)
    assert figures["vref_error_lsb_trials_lsb"] == pytest.approx(0.0682667, rel=1e-5)
    assert len(figures) == 2 * len(TRIALS) + 2


def test_lsb_at_top_plates_uses_worst_case_factor():
    assert vref_error.lsb_at_top_plates(1.8 / 1024, 0.9) == pytest.approx(1.0)
    assert vref_error.lsb_at_top_plates(-3.6 / 1024, 0.9) == pytest.approx(2.0)
    assert vref_error.lsb_at_top_plates(1.8 / 1024, 0.45) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(4e-3, -1e-3), (-1e-3, 4e-3)])
def test_largest_error_in_either_conversion(tmp_path, first, second):
    path = write_record(tmp_path / "vref_error.txt", [{"b7": first}, {"b7": second}])
    _, conversions = vref_error.read_errors(path)
    assert vref_error.largest_errors(conversions)["b7"] == pytest.approx(4e-3)


def test_groups_keep_to_their_trials(tmp_path, capsys):
    # an LSB trial's larger error must not reach the redundant figure
    write_record(tmp_path / "vref_error.txt", [{"r": 0.9e-3, "b4": 1.8e-3}, {"b5": -0.45e-3, "b0": -0.18e-3}])
    figures = printed(capsys, tmp_path)
    assert figures["vref_error_redundant_lsb"] == pytest.approx(0.9e-3 * 1024 / 1.8)
    assert figures["vref_error_lsb_trials_lsb"] == pytest.approx(1.8e-3 * 1024 / 1.8)


# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("vref_error_missing_instant.txt", "decision instant of trial b7 in conversion 2 is missing"),
    ("vref_error_ten_trials.txt",      "conversion 2 has 10 trials, not 11"),
    ("vref_error_garbled.txt",         ":7: reference error '2.0000e-0x4' is not a number"),
    ("vref_error_truncated.txt",       "expected 4 fields, got 3"),
    ("no_such_file.txt",               "missing"),
])
def test_bad_record_is_refused(case, words):
    with pytest.raises(RecordError, match=words):
        vref_error.read_errors(CASES / case)


@pytest.mark.parametrize("text, words", [
    ("",                                         "empty"),
    ("1 b9 1e-7 1e-4\n",                         "reference VOLTS"),
    ("reference 0.9\n",                          "before the first trial"),
    ("reference 0\n1 b9 1e-7 1e-4\n",            "not positive"),
    ("reference 0.9\n1 b10 1e-7 1e-4\n",         "unknown trial"),
    ("reference 0.9\n2 b9 1e-7 1e-4\n",          "conversion 2 out of order"),
    ("reference 0.9\n1 b9 1e-7 nan\n",           "not a finite number"),
    ("reference 0.9\n1 b9 1e-7 missing\n",       "reference error of trial b9"),
    ("reference 0.9\n1 b9 2e-7 1e-4\n1 b8 1e-7 1e-4\n", "not after the one before"),
    ("reference 0.9\n1 b8 1e-7 1e-4\n1 b9 2e-7 1e-4\n", "has 2 trials"),
])
def test_malformed_record_is_refused(tmp_path, text, words):
    path = tmp_path / "vref_error.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=words):
        vref_error.read_errors(path)


def test_trials_out_of_order_are_refused(tmp_path):
    path = write_record(tmp_path / "vref_error.txt", [{}])
    lines = path.read_text().splitlines()
    lines[1], lines[2] = lines[1].replace(" b9 ", " b8 "), lines[2].replace(" b8 ", " b9 ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not in the search's order"):
        vref_error.read_errors(path)


def test_post_fails_with_one_line_and_prints_no_figure(tmp_path, capsys):
    (tmp_path / "vref_error.txt").write_text((CASES / "vref_error_ten_trials.txt").read_text())
    assert vref_error.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert "conversion 2 has 10 trials" in err
