# ==============================================================================
# test_figures.py   Lock time and operating point on known waveforms
# ==============================================================================

import numpy as np
import pytest

from analysis import figures
from analysis.harmonics import MeasureError

FREQUENCY = 24e9


def record(lock_at, stop, error_before=60.0, node_step_at=None):
    """Four phases whose I/Q error jumps to zero at lock_at, node settling at node_step_at."""
    time = np.arange(0.0, stop, 0.5e-12)
    omega = 2 * np.pi * FREQUENCY
    lag = np.radians(np.where(time < lock_at, 90.0 - error_before, 90.0))
    node = np.full_like(time, 0.6)
    if node_step_at is not None:
        node = np.where(time < node_step_at, 0.5, 0.6)
    return {
        "time": time,
        "v(xdut.ip)": 1.2 + 0.45 * np.cos(omega * time),
        "v(xdut.in)": 1.2 - 0.45 * np.cos(omega * time),
        "v(xdut.qp)": 1.2 + 0.45 * np.cos(omega * time - lag),
        "v(xdut.qn)": 1.2 - 0.45 * np.cos(omega * time - lag),
        "v(xdut.cmb)": node,
        "v(out)": 0.02 * np.cos(4 * omega * time),
    }


def test_lock_time_follows_the_phase():
    lock, error = figures.lock_time(record(12e-9, 30e-9), start=0.0)
    assert lock == pytest.approx(12e-9 + 4 / FREQUENCY, abs=1.1 / FREQUENCY)
    assert abs(error) < 0.1


def test_lock_time_waits_for_the_node():
    lock, _ = figures.lock_time(record(5e-9, 30e-9, node_step_at=20e-9), start=0.0)
    assert lock == pytest.approx(20e-9 + 4 / FREQUENCY, abs=1.1 / FREQUENCY)


def test_lock_time_counts_from_the_ramp():
    early, _ = figures.lock_time(record(12e-9, 30e-9), start=0.0)
    late, _ = figures.lock_time(record(12e-9, 30e-9), start=2e-9)
    assert early - late == pytest.approx(2e-9, abs=1e-12)


def test_reversed_sense_never_locks():
    columns = record(40e-9, 30e-9, error_before=180.0)
    with pytest.raises(MeasureError, match="not locked"):
        figures.lock_time(columns, start=0.0)


def test_operating_point_figures():
    point = figures.operating_point(record(0.0, 4e-9), 1e-9, 4e-9)
    assert point["f_ghz"] == pytest.approx(24.0, rel=1e-4)
    assert point["swing_v"] == pytest.approx(0.90, rel=2e-3)
    assert point["iq_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert point["p4_dbm"] == pytest.approx(10 * np.log10(0.02 ** 2 / 100 / 1e-3), abs=0.05)


@pytest.mark.parametrize("second, sixth, rejection", [(0.002, 0.001, 20.0), (0.001, 0.002, 20.0),
                                                     (0.0002, 0.002, 20.0), (0.002, 0.0002, 20.0)])
def test_rejection_takes_the_larger_of_2nd_and_6th(second, sixth, rejection):
    columns = record(0.0, 4e-9)
    omega = 2 * np.pi * FREQUENCY
    columns["v(out)"] = (second * np.cos(2 * omega * columns["time"])
                         + 0.02 * np.cos(4 * omega * columns["time"])
                         + sixth * np.cos(6 * omega * columns["time"]))
    point = figures.operating_point(columns, 1e-9, 4e-9)
    assert point["h26_rejection_db"] == pytest.approx(rejection, abs=0.05)
    assert point["p4_dbm"] - point["p2_dbm"] == pytest.approx(20 * np.log10(0.02 / second), abs=0.05)
    assert point["p4_dbm"] - point["p6_dbm"] == pytest.approx(20 * np.log10(0.02 / sixth), abs=0.05)


def test_target_is_the_trip_target():
    assert figures.TARGET_SWING == pytest.approx(1.30)


@pytest.mark.parametrize("swing, expected", [(1.43, 10.0), (1.17, -10.0), (1.30, 0.0)])
def test_swing_error_brackets_the_target(swing, expected):
    assert figures.swing_error_pct(swing) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("text", ["", ".param swing_target = 1.30\n.param swing_target = 0.90\n",
                                  ".param swing_target = {2 * 0.65}\n"])
def test_target_file_without_one_plain_value_fails(tmp_path, text):
    path = tmp_path / "target.inc"
    path.write_text(text)
    with pytest.raises(MeasureError, match="swing_target"):
        figures.read_target(path)


def test_missing_target_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.read_target(tmp_path / "absent.inc")


@pytest.mark.parametrize("good, expected", [([True, True, True, True], 0.0),
                                            ([True, False, True, True], 2.0),
                                            ([False, True, False, True], 3.0)])
def test_held_since_follows_the_last_bad_window(good, expected):
    ends = np.array([0.0, 1.0, 2.0, 3.0])
    assert figures.held_since(ends, np.array(good)) == expected


def test_held_since_refuses_a_last_bad_window():
    with pytest.raises(MeasureError, match="last window"):
        figures.held_since(np.array([0.0, 1.0]), np.array([True, False]))
