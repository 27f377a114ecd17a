# ==============================================================================
# test_tables.py   Results tables from values.csv
# ==============================================================================

from pathlib import Path

import pytest

from analysis import tables

CASES = Path(__file__).resolve().parent / "cases" / "tables"
PROJECT = Path(__file__).resolve().parent.parent

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ss_cold_bcs")
FOURTH = ["tt", "ss_cold", "ff_hot", "ss_hot"]

ROWS = {
    "p4":           {"name": "p4", "figure": "fourth.p4_dbm", "min": -28, "unit": "dBm",
                     "corners": FOURTH},
    "p4_handover":  {"name": "p4_handover", "figure": "fourth.p4_dbm", "min": -28, "unit": "dBm",
                     "corners": FOURTH},
    "spurs":        {"name": "spurs", "figure": "mismatch.h26_rejection_db", "min": 15, "unit": "dB",
                     "samples": 10},
    "tuning_low":   {"name": "tuning_low", "figure": "tuning.f_low_ghz", "max": 21.0, "unit": "GHz"},
    "tail_settle":  {"name": "tail_settle", "figure": "tail_step.step_error_pct", "min": -1, "max": 1,
                     "unit": "%"},
    "code_overlap": {"name": "code_overlap", "figure": "model.code_overlap_mhz", "min": 0,
                     "unit": "MHz"},
    "engine_bench": {"name": "engine_bench", "figure": "engine.failures", "max": 0, "corners": ["tt"]},
    "flow_setup":   {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns",
                     "corners": ["tt"]},
}


def limits(rows=ROWS, extracted=("hq_core",)):
    return tables.Limits(dict(rows), CORNERS, set(extracted), "tt")


def case_table():
    return tables.table(limits(), tables.read_values(CASES / "values.csv"))


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_corner_columns_follow_the_lock():
    assert case_table().splitlines()[0] == ("| Row | Limit | Points | tt | ss_cold | ff_hot | ss_hot "
                                            "| ss_cold_bcs | Unit | Source |")


def test_points_fill_their_corner_columns_and_a_corner_not_run_is_empty():
    assert line_of(case_table(), "p4") == (
        "| p4 | at least -28 | fout_ghz=84, fout_ghz=108 | -22.5 / -20.1 | -24 / -21.6 "
        "| -21.9 / -19.4 | -23.3 / -25.7 |  | dBm | extracted core, schematic blocks |")


def test_a_missing_point_keeps_its_place():
    assert line_of(case_table(), "p4_handover") == (
        "| p4_handover | at least -28 | fout_ghz=100.5 band=0, fout_ghz=100.5 band=1 "
        "| -21.4 / -20.8 | -22.6 / -23.2 | -20.2 / -19.9 | -24.1 / not measured |  "
        "| dBm | extracted core, schematic blocks |")


def test_every_corner_in_order():
    assert line_of(case_table(), "tuning_low") == (
        "| tuning_low | at most 21 |  | 20.2 | 19.9 | 20.7 | 20.4 | 20.66 | GHz "
        "| extracted core, schematic blocks |")


def test_two_sided_limit():
    assert line_of(case_table(), "tail_settle").startswith(
        "| tail_settle | -1 to 1 |  | -0.4 | -0.8 | 0.3 | 0.6 | -0.5 | % |")


def test_samples_give_the_worst_and_their_count_at_the_typical_corner():
    assert line_of(case_table(), "spurs") == (
        "| spurs | at least 15 |  | 28.25 worst of 3 samples |  |  |  |  | dB "
        "| extracted core, schematic blocks |")


@pytest.mark.parametrize("row, numbers, expected", [
    ({"min": 15}, [28.25, 30.5], 28.25),
    ({"min": 15}, [30.5, 28.25], 28.25),
    ({"max": 12}, [2.0, 7.5], 7.5),
    ({"max": 12}, [7.5, 2.0], 7.5),
    ({"min": -1, "max": 1}, [-0.8, 0.3], -0.8),
    ({"min": -1, "max": 1}, [0.3, -0.8], -0.8),
])
def test_worst_in_both_orders(row, numbers, expected):
    assert tables.worst(row, numbers) == expected


def test_sources_of_commands():
    text = case_table()
    assert line_of(text, "code_overlap").endswith(
        "| 870.67 | 590.44 | 1013.16 | -212.5 | 356.89 | MHz | model |")
    assert line_of(text, "engine_bench") == "| engine_bench | at most 0 |  | 0 |  |  |  |  |  | Icarus |"
    assert line_of(text, "flow_setup").endswith("| 0.521 |  |  |  |  | ns | OpenROAD |")


def test_core_configuration_is_the_extracted_core(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "tuning_high,tt,29.3,GHz,layout\n"
                           "tuning_high,ss_hot,27.58,GHz,layout\n")
    rows = {"tuning_high": {"name": "tuning_high", "figure": "tuning.f_high_ghz", "min": 27.0}}
    core = tables.Limits(rows, CORNERS[:4], {"hq_core"}, "tt")
    assert line_of(tables.table(core, tables.read_values(path)), "tuning_high") == (
        "| tuning_high | at least 27 |  | 29.3 | not measured | not measured | 27.58 | GHz "
        "| extracted core |")


