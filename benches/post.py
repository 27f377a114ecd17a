# ==============================================================================
# post.py   Figures of the deck benches from their raw files
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402
from analysis.rawfile import RawFileError, read_raw  # noqa: E402

WINDOW = 1.5e-9


def last_window(columns, length=WINDOW):
    stop = columns["time"][-1]
    return figures.operating_point(columns, stop - length, stop)


def tuning(folder):
    low = last_window(read_raw(folder / "tune_low.raw"))
    high = last_window(read_raw(folder / "tune_high.raw"))
    print(f"f_low_ghz = {low['f_ghz']:.4f}")
    print(f"f_high_ghz = {high['f_ghz']:.4f}")
    print(f"swing_low_v = {low['swing_v']:.4f}")
    print(f"swing_high_v = {high['swing_v']:.4f}")


def mismatch(folder):
    point = last_window(read_raw(folder / "mismatch.raw"), 2e-9)
    print(f"h26_rejection_db = {point['h26_rejection_db']:.3f}")
    print(f"p2_dbm = {point['p2_dbm']:.3f}")
    print(f"p4_dbm = {point['p4_dbm']:.3f}")
    print(f"p6_dbm = {point['p6_dbm']:.3f}")
    print(f"iq_error_deg = {point['iq_error_deg']:.3f}")
    print(f"f_ghz = {point['f_ghz']:.4f}")


# raw files of benches/startup.sp, one a start
STARTS = ("band1", "band0", "noise")


def startup(folder):
    """Lock time of each start, then the worst; a start that never locks fails the bench."""
    locks, failed = [], []
    for start in STARTS:
        try:
            lock, error = figures.lock_time(read_raw(folder / f"startup_{start}.raw"), start=0.0)
        except MeasureError as reason:
            failed.append(f"{start}: {reason}")
            continue
        print(f"lock_{start}_ns = {lock * 1e9:.3f}")
        print(f"final_iq_error_{start}_deg = {error:.3f}")
        locks.append(lock)
    if failed:
        raise MeasureError("; ".join(failed))
    print(f"lock_ns = {max(locks) * 1e9:.3f}")


# windows of benches/whole.sp: vtune at mid-range, lowest and highest, per band
WHOLE_WINDOWS = {
    0: {"mid": (107.0e-9, 108.5e-9), "low": (110.5e-9, 112.0e-9), "high": (114.0e-9, 115.5e-9)},
    1: {"mid": (195.0e-9, 196.5e-9), "low": (198.5e-9, 200.0e-9), "high": (202.0e-9, 203.5e-9)},
}
RAMP_END = 2e-9


def logic_level(columns, name, start, stop):
    """0 or 1 held over a window, read against half the supply."""
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    high = columns[name][keep] > 0.5 * columns["v(vdd)"][keep]
    if high.all():
        return 1
    if not high.any():
        return 0
    raise MeasureError(f"{name} moves between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")


def code_in(columns, start, stop):
    return sum(logic_level(columns, f"v(code{bit})", start, stop) << bit for bit in range(5))


def first_decision(columns):
    """Time when the code first leaves the start-up code 10000, that is, the first decision."""
    time = columns["time"]
    after = time > RAMP_END
    level = 0.5 * columns["v(vdd)"][after]
    start = np.ones(np.count_nonzero(after), dtype=bool)
    for bit in range(5):
        high = columns[f"v(code{bit})"][after] > level
        start &= high if bit == 4 else ~high
    left = np.nonzero(~start)[0]
    if len(left) == 0 or not start[0]:
        raise MeasureError("the code does not start at 10000 and then leave it")
    return time[after][left[0]]


def search_end(columns, before):
    """Last fall of busy before a time, the end of the search that it closes."""
    time = columns["time"]
    busy = columns["v(busy)"] > 0.5 * columns["v(vdd)"]
    falls = np.nonzero(busy[:-1] & ~busy[1:])[0]
    falls = falls[time[falls + 1] <= before]
    if len(falls) == 0:
        raise MeasureError(f"busy never falls before {before * 1e9:.1f} ns")
    return time[falls[-1] + 1]


def whole(folder):
    columns = read_raw(folder / "whole.raw")
    errors = {}
    for band, windows in WHOLE_WINDOWS.items():
        start, stop = windows["mid"]
        if logic_level(columns, "v(busy)", start, stop):
            raise MeasureError(f"band {band} search still busy at {start * 1e9:.1f} ns")
        code = code_in(columns, start, stop)
        railed = logic_level(columns, "v(railed)", start, stop)
        for place, (start, stop) in windows.items():
            point = figures.operating_point(columns, start, stop)
            errors[band, place] = figures.swing_error_pct(point["swing_v"])
            if place == "mid":
                print(f"p4_band{band}_dbm = {point['p4_dbm']:.3f}")
                print(f"f_band{band}_ghz = {point['f_ghz']:.4f}")
                errors[band, "p4"] = point["p4_dbm"]
            print(f"swing_band{band}_{place}_v = {point['swing_v']:.4f}")
        print(f"search_end_band{band}_ns = {search_end(columns, windows['mid'][0]) * 1e9:.3f}")
        print(f"code_band{band} = {code}")
        print(f"railed_band{band} = {railed}")

    mid = [errors[band, "mid"] for band in WHOLE_WINDOWS]
    every = [errors[band, place] for band in WHOLE_WINDOWS for place in ("mid", "low", "high")]
    print(f"swing_error_pct = {abs(harmonics.worst(mid, 'magnitude')):.3f}")
    print(f"swing_vtune_error_pct = {abs(harmonics.worst(every, 'magnitude')):.3f}")
    print(f"p4_dbm = {harmonics.worst([errors[band, 'p4'] for band in WHOLE_WINDOWS], 'low'):.3f}")
    print(f"first_decision_ns = {first_decision(columns) * 1e9:.3f}")


BENCHES = {"tuning": tuning, "mismatch": mismatch, "startup": startup, "whole": whole}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (RawFileError, MeasureError, KeyError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
