# ==============================================================================
# fourth.py   Fourth harmonic at a target output frequency
# ==============================================================================

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics, spicerun  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402
from analysis.rawfile import RawFileError  # noqa: E402

ENGINE = spicerun.ROOT / "rtl" / "hq_cal.sv"


def engine_parameter(name, path=ENGINE):
    """Integer default of one parameter of the calibration engine."""
    pattern = rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,?\s*$"
    found = re.findall(pattern, Path(path).read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one {name} parameter, found {len(found)}")
    return int(found[0])


# search timing
# Each trial code runs on its own from the kicks. The clock's first rising
# edge, where the comparator evaluates, comes SETTLE_CYCLES cycles after the
# start, as long as the engine lets a trial code settle, and dec is read at
# the falling edge after it. The first trial must hold lock from
# LOCK_ALLOWANCE_NS, the time in which a code step settles the swing. Every
# other run, the measurement among them, clocks the comparator from
# CLOCK_DELAY_NS.
SETTLE_CYCLES     = engine_parameter("SETTLE_CYCLES")
CLOCK_NS          = 4.0
CLOCK_DELAY_NS    = 2.0
LOCK_ALLOWANCE_NS = 2.0
LOCK_PERIODS      = 4
LOCK_RATIO        = (0.95, 1.05)
DEC_UNCLEAR       = (0.25, 0.75)
CODE_BITS         = 5
FULL_SCALE        = (1 << CODE_BITS) - 1

# frequency and measurement
# A frequency run stops at 1.2 ns: the tanks run steady from about 0.7 ns,
# and its last 0.5 ns read within 0.02 % of the measurement window.
FREQUENCY_NS      = 0.5
FREQUENCY_STOP_NS = 1.2
TUNE_RUNS         = 8
RETUNE_RUNS       = 4
MEASURE_SETTLE_NS = 2.0
WINDOW_NS         = 1.5
NEIGHBOUR_NS      = 0.5
TOLERANCE_PCT     = 0.2
NEAR_PCT          = 0.4
NOMINAL_CODE      = 16
VTUNE_MARGIN      = 0.15
KICK_NS           = 0.05

# band and bank settings of the frequency plan
# Band 0 reaches over the former gap between the bands at every corner, and
# band 1's larger banks need more tail current than the DAC gives at ss_cold
# and ss_hot (note on the band plan), so band 1 keeps banks 0 to 3.
PLAN = ((0, 7), (0, 6), (0, 5), (0, 4), (0, 3), (0, 2), (0, 1), (0, 0),
        (1, 3), (1, 2), (1, 1), (1, 0))

# room to both ends of a curve, about the tuning range's spread over the corners
ROOM_PCT = 2.0

# GHz of every band and bank at five vtune points, written by make fourth-plan
CURVE_FILE   = Path(__file__).resolve().parent / "fourth_curves.json"
CURVE_POINTS = 5

TANKS = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"
TRIAL_SAVED = f"{TANKS} v(out) v(xdut.det) v(xdut.ref) v(dec)"
GATE_SAVED = ("v(vtune) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) "
              "v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)")
MEASURE_SAVED = (f"{TANKS} v(xdut.icp) v(xdut.icn) v(xdut.qcp) v(xdut.qcn) "
                 f"v(xdut.tail_i) v(xdut.tail_q) v(out) i(vdd) {GATE_SAVED}")

# group, gate, drain and source of the thin-oxide devices on the tanks
# The varactor gates are AC-coupled to the tank ends inside the core, and
# their drain and source are on vtune. The coupling sources reach cmb through
# the source inductors, so the channel ends are s1 to s4, not cmb.
GATE_TERMINALS = (
    ("varactor", "v(xdut.xcore.gip)", "v(vtune)",   "v(vtune)"),
    ("varactor", "v(xdut.xcore.gin)", "v(vtune)",   "v(vtune)"),
    ("varactor", "v(xdut.xcore.gqp)", "v(vtune)",   "v(vtune)"),
    ("varactor", "v(xdut.xcore.gqn)", "v(vtune)",   "v(vtune)"),
    ("coupling", "v(xdut.qp)", "v(xdut.ip)", "v(xdut.s1)"),
    ("coupling", "v(xdut.in)", "v(xdut.qp)", "v(xdut.s2)"),
    ("coupling", "v(xdut.qn)", "v(xdut.in)", "v(xdut.s3)"),
    ("coupling", "v(xdut.ip)", "v(xdut.qn)", "v(xdut.s4)"),
)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def kick_times_ns(target_ghz):
    """Kicks into I and then into Q a quarter period later, so that I leads Q."""
    return KICK_NS, KICK_NS + 0.25 / target_ghz


def body(vdd, band, bank, code, vtune, target_ghz, clock_delay_ns=CLOCK_DELAY_NS):
    bank_bits = bits(bank, 3)
    code_bits = bits(code, CODE_BITS)
    kick_i, kick_q = kick_times_ns(target_ghz)
    lines = [
        f".param vdd={vdd} vtune_v={vtune:.5f} clk_delay={clock_delay_ns}n",
        f".param band={band} bank2={bank_bits[0]} bank1={bank_bits[1]} bank0={bank_bits[2]}",
        ".param " + " ".join(f"code{4 - index}={bit}" for index, bit in enumerate(code_bits)),
        "Vdd vdd 0 {vdd}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'io.inc'}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'static.inc'}",
        "* start-up kicks in quadrature",
        f"Ikick_i 0 xdut.ip PULSE(0 1m {kick_i:.5f}n 5p 5p 10p 1)",
        f"Ikick_q 0 xdut.qp PULSE(0 1m {kick_q:.5f}n 5p 5p 10p 1)",
    ]
    return "\n".join(lines)


def tank_frequency_ghz(columns, start, stop):
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    i_diff = columns["v(xdut.ip)"][keep] - columns["v(xdut.in)"][keep]
    return harmonics.fundamental_hz(time[keep], i_diff) / 1e9


# ------------------------------------------------------------------------------
# Frequency runs and tuning at the nominal code
# ------------------------------------------------------------------------------

def frequency_run(env, name, band, bank, code, vtune, target_ghz):
    """Tank frequency in GHz at the end of a short run from the kicks."""
    control = "\n".join([
        "save v(xdut.ip) v(xdut.in)",
        f"tran 1p {FREQUENCY_STOP_NS}n",
        f"write {name}.raw",
    ])
    _, columns = spicerun.run(name, "frequency run", env,
                              body(env["vdd"], band, bank, code, vtune, target_ghz),
                              control, raw=f"{name}.raw")
    return tank_frequency_ghz(columns, (FREQUENCY_STOP_NS - FREQUENCY_NS) * 1e-9,
                              FREQUENCY_STOP_NS * 1e-9)


def secant(point_a, point_b, target_ghz):
    (vtune_a, f_a), (vtune_b, f_b) = point_a, point_b
    if f_a == f_b:
        raise MeasureError(f"equal frequencies at vtune {vtune_a:.4f} and {vtune_b:.4f} V")
    return vtune_a + (vtune_b - vtune_a) * (target_ghz - f_a) / (f_b - f_a)


def slope(point_a, point_b):
    (vtune_a, f_a), (vtune_b, f_b) = point_a, point_b
    return (f_b - f_a) / (vtune_b - vtune_a)


def error_pct(f_ghz, target_ghz):
    return 100.0 * (f_ghz - target_ghz) / target_ghz


# ------------------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------------------

def read_curves(path=CURVE_FILE):
    """GHz at CURVE_POINTS vtune points for each band and bank, from the generated table."""
    try:
        text = Path(path).read_text()
        table = json.loads(text)
        if not text.startswith('{"generated"'):
            raise MeasureError(f"{path}: the first line does not say how it was generated")
        if table["code"] != NOMINAL_CODE:
            raise MeasureError(f"{path}: made at code {table['code']}, not {NOMINAL_CODE}")
        curves = {}
        for row in table["curves"]:
            setting = (int(row["band"]), int(row["bank"]))
            if setting in curves:
                raise MeasureError(f"{path}: band and bank {setting} twice")
            curves[setting] = tuple(float(value) for value in row["ghz"])
            if len(curves[setting]) != CURVE_POINTS or not np.all(np.diff(curves[setting]) > 0):
                raise MeasureError(f"{path}: the curve of band and bank {setting} "
                                   f"is not {CURVE_POINTS} rising frequencies")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: {error!r}") from error
    return curves


def curve(setting, low, high, scale=1.0, curves=None):
    """vtune and GHz of the curve of setting, evenly spread from low to high, scaled."""
    curves = read_curves() if curves is None else curves
    ghz = scale * np.array(curves[setting], dtype=float)
    if len(ghz) < 2 or not np.all(np.diff(ghz) > 0):
        raise MeasureError(f"the curve of band and bank {setting} is not rising frequencies")
    return np.linspace(low, high, len(ghz)), ghz


def curve_vtune(setting, target_ghz, low, high, scale=1.0, curves=None):
    """vtune at which the scaled curve reaches target_ghz, None where it does not."""
    volts, ghz = curve(setting, low, high, scale, curves)
    if not ghz[0] <= target_ghz <= ghz[-1]:
        return None
    return float(np.interp(target_ghz, ghz, volts))


def curve_slope(setting, vtune, low, high, scale=1.0, curves=None):
    """GHz per volt of the scaled curve on the step that holds vtune."""
    volts, ghz = curve(setting, low, high, scale, curves)
    step = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, len(volts) - 2))
    return slope((volts[step], ghz[step]), (volts[step + 1], ghz[step + 1]))


