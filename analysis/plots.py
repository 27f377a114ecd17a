# ==============================================================================
# plots.py   Datasheet plots from a sign-off run
# ==============================================================================

import argparse
import csv
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.transforms as transforms  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics, tables  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402
from analysis.model import ModelError  # noqa: E402
from analysis.rawfile import read_raw  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110
LOCK = Path(__file__).resolve().parent.parent / "signoff" / "hasquad.limits.toml"


class PlotError(Exception):
    pass


def one_folder(spec, pattern):
    """The single run folder of a bench that matches pattern."""
    found = sorted(spec.glob(pattern))
    if len(found) != 1:
        raise PlotError(f"{spec}: expected one folder {pattern}, found {len(found)}")
    return found[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup(spec, out):
    """I/Q error against time for the band 1 and band 0 starts at tt."""
    folder = one_folder(spec / "startup", "tt_kick_1*")
    figure, axes = plt.subplots(figsize=SIZE)
    for start, label in (("band1", "band 1, bank 1"), ("band0", "band 0, bank 6")):
        columns = read_raw(folder / f"startup_{start}.raw")
        time = columns["time"]
        i_diff = columns["v(xdut.ip)"] - columns["v(xdut.in)"]
        tail = time >= time[-1] - 2e-9
        frequency = harmonics.fundamental_hz(time[tail], i_diff[tail])
        ends, errors = figures.phase_windows(columns, 8e-9, time[-1], frequency, 4)
        axes.plot(np.asarray(ends) * 1e9, errors, label=label)
    axes.axhline(3, color="grey", linewidth=0.8)
    axes.axhline(-3, color="grey", linewidth=0.8)
    axes.set_xlabel("time from the supply ramp, ns")
    axes.set_ylabel("I/Q error, deg")
    axes.set_ylim(-20, 20)
    axes.legend()
    axes.set_title("Start-up at tt, kick 1")
    save(figure, out / "startup_iq.png")


# ------------------------------------------------------------------------------
# Output spectrum
# ------------------------------------------------------------------------------

def spectrum(spec, out):
    """Harmonics of the output at the 96 GHz point at tt."""
    folder = one_folder(spec / "fourth", "tt_fout_ghz_96*")
    records = sorted(folder.glob("measure*.raw"))
    if not records:
        raise PlotError(f"{folder}: no measurement record")
    columns = read_raw(records[-1])
    time = columns["time"]
    keep = time >= 2e-9
    i_diff = columns["v(xdut.ip)"][keep] - columns["v(xdut.in)"][keep]
    fundamental = harmonics.fundamental_hz(time[keep], i_diff)
    periods = int((time[keep][-1] - time[keep][0]) * fundamental) - 1
    orders = np.arange(1, 9)
    levels = [harmonics.harmonic_dbm(time[keep], columns["v(out)"][keep], fundamental, order, periods)
              for order in orders]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(orders * fundamental / 1e9, np.array(levels) + 100, bottom=-100, width=8)
    axes.axhline(-28, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("power into 50 ohm, dBm")
    axes.set_title(f"Output harmonics at tt, fundamental {fundamental / 1e9:.2f} GHz")
    save(figure, out / "spectrum_96ghz.png")


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch(spec, out):
    """2nd and 6th harmonic rejection of each mismatch sample."""
    samples = []
    with open(spec / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] == "spurs":
                samples.append((int(line["where"].split()[-1]), float(line["value"])))
    if not samples:
        raise PlotError(f"{spec / 'values.csv'}: no spurs samples")
    samples.sort()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar([number for number, _ in samples], [value for _, value in samples])
    axes.axhline(15, color="grey", linewidth=0.8)
    axes.set_xlabel("mismatch sample (seed)")
    axes.set_ylabel("4th over 2nd and 6th, dB")
    axes.set_title("Harmonic rejection, 96 GHz setting, tt")
    save(figure, out / "mismatch_samples.png")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ss_hot": "tab:orange",
           "ss_cold_bcs": "tab:purple"}


def lock_corners(lock=LOCK):
    """The lock's corners in order, each of which must have a colour."""
    corners = tables.read_limits([lock]).corners
    missing = [corner for corner in corners if corner not in COLOURS]
    if missing:
        raise PlotError(f"no colour for corner {', '.join(missing)}")
    return corners


def model_bench():
    """benches/model.py as a module, for its parameter files and sweep."""
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    loader = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def model_parameters(spec, bench, lock=LOCK):
    """The model's fitted parameters at every corner of the lock, in its order."""
    found = {}
    for corner in lock_corners(lock):
        folder = one_folder(spec / "model", corner)
        found[corner] = bench.load_parameters(folder / bench.PARAMETERS)
    return found


def tuning(spec, out):
    """Fundamental against vtune for every band and bank at the swing target."""
    bench = model_bench()
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    for corner, parameters in model_parameters(spec, bench).items():
        tanks = bench.tanks_for(parameters)
        vtune = np.linspace(bench.VTUNE_MARGIN, float(parameters["vdd"]) - bench.VTUNE_MARGIN, 25)
        for band in (0, 1):
            for bank in range(8):
                frequency = [tanks[band].frequency(bank, value, figures.TARGET_SWING) for value in vtune]
                axes.plot(vtune, np.array(frequency) / 1e9, color=COLOURS[corner], linewidth=0.7,
                          linestyle="-" if band else "--",
                          label=corner if band == 0 and bank == 0 else None)
    axes.axhline(21.0, color="grey", linewidth=0.8)
    axes.axhline(27.0, color="grey", linewidth=0.8)
    axes.set_xlabel("vtune, V")
    axes.set_ylabel("fundamental, GHz")
    axes.set_title("Band 0 (dashed) and band 1, banks 0 to 7, model")
    axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, out / "tuning_model.png")


