# ==============================================================================
# figures.py   Bench figures from tank and output waveforms
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from analysis import harmonics
from analysis.harmonics import MeasureError

TARGET_FILE = Path(__file__).resolve().parent.parent / "benches" / "include" / "target.inc"
LOCK_PHASE_DEG = 3.0
LOCK_NODE_VOLTS = 0.01


def read_target(path=TARGET_FILE):
    """Differential swing target in volts from the .param line of the target file."""
    found = re.findall(r"^\.param\s+swing_target\s*=\s*([0-9.]+)\s*$", Path(path).read_text(),
                       flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one swing_target line, found {len(found)}")
    return float(found[0])


TARGET_SWING = read_target()


# ------------------------------------------------------------------------------
# Tank and output at one operating point
# ------------------------------------------------------------------------------

def operating_point(columns, start, stop, periods=16):
    """Frequency, swing, I/Q error and output harmonics in [start, stop]."""
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 64:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} holds too few points")
    time = time[keep]
    i_diff = columns["v(xdut.ip)"][keep] - columns["v(xdut.in)"][keep]
    q_diff = columns["v(xdut.qp)"][keep] - columns["v(xdut.qn)"][keep]
    out = columns["v(out)"][keep]

    frequency = harmonics.fundamental_hz(time, i_diff)
    periods = min(periods, int((time[-1] - time[0]) * frequency) - 1)
    if periods < 4:
        raise MeasureError("window holds fewer than four periods")
    point = {
        "f_ghz": frequency / 1e9,
        "swing_v": harmonics.amplitude(time, i_diff, frequency, 1, periods),
        "q_swing_v": harmonics.amplitude(time, q_diff, frequency, 1, periods),
        "iq_error_deg": harmonics.iq_error_deg(time, i_diff, q_diff, frequency, periods),
    }
    for order in (1, 2, 3, 4, 6, 8):
        point[f"p{order}_dbm"] = harmonics.harmonic_dbm(time, out, frequency, order, periods)
    point["h26_rejection_db"] = point["p4_dbm"] - max(point["p2_dbm"], point["p6_dbm"])
    return point


def swing_error_pct(swing, target=TARGET_SWING):
    return 100.0 * (swing - target) / target


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def phase_windows(columns, start, stop, frequency, periods):
    """Ends of windows of a few periods, one period apart from start to stop, with each I/Q error."""
    time = columns["time"]
    i_diff = columns["v(xdut.ip)"] - columns["v(xdut.in)"]
    q_diff = columns["v(xdut.qp)"] - columns["v(xdut.qn)"]
    period = 1.0 / frequency
    ends = np.arange(stop, start + periods * period, -period)[::-1]
    errors = np.array([harmonics.iq_error_deg(time, i_diff, q_diff, frequency, periods, end)
                       for end in ends])
    return ends, errors


def held_since(ends, good):
    """End of the first window after which every window is good; the last must be good."""
    if not good[-1]:
        raise MeasureError("the last window does not hold")
    bad = np.nonzero(~good)[0]
    return ends[0] if len(bad) == 0 else ends[bad[-1] + 1]


def lock_time(columns, start, periods=4, phase_deg=LOCK_PHASE_DEG, node_volts=LOCK_NODE_VOLTS):
    """Time from start until I leads Q within phase_deg and the combining node is settled.

    Windows of a few periods step by one period. Lock is the end of the first
    window after which every window holds. A record that ends unlocked, or
    whose last windows disagree, raises MeasureError.
    """
    time = columns["time"]
    i_diff = columns["v(xdut.ip)"] - columns["v(xdut.in)"]
    node = columns["v(xdut.cmb)"]

    tail = time >= time[-1] - 2e-9
    frequency = harmonics.fundamental_hz(time[tail], i_diff[tail])
    period = 1.0 / frequency
    ends, errors = phase_windows(columns, start, time[-1], frequency, periods)
    if len(ends) < 2 * periods:
        raise MeasureError("record too short for a lock time")

    levels = np.array([_mean_over(time, node, end - periods * period, end) for end in ends])
    good = (np.abs(errors) <= phase_deg) & (np.abs(levels - levels[-1]) <= node_volts)
    if not good[-periods:].all():
        raise MeasureError(f"not locked at the end of the record (last error {errors[-1]:.1f} deg)")
    return held_since(ends, good) - start, errors[-1]


def _mean_over(time, value, start, stop):
    grid = np.linspace(start, stop, 256)
    return float(np.mean(np.interp(grid, time, value)))
