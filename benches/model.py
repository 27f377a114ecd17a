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

# oscillator runs: name, band, bank, code and vtune as a share of its range
# (None: set by the model for POINT_GHZ). The codes are those that the fourth
# bench calibrated at tt.
CALIBRATION = (("low0",  0, 6, 20, 0.5),
               ("point", 0, 0, 14, None),
               ("low1",  1, 3, 16, 0.5),
               ("high1", 1, 1, 16, 0.5))
POINT_GHZ          = 24.0
FREQUENCY_STOP_NS  = 1.2
FREQUENCY_NS       = 0.5
POINT_SETTLE_NS    = 2.0
POINT_WINDOW_NS    = 1.5
KICK_NS            = 0.05
END_HARMONICS      = (2, 3, 4, 5)
LOCK_LIMIT_DEG     = 10.0

# sweep
SWEEP_GHZ   = np.arange(84.0, 108.0001, 0.5)
BAND_GROUPS = ((0, range(8)), (1, range(4)), (1, range(4, 8)))

ENDS = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)"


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
        f"Ikick_i 0 xdut.ip PULSE(0 1m {KICK_NS:.5f}n 5p 5p 10p 1)",
        f"Ikick_q 0 xdut.qp PULSE(0 1m {KICK_NS + quarter:.5f}n 5p 5p 10p 1)",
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
    return max(float(flicker / white), 0.0)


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


def shape_at(parameters, band, frequency):
    """End dc drop and harmonics of band at frequency, between its calibration runs."""
    runs = [index for index, run_band in enumerate(parameters["run_band"]) if run_band == band]
    if not runs:
        raise ModelError(f"no calibration run in band {band}")
    runs.sort(key=lambda index: parameters["run_frequency"][index])
    grid = np.array([parameters["run_frequency"][index] for index in runs])
    drop = np.interp(frequency, grid, [parameters["run_drop"][index] for index in runs])
    shape = []
    for position, order in enumerate(END_HARMONICS):
        values = np.array([parameters["run_shape"][index][position] for index in runs])
        value = (np.interp(frequency, grid, values.real)
                 + 1j * np.interp(frequency, grid, values.imag))
        shape.append((order, abs(value), np.degrees(np.angle(value))))
    return float(drop), tuple(shape)


def complex_shape(shape):
    return [ratio * np.exp(1j * np.radians(phase)) for _, ratio, phase in shape]


def settle_setting(tanks, frequency, swing, vdd):
    """Band, bank and vtune for a fundamental.

    The groups are tried in turn, as the fourth bench plans them: band 0,
    then the four smaller banks of band 1, then its larger banks, which
    below 25 GHz need more tail current than the DAC gives. Within a group
    the setting with vtune nearest mid-range is taken.
    """
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN
    middle = (low + high) / 2
    for band, banks in BAND_GROUPS:
        options = []
        for bank in banks:
            vtune = tanks[band].vtune_for(bank, frequency, swing, low, high)
            if vtune is not None:
                options.append((abs(vtune - middle), band, bank, vtune))
        if options:
            _, band, bank, vtune = min(options)
            return band, bank, vtune
    raise ModelError(f"no band and bank reach {frequency / 1e9:.3f} GHz")


def fourth_at(parameters, mixing, tanks, fout_ghz, swing):
    vdd = float(parameters["vdd"])
    frequency = fout_ghz * 1e9 / MULTIPLIER
    band, bank, vtune = settle_setting(tanks, frequency, swing, vdd)
    drop, shape = shape_at(parameters, band, frequency)
    ends = model.Ends(vdd - drop, swing / 2, shape)
    result = mixing.solve(ends, frequency)
    result.update(band=band, bank=bank, vtune=vtune)
    return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def save_parameters(path, vdd, tanks, channel, network, runs):
    sources, terminal, current = channel
    arrays = {"vdd": vdd,
              "channel_source": sources, "channel_terminal": terminal, "channel_current": current,
              "network_frequency": network.frequency,
              "network_impedance": network.impedance_table,
              "network_transfer": network.transfer_table,
              "run_band": np.array([run["band"] for run in runs]),
              "run_frequency": np.array([run["f_ghz"] * 1e9 for run in runs]),
              "run_drop": np.array([vdd - run["end_dc"] for run in runs]),
              "run_shape": np.array([complex_shape(run["shape"]) for run in runs])}
    for band, tank in tanks.items():
        key = f"band{band}_"
        arrays.update({key + "inductance": tank.inductance,
                       key + "curve_vtune": tank.curve_vtune,
                       key + "curve_capacitance": tank.curve_capacitance,
                       key + "curve_conductance": tank.curve_conductance,
                       key + "bank_capacitance": tank.bank_capacitance,
                       key + "bank_conductance": tank.bank_conductance,
                       key + "gate_ratio": tank.gate_ratio,
                       key + "offset": tank.offset})
    np.savez(path, **arrays)


