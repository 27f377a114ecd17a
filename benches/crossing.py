# ==============================================================================
# crossing.py   Reruns a signoff deck at a crossed corner
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "hasquad.toml"
LIMITS = ROOT / "signoff" / "hasquad.limits.toml"
RUN_LIMIT_SECONDS = 3600

# Corners inside the specification's supply and temperature ranges that the
# lock does not run. Their diode corner follows the MOS corner, as signoff's.
CROSSINGS = {
    "ff_cold_low": {"process": "ff", "vdd": 1.08, "temp": -20,
                    "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "ff_wcs":      {"process": "ff", "vdd": 1.32, "temp": 27,
                    "res": "wcs", "cap": "wcs", "hbt": "wcs"},
}

# signoff's header at tt, the only one that a crossing replaces
TT_TITLE   = "* run at tt, 1.2 V, 27 C"
TT_LIBRARY = {
    "cornerMOSlv.lib": ("mos_tt", "mos"),
    "cornerMOShv.lib": ("mos_tt", "mos"),
    "cornerRES.lib":   ("res_typ", "res"),
    "cornerCAP.lib":   ("cap_typ", "cap"),
    "cornerHBT.lib":   ("hbt_typ", "hbt"),
    "cornerDIO.lib":   ("dio_tt", "dio"),
}
TT_TEMPERATURE = ".temp 27"
TT_SUPPLY      = ".param vdd=1.2"
LIBRARY = re.compile(r"^\.lib\s+(\S*/)?(corner\w+\.lib)\s+(\w+)$", flags=re.IGNORECASE)
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
# A failed measure voids the run here, because none of these benches lists
# one that its search expects to fail.
FAULTS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"^Undefined parameter|Unable to open input file|failed!", flags=re.MULTILINE)


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """Locked corners of the limits file and the crossings, by name."""
    table = {}
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        table[corner["name"]] = {key: value for key, value in corner.items() if key != "name"}
    for name, corner in CROSSINGS.items():
        if name in table:
            raise CrossingError(f"{name} is a locked corner, not a crossing")
        table[name] = corner
    return table


def number(value):
    return f"{value:g}"


