# =============================================================================
# test_tracking.py    Input path time constants from the tracking table
# =============================================================================

import numpy as np
import pytest

from conftest import plates_with, write_plates
from cuyo import model_sndr, tracking
from cuyo.converter import SarModel
from cuyo.records import RecordError

PLATES = [f"b{side}{name}" for side in "pn" for name in "98765r4e"]


def flat_table(tg=0.1, path=4.0):
    return {plate: (np.full(7, tg), np.full(7, path)) for plate in PLATES}


def write_table(path, table):
    lines = ["# plate level_v tg_tau_ns path_tau_ns"]
    for index, level in enumerate(tracking.LEVELS):
        for plate in PLATES:
            tg, delay = table[plate]
            lines.append(f"{plate} {level:.6f} {tg[index]:.6g} {delay[index]:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = tracking.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_of_a_known_table():
    table = flat_table()
    # the largest share on one N plate, the largest spread on one P plate
    table["bn5"][0][2] = 0.35
    table["bp7"][0][:] = [0.30, 0.25, 0.20, 0.15, 0.10, 0.05, 0.02]
    # both sides one unit plate late by 1 ns, so each side moves by 1/64 ns
    table["bpe"][1][:] = 5.0
    table["bne"][1][:] = 5.0
    found = tracking.figures(table)
    assert found["tau_ns"] == pytest.approx(0.35)
    assert found["tau_spread_ns"] == pytest.approx(0.28)
    assert found["path_tau_ns"] == pytest.approx(4.0 + 1 / 64)
    assert found["path_tau_spread_ns"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_the_worst_plate_in_either_order(order):
    table = flat_table()
    table["bp9"][0][:] = np.linspace(0.1, 0.2, 7)[::order]
    table["bn4"][0][:] = np.linspace(0.1, 0.15, 7)[::-order]
    assert tracking.figures(table)["tau_spread_ns"] == pytest.approx(0.1)


def test_odd_delay_cancels_and_even_delay_stays():
    levels = tracking.LEVELS - 0.45
    odd = flat_table()
    even = flat_table()
    for plate in PLATES:
        odd[plate][1][:] = 4.0 + levels
        even[plate][1][:] = 4.0 + levels ** 2
    assert tracking.figures(odd)["path_tau_spread_ns"] == pytest.approx(0.0, abs=1e-12)
    assert tracking.figures(even)["path_tau_spread_ns"] == pytest.approx(0.16)


def test_one_side_weighs_its_plates_by_capacitance():
    table = flat_table()
    table["bp9"][1][:] = 5.0
    delays = tracking.side_delays(table, tracking.NOMINAL_WEIGHTS)
    assert delays["p"] == pytest.approx(np.full(7, 4.0 + 31 / 64))
    assert delays["n"] == pytest.approx(np.full(7, 4.0))


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "tracking.txt", flat_table(0.12, 4.1))
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0 and err == ""
    found = dict(line.split(" = ") for line in out.splitlines())
    assert sorted(found) == ["path_tau_ns", "path_tau_spread_ns", "tau_ns", "tau_spread_ns"]
    assert float(found["tau_ns"]) == pytest.approx(0.12)
    assert float(found["path_tau_ns"]) == pytest.approx(4.1)


def edit_lines(text, change):
    lines = text.splitlines()
    return "\n".join(change(lines)) + "\n"


BAD_TABLES = {
    "missing":   (None, "file is missing"),
    "empty":     (lambda lines: [], "file is empty"),
    "truncated": (lambda lines: lines[:60], "no rows for bp"),
    "garbled":   (lambda lines: lines[:1] + ["bp9 0.05 0.1x 4.0"] + lines[2:], "'0.1x' is not a number"),
    "nan":       (lambda lines: lines[:1] + ["bp9 0.05 nan 4.0"] + lines[2:], "not a finite number"),
    "short_row": (lambda lines: lines[:1] + ["bp9 0.05 0.1"] + lines[2:], "expected a plate and 3 values"),
    "no_plate":  (lambda lines: [line for line in lines if not line.startswith("bnr ")],
                  "no rows for bnr at 0.0500 V"),
    "no_level":  (lambda lines: [line for line in lines if " 0.450000 " not in line],
                  "no rows for bp9 at 0.4500 V"),
    "odd_level": (lambda lines: [line.replace(" 0.450000 ", " 0.460000 ") for line in lines],
                  "level 0.460000 V is not one of the bench's seven levels"),
    "twice":     (lambda lines: lines + [lines[3]], "given twice"),
    "unknown":   (lambda lines: lines + ["bpt 0.05 0.1 4.0"], "unknown plate 'bpt'"),
    "zero_tg":   (lambda lines: [line.replace("bp8 0.183333 0.1 ", "bp8 0.183333 0 ")
                                 for line in lines], "TG share of bp8 is 0 ns, not positive"),
    "negative":  (lambda lines: [line.replace("bn6 0.850000 0.1 4", "bn6 0.850000 0.1 -4")
                                 for line in lines], "path delay of bn6 is -4 ns, not positive"),
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_post_fails_on_bad_table(tmp_path, monkeypatch, capsys, case):
    change, words = BAD_TABLES[case]
    table = tmp_path / "tracking.txt"
    good = write_table(tmp_path / "good.txt", flat_table()).read_text()
    if change is not None:
        table.write_text(edit_lines(good, change))
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith(f"sampler_tracking: {table}")
    assert words in err


def test_reader_keeps_each_plate_at_its_level(tmp_path):
    table = flat_table()
    table["bn9"][1][:] = np.arange(7) + 3.0
    found = tracking.read_table(write_table(tmp_path / "tracking.txt", table))
    assert found["bn9"][1] == pytest.approx(np.arange(7) + 3.0)
    with pytest.raises(RecordError):
        tracking.side_delays(found, dict(tracking.NOMINAL_WEIGHTS, bpr=0.0))


# -----------------------------------------------------------------------------
# Model tracking term
# -----------------------------------------------------------------------------

def test_model_applies_each_side_at_its_own_input():
    levels = tracking.LEVELS
    tables = {"p": (levels, np.full(7, 4e-9)), "n": (levels, np.linspace(1e-9, 7e-9, 7))}
    model = SarModel(plates_with(), tau_table=tables)
    assert model.tau(np.array([0.45]), "p") == pytest.approx([4e-9])
    assert model.tau(np.array([0.05, 0.85]), "n") == pytest.approx([1e-9, 7e-9])

    # the held value is the input one delay earlier: a rising vinp reads low
    # and a falling vinn high, each by its own side's delay at its own level
    slope = 1e5
    for vinn, delay_n in ((0.45, 4e-9), (0.85, 7e-9)):
        held = model.sample(0.45, vinn, slope, -slope)
        ideal = SarModel(plates_with()).sample(0.45, vinn)
        assert held - ideal == pytest.approx(-slope * (model.gain_p * 4e-9 + model.gain_n * delay_n))


def test_model_refuses_a_table_without_both_sides():
    levels = tracking.LEVELS
    with pytest.raises(ValueError, match="keyed"):
        SarModel(plates_with(), tau_table={"p": (levels, np.full(7, 4e-9))})


def test_model_sndr_weighs_each_side_by_its_measured_plates(tmp_path, monkeypatch):
    table = flat_table()
    table["bp9"][1][:] = 6.0
    table["bne"][1][:] = 6.0
    plates = plates_with(bit_scale={"e": 0.5})
    logs = {"benches/comp_noise.sp": "noise_uv = 150.0\n",
            "benches/top_memory.sp": "memory_step_v = 0.5\nmemory_residue_uv = 1.0\n"}

    def run_bench(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if deck == "benches/cdac_linearity.sp":
            write_plates(folder / "weights.txt", plates)
        if deck == "benches/sampler_tracking.sp":
            write_table(folder / "tracking.txt", table)
        return logs.get(deck, "")

    monkeypatch.setattr(model_sndr, "run_bench", run_bench)
    figures = model_sndr.block_figures(tmp_path)
    model, parameters = model_sndr.build_model(figures, 0.9, 300.0, "typ")
    assert parameters["tau_p_s"] == pytest.approx(np.full(7, (4.0 + 2.0 * 31 / 63.5) * 1e-9))
    assert parameters["tau_n_s"] == pytest.approx(np.full(7, (4.0 + 2.0 * 0.5 / 63.5) * 1e-9))
    assert model.tau(np.array([0.3]), "n") == pytest.approx([(4.0 + 2.0 * 0.5 / 63.5) * 1e-9])
