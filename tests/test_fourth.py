# ==============================================================================
# test_fourth.py   Search timing, lock check and gate stress of the fourth bench
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fourth  # noqa: E402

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
# Search schedule
# ------------------------------------------------------------------------------

def edge_phase(time_ns):
    """Time since the last rising clock edge."""
    return (time_ns - fourth.CLOCK_DELAY_NS) % fourth.CLOCK_NS


@pytest.mark.parametrize("settle", [1, 2, 3, 4])
def test_each_trial_is_applied_at_a_rising_edge_and_held_as_in_the_engine(settle):
    clock = fourth.CLOCK_NS
    samples = fourth.sample_times_ns(settle)
    applies = fourth.apply_times_ns(settle)
    assert len(samples) == len(applies) == 5
    for sample, applied in zip(samples, applies):
        assert edge_phase(sample) == pytest.approx(clock / 2)
        assert edge_phase(applied) == pytest.approx(0.0)
        assert applied - sample == pytest.approx(clock / 2)
    assert np.allclose(np.diff(applies), (settle + 1) * clock)
    for applied, read in zip(applies, samples[1:]):
        assert read - applied == pytest.approx(settle * clock + clock / 2)


@pytest.mark.parametrize("settle, samples, applies", [
    (1, [8.0, 16.0, 24.0, 32.0, 40.0], [10.0, 18.0, 26.0, 34.0, 42.0]),
    (2, [12.0, 24.0, 36.0, 48.0, 60.0], [14.0, 26.0, 38.0, 50.0, 62.0]),
])
def test_schedule_known_answers(settle, samples, applies):
    assert fourth.sample_times_ns(settle) == pytest.approx(samples)
    assert fourth.apply_times_ns(settle) == pytest.approx(applies)


@pytest.mark.parametrize("settle, first", [(1, 6.0), (2, 10.0), (3, 14.0), (4, 18.0)])
def test_first_decision_leaves_the_lock_allowance(settle, first):
    evaluation = fourth.first_evaluation_ns(settle)
    assert evaluation == pytest.approx(first)
    assert evaluation >= fourth.LOCK_ALLOWANCE_NS + settle * fourth.CLOCK_NS
    assert evaluation - fourth.CLOCK_NS < fourth.LOCK_ALLOWANCE_NS + settle * fourth.CLOCK_NS
    assert edge_phase(evaluation) == pytest.approx(0.0)
    assert fourth.sample_times_ns(settle)[0] == pytest.approx(evaluation + fourth.CLOCK_NS / 2)


def replay(control, decisions, vdd=1.2):
    """Stop times, code levels at each stop and the searched code, for decisions MSB first.

    One group of commands runs after the tran and one after each resume.
    """
    lines = [line.strip() for line in control.splitlines()]
    stops = [float(re.fullmatch(r"stop when time = ([\d.]+)n", line).group(1))
             for line in lines if line.startswith("stop when")]
    after_tran = next(index for index, line in enumerate(lines) if line.startswith("tran")) + 1
    groups = [[]]
    for line in lines[after_tran:]:
        if line == "resume":
            groups.append([])
        else:
            groups[-1].append(line)

    levels = [0, 0, 0, 0, 1]
    code, decision, codes = None, None, []
    for group in groups:
        taken = True
        for line in group:
            if line == "end":
                taken = True
            elif not taken or line.startswith("*"):
                continue
            elif line.startswith("let decision"):
                decision = decisions.pop(0) * vdd
            elif line.startswith("if decision >"):
                taken = decision > float(line.split(">")[1])
            elif line.startswith("alter vcode"):
                bit, level = re.fullmatch(r"alter vcode(\d) dc = ([\d.]+)", line).groups()
                levels[int(bit)] = round(float(level) / vdd)
            elif line.startswith("let code"):
                terms = line.split("=")[1].split()
                code = int(terms[0]) if len(terms) == 1 else code + int(terms[1] + terms[2])
        codes.append(sum(level << bit for bit, level in enumerate(levels)))
    return stops, codes, code


def test_search_reads_at_falling_edges_and_applies_at_rising_edges():
    control, searched_at, stop = fourth.search_control(1.2, settle_cycles=1)
    stops, codes, code = replay(control, [1, 0, 1, 1, 0])
    assert stops == pytest.approx([8, 10, 16, 18, 24, 26, 32, 34, 40, 42])
    assert searched_at == pytest.approx(42.0)
    # the code changes only at the rising edges, never where a decision is read
    assert codes[:-1] == [16, 8, 8, 12, 12, 10, 10, 9, 9, 9]
    assert code == 9


@pytest.mark.parametrize("decisions, searched", [([0, 0, 0, 0, 0], 31), ([1, 1, 1, 1, 1], 0),
                                                 ([0, 1, 1, 1, 1], 16), ([1, 0, 0, 0, 0], 15)])
