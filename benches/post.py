# ==============================================================================
# post.py   Figures of the deck benches from their raw files
# ==============================================================================

import os
import re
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


# measured runs of benches/include/tuning.inc, whose control block sets their
# stop, step and window start; the post reads them from there
TUNING_DECK = Path(__file__).resolve().parent / "include" / "tuning.inc"
SCALE = {"n": 1e-9, "p": 1e-12}


def tuning_settings(path=TUNING_DECK):
    """Stop, step and window length in seconds of the measured band-edge runs."""
    values = {}
    for name in ("measured_stop", "measured_step", "measured_window"):
        found = re.findall(rf"^\s*set\s+{name}\s*=\s*([0-9.]+)([np])\s*$", Path(path).read_text(),
                           flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: expected one {name} line, found {len(found)}")
        number, unit = found[0]
        values[name] = float(number) * SCALE[unit]
    return (values["measured_stop"], values["measured_step"],
            values["measured_stop"] - values["measured_window"])


def tuning_point(columns, settings=None):
    """Operating point of one band-edge record; a scout or a coarser record fails."""
    stop, largest, window = tuning_settings() if settings is None else settings
    time = columns["time"]
    if time[-1] < stop * 0.999:
        raise MeasureError(f"record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.1f} ns")
    step = np.max(np.diff(time[time >= time[-1] - window]))
    if step > largest * 1.001:
        raise MeasureError(f"step of {step * 1e12:.3f} ps in the window, above {largest * 1e12:.1f} ps")
    return last_window(columns, window)


def tuning(folder):
    settings = tuning_settings()
    low = tuning_point(read_raw(folder / "tune_low.raw"), settings)
    high = tuning_point(read_raw(folder / "tune_high.raw"), settings)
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


# raw files of benches/startup.sp, one a start; only the kick = 1 job starts
# from noise alone
STARTS = ("band1", "band0", "noise")


def job_starts():
    """Starts that the start-up job records, from the kick that signoff sets."""
    value = os.environ.get("SIGNOFF_KICK", "")
    try:
        kick = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_KICK is {value!r}, not 1 or -1") from None
    if kick not in (1.0, -1.0):
        raise MeasureError(f"SIGNOFF_KICK is {value!r}, not 1 or -1")
    return STARTS if kick > 0 else STARTS[:2]


def startup(folder, starts=None):
    """Lock time of each start, then the worst; a start that never locks fails the bench."""
    starts = job_starts() if starts is None else starts
    locks, failed = [], []
    for start in starts:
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


# vtune visits of benches/whole.sp: mid-range from its visit parameter, its
# lowest from 3.7 ns later and its highest from 7.2 ns later, each read over
# the last 1.5 ns of its stay
WHOLE_DECK = Path(__file__).resolve().parent / "whole.sp"
VISIT_WINDOWS = {"mid": (2.0e-9, 3.5e-9), "low": (5.5e-9, 7.0e-9), "high": (9.0e-9, 10.5e-9)}


def visit_time(path=WHOLE_DECK):
    """Start of the vtune visits in seconds, from the deck's visit parameter."""
    found = re.findall(r"^\.param\s+visit\s*=\s*([0-9.]+)n\s*$", Path(path).read_text(),
                       flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one '.param visit = Nn' line, found {len(found)}")
    return float(found[0]) * 1e-9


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


def busy_falls(columns, before):
    """Times at which busy falls before a time, each the end of a search."""
    time = columns["time"]
    busy = columns["v(busy)"] > 0.5 * columns["v(vdd)"]
    falls = np.nonzero(busy[:-1] & ~busy[1:])[0]
    return time[falls[time[falls + 1] <= before] + 1]


def job_band():
    """Band of the whole job, which signoff sets from the rows' at list."""
    value = os.environ.get("SIGNOFF_BAND", "")
    try:
        band = int(float(value))
    except ValueError:
        raise MeasureError(f"SIGNOFF_BAND is {value!r}, not 0 or 1") from None
    if band not in (0, 1):
        raise MeasureError(f"SIGNOFF_BAND is {value!r}, not 0 or 1")
    return band


def whole(folder, band=None):
    """Swing, fourth harmonic and first decision of one band's job.

    Busy must fall once only before the visits: one search, in the job's
    band.
    """
    band = job_band() if band is None else band
    visit = visit_time()
    columns = read_raw(folder / "whole.raw")
    windows = {place: (visit + start, visit + stop)
               for place, (start, stop) in VISIT_WINDOWS.items()}
    start, stop = windows["mid"]
    if logic_level(columns, "v(busy)", start, stop):
        raise MeasureError(f"band {band} search still busy at {start * 1e9:.1f} ns")
    ends = busy_falls(columns, start)
    if len(ends) != 1:
        raise MeasureError(f"busy fell {len(ends)} times before {start * 1e9:.1f} ns, not once")

    errors = {}
    for place, (start, stop) in windows.items():
        point = figures.operating_point(columns, start, stop)
        errors[place] = figures.swing_error_pct(point["swing_v"])
        if place == "mid":
            print(f"p4_dbm = {point['p4_dbm']:.3f}")
            print(f"f_ghz = {point['f_ghz']:.4f}")
        print(f"swing_{place}_v = {point['swing_v']:.4f}")
    start, stop = windows["mid"]
    print(f"search_end_ns = {ends[0] * 1e9:.3f}")
    print(f"code = {code_in(columns, start, stop)}")
    print(f"railed = {logic_level(columns, 'v(railed)', start, stop)}")
    print(f"swing_error_pct = {abs(errors['mid']):.3f}")
    print(f"swing_vtune_error_pct = {abs(harmonics.worst(list(errors.values()), 'magnitude')):.3f}")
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