def choose_setting(target_ghz, low, high, scale, tried, plan=PLAN, curves=None):
    """Untried band and bank of the plan whose scaled curve reaches target_ghz, and that vtune.

    Band 0 is taken wherever it reaches, and within the band the smallest
    bank that leaves ROOM_PCT to both ends of its curve, because a smaller
    band or bank needs less tail current. Where no bank leaves that room,
    the one that leaves the most is taken.
    """
    curves = read_curves() if curves is None else curves
    missing = [setting for setting in plan if setting not in curves]
    if missing:
        raise MeasureError(f"no curve for band and bank {' '.join(map(str, missing))}")
    guesses = {setting: curve_vtune(setting, target_ghz, low, high, scale, curves)
               for setting in plan if setting not in tried}
    reached = {setting: vtune for setting, vtune in guesses.items() if vtune is not None}
    if not reached:
        raise MeasureError(f"no untried band and bank reach {target_ghz:.3f} GHz")

    band = min(setting[0] for setting in reached)
    candidates = sorted(setting for setting in reached if setting[0] == band)

    def room(setting):
        ghz = curve(setting, low, high, scale, curves)[1]
        return min(target_ghz - ghz[0], ghz[-1] - target_ghz)

    roomy = [setting for setting in candidates if room(setting) >= ROOM_PCT / 100 * target_ghz]
    setting = roomy[0] if roomy else max(candidates, key=room)
    return setting, reached[setting]