def load_parameters(path):
    try:
        with np.load(path, allow_pickle=False) as data:
            parameters = {name: data[name] for name in data.files}
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model parameters ({error})") from error
    needed = ["vdd", "channel_source", "channel_terminal", "channel_current",
              "network_frequency", "network_impedance", "network_transfer",
              "run_band", "run_frequency", "run_drop", "run_shape"]
    needed += [f"band{band}_{name}" for band in (0, 1) for name in (
        "inductance", "curve_vtune", "curve_capacitance", "curve_conductance",
        "bank_capacitance", "bank_conductance", "gate_ratio", "offset")]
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


def point_vtune(tank, bank, swing, low, high):
    """vtune of the comparison point, at POINT_GHZ or the nearer end of the range.

    Model and transistors are compared at the same setting, so a tank that
    misses POINT_GHZ still gives a valid point; its frequency is printed.
    """
    vtune = tank.vtune_for(bank, POINT_GHZ * 1e9, swing, low, high)
    if vtune is not None:
        return vtune
    ends = [(abs(tank.frequency(bank, end, swing) - POINT_GHZ * 1e9), end) for end in (low, high)]
    return min(ends)[1]


def oscillator_runs(env, tanks, swing):
    """Calibration runs and the transistor point, in the order of CALIBRATION."""
    low, high = VTUNE_MARGIN, env["vdd"] - VTUNE_MARGIN
    runs = []
    for name, band, bank, code, share in CALIBRATION:
        if share is None:
            vtune = point_vtune(tanks[band], bank, swing, low, high)
            stop, window = POINT_SETTLE_NS + POINT_WINDOW_NS, POINT_WINDOW_NS
        else:
            vtune = low + share * (high - low)
            stop, window = FREQUENCY_STOP_NS, FREQUENCY_NS
        guess = tanks[band].frequency(bank, vtune, swing) / 1e9
        run = oscillator_run(env, name, band, bank, code, vtune, guess, stop, window)
        run["name"] = name
        runs.append(run)
    return runs


def bench():
    env = spicerun.environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise MeasureError("SIGNOFF_TEMP is not set")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = env["vdd"]
    swing = figures.TARGET_SWING
    low, high = VTUNE_MARGIN, vdd - VTUNE_MARGIN

    # coupling device, combining network, tank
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

    # calibration runs and transistor point
    runs = oscillator_runs(env, tanks, swing)
    tanks, spreads = calibrate(tanks, runs)
    for band, tank in tanks.items():
        print(f"band{band}_inductance_ph = {tank.inductance * 1e12:.2f}")
        print(f"band{band}_offset_ff = {tank.offset * 1e15:.3f}")
        print(f"band{band}_offset_spread_ff = {spreads[band] * 1e15:.3f}")
        print(f"band{band}_gate_ratio = {tank.gate_ratio:.4f}")

    # read back, so that the sweep can
    path = env["folder"] / PARAMETERS
    save_parameters(path, vdd, tanks, channel, network, runs)
    load_parameters(path)

    # code overlap at the swing target
    ranges = model.code_ranges(tanks, swing, low, high)
    lower, _, least = model.least_overlap(ranges)
    print(f"band_low_ghz = {ranges[(0, 7)][0] / 1e9:.4f}")
    print(f"band_high_ghz = {ranges[(1, 0)][1] / 1e9:.4f}")
    print(f"overlap_band = {lower[0]}")
    print(f"overlap_bank = {lower[1]}")
    print(f"code_overlap_mhz = {least / 1e6:.2f}")

    # fourth harmonic and leakage against the transistor point
    point = next(run for run in runs if run["name"] == "point")
    frequency = point["f_ghz"] * 1e9
    ends = model.Ends(point["end_dc"], point["swing_v"] / 2, point["shape"],
                      point["q_swing_v"] / point["swing_v"], point["iq_error_deg"])
    predicted = mixing.solve(ends, frequency)
    print(f"point_fout_ghz = {MULTIPLIER * point['f_ghz']:.3f}")
    print(f"point_vtune_v = {point['vtune']:.4f}")
    print(f"point_swing_v = {point['swing_v']:.4f}")
    print(f"point_iq_error_deg = {point['iq_error_deg']:.3f}")
    print(f"model_cmb_v = {predicted['source_v']:.4f}")
    for order in (2, 4, 6):
        print(f"point_p{order}_dbm = {point[f'p{order}_dbm']:.3f}")
        print(f"model_p{order}_dbm = {predicted[f'p{order}_dbm']:.3f}")
    print(f"p4_error_db = {abs(predicted['p4_dbm'] - point['p4_dbm']):.3f}")

    # phase noise at the point
    band, bank, vtune = point["band"], point["bank"], point["vtune"]
    density, corner = noise_run(env, band, bank, point["code"], vtune, frequency)
    estimate = model.loaded_leeson(
        OFFSET_HZ, frequency, tanks[band].inductance, tanks[band].conductance(bank, vtune),
        model.coupling_conductance(law, ends, predicted["source_v"]), density,
        point["swing_v"], temperature, corner)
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
    """p4 against fout at the swing target from each run folder's parameters."""
    failures = 0
    for folder in folders:
        print(f"==== {folder}")
        print(f"{'fout_ghz':>9} {'band':>5} {'bank':>5} {'vtune_v':>8} {'cmb_v':>7} {'p4_dbm':>8}")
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
                  f"{result['source_v']:7.4f} {result['p4_dbm']:8.3f}")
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
