# ==============================================================================
# test_fourth.py   Trial runs, search, plan and stress of the fourth bench
# ==============================================================================

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fourth  # noqa: E402
import fourth_plan  # noqa: E402

from analysis import harmonics  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402

FREQUENCY = 24e9


# ------------------------------------------------------------------------------
# Engine timing
# ------------------------------------------------------------------------------

ENGINE_HEAD = """module hq_cal #(
    parameter int HOLD_CYCLES   = 9,
    parameter int SETTLE_CYCLES = {settle}
) (
    // the comparator evaluates SETTLE_CYCLES = 5 edges later
"""


def test_engine_parameter_reads_the_declaration(tmp_path):
    engine = tmp_path / "engine.sv"
    engine.write_text(ENGINE_HEAD.format(settle=4))
    assert fourth.engine_parameter("SETTLE_CYCLES", engine) == 4
    assert fourth.engine_parameter("HOLD_CYCLES", engine) == 9


@pytest.mark.parametrize("text", ["", ENGINE_HEAD.format(settle="2 + 1"),
                                  ENGINE_HEAD.format(settle=2) + ENGINE_HEAD.format(settle=3)])
def test_engine_parameter_refuses_a_missing_or_unclear_value(tmp_path, text):
    engine = tmp_path / "engine.sv"
    engine.write_text(text)
    with pytest.raises(MeasureError):
        fourth.engine_parameter("SETTLE_CYCLES", engine)


def test_engine_parameter_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        fourth.engine_parameter("SETTLE_CYCLES", tmp_path / "missing.sv")


def test_bench_reads_the_engine_in_the_project():
    assert fourth.SETTLE_CYCLES == fourth.engine_parameter("SETTLE_CYCLES")


# ------------------------------------------------------------------------------
# Trial timing
# ------------------------------------------------------------------------------

IO = Path(__file__).resolve().parent.parent / "benches" / "include" / "io.inc"


@pytest.mark.parametrize("settle, evaluation, read", [(1, 4.0, 6.0), (2, 8.0, 10.0), (3, 12.0, 14.0)])
def test_trial_times_known_answers(settle, evaluation, read):
    assert fourth.trial_times_ns(settle) == pytest.approx((evaluation, read))


@pytest.mark.parametrize("settle", [1, 2, 3, 4])
def test_trial_settles_as_long_as_the_engine_allows(settle):
    evaluation, read = fourth.trial_times_ns(settle)
    # the engine applies a trial on a rising edge and evaluates settle edges later
    assert evaluation == pytest.approx(settle * fourth.CLOCK_NS)
    assert evaluation > fourth.LOCK_ALLOWANCE_NS
    assert read - evaluation == pytest.approx(fourth.CLOCK_NS / 2)


def test_trial_times_refuse_no_settling():
    with pytest.raises(MeasureError, match="no time"):
        fourth.trial_times_ns(0)


def test_bench_clock_rises_at_its_delay_and_falls_half_a_cycle_later():
    line = next(line for line in IO.read_text().splitlines() if line.startswith("Vclk"))
    delay, rise, fall, width, period = re.search(r"PULSE\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)",
                                                 line).groups()
    assert delay == "{clk_delay}"
    assert float(period.rstrip("n")) == pytest.approx(fourth.CLOCK_NS)
    assert float(rise.rstrip("p")) * 1e-3 + float(width.rstrip("n")) == pytest.approx(fourth.CLOCK_NS / 2)


def capture_runs(monkeypatch, columns_of=lambda name, body: {}):
    runs = []

    def run(name, title, env, body, control, raw=None):
        runs.append((name, body, control))
        return "", columns_of(name, body)

    monkeypatch.setattr(fourth.spicerun, "run", run)
    return runs


def test_trial_deck_starts_the_clock_at_the_evaluation_and_stops_at_the_read(monkeypatch):
    runs = capture_runs(monkeypatch)
    fourth.trial_run(ENV, 1, 6, 20, 0.7, 24.0)
    (name, body, control), = runs
    evaluation, read = fourth.trial_times_ns()
    assert name == "trial20"
    assert f"clk_delay={evaluation}n" in body
    assert "band=1 bank2=1 bank1=1 bank0=0" in body
    assert "code4=1 code3=0 code2=1 code1=0 code0=0" in body
    assert f"tran 1p {read}n" in control
    assert all(node in control.split() for node in ("v(dec)", "v(xdut.det)", "v(xdut.ref)", "v(out)"))


def test_other_runs_keep_the_clock_of_the_measurement(monkeypatch):
    runs = capture_runs(monkeypatch, lambda name, body: tank_record(1.3))
    fourth.frequency_run(ENV, "tune0", 0, 0, 16, 0.7, 24.0)
    assert f"clk_delay={fourth.CLOCK_DELAY_NS}n" in runs[0][1]


# ------------------------------------------------------------------------------
# Engine's search
# ------------------------------------------------------------------------------

def test_binary_search_tries_each_bit_from_the_msb():
    tried = []

    def decide(code):
        tried.append(code)
        return code > 20

    assert fourth.binary_search(decide) == 20
    assert tried == [16, 24, 20, 22, 21]


@pytest.mark.parametrize("decisions, searched", [([0, 0, 0, 0, 0], 31), ([1, 1, 1, 1, 1], 0),
                                                 ([0, 1, 1, 1, 1], 16), ([1, 0, 0, 0, 0], 15),
                                                 ([1, 0, 1, 1, 0], 9)])
