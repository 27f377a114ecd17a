# ==============================================================================
# model.py   Block runs, model figures and the model sweep
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import figures, harmonics, spicerun  # noqa: E402
from analysis import model  # noqa: E402
from analysis.harmonics import MeasureError  # noqa: E402
from analysis.model import ModelError  # noqa: E402
from analysis.rawfile import RawFileError  # noqa: E402

PARAMETERS   = "parameters.npz"
VTUNE_MARGIN = 0.15
OFFSET_HZ    = 10e6
MULTIPLIER   = 4

# tank runs
TANK_POINTS  = 25
TANK_SWEEP   = "ac lin 37 16g 34g"

# noise runs
NOISE_SPAN   = 0.02
FLICKER_FIT  = (1e3, 1e7)

# coupling device table
CHANNEL_STEP   = 0.05
CHANNEL_REACH  = 1.0
SOURCE_BELOW   = 0.7
SOURCE_ABOVE   = 0.1
BIAS_BELOW     = 0.65
BIAS_ABOVE     = 0.05

# combining network
NETWORK_SWEEP  = "ac lin 297 36g 184g"
CHECK_GHZ      = 24.0
CHECK_SWINGS   = (1.1, 1.3, 1.5)
CHECK_STOP_NS  = 1.5
CHECK_STEP_PS  = 0.5
CHECK_PERIODS  = 20

# tail DAC
TAIL_IREF_A     = 50e-6
DAC_RAMP_V      = 0.4
DAC_RAMP_STEP_V = 0.04

# calibration runs: band, then bank and vtune as a share of its range for
# the first setting, which runs twice, and two more settings
CALIBRATION = {0: ((4, 0.5), (1, 0.9), (7, 0.1)),
               1: ((2, 0.5), (0, 0.9), (3, 0.1))}
FIRST_CODE  = 16
AIM_STEP    = 0.1
FIRST_SLOPE = 0.6
NEAR_TARGET = 0.25

# oscillator runs
# Kicks of 10 mA start the tanks near their final swing. With 1 mA kicks
# band 1, bank 4, code 26 at ss_hot still grew through 1.5 ns.
KICK_MA          = 10.0
KICK_NS          = 0.05
SHORT_STOP_NS    = 1.8
SHORT_WINDOW_NS  = 0.5
POINT_SETTLE_NS  = 2.0
POINT_WINDOW_NS  = 1.5
STILL_SHARE      = 0.25
END_HARMONICS    = (2, 3, 4, 5)
LOCK_LIMIT_DEG   = 10.0

# compared point and usable codes
POINT_GHZ      = 24.0
USABLE_VTUNES  = 9

# sweep
SWEEP_GHZ = np.arange(84.0, 108.0001, 0.5)

ENDS = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"


class NoUsableCode(ModelError):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Rows of a wrdata file with exactly count columns, all finite."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed value in {line.strip()!r}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return data


def read_complex(path, vectors):
    """Frequency and one complex column a vector from a wrdata file of complex vectors."""
    data = read_columns(path, 3 * vectors)
    frequency = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise MeasureError(f"{path}: the scales of its vectors differ")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                       for index in range(vectors)]


# ------------------------------------------------------------------------------
# Settings and sources
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def top_body(vdd, band, bank, code, vtune):
    """The top through the bench fixtures, at one band, bank, tail code and vtune."""
    bank_bits = bits(bank, 3)
    code_bits = bits(code, 5)
    return "\n".join([
        f".param vdd={vdd} vtune_v={vtune:.5f} clk_delay=2n",
        f".param band={band} bank2={bank_bits[0]} bank1={bank_bits[1]} bank0={bank_bits[2]}",
        ".param " + " ".join(f"code{4 - index}={bit}" for index, bit in enumerate(code_bits)),
        "Vdd vdd 0 {vdd}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'io.inc'}",
        f".include {spicerun.ROOT / 'benches' / 'include' / 'static.inc'}",
    ])


def setting_lines(vdd, band, bank, code, vtune):
    """alter lines that move the static sources to another setting."""
    lines = [f"alter vband dc = {band * vdd}"]
    lines += [f"alter vbank{2 - index} dc = {bit * vdd}" for index, bit in enumerate(bits(bank, 3))]
    lines += [f"alter vcode{4 - index} dc = {bit * vdd}" for index, bit in enumerate(bits(code, 5))]
    lines.append(f"alter vtune dc = {vtune:.5f}")
    return lines


def kicks(frequency_ghz):
    """Kicks into I and then into Q a quarter period later, so that I leads Q."""
    quarter = 0.25 / frequency_ghz
    return "\n".join([
        f"Ikick_i 0 xdut.ip PULSE(0 {KICK_MA}m {KICK_NS:.5f}n 5p 5p 10p 1)",
        f"Ikick_q 0 xdut.qp PULSE(0 {KICK_MA}m {KICK_NS + quarter:.5f}n 5p 5p 10p 1)",
    ])


# ------------------------------------------------------------------------------
# Tank: AC runs with the tails off
# ------------------------------------------------------------------------------
# The tails are at code 0, so the admittance is the tank's own with its
# losses. The active devices' share of the capacitance in oscillation is left
# to the calibration runs. The Q tank is driven in quadrature with the I tank,
# as it runs.

