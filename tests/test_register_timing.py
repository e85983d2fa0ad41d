# =============================================================================
# test_register_timing.py    Settling times read from the register bench
# =============================================================================

import numpy as np
import pytest

from cuyo import register_timing
from cuyo.records import RecordError

SUPPLY  = 1.14
PERIOD  = 15.625e-9
FIRST   = 5e-9
EDGE    = 100e-12
CYCLES  = 6
RELEASE = FIRST + 1.5 * PERIOD
STEP    = 5e-12

OUTPUTS = [name for _, names in list(register_timing.GROUPS.values()) + [register_timing.PADS]
           for name in names]


def ramp(time, start, duration, low, high):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return low + share * (high - low)


def square(time, period, delay, width):
    """0 to SUPPLY pulses with EDGE ramps, the first rising ramp centred at delay."""
    phase = np.mod(time - delay + EDGE / 2, period)
    rising = np.clip(phase / EDGE, 0.0, 1.0)
    falling = np.clip((phase - width) / EDGE, 0.0, 1.0)
    return SUPPLY * (rising - falling) * (time >= delay - EDGE / 2)


def toggling(time, launch, delay, ramp_time=100e-12):
    """An output that changes at every launching edge, its ramp centred delay after it."""
    values = np.zeros_like(time)
    level = 0.0
    for edge in launch:
        start = edge + delay - ramp_time / 2
        new = SUPPLY - level
        values = np.where(time >= start, ramp(time, start, ramp_time, level, new), values)
        level = new
    return values


def waveforms(delays=None, overrides=None):
    """A clean record in which output NAME settles delays[NAME] after its edge."""
    delays = delays or {}
    overrides = overrides or {}
    time = np.arange(0.0, FIRST + (CYCLES + 0.6) * PERIOD, STEP)
    clock = square(time, PERIOD, FIRST, PERIOD / 2)
    rises = FIRST + PERIOD * np.arange(CYCLES + 1)
    falls = rises + PERIOD / 2
    result = {
        "time": time,
        "clk": clock,
        "rst_n": ramp(time, RELEASE, EDGE, 0.0, SUPPLY),
        "vddd_src": np.full_like(time, SUPPLY),
        "vdd_d": np.full_like(time, SUPPLY),
        "vss_d": np.zeros_like(time),
    }
    for name in OUTPUTS:
        direction = "fall" if name == "sample" else "rise"
        launch = (falls if direction == "fall" else rises)
        launch = launch[launch > RELEASE]
        result[name] = toggling(time, launch, delays.get(name, 0.5e-9))
    result.update(overrides)
    return result


def write_record(path, record):
    names = list(record)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    table = np.column_stack([record[name] for name in names])
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_clean_outputs_read_their_delay():
    results = register_timing.figures(waveforms())
    for group in register_timing.GROUPS:
        # within 10 % of the swing 40 ps after the ramp's middle
        assert results[f"{group}_ns"] == pytest.approx(0.54, abs=0.01)
    assert results["register_output_ns"] == pytest.approx(0.54, abs=0.01)
    assert results["register_droop_mv"] == pytest.approx(0.0, abs=1e-9)


def test_slowest_output_sets_the_figure():
    results = register_timing.figures(waveforms({"b3": 1.2e-9}))
    assert results["bits_ns"] == pytest.approx(1.24, abs=0.01)
    assert results["register_output_ns"] == pytest.approx(1.24, abs=0.01)
    assert results["conv_ns"] == pytest.approx(0.54, abs=0.01)


def test_sample_is_timed_from_the_falling_edge():
    results = register_timing.figures(waveforms({"sample": 0.9e-9}))
    assert results["sample_ns"] == pytest.approx(0.94, abs=0.01)


def test_pads_stay_out_of_the_budget():
    results = register_timing.figures(waveforms({"d4": 2e-9}))
    assert results["data_ns"] == pytest.approx(2.04, abs=0.01)
    assert results["register_output_ns"] == pytest.approx(0.54, abs=0.01)


def test_ringing_output_counts_its_last_entry_into_the_band():
    record = waveforms()
    time = record["time"]
    edge = FIRST + 3 * PERIOD
    ring = 0.5 * np.exp(-(time - edge) / 1e-9) * np.sin(2 * np.pi * 2.4e9 * (time - edge))
    record["conv"] = record["conv"] + np.where(time > edge + 0.6e-9, ring, 0.0)
    results = register_timing.figures(record)
    assert 1.1 < results["conv_ns"] < 1.6
    assert results["register_output_ns"] == results["conv_ns"]


def test_glitch_on_a_held_output_counts():
    record = waveforms()
    time = record["time"]
    middle = FIRST + 4 * PERIOD + PERIOD / 2
    record["b9"] = record["b9"] + 0.3 * np.exp(-((time - middle) / 0.2e-9) ** 2)
    results = register_timing.figures(record)
    assert results["bits_ns"] > 7.0


def test_supply_droop_is_read_after_reset():
    record = waveforms()
    time = record["time"]
    record["vdd_d"] = SUPPLY - 0.25 * ((time > FIRST + 3 * PERIOD) & (time < FIRST + 3 * PERIOD + 0.2e-9))
    assert register_timing.figures(record)["register_droop_mv"] == pytest.approx(250, abs=1)


# -----------------------------------------------------------------------------
# Records that can't be measured
# -----------------------------------------------------------------------------

def test_output_that_never_switches_fails():
    record = waveforms()
    record["br"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError, match="br never switches"):
        register_timing.figures(record)


def test_clock_without_edges_after_reset_fails():
    record = waveforms()
    record["rst_n"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError, match="clock edges after reset"):
        register_timing.figures(record)


def test_record_round_trip(tmp_path):
    path = write_record(tmp_path / register_timing.RECORD, waveforms({"b0": 0.8e-9}))
    results = register_timing.figures(register_timing.read_waveforms(path))
    assert results["bits_ns"] == pytest.approx(0.84, abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        register_timing.read_waveforms(tmp_path / register_timing.RECORD)


def test_missing_column_fails(tmp_path):
    record = waveforms()
    del record["sample_top"]
    path = write_record(tmp_path / register_timing.RECORD, record)
    with pytest.raises(RecordError, match="sample_top"):
        register_timing.read_waveforms(path)


def test_garbled_value_fails(tmp_path):
    path = write_record(tmp_path / register_timing.RECORD, waveforms())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not finite"):
        register_timing.read_waveforms(path)


def test_truncated_row_fails(tmp_path):
    path = write_record(tmp_path / register_timing.RECORD, waveforms())
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        register_timing.read_waveforms(path)


def test_main_prints_figures_and_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert register_timing.main([]) == 1
    assert "file is missing" in capsys.readouterr().err

    write_record(tmp_path / register_timing.RECORD, waveforms())
    assert register_timing.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["register_output_ns"]) == pytest.approx(0.54, abs=0.01)
