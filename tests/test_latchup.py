# ==============================================================================
# test_latchup.py   Substrate-tie distance of the drawn core
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402

CORE = ROOT / "build" / "gds" / "hq_core.gds"


def strip_with_ties(path, ties):
    """A 5 um wide N+Activ strip from x = 0 to 36 um, with 1 um ties 3 um above it at x."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    activ, psd = layout.layer(1, 0), layout.layer(14, 0)
    cell.shapes(activ).insert(db.DBox(0, 0, 36, 5))
    for x in ties:
        cell.shapes(activ).insert(db.DBox(x, 8, x + 1, 9))
        cell.shapes(psd).insert(db.DBox(x - 0.2, 7.8, x + 1.2, 9.2))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_a_strip_with_a_tie_at_one_end_is_out_of_reach_at_the_other(tmp_path):
    # Part of the strip is within the tie's reach, so the kit's deck, which
    # flags only shapes with no part in reach, would not report it.
    parts = latchup.far_parts(strip_with_ties(tmp_path / "one_end.gds", [36.5]))
    assert len(parts) == 1
    left, _, right, _ = parts[0]
    assert left == 0 and 15.0 < right < 17.0


def test_ties_at_both_ends_reach_the_whole_strip(tmp_path):
    assert latchup.far_parts(strip_with_ties(tmp_path / "both_ends.gds", [-1.5, 36.5])) == []


# ------------------------------------------------------------------------------
# The drawn core
# ------------------------------------------------------------------------------

def test_every_part_of_the_core_is_within_reach_of_a_tie():
    assert CORE.exists(), "build/gds/hq_core.gds is missing; make layout builds it"
    assert latchup.far_parts(CORE) == []


def test_a_missing_layout_fails():
    result = subprocess.run([sys.executable, ROOT / "layout" / "latchup.py", ROOT / "none.gds"],
                            capture_output=True, text=True)
    assert result.returncode != 0