def test_binary_search_ends_on_the_engine_code(decisions, searched):
    answers = iter(decisions)
    assert fourth.binary_search(lambda code: bool(next(answers))) == searched


def test_binary_search_keeps_a_bit_only_where_dec_is_low():
    # swing rises with the code and dec is high above the trip
    assert fourth.binary_search(lambda code: code >= 16) == 15
    assert fourth.binary_search(lambda code: code >= 17) == 16


def tank_record(swing, stop=6e-9, det=0.40, ref=0.39, dec=1.2, frequency=FREQUENCY):
    """Trial record: tanks in quadrature, output, detector levels and dec, 0.5 ps apart."""
    time = np.arange(0.0, stop + 0.25e-12, 0.5e-12)
    phase = 2 * np.pi * frequency * time
    level = lambda value: value(time) if callable(value) else np.full_like(time, value)
    return {"time": time,
            "v(xdut.ip)": 1.2 + swing / 2 * np.cos(phase), "v(xdut.in)": 1.2 - swing / 2 * np.cos(phase),
            "v(xdut.qp)": 1.2 + swing / 2 * np.sin(phase), "v(xdut.qn)": 1.2 - swing / 2 * np.sin(phase),
            "v(out)": 0.01 * np.cos(4 * phase),
            "v(xdut.det)": level(det), "v(xdut.ref)": level(ref), "v(dec)": level(dec)}


@pytest.mark.parametrize("level, high", [(1.2, True), (0.0, False), (1.0, True), (0.2, False)])
def test_decision_reads_dec_at_the_falling_edge(level, high):
    assert fourth.decision(tank_record(1.3, dec=level), 6e-9, 1.2) is high


def test_decision_reads_dec_at_the_read_not_at_the_end():
    columns = tank_record(1.3, stop=7e-9, dec=lambda t: np.where(t < 6.5e-9, 1.2, 0.0))
    assert fourth.decision(columns, 6e-9, 1.2) is True
    assert fourth.decision(columns, 7e-9, 1.2) is False


def test_decision_fails_on_a_garbled_record():
    with pytest.raises(MeasureError, match="neither"):
        fourth.decision(tank_record(1.3, dec=0.6), 6e-9, 1.2)
    with pytest.raises(MeasureError, match="ends at"):
        fourth.decision(tank_record(1.3, stop=5e-9), 6e-9, 1.2)
    columns = tank_record(1.3)
    del columns["v(dec)"]
    with pytest.raises(MeasureError, match="lacks"):
        fourth.decision(columns, 6e-9, 1.2)


def test_trial_figures_known_answers():
    det = lambda t: np.where(t < 4.2e-9, 0.412, 0.3)
    trial = fourth.trial_figures(tank_record(1.3, det=det, ref=0.400, dec=1.2), 1.2, settle_cycles=1)
    assert trial["high"] is True
    assert trial["margin_v"] == pytest.approx(0.012)
    assert trial["swing_v"] == pytest.approx(1.3, rel=1e-3)
    assert trial["f_ghz"] == pytest.approx(FREQUENCY / 1e9, rel=1e-4)


def test_trial_figures_of_a_tank_that_did_not_start():
    trial = fourth.trial_figures(tank_record(0.0, det=0.30, ref=0.40, dec=0.0), 1.2, settle_cycles=1)
    assert trial["high"] is False
    assert trial["margin_v"] == pytest.approx(-0.1)
    assert trial["swing_v"] is None and trial["f_ghz"] is None
    with pytest.raises(MeasureError, match="no swing_v from the trial of code 3"):
        fourth.trial_value({3: trial}, 3, "swing_v")


def swing_of(code):
    return 0.9 + 0.025 * code


def model_trials(monkeypatch, trip=1.32, locks=True):
    """Trial runs of a tank whose swing rises with the code; returns the codes run."""
    codes = []

    def trial_run(env, band, bank, code, vtune, target_ghz):
        codes.append(code)
        swing = swing_of(code)
        columns = tank_record(swing, dec=1.2 if swing > trip else 0.0)
        if not locks:
            columns["v(xdut.qp)"], columns["v(xdut.qn)"] = columns["v(xdut.qn)"], columns["v(xdut.qp)"]
        return columns

    monkeypatch.setattr(fourth, "trial_run", trial_run)
    return codes


def test_search_ends_on_the_code_below_the_trip(monkeypatch, capsys):
    codes = model_trials(monkeypatch)
    code, trials = fourth.search(ENV, 0, 0, 0.7, 24.0)
    assert code == 16
    assert codes == list(trials) == [16, 24, 20, 18, 17]
    assert [trials[trial]["high"] for trial in codes] == [False, True, True, True, True]
    assert trials[17]["swing_v"] == pytest.approx(swing_of(17), rel=1e-3)
    assert "lock_iq_error_deg" in capsys.readouterr().out


def test_search_checks_lock_on_the_first_trial_only(monkeypatch):
    model_trials(monkeypatch)
    checked = []
    monkeypatch.setattr(fourth, "check_lock", lambda *args: checked.append(args[2:]))
    fourth.search(ENV, 0, 0, 0.7, 24.0)
    evaluation, _ = fourth.trial_times_ns()
    assert checked == [(pytest.approx(evaluation * 1e-9),
                        pytest.approx((evaluation - fourth.LOCK_ALLOWANCE_NS) * 1e-9))]


