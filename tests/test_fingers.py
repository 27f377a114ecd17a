# ==============================================================================
# test_fingers.py   Merging of extracted MOS fingers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

SPLIT = ROOT / "tests" / "cases" / "fingers" / "split.spice"


def devices(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines)
            if fields and fields[0].startswith("X")}


def values(fields):
    return {key: value for key, _, value in (field.partition("=") for field in fields[6:])}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fingers_in_either_orientation_become_one_device():
    merged, count, groups = fingers.merge(SPLIT.read_text().splitlines(keepends=True))
    found = devices(merged)
    assert (count, groups) == (5, 2)
    assert found["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    params = values(found["X0"])
    assert params["w"] == "15u" and params["ng"] == "3" and params["l"] == "0.13u"
    # net a: drains of X0 and X2, source of X1; net b: the rest
    assert fingers.number(params["ad"]) == pytest.approx(0.95e-12 * 3)
    assert fingers.number(params["as"]) == pytest.approx(1.7e-12 * 2 + 0.95e-12)
    assert fingers.number(params["pd"]) == pytest.approx(5.38e-6 * 3)
    assert fingers.number(params["ps"]) == pytest.approx(10.68e-6 * 2 + 5.38e-6)
    assert params["pre_layout"] == "0"


def test_a_device_with_both_ends_on_one_net_shares_the_sum():
    merged, _, _ = fingers.merge(SPLIT.read_text().splitlines(keepends=True))
    params = values(devices(merged)["X3"])
    total = 1.7e-12 + 25.84e-12 + 1.7e-12 + 1.7e-12
    assert fingers.number(params["ad"]) == pytest.approx(total / 2)
    assert fingers.number(params["as"]) == pytest.approx(total / 2)
    assert fingers.number(params["ps"]) == pytest.approx((10.68e-6 * 3 + 222.56e-6) / 2)


def test_other_lines_are_copied_unchanged():
    lines = SPLIT.read_text().splitlines(keepends=True)
    merged, _, _ = fingers.merge(lines)
    kept = [line for line in lines if "sg13_lv_nmos" not in line]
    assert [line for line in merged if "sg13_lv_nmos" not in line] == kept


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "X9 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u ng=2\n",
    "X9 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p w=5u l=0.13u\n",
    "X9 a g b vss sg13_lv_nmos ad=0.95q pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u\n",
    "X9 a g b vss sg13_lv_nmos ad=0.95p pd 5.38u as=1.7p ps=10.68u w=5u l=0.13u\n",
])
def test_a_garbled_finger_is_refused(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([line])


def test_the_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    script = ROOT / "layout" / "fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and not (tmp_path / "out.spice").exists()


def test_the_command_writes_its_header(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, ROOT / "layout" / "fingers.py", SPLIT, target],
                            capture_output=True, text=True)
    assert result.returncode == 0
    text = target.read_text()
    assert text.startswith("* merged.spice: written by layout/fingers.py")
    assert "5 MOS fingers merged into 2 devices" in text