def next_vtune(points, target_ghz, keep_off=0.1):
    """Next vtune on one setting from its (vtune, GHz) points.

    Once the points bracket the target, the step stays inside the nearest
    bracketing pair: its secant, or the pair's middle where the secant lands
    within keep_off of the pair's span from one end. The tank's curve
    flattens toward the top of vtune, and a secant through two points on
    the flat part alone can step far past the target.
    """
    below = [point for point in points if point[1] < target_ghz]
    above = [point for point in points if point[1] > target_ghz]
    if not below or not above:
        return secant(points[-2], points[-1], target_ghz)
    low_point = max(below, key=lambda point: point[1])
    high_point = min(above, key=lambda point: point[1])
    vtune = secant(low_point, high_point, target_ghz)
    start, stop = sorted((low_point[0], high_point[0]))
    margin = keep_off * (stop - start)
    if not start + margin <= vtune <= stop - margin:
        vtune = (start + stop) / 2
    return vtune


def tune(env, target_ghz, plan=PLAN, curves=None):
    """Band, bank, vtune, runs and GHz per volt for target_ghz, from at most TUNE_RUNS runs.

    Each run rescales the curves to the corner. After the first, the plan is
    chosen again at that scale, so that a setting with too little room at the
    corner is left at once. A second run on one
    setting steps along the secant of the two, or of the nearest pair that
    brackets the target (next_vtune). Where a step would leave the vtune
    range, one run at that end decides whether the setting reaches.
    """
    curves = read_curves() if curves is None else curves
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    scale = 1.0
    tried = set()
    points = []
    moved = False
    for run in range(TUNE_RUNS):
        if not points and not moved:
            setting, vtune = choose_setting(target_ghz, low, high, scale, tried, plan, curves)
            tried.add(setting)
        moved = False
        f_vtune = frequency_run(env, f"tune{run}", *setting, NOMINAL_CODE, vtune, target_ghz)
        points.append((vtune, f_vtune))
        scale *= f_vtune / float(np.interp(vtune, *curve(setting, low, high, scale, curves)))

        # The first run scales the curves to the corner. Where the plan at
        # that scale takes another setting, because this one keeps too little
        # room to an end for the retune at the calibrated code, move to it.
        if run == 0:
            try:
                better, guess = choose_setting(target_ghz, low, high, scale, set(), plan, curves)
            except MeasureError:
                better = setting
            if better != setting:
                setting, vtune, points, moved = better, guess, [], True
                tried.add(setting)
                continue
        if abs(error_pct(f_vtune, target_ghz)) <= TOLERANCE_PCT:
            if len(points) > 1:
                return *setting, vtune, run + 1, slope(points[-2], points[-1])
            return *setting, vtune, run + 1, curve_slope(setting, vtune, low, high, scale, curves)

        # next vtune on this setting, its end, or a new setting
        edge = high if target_ghz > f_vtune else low
        if len(points) > 1:
            vtune = next_vtune(points, target_ghz)
        else:
            vtune = curve_vtune(setting, target_ghz, low, high, scale, curves)
        if vtune is None or not low <= vtune <= high:
            vtune = edge
            if points[-1][0] == edge:
                points = []
    raise MeasureError(f"no band and bank reach {target_ghz:.3f} GHz in {TUNE_RUNS} runs")