def test_a_row_without_values_is_written_as_not_measured_where_it_runs():
    rows = dict(ROWS, power={"name": "power", "figure": "fourth.supply_mw", "max": 46, "unit": "mW",
                             "corners": ["tt"]})
    text = tables.table(limits(rows), tables.read_values(CASES / "values.csv"))
    assert line_of(text, "power") == "| power | at most 46 |  | not measured |  |  |  |  | mW |  |"


def test_project_limits_give_the_lock_corners_and_the_extracted_core():
    main = tables.read_limits([PROJECT / path for path in tables.LIMIT_FILES])
    assert main.corners == CORNERS
    assert main.typical == "tt"
    assert "hq_core" in main.extracted
    core = tables.read_limits([PROJECT / "signoff/hq_core.limits.toml", PROJECT / "signoff/hq_core.toml"])
    assert core.corners == CORNERS[:4]
    assert core.extracted == {"hq_core"}


def test_blocks_are_written_into_a_file(tmp_path):
    limits_file = write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\n\n'
                                  '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nres = "wcs"\n\n'
                                  '[[cell]]\nname = "hq_core"\nextracted = "core.spice"\n\n'
                                  '[[spec]]\nname = "p4"\nfigure = "fourth.p4_dbm"\nmin = -28\n',
                        "limits.toml")
    values = write(tmp_path, "row,where,value,unit,netlist\np4,ss_hot fout_ghz=96,-23.5,dBm,schematic\n")
    begin = tables.BEGIN.format(block="results table", source="run A")
    target = write(tmp_path, f"intro\n{begin}\nold\n{tables.END.format(block='results table')}\n",
                   "sheet.md")
    assert tables.main([str(values), "--source", "run B", "--limits", str(limits_file),
                        "--into", str(target)]) == 0
    text = target.read_text()
    assert "run B" in text and "old" not in text
    assert ("| p4 | at least -28 | fout_ghz=96 | not measured | -23.5 | dBm "
            "| extracted core, schematic blocks |") in text


def test_block_is_replaced_once():
    begin = tables.BEGIN.format(block="results table", source="run A")
    end = tables.END.format(block="results table")
    text = f"intro\n{begin}\nold\n{end}\nrest\n"
    out = tables.replace_block(text, "new", "run B")
    assert "old" not in out and "new" in out and "run B" in out and out.endswith("rest\n")
    with pytest.raises(tables.TableError):
        tables.replace_block("no block here", "new", "run B")
    with pytest.raises(tables.TableError):
        tables.replace_block(text + text, "new", "run B")


def test_pending_entries_become_bullets(tmp_path):
    path = write(tmp_path, "# header\n\nmodel        not built yet\nhasquad:spec:x  best -29 dBm\n",
                 "pending")
    assert tables.pending_block(path) == "- `model`: not built yet\n- `hasquad:spec:x`: best -29 dBm"
    path.write_text("model\n")
    with pytest.raises(tables.TableError):
        tables.pending_block(path)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\np4,tt fout_ghz=84,-2x.5,dBm,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


@pytest.mark.parametrize("header", ["row,where,unit,netlist", "row,where,value,unit"])
def test_missing_column_fails(tmp_path, header):
    path = write(tmp_path, f"{header}\np4,tt,-22.0,dBm\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_values_file_without_values_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.main([str(tmp_path / "values.csv"), "--source", "run"])


@pytest.mark.parametrize("where", ["tt fout_ghz", "fout_ghz=84", "", "tt sample x", "tt fout_ghz=8x"])
def test_unparsed_place_fails(where):
    with pytest.raises(tables.TableError):
        tables.split_where(where)


def test_a_row_that_no_limits_file_holds_fails():
    rows = {name: row for name, row in ROWS.items() if name != "p4"}
    with pytest.raises(tables.TableError):
        tables.table(limits(rows), tables.read_values(CASES / "values.csv"))


def test_a_corner_that_the_lock_does_not_hold_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ntuning_low,ss_warm,20.5,GHz,schematic\n")
    with pytest.raises(tables.TableError):
        tables.table(limits(), tables.read_values(path))


def test_two_values_at_one_point_fail(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "tuning_low,tt,20.5,GHz,schematic\ntuning_low,tt,20.6,GHz,schematic\n")
    with pytest.raises(tables.TableError):
        tables.table(limits(), tables.read_values(path))


def test_unknown_netlist_word_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\ntuning_low,tt,20.5,GHz,configured\n")
    with pytest.raises(tables.TableError):
        tables.table(limits(), tables.read_values(path))


def test_a_configuration_without_the_extracted_core_fails():
    with pytest.raises(tables.TableError):
        tables.table(limits(extracted=()), tables.read_values(CASES / "values.csv"))


def test_limits_without_corners_fail(tmp_path):
    path = write(tmp_path, '[[spec]]\nname = "p4"\nfigure = "fourth.p4_dbm"\nmin = -28\n', "limits.toml")
    with pytest.raises(tables.TableError):
        tables.read_limits([path])