def test_search_fails_when_the_first_trial_is_not_locked(monkeypatch):
    codes = model_trials(monkeypatch, locks=False)
    with pytest.raises(MeasureError, match="not locked"):
        fourth.search(ENV, 0, 0, 0.7, 24.0)
    assert codes == [16]


def test_searched_point_comes_from_its_trial(monkeypatch):
    runs = capture_runs(monkeypatch, lambda name, body: tank_record(1.3, stop=1.2e-9, frequency=23.9e9))
    trials = {14: {"f_ghz": 24.1, "swing_v": 1.28, "why": None}}
    assert fourth.searched_point(ENV, 0, 0, 14, 0.7, 24.0, trials) == (0.7, 24.1)
    assert runs == []
    vtune, f_ghz = fourth.searched_point(ENV, 0, 0, 0, 0.7, 24.0, trials)
    assert [name for name, _, _ in runs] == ["searched"]
    assert (vtune, f_ghz) == (0.7, pytest.approx(23.9, rel=1e-4))


@pytest.mark.parametrize("code, margin", [(0, 0), (1, 1), (15, 15), (16, 15), (30, 1), (31, 0)])
def test_rail_margin_known_answers(code, margin):
    assert fourth.rail_margin_codes(code) == margin


@pytest.mark.parametrize("code", [-1, 32, 15.5])
def test_rail_margin_refuses_a_code_out_of_range(code):
    with pytest.raises(MeasureError):
        fourth.rail_margin_codes(code)


# ------------------------------------------------------------------------------
# Kicks and lock
# ------------------------------------------------------------------------------

def ringing(kick_ns, time):
    """Tank voltage after a current kick, a sine that starts at the kick."""
    return np.where(time >= kick_ns * 1e-9, np.sin(2 * np.pi * FREQUENCY * (time - kick_ns * 1e-9)), 0.0)


def test_kicks_start_i_leading_q():
    kick_i, kick_q = fourth.kick_times_ns(FREQUENCY / 1e9)
    assert kick_q - kick_i == pytest.approx(0.25e9 / FREQUENCY)
    time = np.arange(0.0, 2e-9, 0.5e-12)
    error = harmonics.iq_error_deg(time, ringing(kick_i, time), ringing(kick_q, time), FREQUENCY, 8)
    assert abs(error) < 0.1


def record(q_scale, q_lag_deg, stop=6e-9):
    """I and Q tanks, with Q scaled and lagging by functions of time."""
    time = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * FREQUENCY * time
    i_diff = 0.65 * np.cos(phase)
    q_diff = 0.65 * q_scale(time) * np.cos(phase - np.radians(q_lag_deg(time)))
    return {"time": time,
            "v(xdut.ip)": 1.2 + i_diff / 2, "v(xdut.in)": 1.2 - i_diff / 2,
            "v(xdut.qp)": 1.2 + q_diff / 2, "v(xdut.qn)": 1.2 - q_diff / 2}


def test_lock_waits_for_the_q_swing():
    columns = record(lambda t: np.where(t < 2e-9, 0.75, 1.0), lambda t: np.full_like(t, 90.0))
    ends, errors, ratios = fourth.lock_windows(columns, 0.0, 6e-9)
    assert ratios[-1] == pytest.approx(1.0, abs=1e-3)
    assert abs(errors[-1]) < 0.1
    since = fourth.lock_since(ends, errors, ratios)
    assert since == pytest.approx(2e-9 + fourth.LOCK_PERIODS / FREQUENCY, abs=1.1 / FREQUENCY)


def test_lock_refuses_the_wrong_sense():
    columns = record(lambda t: np.ones_like(t), lambda t: np.full_like(t, -90.0))
    ends, errors, ratios = fourth.lock_windows(columns, 0.0, 6e-9)
    assert abs(errors[-1]) == pytest.approx(180.0, abs=0.1)
    assert fourth.lock_since(ends, errors, ratios) is None


def test_check_lock_prints_and_passes_a_held_lock(capsys):
    columns = record(lambda t: np.ones_like(t), lambda t: np.where(t < 1e-9, 60.0, 91.0))
    fourth.check_lock(columns, 0.0, 6e-9, 4e-9)
    printed = capsys.readouterr().out
    assert "lock_iq_error_deg = 1.000" in printed
    assert "lock_q_over_i = 1.0000" in printed


@pytest.mark.parametrize("scale, lag", [(1.06, 90.0), (0.94, 90.0), (1.0, 93.5)])
def test_check_lock_fails_at_the_limits(scale, lag):
    columns = record(lambda t: np.full_like(t, scale), lambda t: np.full_like(t, lag))
    with pytest.raises(MeasureError, match="not locked"):
        fourth.check_lock(columns, 0.0, 6e-9, 4e-9)


def test_check_lock_fails_a_late_lock():
    columns = record(lambda t: np.ones_like(t), lambda t: np.where(t < 3e-9, 60.0, 90.0))
    with pytest.raises(MeasureError, match="locked at"):
        fourth.check_lock(columns, 0.0, 6e-9, 4e-9)


# ------------------------------------------------------------------------------
# Plan and tuning arithmetic
# ------------------------------------------------------------------------------