def tank_runs(env):
    """Tanks of both bands, and the worst miss of the bank-plus-varactor sum in farads.

    Bank 0 runs over the whole vtune range and the other banks at mid-range
    only, so each bank adds a fixed capacitance. Bank 7 at both ends of the
    usable range checks that sum.
    """
    vdd = env["vdd"]
    reference = vdd / 2
    curve_vtune = np.linspace(0.0, vdd, TANK_POINTS)
    ends = (VTUNE_MARGIN, vdd - VTUNE_MARGIN)
    runs = [(band, 0, vtune) for band in (0, 1) for vtune in curve_vtune]
    runs += [(band, bank, reference) for band in (0, 1) for bank in range(1, 8)]
    runs += [(band, 7, vtune) for band in (0, 1) for vtune in ends]

    control = []
    for index, (band, bank, vtune) in enumerate(runs):
        control += setting_lines(vdd, band, bank, 0, vtune)
        control += [TANK_SWEEP, "let y = 1/(v(xdut.ip)-v(xdut.in))", f"wrdata tank{index}.txt y"]
    body = "\n".join([".options sparse", top_body(vdd, 0, 0, 0, reference),
                      "Itank_i xdut.in xdut.ip dc 0 ac 1 0",
                      "Itank_q xdut.qn xdut.qp dc 0 ac 1 -90"])
    spicerun.run("tank", "tank admittance, tails off", env, body, "\n".join(control))

    fits = {}
    for index, (band, bank, vtune) in enumerate(runs):
        frequency, (admittance,) = read_complex(env["folder"] / f"tank{index}.txt", 1)
        fits[(band, bank, round(vtune, 6))] = model.resonance(frequency, admittance)

    tanks = {}
    misses = []
    for band in (0, 1):
        inductance = float(np.median([fit[2] for key, fit in fits.items() if key[0] == band]))

        def capacitance(bank, vtune):
            return model.tank_capacitance(inductance, fits[(band, bank, round(vtune, 6))][0])

        def conductance(bank, vtune):
            return fits[(band, bank, round(vtune, 6))][3]

        tank = model.Tank(inductance, curve_vtune,
                          [capacitance(0, vtune) for vtune in curve_vtune],
                          [conductance(0, vtune) for vtune in curve_vtune],
                          [capacitance(bank, reference) - capacitance(0, reference)
                           for bank in range(8)],
                          [conductance(bank, reference) - conductance(0, reference)
                           for bank in range(8)])
        misses += [tank.capacitance(7, vtune, 0.0) - capacitance(7, vtune) for vtune in ends]
        tanks[band] = tank
    return tanks, max(np.abs(misses))


# ------------------------------------------------------------------------------
# Tail DAC: operating points of the bias and the DAC
# ------------------------------------------------------------------------------
# As in tail_step, each tail sinks the joined emitters of an Nx = 6 pair with
# its bases and collectors at vdd, the DC level of the oscillator's emitters.
# Code 0 carries no current and is not run, because the npn13G2 self-heating
# model stalls at zero current. Each code is read at the end of a DC sweep of
# the supply from DAC_RAMP_V: a plain operating point after the code before it
# failed at ss_hot (band 0, code 6), and the sweep converged at every code and
# corner.

def dac_tables(env):
    """Tail current of the I tail at every code, one table a band."""
    vdd = env["vdd"]
    body = "\n".join([f"Vsupply vdd 0 {vdd}",
                      f"Iref vdd iref dc {TAIL_IREF_A}",
                      "Vband band 0 0",
                      "xbias vdd 0 iref band vbn vbd hq_bias",
                      "xtail vdd 0 ti tq vbn c4 c3 c2 c1 c0 hq_tail"]
                     + [f"Vc{bit} c{bit} 0 0" for bit in range(5)]
                     + ["Vmeter te ti 0",
                        "xqi1 vdd vdd te 0 npn13G2 Nx=6",
                        "xqi2 vdd vdd te 0 npn13G2 Nx=6",
                        "xqq1 vdd vdd tq 0 npn13G2 Nx=6",
                        "xqq2 vdd vdd tq 0 npn13G2 Nx=6"])
    control = []
    for band in (0, 1):
        control.append(f"alter vband dc = {band * vdd}")
        for code in range(1, model.DAC_CODES):
            control += [f"alter vc{4 - index} dc = {bit * vdd}"
                        for index, bit in enumerate(bits(code, 5))]
            control += [f"dc vsupply {DAC_RAMP_V} {vdd} {DAC_RAMP_STEP_V}",
                        "let itail = i(vmeter)[length(i(vmeter)) - 1]",
                        f'echo "tail_{band}_{code} = $&itail"']
    text, _ = spicerun.run("dac", "tail DAC at every code", env, body, "\n".join(control))
    return {band: model.Dac([0.0] + [spicerun.printed(text, f"tail_{band}_{code}")
                                     for code in range(1, model.DAC_CODES)])
            for band in (0, 1)}


# ------------------------------------------------------------------------------
# Coupling device: DC table
# ------------------------------------------------------------------------------

