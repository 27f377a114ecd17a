# ==============================================================================
# fourth.py   Fourth harmonic at a target output frequency
# ==============================================================================
#
# Command bench. It tunes band, bank and vtune to fout/4 with short runs at a
# nominal tail code, then runs once more while it plays the engine's search in
# the control block: each bit is tried for four clock cycles and cleared when
# the comparator reads the swing above the trip point at the falling edge.
# The figures come from a window after the search.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics, spicerun  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402

CLOCK_NS = 4.0
CLOCK_DELAY_NS = 0.5
HOLD_CYCLES = 4
BIT_CYCLES = 4
SETTLE_NS = 4.0
WINDOW_NS = 1.5
TUNE_STOP_NS = 3.0
TUNE_RUNS = 7
NOMINAL_CODE = 20
VTUNE_MARGIN = 0.15

# band, bank and mid-vtune frequency at tt, a first guess that each run corrects
PLAN_GHZ = {(0, 7): 20.6, (0, 6): 21.1, (0, 5): 21.6, (0, 4): 22.2,
            (0, 3): 22.8, (0, 2): 23.4, (0, 1): 24.1, (0, 0): 24.8,
            (1, 7): 23.5, (1, 6): 24.1, (1, 5): 24.7, (1, 4): 25.4,
            (1, 3): 26.1, (1, 2): 26.8, (1, 1): 27.6, (1, 0): 28.4}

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


def tune(env, target_ghz):
    """Band, bank and vtune for target_ghz, from at most TUNE_RUNS runs."""
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    middle = 0.5 * (low + high)
    scale = 1.0
    tried = {}
    setting = None
    runs = 0
    while runs < TUNE_RUNS:
        setting = min(PLAN_GHZ, key=lambda key: abs(PLAN_GHZ[key] * scale - target_ghz)
                      + (0.01 if key in tried else 0.0))
        if setting in tried:
            break
        band, bank = setting
        f_middle = tune_run(env, band, bank, middle, runs)
        runs += 1
        tried[setting] = f_middle
        scale = f_middle / PLAN_GHZ[setting]
        edge = high if target_ghz > f_middle else low
        f_edge = tune_run(env, band, bank, edge, runs)
        runs += 1
        if min(f_middle, f_edge) <= target_ghz <= max(f_middle, f_edge):
            vtune = middle + (edge - middle) * (target_ghz - f_middle) / (f_edge - f_middle)
            return band, bank, vtune, runs
    raise MeasureError(f"no band and bank reach {target_ghz:.3f} GHz in {runs} runs")


# ------------------------------------------------------------------------------
# Tail code search and measurement
# ------------------------------------------------------------------------------

def search_control(vdd):
    """Control block that holds code 31, then tries each bit from the MSB."""
    hold_end = CLOCK_DELAY_NS + HOLD_CYCLES * CLOCK_NS
    samples = [hold_end + (position + 1) * BIT_CYCLES * CLOCK_NS - CLOCK_NS / 2
               for position in range(5)]
    stop_ns = samples[-1] + SETTLE_NS + WINDOW_NS

    lines = [f"save {SAVED}", f"stop when time = {hold_end:.4f}n"]
    lines += [f"stop when time = {sample:.4f}n" for sample in samples]
    lines += [f"tran 0.5p {stop_ns:.4f}n",
              "* hold over, first trial 10000",
              "alter vcode3 dc = 0", "alter vcode2 dc = 0",
              "alter vcode1 dc = 0", "alter vcode0 dc = 0",
              "let code = 16",
              "resume"]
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
                                 body(vdd, band, bank, 31, vtune), control,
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