def test_slope_and_secant_agree_on_a_line():
    assert fourth.slope((0.2, 23.0), (1.0, 25.0)) == pytest.approx(2.5)
    assert fourth.secant((0.2, 23.0), (1.0, 25.0), 24.5) == pytest.approx(0.8)


def test_secant_refuses_equal_frequencies():
    with pytest.raises(MeasureError):
        fourth.secant((0.2, 23.0), (1.0, 23.0), 24.0)


def test_error_pct_signs():
    assert fourth.error_pct(24.048, 24.0) == pytest.approx(0.2)
    assert fourth.error_pct(23.952, 24.0) == pytest.approx(-0.2)


# Two settings over vtune 0.15 to 1.05 V, so 0.375, 0.6 and 0.825 V inside
PLAN = ((0, 0), (1, 1))
CURVES = {(0, 0): (20.0, 22.0, 23.0), (1, 1): (22.5, 24.0, 26.0)}
LOW, HIGH = 0.15, 1.05
ENV = {"vdd": 1.2}


@pytest.mark.parametrize("target, scale, vtune", [(21.0, 1.0, 0.375), (22.5, 1.0, 0.825),
                                                  (24.2, 1.1, 0.6), (18.9, 0.9, 0.375)])
def test_curve_vtune_known_answers(target, scale, vtune):
    assert fourth.curve_vtune((0, 0), target, LOW, HIGH, scale, CURVES) == pytest.approx(vtune)


@pytest.mark.parametrize("target, scale", [(19.9, 1.0), (23.1, 1.0), (22.9, 0.99)])
def test_curve_vtune_is_none_out_of_reach(target, scale):
    assert fourth.curve_vtune((0, 0), target, LOW, HIGH, scale, CURVES) is None


@pytest.mark.parametrize("vtune, scale, gain", [(0.3, 1.0, 2 / 0.45), (0.9, 1.0, 1 / 0.45),
                                                (0.3, 1.1, 2.2 / 0.45)])
def test_curve_slope_known_answers(vtune, scale, gain):
    assert fourth.curve_slope((0, 0), vtune, LOW, HIGH, scale, CURVES) == pytest.approx(gain)


def test_curve_slope_on_five_points():
    curves = {(0, 0): (20.0, 21.0, 21.5, 21.75, 21.875)}
    assert fourth.curve_slope((0, 0), 0.2, LOW, HIGH, curves=curves) == pytest.approx(1 / 0.225)
    assert fourth.curve_slope((0, 0), 1.0, LOW, HIGH, curves=curves) == pytest.approx(0.125 / 0.225)


@pytest.mark.parametrize("row", [(22.0, 21.0, 23.0), (22.0, 22.0, 23.0), (22.0,), ()])
def test_curve_refuses_a_garbled_row(row):
    with pytest.raises(MeasureError, match="rising"):
        fourth.curve_vtune((0, 0), 22.5, LOW, HIGH, curves={(0, 0): row})


@pytest.mark.parametrize("target, scale, setting, vtune", [(22.5, 1.0, (0, 0), 0.825),
                                                           (22.8, 1.0, (0, 0), 0.96),
                                                           (23.5, 1.0, (1, 1), 0.45),
                                                           (25.0, 1.0, (1, 1), 0.825),
                                                           (21.6, 0.9, (1, 1), 0.6)])
def test_choose_setting_takes_the_plan_among_those_that_reach(target, scale, setting, vtune):
    chosen = fourth.choose_setting(target, LOW, HIGH, scale, set(), PLAN, CURVES)
    assert chosen == (setting, pytest.approx(vtune))


# bank 0 above bank 1 as in the core, and band 1 with the most room at 22.8 GHz
BANDS = {(0, 0): (21.0, 21.5, 22.0, 22.5, 23.5), (0, 1): (20.0, 21.0, 22.0, 22.5, 23.0),
         (1, 1): (21.5, 22.5, 23.5, 24.5, 25.0)}


@pytest.mark.parametrize("plan", [((0, 0), (0, 1), (1, 1)), ((1, 1), (0, 1), (0, 0))])
@pytest.mark.parametrize("target, setting", [(22.8, (0, 0)), (21.5, (0, 0)), (21.2, (0, 1)),
                                             (23.2, (0, 0)), (20.3, (0, 1)), (24.0, (1, 1))])
def test_choose_setting_takes_band_0_then_the_smallest_bank_with_room(plan, target, setting):
    assert fourth.choose_setting(target, LOW, HIGH, 1.0, set(), plan, BANDS)[0] == setting


NARROW = {(0, 0): (21.0, 21.2, 21.4, 21.6, 21.8), (0, 1): (20.9, 21.0, 21.1, 21.2, 21.3)}


@pytest.mark.parametrize("plan", [((0, 0), (0, 1)), ((0, 1), (0, 0))])
@pytest.mark.parametrize("target, setting", [(21.25, (0, 0)), (21.1, (0, 1))])
def test_choose_setting_takes_the_most_room_where_no_bank_has_enough(plan, target, setting):
    assert fourth.choose_setting(target, LOW, HIGH, 1.0, set(), plan, NARROW)[0] == setting


def test_choose_setting_leaves_band_0_once_tried():
    tried = {(0, 0), (0, 1)}
    assert fourth.choose_setting(22.8, LOW, HIGH, 1.0, tried, PLAN + ((0, 1),), BANDS)[0] == (1, 1)