def coupling_device(netlist):
    """Model and parameters of the coupling device with drain ip, gate qp, source s1."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+hq_core\b.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL
                      | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{netlist}: no hq_core subcircuit")
    joined = re.sub(r"\n\+", " ", found.group(0))
    matches = []
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source, _, device = fields[1:6]
        if device == "sg13_lv_nmos" and gate == "qp" and {drain, source} == {"ip", "s1"}:
            matches.append((drain, source, " ".join(fields[6:])))
    if len(matches) != 1:
        raise MeasureError(f"{netlist}: {len(matches)} coupling devices from ip to s1 gated by qp")
    drain, source, parameters = matches[0]
    order = "drain gate source" if drain == "ip" else "source gate drain"
    return f"Xchannel {order} 0 sg13_lv_nmos {parameters}"


def channel_table(env):
    vdd = env["vdd"]
    step = CHANNEL_STEP
    terminal = np.round(np.arange(vdd - CHANNEL_REACH, vdd + CHANNEL_REACH + step / 2, step), 6)
    sources = np.round(np.arange(vdd - SOURCE_BELOW, vdd + SOURCE_ABOVE + step / 2, step), 6)
    body = "\n".join([".options sparse",
                      f"Vd drain 0 dc {vdd}", f"Vg gate 0 dc {vdd}", f"Vs source 0 dc {vdd}",
                      coupling_device(env["netlist"])])
    sweep = (f"dc vd {terminal[0]:.4f} {terminal[-1]:.4f} {step} "
             f"vg {terminal[0]:.4f} {terminal[-1]:.4f} {step}")
    control = []
    for index, source in enumerate(sources):
        control += [f"alter vs dc = {source:.4f}", sweep, f"wrdata channel{index}.txt i(vd)"]
    spicerun.run("channel", "coupling device DC sweep", env, body, "\n".join(control))

    current = np.empty((len(sources), len(terminal), len(terminal)))
    for index in range(len(sources)):
        data = read_columns(env["folder"] / f"channel{index}.txt", 2)
        if len(data) != len(terminal) ** 2:
            raise MeasureError(f"channel{index}.txt: {len(data)} points, "
                               f"expected {len(terminal) ** 2}")
        # drain inner, gate outer; i(vd) is the current out of the drain
        current[index] = -data[:, 1].reshape(len(terminal), len(terminal))
    return sources, terminal, current


# ------------------------------------------------------------------------------
# Combining network: AC run and transient checks
# ------------------------------------------------------------------------------
# The core with its ends driven by ideal sources and its tails off, the four
# source inductors, the output inductors and the 50 ohm load.

def network_body(vdd):
    return "\n".join([
        f".param vdd={vdd}",
        "Vdd vdd 0 {vdd}",
        f"Vtune vtune 0 {vdd / 2}",
        "Vband band 0 0",
        "Vbank2 bank2 0 0",
        "Vbank1 bank1 0 0",
        "Vbank0 bank0 0 0",
        "xcore vdd 0 vdd vdd vtune band bank2 bank1 bank0 ip in vdd vdd vdd vdd",
        "+ qp qn vdd vdd vdd vdd s1 s2 s3 s4 cmb out trap shunt hq_core",
        "xls1 s1 cmb hq_source_inductor",
        "xls2 s2 cmb hq_source_inductor",
        "xls3 s3 cmb hq_source_inductor",
        "xls4 s4 cmb hq_source_inductor",
        "xlo trap out shunt hq_output_inductor",
        f"Rload out 0 {model.LOAD_OHMS}",
    ])


def network_table(env, bias):
    """Z at the four sources driven together, and V(out)/V(s1), with cmb held at bias."""
    vdd = env["vdd"]
    body = "\n".join([".options sparse", network_body(vdd)]
                     + [f"V{end} {end} 0 {vdd}" for end in ("ip", "in", "qp", "qn")]
                     + ["Rhold cmb hold 1meg", f"Vhold hold 0 {bias:.4f}"]
                     + [f"Isource{index} 0 s{index} dc 0 ac 0.25" for index in range(1, 5)])
    control = [NETWORK_SWEEP, "wrdata network.txt v(s1) v(out)"]
    spicerun.run("network", "combining network AC", env, body, "\n".join(control))
    # 1 A in all, so v(s1) reads as the impedance in ohms
    frequency, (source, load) = read_complex(env["folder"] / "network.txt", 2)
    return model.NetworkTable(frequency, source, load / source)


def network_check(env, swing):
    """p4 and cmb of the network driven by four ideal quadrature sines."""
    vdd = env["vdd"]
    amplitude = swing / 2
    frequency = CHECK_GHZ * 1e9
    phases = {"ip": 90, "qp": 0, "in": 270, "qn": 180}
    name = f"check{int(round(swing * 100))}"
    body = "\n".join([network_body(vdd)]
                     + [f"V{end} {end} 0 SIN({vdd} {amplitude:.4f} {frequency:.6e} 0 0 {phase})"
                        for end, phase in phases.items()])
    control = "\n".join(["save v(out) v(cmb)", f"tran {CHECK_STEP_PS}p {CHECK_STOP_NS}n",
                         f"write {name}.raw"])
    _, columns = spicerun.run(name, f"combining network at {swing} V", env, body, control,
                              raw=f"{name}.raw")
    time = columns["time"]
    p4 = harmonics.harmonic_dbm(time, columns["v(out)"], frequency, 4, CHECK_PERIODS)
    node = harmonics.phasor(time, columns["v(cmb)"], frequency, 0, CHECK_PERIODS).real / 2
    return p4, node


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def end_shape(time, ip, inn, frequency, periods, stop):
    """dc level and harmonics (order, ratio, degrees) of the I ends.

    Each harmonic is taken against its own end's fundamental and averaged
    over ip and in, with in read half a period later, as the model builds it.
    """
    dc = []
    relative = {order: [] for order in END_HARMONICS}
    for wave in (ip, inn):
        first = harmonics.phasor(time, wave, frequency, 1, periods, stop)
        unit = first / abs(first)
        dc.append(harmonics.phasor(time, wave, frequency, 0, periods, stop).real / 2)
        for order in END_HARMONICS:
            phasor = harmonics.phasor(time, wave, frequency, order, periods, stop)
            relative[order].append(phasor / unit ** order / abs(first))
    shape = tuple((order, float(abs(np.mean(values))), float(np.degrees(np.angle(np.mean(values)))))
                  for order, values in relative.items())
    return float(np.mean(dc)), shape


def trial_swing(env, band, bank, code, vtune, guess_ghz):
    """Swing of one trial code of the transistor search, from a short run of its own.

    Tanks that have not started read the peak of their window, which lies
    far below the target and so keeps the trial bit.
    """
    name = f"trial{code}"
    control = "\n".join([f"save {ENDS} v(out)", f"tran 1p {SHORT_STOP_NS}n", f"write {name}.raw"])
    body = "\n".join([top_body(env["vdd"], band, bank, code, vtune), kicks(guess_ghz)])
    _, columns = spicerun.run(name, f"search trial, code {code}", env, body, control,
                              raw=f"{name}.raw")
    start, stop = (SHORT_STOP_NS - SHORT_WINDOW_NS) * 1e-9, SHORT_STOP_NS * 1e-9
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    peak = float(np.max(np.abs(columns["v(xdut.ip)"][keep] - columns["v(xdut.in)"][keep])))
    if peak < STILL_SHARE * figures.TARGET_SWING:
        return peak
    point = figures.operating_point(columns, start, stop)
    if abs(point["iq_error_deg"]) > LOCK_LIMIT_DEG:
        raise MeasureError(f"{name}: I/Q error {point['iq_error_deg']:.1f} deg, not locked")
    return point["swing_v"]


def oscillator_run(env, name, band, bank, code, vtune, guess_ghz, stop_ns, window_ns):
    vdd = env["vdd"]
    saved = f"{ENDS} v(xdut.xcore.gip) v(out)"
    control = "\n".join([f"save {saved}", f"tran 1p {stop_ns}n", f"write {name}.raw"])
    body = "\n".join([top_body(vdd, band, bank, code, vtune), kicks(guess_ghz)])
    _, columns = spicerun.run(name, f"oscillator, band {band} bank {bank} code {code}", env,
                              body, control, raw=f"{name}.raw")
    start, stop = (stop_ns - window_ns) * 1e-9, stop_ns * 1e-9
    point = figures.operating_point(columns, start, stop)
    if abs(point["iq_error_deg"]) > LOCK_LIMIT_DEG:
        raise MeasureError(f"{name}: I/Q error {point['iq_error_deg']:.1f} deg, not locked")

    time = columns["time"]
    frequency = point["f_ghz"] * 1e9
    periods = int((stop - start) * frequency) - 1
    gate = harmonics.amplitude(time, columns["v(xdut.xcore.gip)"], frequency, 1, periods)
    end = harmonics.amplitude(time, columns["v(xdut.ip)"], frequency, 1, periods)
    dc, shape = end_shape(time, columns["v(xdut.ip)"], columns["v(xdut.in)"],
                          frequency, periods, stop)
    point.update(band=band, bank=bank, code=code, vtune=vtune, gate_ratio=gate / end,
                 end_dc=dc, shape=shape)
    return point


def calibrate(tanks, runs):
    """Tanks with the gate ratio and capacitance offset of their band's runs, and the
    spread of the offsets."""
    calibrated, spreads = {}, {}
    for band, tank in tanks.items():
        own = [run for run in runs if run["band"] == band]
        if not own:
            raise MeasureError(f"no calibration run in band {band}")
        ratio = float(np.mean([run["gate_ratio"] for run in own]))
        scaled = model.Tank(tank.inductance, tank.curve_vtune, tank.curve_capacitance,
                            tank.curve_conductance, tank.bank_capacitance,
                            tank.bank_conductance, ratio)
        offsets = [scaled.calibrated(run["bank"], run["vtune"], run["swing_v"],
                                     run["f_ghz"] * 1e9).offset for run in own]
        calibrated[band] = model.Tank(tank.inductance, tank.curve_vtune, tank.curve_capacitance,
                                      tank.curve_conductance, tank.bank_capacitance,
                                      tank.bank_conductance, ratio, float(np.mean(offsets)))
        spreads[band] = max(offsets) - min(offsets)
    return calibrated, spreads


# ------------------------------------------------------------------------------
# Calibration runs and drive law
# ------------------------------------------------------------------------------
# Each band runs four times off the compared point. The first setting runs
# at FIRST_CODE and again AIM_STEP past the target on the far side, which
# gives the exponent of the drive law. The other two settings, one where the
# tank loses least and one where it loses most, run at the code aimed at the
# target. Runs are aimed with the tanks as the AC runs give them, before the
# gate ratio is known.

def drive_inputs(runs):
    return ([run["current"] for run in runs], [run["conductance"] for run in runs],
            [run["swing_v"] for run in runs], [run["f_ghz"] * 1e9 for run in runs])


def drive_law(runs, exponent, swing):
    """Law of a band through its runs within NEAR_TARGET of the swing target."""
    near = [run for run in runs if abs(run["swing_v"] / swing - 1) <= NEAR_TARGET]
    if not near:
        raise ModelError(f"no run of band {runs[0]['band']} within {100 * NEAR_TARGET:.0f} % "
                         f"of the swing target")
    return model.Drive.through(*drive_inputs(near), exponent)


def aimed_code(dac, tank, bank, vtune, law, swing):
    """Code at which law gives swing at the setting, within 1 to 31."""
    current = law.current_for(swing, tank.oscillating_conductance(bank, vtune, swing),
                              tank.frequency(bank, vtune, swing))
    return int(np.clip(round(dac.code_for(current)), 1, model.DAC_CODES - 1))


def calibration_runs(env, tanks, dacs, swing):
    """Calibration runs of both bands, with their tail current, and the exponent of each band."""
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    runs, exponents = [], {}
    for band in (0, 1):
        tank, dac = tanks[band], dacs[band]
        settings = [(bank, low + share * (high - low)) for bank, share in CALIBRATION[band]]

        def run_at(index, bank, vtune, code):
            guess = tank.frequency(bank, vtune, swing) / 1e9
            run = oscillator_run(env, f"cal{band}{index}", band, bank, code, vtune, guess,
                                 SHORT_STOP_NS, SHORT_WINDOW_NS)
            run.update(name=f"cal{band}{index}", current=dac.current(code),
                       conductance=tank.oscillating_conductance(bank, vtune, run["swing_v"]))
            return run

        bank, vtune = settings[0]
        first = run_at(0, bank, vtune, FIRST_CODE)
        step = 1 + AIM_STEP if first["swing_v"] < swing else 1 - AIM_STEP
        law = model.Drive.through(*drive_inputs([first]), FIRST_SLOPE)
        code = aimed_code(dac, tank, bank, vtune, law, swing * step ** FIRST_SLOPE)
        if code == FIRST_CODE:
            code += 1 if step > 1 else -1
        second = run_at(1, bank, vtune, code)
        exponents[band] = model.secant_exponent(
            (first["current"], first["conductance"], first["swing_v"]),
            (second["current"], second["conductance"], second["swing_v"]))
        own = [first, second]
        for index, (bank, vtune) in enumerate(settings[1:], 2):
            nearest = min(own, key=lambda run: abs(np.log(run["swing_v"] / swing)))
            near = [run for run in own if abs(run["swing_v"] / swing - 1) <= NEAR_TARGET]
            law = model.Drive.through(*drive_inputs(near or [nearest]), exponents[band])
            own.append(run_at(index, bank, vtune, aimed_code(dac, tank, bank, vtune, law, swing)))
        runs += own
    return runs, exponents


def drive_laws(tanks, runs, exponents, swing):
    """Drive law of each band, with each run's loss from the calibrated tank at its swing."""
    for run in runs:
        run["conductance"] = tanks[run["band"]].oscillating_conductance(
            run["bank"], run["vtune"], run["swing_v"])
    return {band: drive_law([run for run in runs if run["band"] == band], exponents[band], swing)
            for band in (0, 1)}


