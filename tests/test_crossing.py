# ==============================================================================
# test_crossing.py   Crossed-corner headers on a tt deck
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossing  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

TT_DECK = f"""* run at tt, 1.2 V, 27 C
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.2
.param kick=1.0
.include cells.spice
vdd vdd 0 {{vdd}}
.tran 1p 1n
.param vdd=1.2
.end"""


def crossed(name):
    return crossing.cross(TT_DECK, crossing.corners()[name]).split("\n")


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def test_cold_low_crossing_has_fast_mos_low_supply_and_bcs():
    lines = crossed("ff_cold_low")
    assert lines[0] == "* run at ff, 1.08 V, -20 C, res bcs, cap bcs, hbt bcs"
    assert lines[1:7] == [f".lib {MODELS}/cornerMOSlv.lib mos_ff",
                          f".lib {MODELS}/cornerMOShv.lib mos_ff",
                          f".lib {MODELS}/cornerRES.lib res_bcs",
                          f".lib {MODELS}/cornerCAP.lib cap_bcs",
                          f".lib {MODELS}/cornerHBT.lib hbt_bcs",
                          f".lib {MODELS}/cornerDIO.lib dio_ff"]
    assert lines[9:12] == [".temp -20", ".param vdd=1.08", ".param kick=1.0"]
    assert lines[-2] == ".param vdd=1.08"


def test_wcs_crossing_has_fast_mos_high_supply_and_wcs():
    lines = crossed("ff_wcs")
    assert lines[0] == "* run at ff, 1.32 V, 27 C, res wcs, cap wcs, hbt wcs"
    assert [line.rsplit(" ", 1)[1] for line in lines[1:7]] == [
        "mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ff"]
    assert lines[9:11] == [".temp 27", ".param vdd=1.32"]
    assert lines[-2] == ".param vdd=1.32"


@pytest.mark.parametrize("name", ["ff_cold_low", "ff_wcs"])
def test_crossing_keeps_the_body_and_leaves_no_tt_line(name):
    lines = crossed(name)
    assert len(lines) == len(TT_DECK.split("\n"))
    assert lines[11:15] == TT_DECK.split("\n")[11:15]
    assert not any(word in line for line in lines
                   for word in ("mos_tt", "_typ", "dio_tt", "vdd=1.2", "tt,"))


def test_locked_fast_corner_gives_signoffs_own_title():
    lines = crossed("ff_hot")
    assert lines[0] == "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs"
    assert lines[9] == ".temp 85"


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_deck_of_another_corner_is_refused():
    deck = crossing.cross(TT_DECK, crossing.corners()["ff_wcs"])
    with pytest.raises(crossing.CrossingError, match="title"):
        crossing.cross(deck, crossing.corners()["ff_cold_low"])


@pytest.mark.parametrize("line", ["cornerCAP.lib cap_typ", ".temp 27"])
def test_deck_missing_a_tt_line_is_refused(line):
    deck = "\n".join(text for text in TT_DECK.split("\n") if line not in text)
    with pytest.raises(crossing.CrossingError):
        crossing.cross(deck, crossing.corners()["ff_wcs"])


def test_deck_with_a_stray_temperature_is_refused():
    deck = TT_DECK.replace(".tran", ".temp 85\n.tran")
    with pytest.raises(crossing.CrossingError, match="temp 85"):
        crossing.cross(deck, crossing.corners()["ff_wcs"])


def test_kick_of_the_post_must_be_the_decks():
    crossing.check_settings(TT_DECK, {"kick": "1"})
    with pytest.raises(crossing.CrossingError, match="not -1"):
        crossing.check_settings(TT_DECK, {"kick": "-1.0"})
    with pytest.raises(crossing.CrossingError, match="no '.param band="):
        crossing.check_settings(TT_DECK, {"band": "0"})


def test_unknown_crossing_and_missing_deck_fail(tmp_path):
    with pytest.raises(crossing.CrossingError, match="no corner"):
        crossing.run("tuning", "ff_cold", tmp_path, tmp_path / "out", {})
    with pytest.raises(crossing.CrossingError, match="missing"):
        crossing.run("tuning", "ff_wcs", tmp_path, tmp_path / "out", {})


def test_command_bench_has_no_deck_to_cross():
    assert crossing.post_command("tuning") == "python3 benches/post.py tuning"
    assert crossing.post_command("comparator") is None
    with pytest.raises(crossing.CrossingError, match="command bench"):
        crossing.post_command("fourth")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_keep_the_last_value_and_skip_text():
    text = "f_low_ghz = 20.5\nnote = failed\nf_low_ghz = 2.0995e+01 at= 1n\nswing_v  =  -1.3e-3\n"
    assert crossing.figures(text) == {"f_low_ghz": pytest.approx(20.995),
                                      "swing_v": pytest.approx(-0.0013)}