def test_choose_setting_refuses_when_no_untried_setting_reaches():
    with pytest.raises(MeasureError, match="no untried"):
        fourth.choose_setting(25.0, LOW, HIGH, 1.0, {(1, 1)}, PLAN, CURVES)
    with pytest.raises(MeasureError, match="no untried"):
        fourth.choose_setting(27.0, LOW, HIGH, 1.0, set(), PLAN, CURVES)


def test_choose_setting_refuses_a_plan_without_curves():
    with pytest.raises(MeasureError, match="no curve"):
        fourth.choose_setting(22.5, LOW, HIGH, 1.0, set(), PLAN + ((1, 5),), CURVES)


# ------------------------------------------------------------------------------
# Curve table
# ------------------------------------------------------------------------------

TABLE = """{"generated": "by hand for a test",
 "code": 16,
 "vtune_v": [0.15, 0.375, 0.6, 0.825, 1.05],
 "curves": [
  {"band": 0, "bank": 7, "ghz": [20.15, 20.43, 20.74, 21.02, 21.24]},
  {"band": 1, "bank": 0, "ghz": [26.73, 27.31, 27.99, 28.59, 29.03]}
 ]}
"""


def test_read_curves_known_answer(tmp_path):
    path = tmp_path / "curves.json"
    path.write_text(TABLE)
    assert fourth.read_curves(path) == {(0, 7): (20.15, 20.43, 20.74, 21.02, 21.24),
                                        (1, 0): (26.73, 27.31, 27.99, 28.59, 29.03)}


@pytest.mark.parametrize("old, new, match", [
    ('{"generated": "by hand for a test",', '{"made": "by hand",', "first line"),
    ('"code": 16', '"code": 20', "code 20"),
    ("21.02, 21.24", "21.24, 21.02", "rising"),
    ("[26.73, 27.31, ", "[", "rising"),
    ('"band": 1, "bank": 0', '"band": 0, "bank": 7', "twice"),
    ('"ghz"', '"mhz"', "ghz"),
    (" ]}", " ]", "Expecting"),
    ('"bank": 7,', '"bank": "seven",', "seven"),
])
def test_read_curves_refuses_a_garbled_table(tmp_path, old, new, match):
    assert old in TABLE
    path = tmp_path / "curves.json"
    path.write_text(TABLE.replace(old, new, 1))
    with pytest.raises(MeasureError, match=match):
        fourth.read_curves(path)


def test_read_curves_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        fourth.read_curves(tmp_path / "missing.json")


def test_generator_writes_a_table_that_the_bench_reads(tmp_path):
    curves = {(1, 2): [25.64, 26.15, 26.78, 27.34, 27.74], (0, 3): [21.5, 21.8, 22.2, 22.5, 22.8]}
    volts = fourth_plan.vtune_points(1.2)
    assert volts == pytest.approx([0.15, 0.375, 0.6, 0.825, 1.05])
    path = tmp_path / "curves.json"
    path.write_text(fourth_plan.table_text(curves, volts, "by a test, from no run"))
    assert path.read_text().splitlines()[0] == '{"generated": "by a test, from no run",'
    assert fourth.read_curves(path) == {setting: pytest.approx(tuple(ghz))
                                        for setting, ghz in curves.items()}


def test_generator_names_the_core_it_ran(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench fourth_plan\n* hq_core, extracted by the project\n")
    note = fourth_plan.source_note({"netlist": netlist, "vdd": 1.2})
    assert "hq_core, extracted by the project" in note and "at tt" in note
    netlist.write_text("* The cells of bench fourth_plan\n.subckt hq_core\n")
    with pytest.raises(MeasureError, match="hq_core"):
        fourth_plan.source_note({"netlist": netlist, "vdd": 1.2})


def test_project_table_holds_every_band_and_bank():
    text = fourth.CURVE_FILE.read_text()
    assert text.startswith('{"generated": "by make fourth-plan')
    curves = fourth.read_curves()
    assert set(curves) == set(fourth_plan.SETTINGS) >= set(fourth.PLAN)
    assert len(fourth_plan.SETTINGS) == 16
    table = json.loads(text)
    assert table["vtune_v"] == pytest.approx(list(fourth_plan.vtune_points(1.2)))


def test_project_curves_rise_with_the_bank_down():
    curves = fourth.read_curves()
    for band in (0, 1):
        middles = [curves[(band, bank)][2] for bank in range(8)]
        assert np.all(np.diff(middles) < 0)
    assert curves[(1, 0)][2] > curves[(0, 0)][2]


@pytest.mark.parametrize("fout, setting", [(84, (0, 5)), (96, (0, 1)), (100.5, (0, 0)),
                                           (108, (1, 0))])
def test_project_plan_keeps_its_settings(fout, setting):
    assert fourth.choose_setting(fout / 4, LOW, HIGH, 1.0, set())[0] == setting


@pytest.mark.parametrize("band, setting", [("0", (0, 0)), ("1", (1, 2))])
def test_project_handover_is_reached_in_both_bands(band, setting):
    plan = fourth.job_plan(band)
    assert fourth.choose_setting(100.5 / 4, LOW, HIGH, 1.0, set(), plan)[0] == setting


# ------------------------------------------------------------------------------
# Tuning and retuning on model tanks
# ------------------------------------------------------------------------------

def curve_tank(scale, bend=0.0, curves=CURVES):
    """Tank at the nominal code: the curves scaled, bowed by bend GHz at mid-vtune."""
    def frequency(setting, vtune):
        volts, ghz = fourth.curve(setting, LOW, HIGH, scale, curves)
        bow = 1 - ((vtune - 0.6) / 0.45) ** 2
        return float(np.interp(vtune, volts, ghz)) + bend * bow
    return frequency


def model_runs(monkeypatch, tank):
    """Replace both kinds of run by tank(setting, vtune) and return the list of calls."""
    calls = []

    def frequency_run(env, name, band, bank, code, vtune, target_ghz):
        calls.append((name, (band, bank), code, vtune))
        return tank((band, bank), vtune)

    def measure_run(env, band, bank, code, vtune, target_ghz, index):
        calls.append((f"measure{index}", (band, bank), code, vtune))
        return {"index": index}, {"f_ghz": tank((band, bank), vtune)}, (2e-9, 3.5e-9)

    monkeypatch.setattr(fourth, "frequency_run", frequency_run)
    monkeypatch.setattr(fourth, "measure_run", measure_run)
    return calls


def test_tune_takes_one_run_on_the_curve(monkeypatch):
    calls = model_runs(monkeypatch, curve_tank(1.0))
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.5, PLAN, CURVES)
    assert (band, bank, vtune, runs) == (0, 0, pytest.approx(0.825), 1)
    assert gain == pytest.approx(1 / 0.45)
    assert calls == [("tune0", (0, 0), fourth.NOMINAL_CODE, pytest.approx(0.825))]


