# ==============================================================================
# test_tables.py   Results tables from values.csv
# ==============================================================================

from pathlib import Path

import pytest

from analysis import tables

CASES = Path(__file__).resolve().parent / "cases" / "tables"

ROWS = {"p4": {"name": "p4", "min": -28, "unit": "dBm"},
        "spurs": {"name": "spurs", "min": 15, "unit": "dB"},
        "tail_settle": {"name": "tail_settle", "min": -1, "max": 1, "unit": "%"}}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_points_fill_their_corner_columns():
    text = tables.table(ROWS, tables.read_values(CASES / "values.csv"))
    assert line_of(text, "p4") == ("| p4 | at least -28 | fout_ghz=84, fout_ghz=108 | "
                                   "-22.5 / -20.1 | -24 / -21.6 |  | dBm | schematic |")


def test_samples_give_the_worst_and_their_count():
    text = tables.table(ROWS, tables.read_values(CASES / "values.csv"))
    assert "| 28.25 worst of 2 samples |" in line_of(text, "spurs")


def test_two_sided_limit_and_every_corner():
    text = tables.table(ROWS, tables.read_values(CASES / "values.csv"))
    assert line_of(text, "tail_settle") == ("| tail_settle | -1 to 1 |  | -0.4 | -0.8 | 0.3 | % "
                                            "| schematic |")


def test_model_figures_are_marked_as_model():
    rows = {"code_overlap": {"name": "code_overlap", "figure": "model.code_overlap_mhz", "min": 0}}
    entries = [("tt", "", None, 870.0, "MHz", "schematic")]
    assert tables.source_text(rows["code_overlap"], entries) == "model"


def test_a_row_without_values_is_written_as_not_measured():
    rows = dict(ROWS, startup={"name": "startup", "max": 50, "unit": "ns"})
    text = tables.table(rows, tables.read_values(CASES / "values.csv"))
    assert "not measured" in line_of(text, "startup")


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\np4,tt fout_ghz=84,-2x.5,dBm,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,unit\np4,tt,dBm\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_a_row_that_no_limits_file_holds_fails():
    rows = {"p4": ROWS["p4"]}
    with pytest.raises(tables.TableError):
        tables.table(rows, tables.read_values(CASES / "values.csv"))


def test_unparsed_place_fails():
    with pytest.raises(tables.TableError):
        tables.split_where("tt fout_ghz")


def test_block_is_replaced_once():
    begin = tables.BEGIN.format(block="results table", source="run A")
    end = tables.END.format(block="results table")
    text = f"intro\n{begin}\nold\n{end}\nrest\n"
    out = tables.replace_block(text, "new", "run B")
    assert "old" not in out and "new" in out and "run B" in out and out.endswith("rest\n")
    with pytest.raises(tables.TableError):
        tables.replace_block("no block here", "new", "run B")


def test_pending_entries_become_bullets(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nmodel        not built yet\nhasquad:spec:x  best -29 dBm\n")
    assert tables.pending_block(path) == "- `model`: not built yet\n- `hasquad:spec:x`: best -29 dBm"
    path.write_text("model\n")
    with pytest.raises(tables.TableError):
        tables.pending_block(path)