# ------------------------------------------------------------------------------
# Noise at the operating point
# ------------------------------------------------------------------------------
# KLU runs no .noise in this ngspice, so the deck returns to Sparse 1.3.
# Leeson's f_c is taken as the flicker corner of the noise on the I tail
# node, through which low-frequency noise reaches the tank.

def noise_run(env, band, bank, code, vtune, frequency):
    span = NOISE_SPAN * frequency
    body = "\n".join([".options sparse", top_body(env["vdd"], band, bank, code, vtune),
                      "Inoise xdut.in xdut.ip dc 0 ac 1"])
    control = "\n".join([
        f"noise v(xdut.ip,xdut.in) Inoise lin 5 {frequency - span:.6e} {frequency + span:.6e}",
        "setplot noise1",
        "wrdata noise_tank.txt inoise_spectrum",
        f"noise v(xdut.tail_i) Inoise dec 5 {FLICKER_FIT[0]:.0e} {10 * FLICKER_FIT[1]:.0e}",
        "setplot noise3",
        "wrdata noise_tail.txt onoise_spectrum",
    ])
    spicerun.run("noise", "noise at the operating point", env, body, control)
    tank = read_columns(env["folder"] / "noise_tank.txt", 2)
    tail = read_columns(env["folder"] / "noise_tail.txt", 2)
    density = float(np.interp(frequency, tank[:, 0], tank[:, 1])) ** 2
    return density, flicker_corner(tail[:, 0], tail[:, 1] ** 2)