def test_search_ends_on_the_engine_code(decisions, searched):
    control, _, _ = fourth.search_control(1.2, settle_cycles=1)
    _, codes, code = replay(control, list(decisions))
    assert code == codes[-1] == searched


def test_search_runs_past_the_searched_code():
    control, searched_at, stop = fourth.search_control(1.2, settle_cycles=2)
    assert searched_at == fourth.apply_times_ns(2)[-1]
    assert stop == pytest.approx(searched_at + fourth.TAIL_NS)
    assert stop - fourth.FREQUENCY_NS > searched_at
    assert control.count("stop when time") == 10
    assert f"tran 1p {stop:.4f}n" in control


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
PLAN = {(0, 0): 22.0, (1, 1): 24.5}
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


def test_choose_setting_refuses_when_no_untried_setting_reaches():
    with pytest.raises(MeasureError, match="no untried"):
        fourth.choose_setting(25.0, LOW, HIGH, 1.0, {(1, 1)}, PLAN, CURVES)
    with pytest.raises(MeasureError, match="no untried"):
        fourth.choose_setting(27.0, LOW, HIGH, 1.0, set(), PLAN, CURVES)


def test_project_curves_rise_and_serve_the_plan():
    assert fourth.CURVE_GHZ.keys() == fourth.PLAN_GHZ.keys()
    for setting, row in fourth.CURVE_GHZ.items():
        assert setting[0] in (0, 1) and 0 <= setting[1] <= 7
        assert len(row) == 5 and np.all(np.diff(row) > 0)
        assert row[0] < fourth.PLAN_GHZ[setting] < row[-1]


@pytest.mark.parametrize("fout, setting", [(84, (0, 6)), (96, (0, 0)), (108, (1, 1))])
def test_project_plan_keeps_its_settings(fout, setting):
    assert fourth.choose_setting(fout / 4, LOW, HIGH, 1.0, set())[0] == setting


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
    calls = model_runs(monkeypatch, curve_tank(0.97))
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.7, PLAN, CURVES)
    assert (band, bank, runs) == (1, 1, 3)
    assert [call[1] for call in calls] == [(0, 0), (0, 0), (1, 1)]
    assert calls[1][3] == HIGH
    assert abs(fourth.error_pct(curve_tank(0.97)((1, 1), vtune), 22.7)) <= fourth.TOLERANCE_PCT
    assert gain == pytest.approx(0.97 * 1.5 / 0.45)


def test_tune_keeps_a_setting_that_reaches_only_at_its_end(monkeypatch):
    def tank(setting, vtune):
        return curve_tank(0.97)(setting, vtune) + 6.0 * max(0.0, vtune - 0.95)

    calls = model_runs(monkeypatch, tank)
    band, bank, vtune, runs, gain = fourth.tune(ENV, 22.7, PLAN, CURVES)
    assert (band, bank) == (0, 0)
    assert calls[1][3] == HIGH
    assert abs(fourth.error_pct(tank((0, 0), vtune), 22.7)) <= fourth.TOLERANCE_PCT
    assert runs == len(calls) <= fourth.TUNE_RUNS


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


def test_neighbours_start_from_their_own_kicks(monkeypatch):
    runs = []

    def run(name, title, env, body, control, raw=None):
        runs.append((name, body, control))
        time = np.linspace(0, 2.5e-9, 2501)
        code = sum(int(body.split(f"code{bit}=")[1][0]) << bit for bit in range(5))
        swing = 1.0 + 0.02 * code
        columns = {"time": time, "v(xdut.ip)": 1.2 + swing / 2 * np.sin(2 * np.pi * 24e9 * time),
                   "v(xdut.in)": 1.2 - swing / 2 * np.sin(2 * np.pi * 24e9 * time),
                   "v(xdut.qp)": 1.2 + swing / 2 * np.cos(2 * np.pi * 24e9 * time),
                   "v(xdut.qn)": 1.2 - swing / 2 * np.cos(2 * np.pi * 24e9 * time),
                   "v(out)": 0.01 * np.sin(2 * np.pi * 96e9 * time)}
        return "", columns

    monkeypatch.setattr(fourth.spicerun, "run", run)
    swings = fourth.neighbour_swings(ENV, 0, 0, 14, 0.7, 24.0)
    assert list(swings) == [15, 13]
    assert [name for name, _, _ in runs] == ["neighbour15", "neighbour13"]
    assert all("tran 1p 2.5n" in control for _, _, control in runs)
    assert swings[15] == pytest.approx(1.30, rel=1e-3)
    assert swings[13] == pytest.approx(1.26, rel=1e-3)