@pytest.mark.parametrize("scale, bend", [(0.99, 0.0), (1.01, 0.2), (0.98, -0.2)])
def test_tune_closes_in_at_a_corner(monkeypatch, scale, bend):
    tank = curve_tank(scale, bend)
    calls = model_runs(monkeypatch, tank)
    band, bank, vtune, runs, gain = fourth.tune(ENV, 21.0, PLAN, CURVES)
    assert (band, bank) == (0, 0)
    assert abs(fourth.error_pct(tank((0, 0), vtune), 21.0)) <= fourth.TOLERANCE_PCT
    assert runs == len(calls) <= 3
    local = fourth.slope((vtune - 0.01, tank((0, 0), vtune - 0.01)),
                         (vtune + 0.01, tank((0, 0), vtune + 0.01)))
    assert gain == pytest.approx(local, rel=0.25)


def test_tune_moves_to_a_setting_that_reaches(monkeypatch):
    # the first run scales the curves by 0.97, at which band 0 no longer
    # reaches 22.7 GHz, so the second run is already on band 1
    calls = model_runs(monkeypatch, curve_tank(0.97))
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.7, PLAN, CURVES)
    assert (band, bank, runs) == (1, 1, 2)
    assert [call[1] for call in calls] == [(0, 0), (1, 1)]
    assert abs(fourth.error_pct(curve_tank(0.97)((1, 1), vtune), 22.7)) <= fourth.TOLERANCE_PCT


def test_tune_moves_from_a_setting_that_reaches_only_at_its_end(monkeypatch):
    def tank(setting, vtune):
        return curve_tank(0.97)(setting, vtune) + 6.0 * max(0.0, vtune - 0.95)

    calls = model_runs(monkeypatch, tank)
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.7, PLAN, CURVES)
    assert (band, bank) == (1, 1)
    assert abs(fourth.error_pct(tank((1, 1), vtune), 22.7)) <= fourth.TOLERANCE_PCT
    assert runs == len(calls) <= fourth.TUNE_RUNS


def test_tune_probes_the_end_where_no_other_setting_reaches(monkeypatch):
    # with band 0 alone in the plan, the scaled curve misses 22.7 GHz, so one
    # run at the top of vtune decides, and the bowed tank reaches there
    def tank(setting, vtune):
        return curve_tank(0.97)(setting, vtune) + 6.0 * max(0.0, vtune - 0.95)

    calls = model_runs(monkeypatch, tank)
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.7, ((0, 0),), CURVES)
    assert (band, bank) == (0, 0)
    assert calls[1][3] == HIGH
    assert abs(fourth.error_pct(tank((0, 0), vtune), 22.7)) <= fourth.TOLERANCE_PCT


def test_tune_fails_when_no_setting_reaches(monkeypatch):
    calls = model_runs(monkeypatch, curve_tank(0.85))
    with pytest.raises(MeasureError, match="reach"):
        fourth.tune(ENV, 23.5, PLAN, CURVES)
    assert len(calls) <= fourth.TUNE_RUNS


def test_tune_fails_on_a_tank_that_does_not_tune(monkeypatch):
    calls = model_runs(monkeypatch, lambda setting, vtune: 22.0)
    with pytest.raises(MeasureError):
        fourth.tune(ENV, 22.5, PLAN, CURVES)
    assert len(calls) <= fourth.TUNE_RUNS


def shifted_tank(setting, vtune):
    """Tank at a searched code, steeper than the nominal gain of 1.58 GHz per volt."""
    return 23.77 + 2.55 * (vtune - 0.573) - 0.9 * (vtune - 0.573) ** 2


def test_retune_measures_at_once_near_the_target(monkeypatch):
    calls = model_runs(monkeypatch, lambda setting, vtune: 24.05 + 1.5 * (vtune - 0.9))
    vtune, record, point, window, runs = fourth.retune(ENV, 0, 0, 6, 24.0, (0.9, 24.05), 1.5)
    assert runs == 1 and vtune == pytest.approx(0.9 - 0.05 / 1.5)
    assert [call[0] for call in calls] == ["measure0"]
    assert point["f_ghz"] == pytest.approx(24.0) and window == (2e-9, 3.5e-9)