def flicker_corner(frequency, density, band=FLICKER_FIT):
    """f_c of S(f) = S_w (1 + f_c/f), fitted over band with equal relative weights."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three noise points in the flicker band")
    basis = np.stack([np.ones(np.count_nonzero(keep)), 1.0 / frequency[keep]], axis=1)
    weight = 1.0 / density[keep]
    (white, flicker), *_ = np.linalg.lstsq(basis * weight[:, None], density[keep] * weight,
                                           rcond=None)
    if white <= 0:
        raise MeasureError("the tail noise has no white floor in the flicker band")
    if flicker < 0:
        raise MeasureError(f"the tail noise falls toward low frequency (flicker term "
                           f"{flicker / white:.3e} Hz), no flicker corner")
    return float(flicker / white)


# ------------------------------------------------------------------------------
# Model pieces
# ------------------------------------------------------------------------------

def mixing_for(parameters):
    vdd = float(parameters["vdd"])
    law = model.ChannelTable(parameters["channel_source"], parameters["channel_terminal"],
                             parameters["channel_terminal"], parameters["channel_current"])
    network = model.NetworkTable(parameters["network_frequency"], parameters["network_impedance"],
                                 parameters["network_transfer"])
    return model.Mixing(law, network, (vdd - BIAS_BELOW, vdd + BIAS_ABOVE), samples=1024)


def tanks_for(parameters):
    tanks = {}
    for band in (0, 1):
        key = f"band{band}_"
        tanks[band] = model.Tank(*(parameters[key + name] for name in (
            "inductance", "curve_vtune", "curve_capacitance", "curve_conductance",
            "bank_capacitance", "bank_conductance", "gate_ratio", "offset")))
    return tanks


def dacs_for(parameters):
    return {band: model.Dac(parameters[f"band{band}_dac"]) for band in (0, 1)}


def drives_for(parameters):
    return {band: model.Drive(*parameters[f"band{band}_drive"]) for band in (0, 1)}


def shape_at(parameters, band, swing, vtune, target=figures.TARGET_SWING):
    """End dc drop and harmonics of band at a swing and vtune, from its runs near target.

    Each is a least-squares plane in swing and vtune. The ends' 2nd harmonic
    turns and grows with vtune more than with the swing or the bank, so a
    plane in swing alone missed it (note on the model).
    """
    runs = [index for index, run_band in enumerate(parameters["run_band"])
            if run_band == band and abs(parameters["run_swing"][index] / target - 1) <= NEAR_TARGET]
    basis = np.array([[1.0, parameters["run_swing"][index], parameters["run_vtune"][index]]
                      for index in runs]).reshape(-1, 3)
    if np.linalg.matrix_rank(basis) < 3:
        raise ModelError(f"band {band} has {len(runs)} runs near the target, too few in swing "
                         "and vtune for the end waveform")

    def plane(values):
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients @ np.array([1.0, swing, vtune])

    drop = plane(np.array([parameters["run_drop"][index] for index in runs]))
    shape = []
    for position, order in enumerate(END_HARMONICS):
        values = np.array([parameters["run_shape"][index][position] for index in runs])
        value = plane(values.real) + 1j * plane(values.imag)
        shape.append((order, abs(value), np.degrees(np.angle(value))))
    return float(drop), tuple(shape)


def complex_shape(shape):
    return [ratio * np.exp(1j * np.radians(phase)) for _, ratio, phase in shape]


def usable_codes(tanks, dacs, drives, swing, low, high):
    """Needed code of every band and bank over the vtune range, and whether it is usable."""
    vtunes = np.linspace(low, high, USABLE_VTUNES)
    needed, usable = {}, {}
    for band, bank in model.code_order():
        needed[(band, bank)] = model.needed_codes(tanks[band], dacs[band], drives[band], bank,
                                                  swing, vtunes)
        usable[(band, bank)] = model.is_usable(needed[(band, bank)])
    return needed, usable


def setting_for(tanks, usable, frequency, swing, low, high):
    """Usable band, bank and vtune that reach a fundamental, vtune nearest mid-range.

    None where no usable code reaches it.
    """
    middle = (low + high) / 2
    options = []
    for band, bank in model.usable_order(usable):
        vtune = tanks[band].vtune_for(bank, frequency, swing, low, high)
        if vtune is not None:
            options.append((abs(vtune - middle), band, bank, vtune))
    if not options:
        return None
    _, band, bank, vtune = min(options)
    return band, bank, vtune


def predict(parameters, mixing, tanks, dacs, drives, band, bank, vtune, swing):
    """Code that a search at the swing target ends on, its swing, fundamental and harmonics."""
    vdd = float(parameters["vdd"])
    tank = tanks[band]
    conductance = tank.oscillating_conductance(bank, vtune, swing)
    needed = dacs[band].code_for(drives[band].current_for(swing, conductance,
                                                          tank.frequency(bank, vtune, swing)))
    code = model.search_code(needed)
    if code == 0:
        raise ModelError(f"band {band}, bank {bank}: the search ends at code 0 "
                         f"(needed code {needed:.2f})")
    level = model.tank_swing(tank, drives[band], bank, vtune, dacs[band].current(code), swing)
    conductance = tank.oscillating_conductance(bank, vtune, level)
    frequency = tank.frequency(bank, vtune, level)
    drop, shape = shape_at(parameters, band, level, vtune, swing)
    ends = model.Ends(vdd - drop, level / 2, shape)
    result = mixing.solve(ends, frequency)
    result.update(band=band, bank=bank, vtune=vtune, needed=needed, code=code, swing=level,
                  frequency=frequency, ends=ends, conductance=conductance)
    return result


def fourth_at(parameters, mixing, tanks, fout_ghz, swing):
    """p4 at fout_ghz after a search at the swing target, on the usable code nearest mid-range."""
    vdd = float(parameters["vdd"])
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN
    dacs, drives = dacs_for(parameters), drives_for(parameters)
    _, usable = usable_codes(tanks, dacs, drives, swing, low, high)
    frequency = fout_ghz * 1e9 / MULTIPLIER
    setting = setting_for(tanks, usable, frequency, swing, low, high)
    if setting is None:
        raise NoUsableCode(f"no usable band and bank reach {frequency / 1e9:.3f} GHz")
    return predict(parameters, mixing, tanks, dacs, drives, *setting, swing)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

TANK_KEYS = ("inductance", "curve_vtune", "curve_capacitance", "curve_conductance",
             "bank_capacitance", "bank_conductance", "gate_ratio", "offset")


def save_parameters(path, vdd, tanks, dacs, drives, channel, network, runs):
    sources, terminal, current = channel
    arrays = {"vdd": vdd,
              "channel_source": sources, "channel_terminal": terminal, "channel_current": current,
              "network_frequency": network.frequency,
              "network_impedance": network.impedance_table,
              "network_transfer": network.transfer_table,
              "run_band": np.array([run["band"] for run in runs]),
              "run_swing": np.array([run["swing_v"] for run in runs]),
              "run_vtune": np.array([run["vtune"] for run in runs]),
              "run_drop": np.array([vdd - run["end_dc"] for run in runs]),
              "run_shape": np.array([complex_shape(run["shape"]) for run in runs])}
    for band, tank in tanks.items():
        key = f"band{band}_"
        arrays.update({key + name: getattr(tank, name) for name in TANK_KEYS})
        arrays[key + "dac"] = dacs[band].currents
        arrays[key + "drive"] = np.array([drives[band].scale, drives[band].exponent,
                                          drives[band].frequency_exponent,
                                          drives[band].reference])
    np.savez(path, **arrays)


def load_parameters(path):
    try:
        with np.load(path, allow_pickle=False) as data:
            parameters = {name: data[name] for name in data.files}
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model parameters ({error})") from error
    needed = ["vdd", "channel_source", "channel_terminal", "channel_current",
              "network_frequency", "network_impedance", "network_transfer",
              "run_band", "run_swing", "run_vtune", "run_drop", "run_shape"]
    needed += [f"band{band}_{name}" for band in (0, 1) for name in TANK_KEYS + ("dac", "drive")]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ModelError(f"{path}: no {' '.join(missing)}")
    return parameters


def network_figures(env, mixing):
    """The network at a few swings against the model, worst miss in dB."""
    vdd = env["vdd"]
    misses = []
    for swing in CHECK_SWINGS:
        label = int(round(swing * 100))
        p4_network, node = network_check(env, swing)
        predicted = mixing.solve(model.Ends(vdd, swing / 2), CHECK_GHZ * 1e9)
        misses.append(predicted["p4_dbm"] - p4_network)
        print(f"network_p4_{label}_dbm = {p4_network:.3f}")
        print(f"network_cmb_{label}_v = {node:.4f}")
        print(f"model_p4_{label}_dbm = {predicted['p4_dbm']:.3f}")
        print(f"model_cmb_{label}_v = {predicted['source_v']:.4f}")
    print(f"network_error_db = {max(np.abs(misses)):.3f}")


def point_setting(tanks, usable, swing, low, high):
    """Setting of the compared point: POINT_GHZ on a usable code, else the nearest usable end.

    Model and transistors are compared at the same setting, so a model that
    reaches POINT_GHZ on no usable code still gives a valid point; its
    frequency is printed.
    """
    frequency = POINT_GHZ * 1e9
    setting = setting_for(tanks, usable, frequency, swing, low, high)
    if setting is not None:
        return setting
    ends = [(abs(tanks[band].frequency(bank, end, swing) - frequency), band, bank, end)
            for band, bank in model.usable_order(usable) for end in (low, high)]
    if not ends:
        raise ModelError("no band and bank code is usable")
    return min(ends)[1:]


def bench():
    env = spicerun.environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise MeasureError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = env["vdd"]
    swing = figures.TARGET_SWING
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN

    # coupling device, combining network, tank, DAC
    channel = channel_table(env)
    sources, terminal, current = channel
    law = model.ChannelTable(sources, terminal, terminal, current)
    bias_range = (vdd - BIAS_BELOW, vdd + BIAS_ABOVE)
    bias = model.self_bias(law, model.Ends(vdd, swing / 2), *bias_range, samples=1024)
    network = network_table(env, bias)
    mixing = model.Mixing(law, network, bias_range, samples=1024)
    tanks, additivity = tank_runs(env)
    print(f"tank_additivity_ff = {additivity * 1e15:.3f}")
    network_figures(env, mixing)
    dacs = dac_tables(env)
    for band, dac in dacs.items():
        print(f"band{band}_full_scale_ma = {dac.current(model.DAC_CODES - 1) * 1e3:.3f}")

    # calibration runs: tank offset, gate ratio, drive law and end waveforms
    runs, exponents = calibration_runs(env, tanks, dacs, swing)
    tanks, spreads = calibrate(tanks, runs)
    drives = drive_laws(tanks, runs, exponents, swing)
    for run in runs:
        label = run["name"]
        print(f"{label}_bank = {run['bank']}")
        print(f"{label}_vtune_v = {run['vtune']:.4f}")
        print(f"{label}_code = {run['code']}")
        print(f"{label}_swing_v = {run['swing_v']:.4f}")
        print(f"{label}_drive_miss_pct = "
              f"{100 * (drives[run['band']].swing(run['current'], run['conductance'], run['f_ghz'] * 1e9) / run['swing_v'] - 1):.2f}")
    for band, tank in tanks.items():
        print(f"band{band}_inductance_ph = {tank.inductance * 1e12:.2f}")
        print(f"band{band}_offset_ff = {tank.offset * 1e15:.3f}")
        print(f"band{band}_offset_spread_ff = {spreads[band] * 1e15:.3f}")
        print(f"band{band}_gate_ratio = {tank.gate_ratio:.4f}")
        print(f"band{band}_drive_exponent = {drives[band].exponent:.4f}")
        print(f"band{band}_frequency_exponent = {drives[band].frequency_exponent:.4f}")

    # read back, so that the sweep can
    path = env["folder"] / PARAMETERS
    save_parameters(path, vdd, tanks, dacs, drives, channel, network, runs)
    parameters = load_parameters(path)

    # usable codes and their overlap at the swing target
    needed, usable = usable_codes(tanks, dacs, drives, swing, low, high)
    for band, bank in model.code_order():
        print(f"needed_code_b{band}_k{bank} = {needed[(band, bank)].max():.2f}")
        print(f"usable_b{band}_k{bank} = {int(usable[(band, bank)])}")
    order = model.usable_order(usable)
    print(f"usable_codes = {len(order)}")
    ranges = model.code_ranges(tanks, swing, low, high)
    lower, upper, least = model.least_overlap(ranges, order, model.SPAN_HZ)
    print(f"band_low_ghz = {ranges[(0, 7)][0] / 1e9:.4f}")
    print(f"band_high_ghz = {ranges[(1, 0)][1] / 1e9:.4f}")
    print(f"usable_low_ghz = {min(ranges[code][0] for code in order) / 1e9:.4f}")
    print(f"usable_high_ghz = {max(ranges[code][1] for code in order) / 1e9:.4f}")
    print(f"overlap_lower_band = {lower[0]}")
    print(f"overlap_lower_bank = {lower[1]}")
    print(f"overlap_upper_band = {upper[0]}")
    print(f"overlap_upper_bank = {upper[1]}")
    print(f"code_overlap_mhz = {least / 1e6:.2f}")

    # the model's calibrated point, complete before any transistor run of it
    band, bank, vtune = point_setting(tanks, usable, swing, low, high)
    predicted = predict(parameters, mixing, tanks, dacs, drives, band, bank, vtune, swing)
    print(f"point_band = {band}")
    print(f"point_bank = {bank}")
    print(f"point_vtune_v = {vtune:.4f}")
    print(f"model_needed_code = {predicted['needed']:.2f}")
    print(f"model_code = {predicted['code']}")
    print(f"model_swing_v = {predicted['swing']:.4f}")
    print(f"model_fout_ghz = {MULTIPLIER * predicted['frequency'] / 1e9:.3f}")
    print(f"model_cmb_v = {predicted['source_v']:.4f}")
    print(f"model_p4_dbm = {predicted['p4_dbm']:.3f}")

    # transistor point at the code of its own search
    def swing_at(code):
        level = trial_swing(env, band, bank, code, vtune, POINT_GHZ)
        print(f"trial_{code}_swing_v = {level:.4f}")
        return level

    code = model.binary_search(swing_at, swing)
    if code == 0:
        raise MeasureError("the transistor search ended at code 0")
    point = oscillator_run(env, "point", band, bank, code, vtune, POINT_GHZ,
                           POINT_SETTLE_NS + POINT_WINDOW_NS, POINT_WINDOW_NS)
    print(f"point_code = {code}")
    print(f"point_railed = {int(code == model.DAC_CODES - 1)}")
    print(f"point_swing_v = {point['swing_v']:.4f}")
    print(f"point_fout_ghz = {MULTIPLIER * point['f_ghz']:.3f}")
    print(f"point_iq_error_deg = {point['iq_error_deg']:.3f}")
    for order in (2, 4, 6):
        print(f"point_p{order}_dbm = {point[f'p{order}_dbm']:.3f}")
    print(f"p4_error_db = {abs(predicted['p4_dbm'] - point['p4_dbm']):.3f}")

    # phase noise at the model's point
    density, corner = noise_run(env, band, bank, predicted["code"], vtune,
                                predicted["frequency"])
    estimate = model.loaded_leeson(
        OFFSET_HZ, predicted["frequency"], tanks[band].inductance, predicted["conductance"],
        model.coupling_conductance(law, predicted["ends"], predicted["source_v"]), density,
        predicted["swing"], temperature, corner)
    print(f"tank_q = {estimate['quality']:.3f}")
    print(f"coupling_conductance_ms = {estimate['coupling_s'] * 1e3:.4f}")
    print(f"noise_factor = {estimate['factor']:.2f}")
    print(f"flicker_corner_mhz = {corner / 1e6:.4f}")
    print(f"pn_fundamental_10mhz_dbc = {estimate['dbc']:.2f}")
    print(f"pn_10mhz_dbc = {model.multiplied_dbc(estimate['dbc'], MULTIPLIER):.2f}")
    return 0


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep(folders):
    """p4 against fout after a search at the swing target, from each run folder's parameters."""
    failures = 0
    for folder in folders:
        print(f"==== {folder}")
        print(f"{'fout_ghz':>9} {'band':>5} {'bank':>5} {'vtune_v':>8} {'code':>5} "
              f"{'swing_v':>8} {'cmb_v':>7} {'p4_dbm':>8}")
        try:
            parameters = load_parameters(Path(folder) / PARAMETERS)
            mixing = mixing_for(parameters)
            tanks = tanks_for(parameters)
        except ModelError as error:
            print(f"fail: {error}")
            failures += 1
            continue
        for fout in SWEEP_GHZ:
            try:
                result = fourth_at(parameters, mixing, tanks, fout, figures.TARGET_SWING)
            except ModelError as error:
                print(f"{fout:9.1f} fail: {error}")
                failures += 1
                continue
            print(f"{fout:9.1f} {result['band']:5d} {result['bank']:5d} {result['vtune']:8.4f} "
                  f"{result['code']:5d} {result['swing']:8.4f} {result['source_v']:7.4f} "
                  f"{result['p4_dbm']:8.3f}")
    return 1 if failures else 0


def main(arguments):
    if arguments[:1] == ["sweep"]:
        if len(arguments) < 2:
            print("usage: model.py sweep FOLDER...", file=sys.stderr)
            return 2
        return sweep(arguments[1:])
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, ModelError, RawFileError, spicerun.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
