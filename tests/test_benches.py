# ==============================================================================
# test_benches.py   Bench helpers on known values
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fourth  # noqa: E402
import post  # noqa: E402

from analysis.harmonics import MeasureError  # noqa: E402
from analysis.rawfile import RawFileError  # noqa: E402
from test_figures import record  # noqa: E402


def test_secant_lands_on_a_line():
    assert fourth.secant((0.2, 23.0), (1.0, 25.0), 24.0) == pytest.approx(0.6)
    assert fourth.secant((1.0, 25.0), (0.2, 23.0), 24.0) == pytest.approx(0.6)


def stress_columns(first_high):
    time = np.linspace(0, 1e-9, 200)
    high, low = np.full_like(time, 1.45), np.full_like(time, 1.30)
    columns = {"time": time,
               "v(xdut.tail_i)": np.full_like(time, 0.20),
               "v(xdut.tail_q)": np.full_like(time, 0.25)}
    columns["v(xdut.icp)"], columns["v(xdut.qcp)"] = (high, low) if first_high else (low, high)
    columns["v(xdut.icn)"] = columns["v(xdut.qcn)"] = np.full_like(time, 1.0)
    return columns


@pytest.mark.parametrize("first_high", [True, False])
def test_stress_takes_the_worst_pair_either_way(first_high):
    vce, emitter = fourth.stress(stress_columns(first_high), 0.0, 1e-9)
    expected = 1.45 - (0.20 if first_high else 0.25)
    assert vce == pytest.approx(expected)
    assert emitter == pytest.approx(0.20)


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 101)
    columns = {"time": time, "i(vdd)": np.full_like(time, -0.02)}
    assert fourth.supply_mw(columns, 0.0, 1e-9, 1.2) == pytest.approx(24.0)


def logic_columns(level):
    time = np.linspace(0, 10e-9, 11)
    return {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(busy)": level(time)}


def test_logic_level_reads_a_steady_level():
    assert post.logic_level(logic_columns(lambda t: np.full_like(t, 1.2)), "v(busy)", 2e-9, 5e-9) == 1
    assert post.logic_level(logic_columns(lambda t: np.zeros_like(t)), "v(busy)", 2e-9, 5e-9) == 0


def test_logic_level_refuses_a_moving_level():
    moving = logic_columns(lambda t: np.where(t < 4e-9, 0.0, 1.2))
    with pytest.raises(MeasureError):
        post.logic_level(moving, "v(busy)", 2e-9, 6e-9)


def busy_columns(falls):
    """busy high from 0 and after every rise, low for 2 ns after each fall time in falls."""
    time = np.arange(0.0, 20e-9, 0.1e-9)
    low = np.zeros_like(time, dtype=bool)
    for fall in falls:
        low |= (time >= fall) & (time < fall + 2e-9)
    return {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(busy)": np.where(low, 0.0, 1.2)}


@pytest.mark.parametrize("falls", [(5e-9, 12e-9), (12e-9, 5e-9)])
def test_busy_falls_in_time_order_either_way(falls):
    assert post.busy_falls(busy_columns(falls), 13e-9) == pytest.approx([5e-9, 12e-9], abs=0.11e-9)


def test_busy_falls_without_a_fall_is_empty():
    assert len(post.busy_falls(busy_columns(()), 13e-9)) == 0


# ------------------------------------------------------------------------------
# Tuning post
# ------------------------------------------------------------------------------

def tuning_record(frequency, stop, step, swing=1.3):
    """Band-edge record of a settled oscillator at a fixed step."""
    time = np.arange(0.0, stop + step / 2, step)
    wave = swing / 2 * np.cos(2 * np.pi * frequency * time)
    columns = {"time": time, "v(xdut.cmb)": np.full_like(time, 0.9), "v(out)": 0.02 * wave}
    for tank, lag in (("i", 0.0), ("q", np.pi / 2)):
        shifted = swing / 2 * np.cos(2 * np.pi * frequency * time - lag)
        columns[f"v(xdut.{tank}p)"] = 1.2 + shifted
        columns[f"v(xdut.{tank}n)"] = 1.2 - shifted
    return columns


def tuning_records(monkeypatch, stop=2.5e-9, step=0.5e-12):
    records = {"tune_low.raw": tuning_record(20.5e9, stop, step, swing=1.29),
               "tune_high.raw": tuning_record(28.8e9, stop, step, swing=1.31)}
    monkeypatch.setattr(post, "read_raw", lambda path: records[Path(path).name])


def test_tuning_prints_both_edges(monkeypatch, capsys):
    tuning_records(monkeypatch)
    post.tuning(Path("."))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_low_ghz"]) == pytest.approx(20.5, abs=1e-3)
    assert float(lines["f_high_ghz"]) == pytest.approx(28.8, abs=1e-3)
    assert float(lines["swing_low_v"]) == pytest.approx(1.29, abs=1e-3)
    assert float(lines["swing_high_v"]) == pytest.approx(1.31, abs=1e-3)


def test_tuning_refuses_a_scout_record(monkeypatch):
    tuning_records(monkeypatch, stop=2.0e-9, step=2e-12)
    with pytest.raises(MeasureError, match="record ends"):
        post.tuning(Path("."))


def test_tuning_refuses_a_coarser_step(monkeypatch):
    tuning_records(monkeypatch, step=1e-12)
    with pytest.raises(MeasureError, match="step"):
        post.tuning(Path("."))


def test_tuning_fails_on_a_missing_record(tmp_path):
    with pytest.raises(RawFileError):
        post.tuning(tmp_path)


# ------------------------------------------------------------------------------
# Start-up post
# ------------------------------------------------------------------------------

def startup_records(monkeypatch, locks):
    """Feed post.startup one synthetic record a start, locking at the given times."""
    records = {f"startup_{start}.raw": record(lock, 30e-9, error_before=180.0 if lock > 30e-9 else 60.0)
               for start, lock in zip(post.STARTS, locks)}
    monkeypatch.setattr(post, "read_raw", lambda path: records[Path(path).name])


def test_startup_prints_the_worst_start(monkeypatch, capsys):
    startup_records(monkeypatch, [12e-9, 18e-9, 9e-9])
    post.startup(Path("."), post.STARTS)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lock_ns"]) == pytest.approx(float(lines["lock_band0_ns"]))
    assert float(lines["lock_ns"]) == pytest.approx(18.0 + 4 / 24, abs=0.05)


def test_startup_fails_when_one_start_keeps_the_wrong_sense(monkeypatch, capsys):
    startup_records(monkeypatch, [12e-9, 40e-9, 9e-9])
    with pytest.raises(MeasureError, match="band0"):
        post.startup(Path("."), post.STARTS)
    assert "lock_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("kick, starts", [("1", ("band1", "band0", "noise")),
                                          ("-1", ("band1", "band0"))])