def test_retune_closes_in_with_frequency_runs_then_measures(monkeypatch):
    searched = (0.94, shifted_tank((0, 0), 0.94))
    calls = model_runs(monkeypatch, shifted_tank)
    vtune, record, point, window, runs = fourth.retune(ENV, 0, 0, 6, 24.0, searched, 1.58)
    names = [call[0] for call in calls]
    assert names == [f"retune{index}" for index in range(runs - 1)] + [f"measure{runs - 1}"]
    assert all(call[2] == 6 for call in calls)
    assert calls[0][3] == pytest.approx(0.94 + (24.0 - searched[1]) / 1.58)
    assert abs(fourth.error_pct(point["f_ghz"], 24.0)) <= fourth.TOLERANCE_PCT
    assert runs == len(calls) <= fourth.RETUNE_RUNS


def test_retune_ends_on_a_measurement_when_out_of_runs(monkeypatch):
    frequencies = iter([25.0, 24.8, 24.6, 24.45, 24.3])
    calls = model_runs(monkeypatch, lambda setting, vtune: next(frequencies))
    vtune, record, point, window, runs = fourth.retune(ENV, 0, 0, 6, 24.0, (0.94, 25.2), 1.58)
    assert runs == fourth.RETUNE_RUNS == len(calls)
    assert [call[0] for call in calls] == [f"retune{index}" for index in range(runs - 1)] \
        + [f"measure{runs - 1}"]
    assert point["f_ghz"] == pytest.approx(24.45)


# ------------------------------------------------------------------------------
# Gate stress of the thin-oxide devices
# ------------------------------------------------------------------------------

CORE = Path(__file__).resolve().parent.parent / "cells" / "hq_core.spice"


def tanks(swing, vtune, source, stop=2e-9, gate_bias=1.0, gate_ratio=0.9):
    """Ends at 1.32 V swinging swing each in quadrature, vtune and the coupling sources steady.

    Each varactor gate follows its end by gate_ratio around gate_bias.
    """
    time = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * FREQUENCY * time
    columns = {"time": time, "v(vtune)": np.full_like(time, vtune)}
    for name, shift in (("ip", 0.0), ("qp", -90.0), ("in", 180.0), ("qn", 90.0)):
        wave = np.cos(phase + np.radians(shift))
        columns[f"v(xdut.{name})"] = 1.32 + swing * wave
        columns[f"v(xdut.xcore.g{name})"] = gate_bias + gate_ratio * swing * wave
    for index in range(1, 5):
        columns[f"v(xdut.s{index})"] = np.full_like(time, source)
    return columns


def test_gate_stress_of_the_varactors():
    peaks = fourth.gate_stress(tanks(0.65, 0.15, 1.32), 0.5e-9, 2e-9)
    assert peaks["varactor"] == pytest.approx(1.0 + 0.9 * 0.65 - 0.15, abs=1e-4)
    assert peaks["coupling"] == pytest.approx(0.65 * np.sqrt(2), abs=1e-3)


def test_gate_stress_of_the_coupling_sources():
    peaks = fourth.gate_stress(tanks(0.65, 1.8, 0.2), 0.5e-9, 2e-9)
    assert peaks["coupling"] == pytest.approx(1.32 + 0.65 - 0.2, abs=1e-4)
    assert peaks["varactor"] == pytest.approx(1.8 - (1.0 - 0.9 * 0.65), abs=1e-4)


def test_gate_stress_keeps_to_the_window():
    columns = tanks(0.3, 0.15, 1.0)
    gate = "v(xdut.xcore.gip)"
    columns[gate] = np.where(columns["time"] < 0.5e-9, 3.0, columns[gate])
    peaks = fourth.gate_stress(columns, 0.5e-9, 2e-9)
    assert peaks["varactor"] == pytest.approx(1.0 + 0.9 * 0.3 - 0.15, abs=1e-4)


@pytest.mark.parametrize("node", ["v(vtune)", "v(xdut.s3)", "v(xdut.qn)", "v(xdut.xcore.gqn)"])
def test_gate_stress_fails_on_a_missing_node(node):
    columns = tanks(0.65, 0.15, 1.0)
    del columns[node]
    with pytest.raises(MeasureError, match=node.replace("(", r"\(").replace(")", r"\)")):
        fourth.gate_stress(columns, 0.5e-9, 2e-9)


def test_gate_stress_fails_on_an_empty_window():
    with pytest.raises(MeasureError, match="no points"):
        fourth.gate_stress(tanks(0.65, 0.15, 1.0), 3e-9, 4e-9)


def test_measurement_saves_every_gate_terminal():
    saved = fourth.MEASURE_SAVED.split()
    for _, *nodes in fourth.GATE_TERMINALS:
        assert all(node in saved for node in nodes)


def core_device(name):
    """Drain, gate and source nets of one instance in the core netlist."""
    for line in CORE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:4]
    raise AssertionError(f"no {name} in {CORE}")