# ------------------------------------------------------------------------------
# Tail code search
# ------------------------------------------------------------------------------

def trial_times_ns(settle_cycles=SETTLE_CYCLES):
    """Rising edge at which the comparator evaluates a trial, and the falling edge that reads it."""
    evaluation = settle_cycles * CLOCK_NS
    if evaluation <= LOCK_ALLOWANCE_NS:
        raise MeasureError(f"{settle_cycles} settling cycles leave no time after the "
                           f"{LOCK_ALLOWANCE_NS} ns allowed for lock")
    return evaluation, evaluation + CLOCK_NS / 2


def binary_search(decide, bits=CODE_BITS):
    """Code that the engine's search ends on, where decide(trial) is true for dec high.

    Each trial sets the next bit down from the MSB, and the bit is kept
    where dec is low, the swing at or below the trip.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not decide(trial):
            code = trial
    return code


def trial_run(env, band, bank, code, vtune, target_ghz):
    """Record of one trial code from its own kicks, up to the read of its decision."""
    evaluation, read = trial_times_ns()
    name = f"trial{code}"
    control = "\n".join([f"save {TRIAL_SAVED}", f"tran 1p {read}n", f"write {name}.raw"])
    _, columns = spicerun.run(name, f"trial of code {code}", env,
                              body(env["vdd"], band, bank, code, vtune, target_ghz, evaluation),
                              control, raw=f"{name}.raw")
    return columns


def value_at(columns, name, time):
    if name not in columns:
        raise MeasureError(f"the trial record lacks {name}")
    times = columns["time"]
    if not times[0] <= time <= times[-1] + 1e-13:
        raise MeasureError(f"the trial record ends at {times[-1] * 1e9:.4f} ns, "
                           f"before {time * 1e9:.4f} ns")
    return float(np.interp(time, times, columns[name]))


def decision(columns, read, vdd):
    """True where dec is high at the read, the swing above the trip."""
    level = value_at(columns, "v(dec)", read) / vdd
    low, high = DEC_UNCLEAR
    if low < level < high:
        raise MeasureError(f"dec at {level * vdd:.3f} V at {read * 1e9:.2f} ns, neither low nor high")
    return level >= high


def trial_figures(columns, vdd, settle_cycles=SETTLE_CYCLES):
    """Decision, det minus ref at the evaluating edge, swing and frequency of a trial.

    The swing is read over the window of the neighbour runs and the frequency
    over the end of the run. A tank that did not start leaves them None.
    """
    evaluation, read = (time * 1e-9 for time in trial_times_ns(settle_cycles))
    figures_of = {"high": decision(columns, read, vdd),
                  "margin_v": (value_at(columns, "v(xdut.det)", evaluation)
                               - value_at(columns, "v(xdut.ref)", evaluation)),
                  "swing_v": None, "f_ghz": None, "why": None}
    try:
        figures_of["swing_v"] = figures.operating_point(
            columns, MEASURE_SETTLE_NS * 1e-9, (MEASURE_SETTLE_NS + NEIGHBOUR_NS) * 1e-9)["swing_v"]
        figures_of["f_ghz"] = tank_frequency_ghz(columns, read - FREQUENCY_NS * 1e-9, read)
    except MeasureError as error:
        figures_of["why"] = str(error)
    return figures_of


def search(env, band, bank, vtune, target_ghz):
    """Searched code, and the figures of each trial by its code.

    The first trial must be locked before its decision, as the whole
    circuit must be before the engine's first decision.
    """
    evaluation, _ = trial_times_ns()
    kicked = kick_times_ns(target_ghz)[1] * 1e-9
    trials = {}

    def decide(code):
        columns = trial_run(env, band, bank, code, vtune, target_ghz)
        if not trials:
            check_lock(columns, kicked, evaluation * 1e-9,
                       (evaluation - LOCK_ALLOWANCE_NS) * 1e-9)
        trials[code] = trial_figures(columns, env["vdd"])
        return trials[code]["high"]

    return binary_search(decide), trials


def trial_value(trials, code, name):
    """A figure of a trial run, which must have been read."""
    if trials[code][name] is None:
        raise MeasureError(f"no {name} from the trial of code {code}: {trials[code]['why']}")
    return trials[code][name]


def searched_point(env, band, bank, code, vtune, target_ghz, trials):
    """vtune and GHz at the searched code before retuning, from its trial where it had one."""
    if code in trials:
        return vtune, trial_value(trials, code, "f_ghz")
    return vtune, frequency_run(env, "searched", band, bank, code, vtune, target_ghz)


def rail_margin_codes(code):
    """Codes between the searched code and the nearer end of the DAC's range."""
    if code != int(code) or not 0 <= code <= FULL_SCALE:
        raise MeasureError(f"code {code} is not a {CODE_BITS}-bit code")
    return min(int(code), FULL_SCALE - int(code))


