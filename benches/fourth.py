# ==============================================================================
# fourth.py   Fourth harmonic at a target output frequency
# ==============================================================================
#
# Command bench. It tunes band, bank and vtune to fout/4 with short runs at a
# nominal tail code, then runs once more while it plays the engine's search in
# the control block: each bit is tried and cleared when the comparator reads
# the swing above the trip point at a falling clock edge. The figures come
# from a window after the search.
#
# A bit is tried for two clock cycles here, not the engine's four, to keep
# fifteen jobs inside the CI budget. The detector settles within 6 ns of a
# step (detector bench), so the decision is the same. The whole bench runs
# the engine itself at its own timing.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics, spicerun  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402

CLOCK_NS = 4.0
CLOCK_DELAY_NS = 0.5
HOLD_CYCLES = 1
BIT_CYCLES = 2
SETTLE_NS = 3.0
WINDOW_NS = 1.5
TUNE_STOP_NS = 3.0
TUNE_RUNS = 7
NOMINAL_CODE = 16
VTUNE_MARGIN = 0.15

# band, bank and mid-vtune frequency at tt, a first guess that each run
# corrects. Band 1 below 25 GHz needs more tail current than the DAC gives
# for the swing target, so its larger banks are left out.
PLAN_GHZ = {(0, 7): 20.5, (0, 6): 21.0, (0, 5): 21.4, (0, 4): 21.9,
            (0, 3): 22.4, (0, 2): 22.8, (0, 1): 23.3, (0, 0): 23.8,
            (1, 3): 25.3, (1, 2): 26.1, (1, 1): 27.0, (1, 0): 28.0}

