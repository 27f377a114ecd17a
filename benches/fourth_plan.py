# ==============================================================================
# fourth_plan.py   Curve table of the fourth bench's frequency plan
# ==============================================================================

import datetime
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fourth  # noqa: E402
from analysis import spicerun  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402
from analysis.rawfile import RawFileError  # noqa: E402

SETTINGS  = tuple((band, bank) for band in (0, 1) for bank in range(8))
PROCESSES = 2
TABLE     = "fourth_curves.json"

# kicks a quarter period apart near the middle of each band, I first
KICK_GHZ = {0: 22.5, 1: 26.0}


def vtune_points(vdd, count=fourth.CURVE_POINTS):
    return np.linspace(fourth.VTUNE_MARGIN, vdd - fourth.VTUNE_MARGIN, count)


def table_text(curves, volts, note):
    """The table as JSON, its first line saying how it was made, one setting a line."""
    rows = [json.dumps({"band": band, "bank": bank, "ghz": [round(value, 4) for value in ghz]})
            for (band, bank), ghz in sorted(curves.items())]
    lines = [f'{{"generated": {json.dumps(note)},',
             f' "code": {fourth.NOMINAL_CODE},',
             f' "vtune_v": {json.dumps([round(float(volt), 4) for volt in volts])},',
             ' "curves": [',
             ",\n".join(f"  {row}" for row in rows),
             " ]}",
             ""]
    return "\n".join(lines)


def source_note(env):
    """Where the table comes from: command, commit, corner, core netlist and time."""
    commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            cwd=spicerun.ROOT, capture_output=True, text=True, check=True)
    netlist = env["netlist"].read_text().splitlines()
    core = netlist[1].lstrip("* ").strip() if len(netlist) > 1 else ""
    if not core.startswith("hq_core"):
        raise MeasureError(f"{env['netlist']}: no note on hq_core on its second line")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return (f"by make fourth-plan (benches/fourth_plan.py) from signoff sim fourth_plan "
            f"at tt, VDD {env['vdd']} V, code {fourth.NOMINAL_CODE}, on commit "
            f"{commit.stdout.strip()} with {core}, {stamp}; do not edit")


def point(env, setting, index, vtune):
    band, bank = setting
    name = f"curve_b{band}_k{bank}_v{index}"
    return fourth.frequency_run(env, name, band, bank, fourth.NOMINAL_CODE, vtune, KICK_GHZ[band])


def main():
    env = spicerun.environment()
    note = source_note(env)
    volts = vtune_points(env["vdd"])
    jobs = [(setting, index, vtune) for setting in SETTINGS for index, vtune in enumerate(volts)]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(lambda job: point(env, *job), jobs))

    curves = {setting: [] for setting in SETTINGS}
    for (setting, _, _), ghz in zip(jobs, results):
        curves[setting].append(ghz)
    print("band bank " + " ".join(f"{volt:8.3f}" for volt in volts))
    for (band, bank), ghz in curves.items():
        print(f"{band:4d} {bank:4d} " + " ".join(f"{value:8.3f}" for value in ghz))

    path = env["folder"] / TABLE
    path.write_text(table_text(curves, volts, note))
    read = fourth.read_curves(path)
    if read.keys() != set(SETTINGS):
        raise MeasureError(f"{path}: holds {len(read)} settings, not {len(SETTINGS)}")
    print(f"curve_low_ghz = {min(min(ghz) for ghz in read.values()):.3f}")
    print(f"curve_high_ghz = {max(max(ghz) for ghz in read.values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RawFileError, spicerun.SimulationError,
            subprocess.CalledProcessError) as error:
        print(f"fourth_plan: {error}", file=sys.stderr)
        sys.exit(1)