def test_startup_job_reads_its_starts_from_the_kick(monkeypatch, kick, starts):
    monkeypatch.setenv("SIGNOFF_KICK", kick)
    assert post.job_starts() == starts


@pytest.mark.parametrize("kick", ["", "0", "2", "one"])
def test_startup_job_refuses_an_unknown_kick(monkeypatch, kick):
    monkeypatch.setenv("SIGNOFF_KICK", kick)
    with pytest.raises(MeasureError, match="SIGNOFF_KICK"):
        post.job_starts()


def test_startup_fails_on_a_missing_record(tmp_path):
    with pytest.raises(RawFileError):
        post.startup(tmp_path, post.STARTS)


# ------------------------------------------------------------------------------
# Whole post
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band", ["0", "1", "1.0"])
def test_whole_job_reads_its_band(monkeypatch, band):
    monkeypatch.setenv("SIGNOFF_BAND", band)
    assert post.job_band() == int(float(band))


@pytest.mark.parametrize("band", ["", "2", "-1", "low"])
def test_whole_job_refuses_an_unknown_band(monkeypatch, band):
    monkeypatch.setenv("SIGNOFF_BAND", band)
    with pytest.raises(MeasureError, match="SIGNOFF_BAND"):
        post.job_band()


def test_busy_falls_lists_every_end_before_the_window():
    columns = busy_columns((5e-9, 12e-9))
    assert post.busy_falls(columns, 13e-9) == pytest.approx([5e-9, 12e-9], abs=0.11e-9)
    assert post.busy_falls(columns, 9e-9) == pytest.approx([5e-9], abs=0.11e-9)
    assert len(post.busy_falls(columns, 4e-9)) == 0


def whole_busy(monkeypatch, falls):
    """Feed post.whole a record that holds only busy, low for 2 ns after each fall."""
    time = np.arange(0.0, 130e-9, 0.1e-9)
    low = np.zeros_like(time, dtype=bool)
    for fall in falls:
        low |= time >= fall if fall == falls[-1] else (time >= fall) & (time < fall + 2e-9)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(busy)": np.where(low, 0.0, 1.2)}
    monkeypatch.setattr(post, "read_raw", lambda path: columns)


def test_whole_refuses_two_searches_before_the_visits(monkeypatch):
    whole_busy(monkeypatch, (50e-9, 80e-9))
    with pytest.raises(MeasureError, match="2 times"):
        post.whole(Path("."), band=1)


def test_whole_refuses_a_search_still_busy_at_the_visits(monkeypatch):
    whole_busy(monkeypatch, (120e-9,))
    with pytest.raises(MeasureError, match="still busy"):
        post.whole(Path("."), band=1)


def test_tuning_settings_come_from_the_deck():
    stop, step, window = post.tuning_settings()
    assert (stop, step, window) == (pytest.approx(2.5e-9), pytest.approx(0.5e-12),
                                    pytest.approx(1.0e-9))


def test_tuning_settings_fail_without_their_lines(tmp_path):
    deck = tmp_path / "tuning.inc"
    deck.write_text("set measured_stop = 2.5n\nset measured_step = 0.5p\n")
    with pytest.raises(MeasureError):
        post.tuning_settings(deck)


def test_visit_time_comes_from_the_deck():
    assert post.visit_time() == pytest.approx(90.5e-9)


@pytest.mark.parametrize("text", ["* no visit here\n",
                                  ".param visit = 90.5n\n.param visit = 112n\n",
                                  ".param visit = {band > 0.5 ? 112n : 90.5n}\n"])
def test_visit_time_fails_without_one_plain_line(tmp_path, text):
    deck = tmp_path / "whole.sp"
    deck.write_text(text)
    with pytest.raises(MeasureError):
        post.visit_time(deck)
