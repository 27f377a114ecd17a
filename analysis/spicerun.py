# ==============================================================================
# spicerun.py   Deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import subprocess
from pathlib import Path

from analysis.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
RUN_LIMIT_SECONDS = 3000


class SimulationError(Exception):
    pass


def environment():
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff, missing {' '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "stdcells": (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref"
                     / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"),
    }


def deck_text(title, env, body, control):
    lines = [f"* {title}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {ROOT / 'top' / 'hasquad.spice'}",
             f".include {env['stdcells']}",
             body.strip(),
             ".control",
             "set num_threads=1",
             control.strip(),
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def run(name, title, env, body, control, raw=None):
    """Write NAME.sp in the run folder, run ngspice on it, return its log and raw data."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(title, env, body, control))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=RUN_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {RUN_LIMIT_SECONDS} s") from error
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise SimulationError(f"{deck}: '{marker}' in {log}")
    return text, (read_raw(folder / raw) if raw else None)


def printed(text, name):
    """Value of a 'name = number' line that a control block printed."""
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                return float(value.split()[0])
            except (ValueError, IndexError) as error:
                raise SimulationError(f"unparsed value for {name}: {line!r}") from error
    raise SimulationError(f"ngspice printed no value for {name}")