# ------------------------------------------------------------------------------
# Lock before the first decision
# ------------------------------------------------------------------------------

def lock_windows(columns, start, stop, periods=LOCK_PERIODS):
    """Ends one period apart from start to stop, with the I/Q error and Q over I of each window."""
    time = columns["time"]
    i_diff = columns["v(xdut.ip)"] - columns["v(xdut.in)"]
    q_diff = columns["v(xdut.qp)"] - columns["v(xdut.qn)"]
    keep = (time >= stop - FREQUENCY_NS * 1e-9) & (time <= stop)
    frequency = harmonics.fundamental_hz(time[keep], i_diff[keep])

    ends, errors = figures.phase_windows(columns, start, stop, frequency, periods)
    ratios = np.array([harmonics.amplitude(time, q_diff, frequency, 1, periods, end)
                       / harmonics.amplitude(time, i_diff, frequency, 1, periods, end)
                       for end in ends])
    return ends, errors, ratios


def locked(errors, ratios):
    low, high = LOCK_RATIO
    return (np.abs(errors) <= figures.LOCK_PHASE_DEG) & (ratios >= low) & (ratios <= high)


def lock_since(ends, errors, ratios):
    """End of the first window after which every window is locked, None if the last is not."""
    good = locked(errors, ratios)
    return figures.held_since(ends, good) if good[-1] else None


def check_lock(columns, start, evaluation, settle):
    """I/Q error and Q over I just before the first decision, after lock held for settle."""
    ends, errors, ratios = lock_windows(columns, start, evaluation)
    since = lock_since(ends, errors, ratios)
    print(f"lock_iq_error_deg = {errors[-1]:.3f}")
    print(f"lock_q_over_i = {ratios[-1]:.4f}")
    if since is None:
        raise MeasureError(f"not locked at the first decision ({evaluation * 1e9:.2f} ns): "
                           f"I/Q error {errors[-1]:.2f} deg, Q over I {ratios[-1]:.4f}")
    if since > evaluation - settle:
        raise MeasureError(f"locked at {since * 1e9:.2f} ns, less than {settle * 1e9:.1f} ns "
                           f"before the first decision at {evaluation * 1e9:.2f} ns")


