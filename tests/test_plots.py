# ==============================================================================
# test_plots.py   Datasheet plots from a sign-off run
# ==============================================================================

import pytest

from analysis import plots


def test_mismatch_plot_is_written(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "spurs,tt sample 2,31.5,dB,schematic\n"
                                         "spurs,tt sample 1,28.0,dB,schematic\n")
    plots.mismatch(tmp_path, tmp_path)
    assert (tmp_path / "mismatch_samples.png").stat().st_size > 1000


def test_mismatch_plot_without_samples_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\np4,tt,-22.0,dBm,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.mismatch(tmp_path, tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    (tmp_path / "startup").mkdir()
    with pytest.raises(plots.PlotError):
        plots.startup(tmp_path, tmp_path)