def header(corner):
    """signoff's header lines for one corner, by kind of line."""
    process = corner["process"]
    if process not in DIODE:
        raise CrossingError(f"no diode corner for MOS corner {process!r}")
    passives = {kind: corner.get(kind) for kind in ("res", "cap", "hbt")}
    for kind, value in passives.items():
        if value not in (None, "bcs", "wcs"):
            raise CrossingError(f"{kind} corner {value!r} is neither bcs nor wcs")
    title = f"* run at {process}, {number(corner['vdd'])} V, {number(corner['temp'])} C"
    if any(passives.values()):
        title += "".join(f", {kind} {value or 'typ'}" for kind, value in passives.items())
    return {
        "title": title,
        "mos": f"mos_{process}",
        "res": f"res_{passives['res'] or 'typ'}",
        "cap": f"cap_{passives['cap'] or 'typ'}",
        "hbt": f"hbt_{passives['hbt'] or 'typ'}",
        "dio": DIODE[process],
        "temp": f".temp {number(corner['temp'])}",
        "vdd": f".param vdd={number(corner['vdd'])}",
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cross(text, corner):
    """signoff's tt deck with its model, temperature and supply lines for a corner."""
    lines = text.split("\n")
    if lines[0] != TT_TITLE:
        raise CrossingError(f"first line {lines[0]!r} is not signoff's tt title")
    new = header(corner)
    lines[0] = new["title"]
    found = {name: 0 for name in TT_LIBRARY}
    found[TT_TEMPERATURE] = 0
    supplies = 0
    for index, line in enumerate(lines[1:], start=1):
        stripped = line.strip()
        library = LIBRARY.match(stripped)
        if library and TT_LIBRARY.get(library.group(2), (None,))[0] == library.group(3):
            found[library.group(2)] += 1
            kind = TT_LIBRARY[library.group(2)][1]
            lines[index] = stripped.rsplit(" ", 1)[0] + " " + new[kind]
        elif stripped == TT_TEMPERATURE:
            found[TT_TEMPERATURE] += 1
            lines[index] = new["temp"]
        elif stripped == TT_SUPPLY:
            supplies += 1
            lines[index] = new["vdd"]
        elif library or re.match(r"^\.temp\b|^\.param\s+vdd\s*=", stripped, flags=re.IGNORECASE):
            raise CrossingError(f"line {index + 1} {stripped!r} is not one of signoff's tt lines")
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise CrossingError(f"expected each tt header line once, not so for {missing}")
    if supplies == 0:
        raise CrossingError(f"no '{TT_SUPPLY}' line")
    return "\n".join(lines)


def check_settings(text, settings):
    """Each point given for the post must be the one that signoff wrote into the deck."""
    for key, value in settings.items():
        found = re.findall(rf"^\.param\s+{re.escape(key)}\s*=\s*(\S+)\s*$", text,
                           flags=re.MULTILINE)
        if not found:
            raise CrossingError(f"the deck sets no '.param {key}='")
        try:
            if any(float(item) != float(value) for item in found):
                raise CrossingError(f"the deck sets {key} to {found}, not {value}")
        except ValueError as error:
            raise CrossingError(f"{key}: {error}") from None


def startup_file(folder):
    """ngspice's start-up file as signoff writes it for the kit: its OSDI models and the root."""
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
                   / "osdi").glob("*.osdi"))
    if not osdi:
        raise CrossingError("no OSDI models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def figures(text):
    """Figures printed as 'name = number', the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def post_command(bench, configuration=CONFIGURATION):
    for entry in tomllib.loads(Path(configuration).read_text()).get("bench", []):
        if entry["name"] == bench:
            if "deck" not in entry:
                raise CrossingError(f"bench {bench} is a command bench, not a deck")
            return entry.get("post")
    raise CrossingError(f"no bench {bench} in {configuration}")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(bench, name, source, target, settings):
    """Copies signoff's tt run folder, crosses its deck, runs it and its post."""
    table = corners()
    if name not in table:
        raise CrossingError(f"no corner or crossing named {name!r}")
    corner = table[name]
    source, target = Path(source), Path(target)
    deck = source / "run.sp"
    if not deck.is_file():
        raise CrossingError(f"{deck} is missing")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in source.iterdir():
        if item.is_file() and item.suffix not in (".raw", ".log", ".cmd"):
            shutil.copy2(item, target / item.name)
    text = deck.read_text()
    check_settings(text, settings)
    (target / "run.sp").write_text(cross(text, corner))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup_file(target / "spice")),
                       PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target,
                                env=environment, capture_output=True, text=True,
                                timeout=RUN_LIMIT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise CrossingError(f"{target}: ngspice ran past {RUN_LIMIT_SECONDS} s") from error
    text = result.stdout + result.stderr
    (target / "run.log").write_text(text)
    if result.returncode != 0:
        raise CrossingError(f"{target}: ngspice exit {result.returncode}")
    fault = FAULTS.search(text)
    if fault:
        raise CrossingError(f"{target}: '{fault.group(0).strip()}' in run.log")
    values = figures(result.stdout)

    command = post_command(bench)
    if command:
        environment = dict(os.environ, SIGNOFF_DIR=str(target), SIGNOFF_CORNER=name,
                           SIGNOFF_PROCESS=corner["process"],
                           SIGNOFF_VDD=number(corner["vdd"]),
                           SIGNOFF_TEMP=number(corner["temp"]), SIGNOFF_SEED="1")
        for key, value in settings.items():
            environment[f"SIGNOFF_{key.upper()}"] = value
        result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True,
                                env=environment)
        (target / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise CrossingError(f"{command} exit {result.returncode}: {result.stderr.strip()}")
        values.update(figures(result.stdout))
    if not values:
        raise CrossingError(f"{target}: no figure printed")
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="crossing.py")
    parser.add_argument("bench")
    parser.add_argument("corner", help="a crossing or a locked corner")
    parser.add_argument("--from", dest="source", required=True,
                        help="signoff's run folder of the bench at tt")
    parser.add_argument("--to", dest="target", required=True)
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="point of the job, as signoff's --at, for the post")
    arguments = parser.parse_args(argv[1:])
    try:
        settings = dict(item.split("=", 1) for item in arguments.at)
        values = run(arguments.bench, arguments.corner, arguments.source, arguments.target,
                     settings)
    except (CrossingError, ValueError, KeyError, OSError) as error:
        print(f"crossing {arguments.bench} {arguments.corner}: {error!r}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
