# ==============================================================================
# test_fourth.py   Search timing, lock check and gate stress of the fourth bench
# ==============================================================================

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

@pytest.mark.parametrize("settle", [1, 2, 3, 4])
def test_each_trial_settles_as_long_as_in_the_engine(settle):
    samples = fourth.sample_times_ns(settle)
    clock = fourth.CLOCK_NS
    assert len(samples) == 5
    assert np.allclose(np.diff(samples), (settle + 1) * clock)
    for sample in samples:
        assert (sample - fourth.CLOCK_DELAY_NS) % clock == pytest.approx(clock / 2)
    for applied, read in zip(samples, samples[1:]):
        assert read - clock / 2 - applied >= settle * clock


@pytest.mark.parametrize("settle", [1, 2, 3, 4])
def test_first_decision_leaves_the_lock_allowance(settle):
    evaluation = fourth.first_evaluation_ns(settle)
    assert evaluation >= fourth.LOCK_ALLOWANCE_NS + settle * fourth.CLOCK_NS
    assert evaluation - fourth.CLOCK_NS < fourth.LOCK_ALLOWANCE_NS + settle * fourth.CLOCK_NS
    assert (evaluation - fourth.CLOCK_DELAY_NS) % fourth.CLOCK_NS == pytest.approx(0.0)


def test_search_runs_past_the_last_decision():
    control, last, stop = fourth.search_control(1.2, settle_cycles=2)
    assert last == fourth.sample_times_ns(2)[-1]
    assert stop == pytest.approx(last + fourth.TAIL_NS)
    assert control.count("stop when time") == 5
    assert "tran 1p" in control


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
# Retune arithmetic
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