# ------------------------------------------------------------------------------
# Retune at the searched code and measurement
# ------------------------------------------------------------------------------

def neighbour_codes(code):
    """Codes one step above and below code, within the DAC's range."""
    return [neighbour for neighbour in (code + 1, code - 1) if 0 <= neighbour <= FULL_SCALE]


def measure_run(env, band, bank, code, vtune, target_ghz, index):
    stop_ns = MEASURE_SETTLE_NS + WINDOW_NS
    control = "\n".join([f"save {MEASURE_SAVED}", f"tran 1p {stop_ns}n", f"write measure{index}.raw"])
    _, columns = spicerun.run(f"measure{index}", "measurement at the searched code", env,
                              body(env["vdd"], band, bank, code, vtune, target_ghz),
                              control, raw=f"measure{index}.raw")
    start, stop = MEASURE_SETTLE_NS * 1e-9, stop_ns * 1e-9
    return columns, figures.operating_point(columns, start, stop), (start, stop)


def neighbour_swings(env, band, bank, code, vtune, target_ghz, trials):
    """Swing at each code one step from code at the search's vtune, each from its own kick.

    A trial run of a neighbour already holds its swing over the same window.
    A code step inside a running oscillator left ngspice short of
    convergence at ss_cold and stopped the tank, so any other neighbour
    starts from its kicks as the trials do.
    """
    stop_ns = MEASURE_SETTLE_NS + NEIGHBOUR_NS
    swings = {}
    for neighbour in neighbour_codes(code):
        if neighbour in trials:
            swings[neighbour] = trial_value(trials, neighbour, "swing_v")
            continue
        name = f"neighbour{neighbour}"
        control = "\n".join([f"save {TANKS} v(out)", f"tran 1p {stop_ns}n",
                             f"write {name}.raw"])
        _, columns = spicerun.run(name, f"swing at code {neighbour}", env,
                                  body(env["vdd"], band, bank, neighbour, vtune, target_ghz),
                                  control, raw=f"{name}.raw")
        swings[neighbour] = figures.operating_point(columns, MEASURE_SETTLE_NS * 1e-9,
                                                    stop_ns * 1e-9)["swing_v"]
    return swings


def retune(env, band, bank, code, target_ghz, searched, gain):
    """Runs at the searched code until the tank is within tolerance, at most RETUNE_RUNS.

    searched is (vtune, GHz) at the searched code before any retuning and
    gain the GHz per volt of the nominal code. While the last point is more
    than NEAR_PCT from the target, the next run is a frequency run, a third
    as long as a measurement run; the last run is always a measurement run.
    """
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    points = [searched]
    for index in range(RETUNE_RUNS):
        if len(points) == 1:
            vtune = searched[0] + (target_ghz - searched[1]) / gain
        else:
            vtune = secant(points[-2], points[-1], target_ghz)
        vtune = min(max(vtune, low), high)
        if abs(error_pct(points[-1][1], target_ghz)) > NEAR_PCT and index < RETUNE_RUNS - 1:
            points.append((vtune, frequency_run(env, f"retune{index}", band, bank, code,
                                                vtune, target_ghz)))
            continue
        columns, point, window = measure_run(env, band, bank, code, vtune, target_ghz, index)
        points.append((vtune, point["f_ghz"]))
        if abs(error_pct(point["f_ghz"], target_ghz)) <= TOLERANCE_PCT:
            break
    return vtune, columns, point, window, index + 1


def stress(columns, start, stop):
    """Highest collector-emitter voltage and lowest emitter over the window."""
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    vce = []
    emitters = []
    for pair, collectors in (("i", ("icp", "icn")), ("q", ("qcp", "qcn"))):
        emitter = columns[f"v(xdut.tail_{pair})"][keep]
        emitters.append(emitter.min())
        vce += [(columns[f"v(xdut.{node})"][keep] - emitter).max() for node in collectors]
    return harmonics.worst(vce, "high"), harmonics.worst(emitters, "low")