SAVED = ("v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.icp) v(xdut.icn) "
         "v(xdut.qcp) v(xdut.qcn) v(xdut.tail_i) v(xdut.tail_q) v(xdut.cmb) "
         "v(out) v(dec) i(vdd)")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def body(vdd, band, bank, code, vtune):
    bank_bits = bits(bank, 3)
    code_bits = bits(code, 5)
    lines = [
        f".param vdd={vdd} vtune_v={vtune:.5f} clk_delay={CLOCK_DELAY_NS}n",
        f".param band={band} bank2={bank_bits[0]} bank1={bank_bits[1]} bank0={bank_bits[2]}",
        ".param " + " ".join(f"code{4 - index}={bit}" for index, bit in enumerate(code_bits)),
        "Vdd vdd 0 {vdd}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'io.inc'}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'static.inc'}",
        "* start-up kick into the I tank",
        "Ikick 0 xdut.ip PULSE(0 2m 50p 10p 10p 20p 1)",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Frequency search
# ------------------------------------------------------------------------------

def tune_run(env, band, bank, vtune, index):
    control = "\n".join([
        "save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)",
        f"tran 0.5p {TUNE_STOP_NS}n",
        f"write tune{index}.raw",
    ])
    _, columns = spicerun.run(f"tune{index}", "frequency search", env,
                              body(env["vdd"], band, bank, NOMINAL_CODE, vtune),
                              control, raw=f"tune{index}.raw")
    point = figures.operating_point(columns, (TUNE_STOP_NS - WINDOW_NS) * 1e-9,
                                    TUNE_STOP_NS * 1e-9)
    return point["f_ghz"]


def secant(point_a, point_b, target_ghz):
    (vtune_a, f_a), (vtune_b, f_b) = point_a, point_b
    return vtune_a + (vtune_b - vtune_a) * (target_ghz - f_a) / (f_b - f_a)


def tune(env, target_ghz):
    """Band, bank and vtune for target_ghz, from at most TUNE_RUNS runs."""
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    middle = 0.5 * (low + high)
    scale = 1.0
    tried = set()
    runs = 0
    while runs + 2 <= TUNE_RUNS:
        untried = [key for key in PLAN_GHZ if key not in tried]
        setting = min(untried, key=lambda key: abs(PLAN_GHZ[key] * scale - target_ghz))
        tried.add(setting)
        band, bank = setting

        f_middle = tune_run(env, band, bank, middle, runs)
        scale = f_middle / PLAN_GHZ[setting]
        edge = high if target_ghz > f_middle else low
        f_edge = tune_run(env, band, bank, edge, runs + 1)
        runs += 2
        if not min(f_middle, f_edge) <= target_ghz <= max(f_middle, f_edge):
            continue

        # one secant step inside the bracket, then a second where a run is left
        points = [(middle, f_middle), (edge, f_edge)]
        vtune = secant(points[0], points[1], target_ghz)
        if runs < TUNE_RUNS:
            f_vtune = tune_run(env, band, bank, vtune, runs)
            runs += 1
            partner = points[0] if (f_vtune - target_ghz) * (f_middle - target_ghz) < 0 else points[1]
            vtune = secant((vtune, f_vtune), partner, target_ghz)
        return band, bank, vtune, runs
    raise MeasureError(f"no band and bank reach {target_ghz:.3f} GHz in {runs} runs")


# ------------------------------------------------------------------------------
# Tail code search and measurement
# ------------------------------------------------------------------------------

def search_control(vdd):
    """Control block that holds the first trial, 10000, then decides each bit from the MSB."""
    hold_end = CLOCK_DELAY_NS + HOLD_CYCLES * CLOCK_NS
    samples = [hold_end + (position + 1) * BIT_CYCLES * CLOCK_NS - CLOCK_NS / 2
               for position in range(5)]
    stop_ns = samples[-1] + SETTLE_NS + WINDOW_NS

    lines = [f"save {SAVED}"]
    lines += [f"stop when time = {sample:.4f}n" for sample in samples]
    lines += [f"tran 0.5p {stop_ns:.4f}n", "let code = 16"]
    for bit in reversed(range(5)):
        lines += [f"* decision on bit {bit}",
                  "let decision = v(dec)[length(v(dec)) - 1]",
                  f"if decision > {vdd / 2}",
                  f"  alter vcode{bit} dc = 0",
                  f"  let code = code - {1 << bit}",
                  "end"]
        if bit > 0:
            lines += [f"alter vcode{bit - 1} dc = {vdd}", f"let code = code + {1 << (bit - 1)}"]
        lines.append("resume")
    lines += ["echo \"searched_code = $&code\"", "write search.raw"]
    return "\n".join(lines), samples[-1], stop_ns


def search(env, band, bank, vtune):
    """Searched code and the record of the run, with the last decision time."""
    vdd = env["vdd"]
    control, last_ns, stop_ns = search_control(vdd)
    text, columns = spicerun.run("search", "tail code search", env,
                                 body(vdd, band, bank, 16, vtune), control,
                                 raw="search.raw")
    return int(spicerun.printed(text, "searched_code")), columns, last_ns, stop_ns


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


def supply_mw(columns, start, stop, vdd):
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    current = -columns["i(vdd)"][keep]
    return 1e3 * vdd * float(np.trapezoid(current, time[keep]) / (time[keep][-1] - time[keep][0]))


def main():
    env = spicerun.environment()
    if not os.environ.get("SIGNOFF_FOUT_GHZ"):
        raise MeasureError("SIGNOFF_FOUT_GHZ is not set")
    fout = float(os.environ["SIGNOFF_FOUT_GHZ"])

    band, bank, vtune, runs = tune(env, fout / 4)
    code, columns, last_ns, stop_ns = search(env, band, bank, vtune)
    start, stop = (stop_ns - WINDOW_NS) * 1e-9, stop_ns * 1e-9
    point = figures.operating_point(columns, start, stop)
    vce_max, emitter_min = stress(columns, start, stop)

    print(f"p4_dbm = {point['p4_dbm']:.3f}")
    print(f"iq_error_deg = {point['iq_error_deg']:.3f}")
    print(f"supply_mw = {supply_mw(columns, start, stop, env['vdd']):.3f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"emitter_min_v = {emitter_min:.4f}")
    print(f"fout_actual_ghz = {4 * point['f_ghz']:.3f}")
    print(f"swing_v = {point['swing_v']:.4f}")
    print(f"band = {band}")
    print(f"bank = {bank}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"code = {code}")
    print(f"tuning_runs = {runs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spicerun.SimulationError, harmonics.MeasureError) as error:
        print(f"fourth: {error}", file=sys.stderr)
        sys.exit(1)
