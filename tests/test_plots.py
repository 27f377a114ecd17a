# ==============================================================================
# test_plots.py   Datasheet plots from a sign-off run
# ==============================================================================

import math

import pytest

from analysis import plots
from analysis.model import ModelError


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


# ------------------------------------------------------------------------------
# Model plots over the lock's corners
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ss_cold_bcs")


class StubBench:
    PARAMETERS = "parameters.npz"

    class NoUsableCode(ModelError):
        pass

    @staticmethod
    def load_parameters(path):
        return path.parent.name

    @staticmethod
    def fourth_at(parameters, mixing, tanks, fout, swing):
        if fout == 100:
            raise StubBench.NoUsableCode("gap")
        if fout == 104:
            raise ModelError("too few runs")
        if fout == 108:
            raise KeyError("p4_dbm")
        return {"p4_dbm": -fout / 4}


def model_folders(spec, corners):
    for corner in corners:
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / StubBench.PARAMETERS).write_bytes(b"")


def test_every_lock_corner_has_a_colour_of_its_own():
    corners = plots.lock_corners()
    assert corners == CORNERS
    assert len({plots.COLOURS[corner] for corner in corners}) == len(corners)


def test_a_corner_without_a_colour_fails(tmp_path):
    lock = tmp_path / "limits.toml"
    lock.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "sf_cold"\n\n'
                    '[[spec]]\nname = "p4"\nfigure = "fourth.p4_dbm"\nmin = -28\n')
    with pytest.raises(plots.PlotError):
        plots.lock_corners(lock)


def test_model_parameters_at_every_corner_in_the_lock_order(tmp_path):
    model_folders(tmp_path, reversed(CORNERS))
    found = plots.model_parameters(tmp_path, StubBench)
    assert list(found) == list(CORNERS)
    assert all(found[corner] == corner for corner in CORNERS)


def test_a_missing_corner_folder_fails(tmp_path):
    model_folders(tmp_path, CORNERS[:4])
    with pytest.raises(plots.PlotError):
        plots.model_parameters(tmp_path, StubBench)


def test_sweep_marks_gaps_and_model_failures_apart():
    levels, failures = plots.sweep_levels(StubBench, None, None, None, [84, 100, 104])
    assert levels[0] == -21
    assert math.isnan(levels[1]) and math.isnan(levels[2])
    assert failures == [(104, "too few runs")]
    with pytest.raises(KeyError):
        plots.sweep_levels(StubBench, None, None, None, [108])