def gate_stress(columns, start, stop, terminals=GATE_TERMINALS):
    """Largest gate-to-drain or gate-to-source magnitude of each group over the window."""
    needed = dict.fromkeys(["time"] + [node for _, *nodes in terminals for node in nodes])
    missing = [node for node in needed if node not in columns]
    if missing:
        raise MeasureError(f"the measurement record lacks {' '.join(missing)}")
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    if not keep.any():
        raise MeasureError(f"no points from {start:.3e} to {stop:.3e} for the gate stress")

    peaks = {}
    for group, gate, drain, source in terminals:
        gate_v = columns[gate][keep]
        peak = max(np.abs(gate_v - columns[drain][keep]).max(),
                   np.abs(gate_v - columns[source][keep]).max())
        peaks.setdefault(group, []).append(float(peak))
    return {group: harmonics.worst(values, "high") for group, values in peaks.items()}


def supply_mw(columns, start, stop, vdd):
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    current = -columns["i(vdd)"][keep]
    return 1e3 * vdd * float(np.trapezoid(current, time[keep]) / (time[keep][-1] - time[keep][0]))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def job_plan(value=None):
    """The plan, or its settings in one band where the job names a band.

    The handover rows run one frequency in each band, so that both ends of
    the handover are calibrated and measured.
    """
    value = os.environ.get("SIGNOFF_BAND", "") if value is None else value
    if value == "":
        return PLAN
    try:
        band = int(float(value))
    except ValueError:
        raise MeasureError(f"SIGNOFF_BAND is {value!r}, not 0 or 1") from None
    if band not in (0, 1) or float(value) != band:
        raise MeasureError(f"SIGNOFF_BAND is {value!r}, not 0 or 1")
    return tuple(setting for setting in PLAN if setting[0] == band)


def main():
    env = spicerun.environment()
    if not os.environ.get("SIGNOFF_FOUT_GHZ"):
        raise MeasureError("SIGNOFF_FOUT_GHZ is not set")
    fout = float(os.environ["SIGNOFF_FOUT_GHZ"])
    target = fout / 4

    band, bank, vtune, tune_runs, gain = tune(env, target, job_plan())

    code, trials = search(env, band, bank, vtune, target)
    print(f"trials at band {band}, bank {bank}, vtune {vtune:.4f} V:")
    for trial, figures_of in trials.items():
        swing = "none" if figures_of["swing_v"] is None else f"{figures_of['swing_v']:.4f} V"
        print(f"  code {trial:2d}: dec {'high' if figures_of['high'] else 'low '}, "
              f"det - ref {1e3 * figures_of['margin_v']:+7.2f} mV, swing {swing}")
    neighbours = neighbour_swings(env, band, bank, code, vtune, target, trials)
    searched = searched_point(env, band, bank, code, vtune, target, trials)

    vtune, columns, point, (start, stop), retune_runs = retune(env, band, bank, code, target,
                                                              searched, gain)
    vce_max, emitter_min = stress(columns, start, stop)
    gate_max = gate_stress(columns, start, stop)
    fout_actual = 4 * point["f_ghz"]

    print(f"p4_dbm = {point['p4_dbm']:.3f}")
    print(f"iq_error_deg = {point['iq_error_deg']:.3f}")
    print(f"supply_mw = {supply_mw(columns, start, stop, env['vdd']):.3f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"emitter_min_v = {emitter_min:.4f}")
    print(f"gate_stress_max_v = {max(gate_max.values()):.4f}")
    for group, value in gate_max.items():
        print(f"{group}_gate_max_v = {value:.4f}")
    print(f"fout_actual_ghz = {fout_actual:.3f}")
    print(f"swing_v = {point['swing_v']:.4f}")
    print(f"swing_error_pct = {abs(figures.swing_error_pct(point['swing_v'])):.3f}")
    for neighbour, swing in neighbours.items():
        side = "up" if neighbour > code else "down"
        print(f"swing_{side}_v = {swing:.4f}")
        print(f"swing_{side}_error_pct = {figures.swing_error_pct(swing):.3f}")
    print(f"band = {band}")
    print(f"bank = {bank}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"code = {code}")
    print(f"rail_margin_codes = {rail_margin_codes(code)}")
    print(f"tuning_runs = {tune_runs + retune_runs}")

    if abs(error_pct(fout_actual, fout)) > TOLERANCE_PCT:
        raise MeasureError(f"output at {fout_actual:.3f} GHz is {error_pct(fout_actual, fout):+.3f} % "
                           f"from {fout:.3f} GHz after {retune_runs} runs at code {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RawFileError, spicerun.SimulationError) as error:
        print(f"fourth: {error}", file=sys.stderr)
        sys.exit(1)