def sweep_levels(bench, parameters, mixing, tanks, frequencies):
    """The model's p4 at each output frequency, and the frequencies that it could not predict.

    A frequency that no usable code reaches is NaN, so the curve shows the gap.
    A frequency where the model itself fails is NaN too, and is returned with
    its reason, so that the plot marks it and the run prints it.
    """
    levels, failures = [], []
    for fout in frequencies:
        try:
            levels.append(bench.fourth_at(parameters, mixing, tanks, fout, figures.TARGET_SWING)["p4_dbm"])
        except bench.NoUsableCode:
            levels.append(np.nan)
        except ModelError as error:
            levels.append(np.nan)
            failures.append((fout, str(error)))
    return levels, failures


def sweep(spec, out):
    """Fourth harmonic against output frequency at the swing target, model."""
    bench = model_bench()
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    edge = transforms.blended_transform_factory(axes.transData, axes.transAxes)
    for corner, parameters in model_parameters(spec, bench).items():
        mixing = bench.mixing_for(parameters)
        tanks = bench.tanks_for(parameters)
        levels, failures = sweep_levels(bench, parameters, mixing, tanks, bench.SWEEP_GHZ)
        axes.plot(bench.SWEEP_GHZ, levels, color=COLOURS[corner], label=corner)
        for fout, reason in failures:
            print(f"model fails at {corner}, {fout:g} GHz: {reason}", file=sys.stderr)
        if failures:
            axes.plot([fout for fout, _ in failures], [0.03] * len(failures), "x",
                      color=COLOURS[corner], transform=edge, clip_on=False,
                      label=f"{corner}, no model figure")
    axes.axhline(-28, color="grey", linewidth=0.8)
    axes.set_xlabel("output frequency, GHz")
    axes.set_ylabel("p4 into 50 ohm, dBm")
    axes.set_title("Fourth harmonic at the calibrated code, model")
    axes.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, out / "p4_sweep_model.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

PLOTS = {"startup": startup, "spectrum": spectrum, "mismatch": mismatch,
         "tuning": tuning, "sweep": sweep}


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/hasquad/spec")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in PLOTS.values():
        plot(arguments.spec, arguments.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, MeasureError, ModelError, tables.TableError, OSError, KeyError,
            ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