def core_ports():
    """Port nets of hq_core, which the top names alike."""
    text = CORE.read_text()
    header = text[text.index(".subckt hq_core"):].split("\n")
    ports = header[0].split()[2:]
    for line in header[1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def bench_node(net):
    if net == "vtune":
        return "v(vtune)"
    return f"v(xdut.{net})" if net in core_ports() else f"v(xdut.xcore.{net})"


DEVICES = ["XVip", "XVin", "XVqp", "XVqn", "XK1", "XK2", "XK3", "XK4"]


@pytest.mark.parametrize("name, terminals", list(zip(DEVICES, fourth.GATE_TERMINALS)))
def test_gate_terminals_follow_the_core(name, terminals):
    drain, gate, source = core_device(name)
    assert terminals[1:] == tuple(bench_node(net) for net in (gate, drain, source))


# ------------------------------------------------------------------------------
# Steps to the neighbouring codes
# ------------------------------------------------------------------------------

def test_neighbours_stay_in_the_dac_range():
    assert fourth.neighbour_codes(14) == [15, 13]
    assert fourth.neighbour_codes(31) == [30]
    assert fourth.neighbour_codes(0) == [1]


def neighbour_runs(monkeypatch):
    """Runs whose swing rises with the code in the deck; returns the list of runs."""
    def columns_of(name, body):
        code = sum(int(body.split(f"code{bit}=")[1][0]) << bit for bit in range(5))
        return tank_record(1.0 + 0.02 * code, stop=2.5e-9)

    return capture_runs(monkeypatch, columns_of)


def test_neighbours_start_from_their_own_kicks(monkeypatch):
    runs = neighbour_runs(monkeypatch)
    swings = fourth.neighbour_swings(ENV, 0, 0, 14, 0.7, 24.0, {})
    assert list(swings) == [15, 13]
    assert [name for name, _, _ in runs] == ["neighbour15", "neighbour13"]
    assert all("tran 1p 2.5n" in control for _, _, control in runs)
    assert all("vtune_v=0.70000" in body for _, body, _ in runs)
    assert swings[15] == pytest.approx(1.30, rel=1e-3)
    assert swings[13] == pytest.approx(1.26, rel=1e-3)


def test_neighbours_reuse_their_trials(monkeypatch):
    runs = neighbour_runs(monkeypatch)
    trials = {15: {"swing_v": 1.333, "why": None}, 12: {"swing_v": 1.111, "why": None}}
    swings = fourth.neighbour_swings(ENV, 0, 0, 14, 0.7, 24.0, trials)
    assert [name for name, _, _ in runs] == ["neighbour13"]
    assert swings == {15: 1.333, 13: pytest.approx(1.26, rel=1e-3)}

    trials[13] = {"swing_v": 1.222, "why": None}
    assert fourth.neighbour_swings(ENV, 0, 0, 14, 0.7, 24.0, trials) == {15: 1.333, 13: 1.222}
    assert len(runs) == 1


def test_neighbours_fail_on_a_trial_without_a_swing(monkeypatch):
    neighbour_runs(monkeypatch)
    trials = {15: {"swing_v": None, "why": "only 2 rising crossings, no oscillation"}}
    with pytest.raises(MeasureError, match="no oscillation"):
        fourth.neighbour_swings(ENV, 0, 0, 14, 0.7, 24.0, trials)


def test_upper_neighbour_is_always_a_trial_and_the_lower_one_for_odd_codes():
    for code in range(32):
        tried = []
        searched = fourth.binary_search(lambda trial: tried.append(trial) or trial > code)
        assert searched == code
        assert (code + 1 in tried) == (code < 31)
        assert (code - 1 in tried) == (code % 2 == 1 and code > 1)


def test_job_plan_is_the_whole_plan_without_a_band():
    assert fourth.job_plan("") == fourth.PLAN


@pytest.mark.parametrize("band", [0, 1])
def test_job_plan_keeps_one_band(band):
    plan = fourth.job_plan(f"{band}.0")
    assert plan and all(setting[0] == band for setting in plan)
    assert set(plan) == {setting for setting in fourth.PLAN if setting[0] == band}


@pytest.mark.parametrize("value", ["2", "-1", "0.5", "one"])
def test_job_plan_refuses_an_unknown_band(value):
    with pytest.raises(MeasureError):
        fourth.job_plan(value)


def test_next_vtune_follows_the_last_two_points_before_a_bracket():
    assert fourth.next_vtune([(0.2, 20.0), (0.4, 20.5)], 21.0) == pytest.approx(0.6)


def test_next_vtune_stays_inside_the_nearest_bracket():
    # points of a curve that flattens near the top, as at ss_hot in bank 5
    points = [(0.387, 20.243), (0.904, 21.086), (0.851, 21.084)]
    # the last two points alone would step to 0.15 V; the bracket's secant
    # lands at 0.8047 V, within a tenth of the span from 0.851 V, so the
    # middle of the bracket is taken
    vtune = fourth.next_vtune(points, 21.0)
    assert vtune == pytest.approx((0.387 + 0.851) / 2)


def test_next_vtune_takes_the_middle_where_the_secant_hugs_one_end():
    points = [(0.2, 20.0), (0.8, 21.001)]
    assert fourth.next_vtune(points, 21.0) == pytest.approx(0.5)


def test_next_vtune_brackets_in_either_order():
    down = fourth.next_vtune([(0.8, 21.2), (0.2, 20.6)], 21.0)
    up = fourth.next_vtune([(0.2, 20.6), (0.8, 21.2)], 21.0)
    assert down == pytest.approx(up) == pytest.approx(0.6)
