# ==============================================================================
# model.py   Tank, switch-mixing, mismatch and phase-noise model
# ==============================================================================

# Sections and equations cited are those of J. Zhang et al., "85-to-127 GHz
# CMOS Signal Generation Using a Quadrature VCO With Passive Coupling and
# Broadband Harmonic Combining for Rotational Spectroscopy", IEEE Journal of
# Solid-State Circuits, 2015.

import numpy as np
from scipy import interpolate, optimize


class ModelError(Exception):
    pass


BOLTZMANN  = 1.380649e-23
LOAD_OHMS  = 50.0
SAMPLES    = 4096
ORDERS     = (2, 4, 6)
CELSIUS_0  = 273.15


def dbm(power_watts):
    if power_watts <= 0:
        return -np.inf
    return 10.0 * np.log10(power_watts / 1e-3)


def finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{name} is not finite")


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------
# A parallel tank has Y = G + j(wC - 1/(wL)), so w Im(Y) = w^2 C - 1/L is a
# straight line in w^2 near resonance, w0 = 1/sqrt(LC), R = 1/G at w0 and
# Q = R/(w0 L) (textbook parallel RLC).

def resonance(frequency, admittance, points=3):
    """Frequency, C, L and G of a parallel tank from a swept admittance.

    The fit takes the points on either side of the first rising zero of
    Im(Y). A sweep without one, or a fit that is not a tank, raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or len(frequency) < 4:
        raise ModelError("a resonance needs matching sweeps of four points or more")
    finite("the admittance sweep", frequency, admittance)
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the sweep frequencies do not rise")

    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) == 0:
        raise ModelError(f"no resonance from {frequency[0] / 1e9:.2f} to "
                         f"{frequency[-1] / 1e9:.2f} GHz")
    index = rising[0]
    near = slice(max(index - points + 1, 0), min(index + points + 1, len(frequency)))
    omega = 2 * np.pi * frequency[near]
    capacitance, inverse_inductance = np.polyfit(omega ** 2, omega * susceptance[near], 1)
    if capacitance <= 0 or inverse_inductance >= 0:
        raise ModelError("the admittance near its zero is not a parallel tank")

    inductance = -1.0 / inverse_inductance
    f0 = 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))
    conductance = float(np.interp(f0, frequency, admittance.real))
    return f0, capacitance, inductance, conductance


def tank_frequency(inductance, capacitance):
    return 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))


def tank_capacitance(inductance, frequency):
    return 1.0 / ((2 * np.pi * frequency) ** 2 * inductance)


def tank_q(resistance, inductance, frequency):
    return resistance / (2 * np.pi * frequency * inductance)


def effective_capacitance(vtune, gate_amplitude, curve_vtune, curve_capacitance, samples=256):
    """Large-signal capacitance of the varactor curve at vtune.

    The gate swings by gate_amplitude about its bias, which moves the
    varactor as vtune - a sin(theta) would. The fundamental of
    i = C(v) dv/dt over that swing gives the describing-function average
    C_eff = (1/pi) * integral of C(vtune - a sin(theta)) cos^2(theta)
    over one period. Outside the measured curve C is held at its ends,
    where the varactor is in strong inversion or depletion.
    """
    theta = (np.arange(samples) + 0.5) * 2 * np.pi / samples
    shape = interpolate.PchipInterpolator(curve_vtune, curve_capacitance)
    volts = np.clip(vtune - gate_amplitude * np.sin(theta), curve_vtune[0], curve_vtune[-1])
    return float(np.mean(shape(volts) * 2 * np.cos(theta) ** 2))


def effective_conductance(vtune, gate_amplitude, curve_vtune, curve_conductance, samples=256):
    """Large-signal loss of the varactor curve at vtune, averaged as effective_capacitance.

    The varactor's loss is its charging current through the channel, which
    follows dv/dt as the capacitive current does, so the same weight applies.
    """
    return effective_capacitance(vtune, gate_amplitude, curve_vtune, curve_conductance, samples)


class Tank:
    """One band of the tank: inductance, capacitance against bank and vtune.

    C(bank, vtune) = C_bank(bank) + C_eff(vtune, a) + C_offset, with C_eff
    the large-signal average of the varactor curve at gate amplitude a,
    and losses G(bank, vtune) = G_bank(bank) + G_varactor(vtune).
    """

    def __init__(self, inductance, curve_vtune, curve_capacitance, curve_conductance,
                 bank_capacitance, bank_conductance, gate_ratio=1.0, offset=0.0):
        self.inductance        = float(inductance)
        self.curve_vtune       = np.asarray(curve_vtune, dtype=float)
        self.curve_capacitance = np.asarray(curve_capacitance, dtype=float)
        self.curve_conductance = np.asarray(curve_conductance, dtype=float)
        self.bank_capacitance  = np.asarray(bank_capacitance, dtype=float)
        self.bank_conductance  = np.asarray(bank_conductance, dtype=float)
        self.gate_ratio        = float(gate_ratio)
        self.offset            = float(offset)

        if self.inductance <= 0:
            raise ModelError("tank inductance must be positive")
        if len(self.curve_vtune) < 4 or np.any(np.diff(self.curve_vtune) <= 0):
            raise ModelError("the varactor curve needs four or more rising vtune points")
        if not (self.curve_vtune.shape == self.curve_capacitance.shape
                == self.curve_conductance.shape):
            raise ModelError("the varactor curve's columns differ in length")
        if len(self.bank_capacitance) != 8 or len(self.bank_conductance) != 8:
            raise ModelError("the bank needs eight codes")
        finite("the tank", self.curve_capacitance, self.curve_conductance,
               self.bank_capacitance, self.bank_conductance, self.gate_ratio, self.offset)

    def capacitance(self, bank, vtune, swing):
        gate = self.gate_ratio * swing / 2
        varactor = effective_capacitance(vtune, gate, self.curve_vtune, self.curve_capacitance)
        return self.bank_capacitance[bank] + varactor + self.offset

    def frequency(self, bank, vtune, swing):
        return tank_frequency(self.inductance, self.capacitance(bank, vtune, swing))

    def conductance(self, bank, vtune):
        curve = np.interp(vtune, self.curve_vtune, self.curve_conductance)
        return self.bank_conductance[bank] + curve

    def oscillating_conductance(self, bank, vtune, swing):
        """Loss with the varactor averaged over the gate swing, as its capacitance is."""
        gate = self.gate_ratio * swing / 2
        varactor = effective_conductance(vtune, gate, self.curve_vtune, self.curve_conductance)
        return self.bank_conductance[bank] + varactor

    def resistance(self, bank, vtune):
        return 1.0 / self.conductance(bank, vtune)

    def quality(self, bank, vtune, swing):
        return tank_q(self.resistance(bank, vtune), self.inductance,
                      self.frequency(bank, vtune, swing))

    def vtune_for(self, bank, frequency, swing, low, high):
        """vtune in [low, high] at which the tank reaches frequency, None if it does not."""
        def miss(vtune):
            return self.frequency(bank, vtune, swing) - frequency
        below, above = miss(low), miss(high)
        if below > 0 or above < 0:
            return None
        return optimize.brentq(miss, low, high, xtol=1e-5)

    def calibrated(self, bank, vtune, swing, measured_frequency):
        """Copy whose offset makes the tank run at measured_frequency there."""
        measured = tank_capacitance(self.inductance, measured_frequency)
        offset = self.offset + measured - self.capacitance(bank, vtune, swing)
        return Tank(self.inductance, self.curve_vtune, self.curve_capacitance,
                    self.curve_conductance, self.bank_capacitance, self.bank_conductance,
                    self.gate_ratio, offset)


# ------------------------------------------------------------------------------
# Band and bank overlap
# ------------------------------------------------------------------------------
# Codes run from band 0, bank 7 (lowest) to band 1, bank 0 (highest). Each
# code covers f(vtune low) to f(vtune high); the overlap of a code with the
# next one up is the top of the lower code less the bottom of the upper one.

def code_order():
    return [(band, bank) for band in (0, 1) for bank in reversed(range(8))]


def code_ranges(tanks, swing, vtune_low, vtune_high):
    ranges = {}
    for band, bank in code_order():
        tank = tanks[band]
        ranges[(band, bank)] = (tank.frequency(bank, vtune_low, swing),
                                tank.frequency(bank, vtune_high, swing))
    return ranges


def overlaps(ranges, order=None):
    """Overlap in Hz of each code with the next one up, in code order."""
    order = code_order() if order is None else order
    if len(order) < 2:
        raise ModelError(f"{len(order)} codes, no pair to overlap")
    missing = [code for code in order if code not in ranges]
    if missing:
        raise ModelError(f"no range for codes {missing}")
    for code in order:
        low, high = ranges[code]
        finite(f"the range of code {code}", low, high)
        if high <= low:
            raise ModelError(f"code {code} does not rise with vtune")
    return [(lower, upper, ranges[lower][1] - ranges[upper][0])
            for lower, upper in zip(order[:-1], order[1:])]


# The specification's range of the fundamental. The lowest usable code must
# start below its bottom and the highest end above its top, so each end of the
# range counts as a neighbour, named RANGE_END.
SPAN_HZ   = (21.0e9, 27.0e9)
RANGE_END = (-1, -1)


def least_overlap(ranges, order=None, span=None):
    """Least overlap in Hz, with the ends of span as neighbours where span is given."""
    pairs = overlaps(ranges, order)
    if span is not None:
        order = code_order() if order is None else order
        bottom, top = span
        pairs = ([(RANGE_END, order[0], bottom - ranges[order[0]][0])] + pairs
                 + [(order[-1], RANGE_END, ranges[order[-1]][1] - top)])
    return min(pairs, key=lambda item: item[2])


# ------------------------------------------------------------------------------
# Tail current, swing and usable codes
# ------------------------------------------------------------------------------
# The search keeps the largest code whose swing stays at or below the target,
# so it ends at the integer part of the needed code, the real code at which
# the DAC gives the current that the tank needs. A code ending at 0 or 31 is
# railed. A band and bank code is usable where the needed code lies from 1
# to 30 over the whole vtune range, which leaves one code below full scale.

DAC_CODES   = 32
USABLE_LOW  = 1.0
USABLE_HIGH = 30.0


class Dac:
    """Tail current of one band against the 5-bit code, code 0 carrying none."""

    def __init__(self, currents):
        self.currents = np.asarray(currents, dtype=float)
        if self.currents.shape != (DAC_CODES,):
            raise ModelError(f"the DAC needs {DAC_CODES} currents, not {self.currents.shape}")
        finite("the DAC currents", self.currents)
        if self.currents[0] < 0 or np.any(np.diff(self.currents) <= 0):
            raise ModelError("the DAC current does not rise with the code")

    def current(self, code):
        if code != int(code) or not 0 <= code < DAC_CODES:
            raise ModelError(f"{code} is not a 5-bit code")
        return float(self.currents[int(code)])

    def code_for(self, current):
        """Real code at which the DAC gives current, linear between codes and past full scale."""
        finite("the tail current", current)
        if current <= 0:
            raise ModelError(f"tail current {current} A is not positive")
        top = self.currents[-1]
        if current <= top:
            return float(np.interp(current, self.currents, np.arange(DAC_CODES)))
        return DAC_CODES - 1 + (current - top) / (top - self.currents[-2])


class Drive:
    """Differential swing of one band against tail current, tank loss and frequency.

    V = a (I/G)^b (f/f_ref)^c. I/G sets the swing while the tails limit it,
    and b falls below 1 as the swing grows and the pair saturates, so a law
    holds only near the swing it was set at. c takes up what the AC loss
    misses: at one code and bank the swing rises toward the top of vtune
    faster than the AC loss falls (note on the model).
    """

    def __init__(self, scale, exponent, frequency_exponent=0.0, reference=1.0):
        self.scale              = float(scale)
        self.exponent           = float(exponent)
        self.frequency_exponent = float(frequency_exponent)
        self.reference          = float(reference)
        finite("the drive law", self.scale, self.exponent, self.frequency_exponent,
               self.reference)
        if self.scale <= 0 or self.exponent <= 0 or self.reference <= 0:
            raise ModelError(f"the swing must rise with the tail current "
                             f"(scale {self.scale:.4g}, exponent {self.exponent:.4g})")

    @classmethod
    def through(cls, currents, conductances, swings, frequencies, exponent, least_spread=0.02):
        """Law of the given exponent through runs.

        With runs over least_spread or more of frequency, the scale and the
        frequency exponent are a least-squares fit of ln V - b ln(I/G)
        against ln f; otherwise the frequency exponent is 0 and the scale is
        the geometric mean of the runs' V (I/G)^-b.
        """
        drive = np.asarray(currents, dtype=float) / np.asarray(conductances, dtype=float)
        swings = np.asarray(swings, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if not drive.shape == swings.shape == frequencies.shape or len(drive) < 1:
            raise ModelError("the drive law needs one run or more")
        finite("the drive runs", drive, swings, frequencies, exponent)
        if (np.any(drive <= 0) or np.any(swings <= 0) or np.any(frequencies <= 0)
                or exponent <= 0):
            raise ModelError("the drive law needs positive currents, conductances, swings, "
                             "frequencies and exponent")
        reference = float(np.exp(np.mean(np.log(frequencies))))
        level = np.log(swings) - exponent * np.log(drive)
        if frequencies.max() / frequencies.min() < 1 + least_spread:
            return cls(np.exp(np.mean(level)), exponent, 0.0, reference)
        slope, intercept = np.polyfit(np.log(frequencies / reference), level, 1)
        return cls(np.exp(intercept), exponent, slope, reference)

    def swing(self, current, conductance, frequency):
        return (self.scale * (current / conductance) ** self.exponent
                * (frequency / self.reference) ** self.frequency_exponent)

    def current_for(self, swing, conductance, frequency):
        frequency_share = (frequency / self.reference) ** self.frequency_exponent
        return conductance * (swing / (self.scale * frequency_share)) ** (1 / self.exponent)


def secant_exponent(first, second, least_spread=0.02):
    """d ln V / d ln(I/G) between two runs, each (current, conductance, swing)."""
    (current_a, conductance_a, swing_a), (current_b, conductance_b, swing_b) = first, second
    finite("the runs of the exponent", current_a, conductance_a, swing_a,
           current_b, conductance_b, swing_b)
    if min(current_a, conductance_a, swing_a, current_b, conductance_b, swing_b) <= 0:
        raise ModelError("the runs of the exponent need positive values")
    ratio = (current_b / conductance_b) / (current_a / conductance_a)
    if abs(np.log(ratio)) < np.log(1 + least_spread):
        raise ModelError(f"the runs of the exponent differ by {100 * (ratio - 1):.1f} % in I/G, "
                         f"less than {100 * least_spread:.0f} %")
    exponent = np.log(swing_b / swing_a) / np.log(ratio)
    if exponent <= 0:
        raise ModelError(f"the swing falls as the tail current rises (exponent {exponent:.3f})")
    return float(exponent)


def search_code(needed):
    """Code at which a search for a needed code ends, held to the DAC's range."""
    return int(np.clip(np.floor(needed), 0, DAC_CODES - 1))


def is_usable(needed_codes):
    needed_codes = np.asarray(needed_codes, dtype=float)
    finite("the needed codes", needed_codes)
    return bool(needed_codes.min() >= USABLE_LOW and needed_codes.max() <= USABLE_HIGH)


def needed_codes(tank, dac, drive, bank, swing, vtunes):
    """Needed code of one band and bank at each vtune."""
    return np.array([dac.code_for(drive.current_for(
        swing, tank.oscillating_conductance(bank, vtune, swing),
        tank.frequency(bank, vtune, swing))) for vtune in vtunes])


def tank_swing(tank, drive, bank, vtune, current, start, steps=50, tolerance=1e-6):
    """Swing that the drive law gives at a tail current, with the tank's loss and
    frequency at that swing."""
    swing = float(start)
    for _ in range(steps):
        following = drive.swing(current, tank.oscillating_conductance(bank, vtune, swing),
                                tank.frequency(bank, vtune, swing))
        if abs(following - swing) <= tolerance * swing:
            return following
        swing = following
    raise ModelError(f"the swing of bank {bank} at vtune {vtune:.3f} V does not settle")


def usable_order(usable):
    """Usable codes from the lowest to the highest, as code_order runs."""
    return [code for code in code_order() if usable[code]]


def binary_search(swing_at, target, bits=5):
    """Largest code whose swing stays at or below target, decided from the MSB."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if swing_at(trial) <= target:
            code = trial
    return code


# ------------------------------------------------------------------------------
# Tank end waveforms
# ------------------------------------------------------------------------------
# Zhang et al., Section III-B, equation (2): four ends a quarter period apart,
# I leading Q. Here each end also carries the harmonics that the oscillator
# puts on it, as amplitude and phase against its fundamental, and Q may be
# off in amplitude and phase (Section III-C).

class Ends:
    """Waveform of the four tank ends over one period of the fundamental."""

    def __init__(self, dc, amplitude, harmonics=(), q_ratio=1.0, iq_error_deg=0.0):
        self.dc           = float(dc)
        self.amplitude    = float(amplitude)
        self.harmonics    = tuple((int(order), float(ratio), float(phase))
                                  for order, ratio, phase in harmonics)
        self.q_ratio      = float(q_ratio)
        self.iq_error_deg = float(iq_error_deg)
        finite("the end waveform", self.dc, self.amplitude, self.q_ratio, self.iq_error_deg)
        if self.amplitude <= 0 or self.q_ratio <= 0:
            raise ModelError("end amplitudes must be positive")
        if any(order < 2 for order, _, _ in self.harmonics):
            raise ModelError("end harmonics start at the second")

    def swing(self, theta):
        """End voltage less dc, one volt of fundamental, at phase theta."""
        wave = np.cos(theta)
        for order, ratio, phase in self.harmonics:
            wave = wave + ratio * np.cos(order * theta + np.radians(phase))
        return wave

    def voltages(self, theta):
        """ip, in, qp, qn at theta, Q lagging I by 90 degrees plus the error."""
        lag = np.pi / 2 + np.radians(self.iq_error_deg)
        i_amplitude = self.amplitude
        q_amplitude = self.amplitude * self.q_ratio
        return {
            "ip": self.dc + i_amplitude * self.swing(theta),
            "in": self.dc + i_amplitude * self.swing(theta - np.pi),
            "qp": self.dc + q_amplitude * self.swing(theta - lag),
            "qn": self.dc + q_amplitude * self.swing(theta - lag - np.pi),
        }


# drain and gate of each coupling device, ring order ip, qp, in, qn
RING = (("ip", "qp"), ("qp", "in"), ("in", "qn"), ("qn", "ip"))


# ------------------------------------------------------------------------------
# Coupling devices
# ------------------------------------------------------------------------------
# A device law returns the drain-to-source current of one coupling device
# from its gate, drain and source voltages (bulk at ground).

class IdealSwitch:
    """Zhang et al., Section III-B: on with conductance 1/(R_S + R_ON) while
    the gate is above the ends' dc level, off otherwise."""

    def __init__(self, source_ohms, on_ohms, threshold):
        if source_ohms + on_ohms <= 0:
            raise ModelError("the switch path needs a positive resistance")
        self.conductance = 1.0 / (source_ohms + on_ohms)
        self.threshold   = float(threshold)

    def __call__(self, gate, drain, source):
        return self.conductance * (drain - source) * (gate > self.threshold)


class ChannelTable:
    """Drain-to-source current of a coupling device from a DC sweep.

    current[s, g, d] is the current at source_volts[s], gate_volts[g] and
    drain_volts[d], interpolated by cubic splines.
    """

    def __init__(self, source_volts, gate_volts, drain_volts, current):
        axes = [np.asarray(axis, dtype=float) for axis in (source_volts, gate_volts, drain_volts)]
        current = np.asarray(current, dtype=float)
        if current.shape != tuple(len(axis) for axis in axes):
            raise ModelError(f"channel table of shape {current.shape} does not match its axes")
        for name, axis in zip(("source", "gate", "drain"), axes):
            if len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"the {name} axis needs four or more rising points")
        finite("the channel table", current)
        self.axes = axes
        self.table = interpolate.RegularGridInterpolator(axes, current, method="cubic")

    def __call__(self, gate, drain, source):
        gate, drain, source = np.broadcast_arrays(gate, drain, source)
        for name, value, axis in zip(("source", "gate", "drain"), (source, gate, drain), self.axes):
            if value.min() < axis[0] - 1e-9 or value.max() > axis[-1] + 1e-9:
                raise ModelError(f"{name} voltage {value.min():.3f} to {value.max():.3f} V "
                                 f"leaves the channel table ({axis[0]:.3f} to {axis[-1]:.3f} V)")
        points = np.stack([source.ravel(), gate.ravel(), drain.ravel()], axis=-1)
        return self.table(points).reshape(gate.shape)


# ------------------------------------------------------------------------------
# Combining network
# ------------------------------------------------------------------------------
# The network from the four coupling sources to the load, as seen at the
# sources driven together: impedance to ground and transfer to the load.

class ResistiveLoad:
    """The load of Section III-B: R_L on the combining node, nothing else."""

    def __init__(self, ohms=LOAD_OHMS):
        self.ohms = float(ohms)

    def impedance(self, frequency):
        return np.full(np.shape(frequency), self.ohms, dtype=complex)

    def transfer(self, frequency):
        return np.ones(np.shape(frequency), dtype=complex)


class NetworkTable:
    """Combining network from an AC run: Z at the sources and V(out)/V(source)."""

    def __init__(self, frequency, impedance, transfer, load_ohms=LOAD_OHMS):
        self.frequency = np.asarray(frequency, dtype=float)
        self.impedance_table = np.asarray(impedance, dtype=complex)
        self.transfer_table = np.asarray(transfer, dtype=complex)
        self.ohms = float(load_ohms)
        if not (self.frequency.shape == self.impedance_table.shape == self.transfer_table.shape):
            raise ModelError("the network table's columns differ in length")
        if len(self.frequency) < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("the network table needs rising frequencies")
        finite("the network table", self.impedance_table, self.transfer_table)

    def _at(self, table, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if frequency.min() < self.frequency[0] or frequency.max() > self.frequency[-1]:
            raise ModelError(f"{frequency.min() / 1e9:.1f} to {frequency.max() / 1e9:.1f} GHz "
                             f"leaves the network table ({self.frequency[0] / 1e9:.1f} to "
                             f"{self.frequency[-1] / 1e9:.1f} GHz)")
        return (np.interp(frequency, self.frequency, table.real)
                + 1j * np.interp(frequency, self.frequency, table.imag))

    def impedance(self, frequency):
        return self._at(self.impedance_table, frequency)

    def transfer(self, frequency):
        return self._at(self.transfer_table, frequency)


# ------------------------------------------------------------------------------
# Switch mixing
# ------------------------------------------------------------------------------
# Zhang et al., Section III-B. Each coupling device passes
# i_k = I(v_gate, v_drain, v_source) from its tank end to the combining
# network, and the sum of the four is a Norton source at the sources. The
# node settles where the channels carry no DC current, because nothing else
# feeds it. Held there, the sum gives the short-circuit current I_n of each
# harmonic n, and the channels' mean conductance G0 = -d(sum i_k)/dv_source
# shunts it:
#
#     V_source(n) = I_n / (G0 + 1/Z(n f)),   V_load(n) = H(n f) V_source(n)
#
# For ideal switches G0 is 2/(R_S + R_ON), two switches being on at any time,
# and with Z = R_L, H = 1 this is equation (4) exactly.

def phase_grid(samples=SAMPLES):
    # Half a step off zero, so that no sample falls on an ideal switch's edge
    return (np.arange(samples) + 0.5) * 2 * np.pi / samples


def ring_current(law, ends, source, theta):
    volts = ends.voltages(theta)
    return sum(law(volts[gate], volts[drain], source) for drain, gate in RING)


def self_bias(law, ends, low, high, samples=SAMPLES):
    """Source voltage at which the four channels carry no mean current."""
    theta = phase_grid(samples)

    def mean_current(source):
        return float(np.mean(ring_current(law, ends, source, theta)))

    at_low, at_high = mean_current(low), mean_current(high)
    if at_low == 0:
        return low
    if np.sign(at_low) == np.sign(at_high):
        raise ModelError(f"no self-bias between {low:.3f} and {high:.3f} V "
                         f"(mean currents {at_low:.3e} and {at_high:.3e} A)")
    return optimize.brentq(mean_current, low, high, xtol=1e-6)


def norton(law, ends, source, orders=ORDERS, samples=SAMPLES, step=2e-3):
    """Short-circuit current phasors of the ring at each order, and G0."""
    theta = phase_grid(samples)
    current = ring_current(law, ends, source, theta)
    phasors = {order: 2 * np.mean(current * np.exp(-1j * order * theta)) for order in orders}
    slope = (ring_current(law, ends, source + step, theta)
             - ring_current(law, ends, source - step, theta)) / (2 * step)
    conductance = -float(np.mean(slope))
    if conductance < 0:
        raise ModelError("the channels' mean conductance is negative")
    return phasors, conductance


def coupling_conductance(law, ends, source, samples=SAMPLES):
    """Loss that the coupling devices put across the I tank, in siemens.

    ip is the drain of one device and a gate of another, which draws no
    current in a DC law. The drain current's fundamental in phase with ip is
    a conductance g from each end to AC ground, g/2 across the tank.
    """
    theta = phase_grid(samples)
    volts = ends.voltages(theta)
    drain, gate = RING[0]
    current = law(volts[gate], volts[drain], source)
    current_phasor = 2 * np.mean(current * np.exp(-1j * theta))
    voltage_phasor = 2 * np.mean(volts[drain] * np.exp(-1j * theta))
    return float((current_phasor / voltage_phasor).real / 2)


class Mixing:
    """Harmonics at the load from the ends, the device law and the network."""

    def __init__(self, law, network, bias_range, samples=SAMPLES):
        self.law        = law
        self.network    = network
        self.bias_range = bias_range
        self.samples    = samples

    def solve(self, ends, frequency, orders=ORDERS):
        source = self_bias(self.law, ends, *self.bias_range, samples=self.samples)
        currents, conductance = norton(self.law, ends, source, orders, self.samples)
        result = {"source_v": source, "conductance_s": conductance}
        for order in orders:
            harmonic = order * frequency
            impedance = self.network.impedance(harmonic)
            node = currents[order] / (conductance + 1.0 / impedance)
            load = self.network.transfer(harmonic) * node
            result[f"i{order}_a"] = abs(currents[order])
            result[f"v{order}_v"] = abs(load)
            result[f"p{order}_dbm"] = dbm(abs(load) ** 2 / (2 * self.network.ohms))
        return result


# ------------------------------------------------------------------------------
# Ideal switches in closed form
# ------------------------------------------------------------------------------
# Zhang et al., Section III-B, equations (4) to (8).

def ideal_fourth_power(amplitude, source_ohms, on_ohms, load_ohms=LOAD_OHMS):
    """Equation (5): fourth-harmonic power into R_L."""
    division = load_ohms / (2 * load_ohms + source_ohms + on_ohms)
    return division ** 2 * (16 * np.sqrt(2) / (15 * np.pi)) ** 2 * amplitude ** 2 / load_ohms


def ideal_fourth_power_max(amplitude, source_ohms, on_ohms):
    """Equation (6): equation (5) at R_L = (R_S + R_ON)/2."""
    return (16 * np.sqrt(2) / (15 * np.pi)) ** 2 * amplitude ** 2 / (8 * (source_ohms + on_ohms))


def available_fundamental_power(amplitude, source_ohms):
    """Equation (7): four sources of amplitude A behind R_S."""
    return 4 * amplitude ** 2 / (8 * source_ohms)


def ideal_conversion_efficiency():
    """Equation (8): (8 sqrt(2) / (15 pi))^2, 5.76 %."""
    return (8 * np.sqrt(2) / (15 * np.pi)) ** 2


# ------------------------------------------------------------------------------
# I/Q mismatch with ideal switches
# ------------------------------------------------------------------------------
# Zhang et al., Section III-C, equation (9): the I ends have amplitude
# A - dA and lag by a further dphi, which also shifts the switching of the
# Q ends. Summed as in equation (4), with k = R_L/(2 R_L + R_S + R_ON),
#
#     V_L(x) = k [ -A sin(x) sgn(cos(x - dphi)) + (A - dA) cos(x - dphi) sgn(sin(x)) ]
#
# With u(x) = sin(x) sgn(cos(x)) = sum b_m sin(2mx),
# b_m = (-1)^(m+1) 8m / (pi (4m^2 - 1)), and w(x) = |cos(x)|, whose cos(2mx)
# term is a_m = (-1)^(m+1) 4 / (pi (4m^2 - 1)), harmonic 2m of V_L has the
# phasor
#
#     k { -A [cos(dphi) (-j b_m) + sin(dphi) a_m] exp(-j 2m dphi)
#         + (A - dA) [cos(dphi) (j b_m) + sin(dphi) a_m] (-1)^m }
#
# Without mismatch the odd m (2nd, 6th harmonics) cancel and m = 2 gives
# equation (4).

def ideal_harmonic_phasor(order, amplitude, amplitude_error=0.0, phase_error_rad=0.0,
                          source_ohms=0.0, on_ohms=0.0, load_ohms=LOAD_OHMS):
    if order % 2 or order < 2:
        raise ModelError(f"harmonic {order} is not an even order above zero")
    m = order // 2
    b = (-1) ** (m + 1) * 8 * m / (np.pi * (4 * m * m - 1))
    a = (-1) ** (m + 1) * 4 / (np.pi * (4 * m * m - 1))
    k = load_ohms / (2 * load_ohms + source_ohms + on_ohms)
    cos_error, sin_error = np.cos(phase_error_rad), np.sin(phase_error_rad)
    q_term = (-amplitude * (cos_error * (-1j * b) + sin_error * a)
              * np.exp(-2j * m * phase_error_rad))
    i_term = (amplitude - amplitude_error) * (cos_error * (1j * b) + sin_error * a) * (-1) ** m
    return k * (q_term + i_term)


def ideal_harmonic_dbm(order, amplitude, amplitude_error=0.0, phase_error_rad=0.0,
                       source_ohms=0.0, on_ohms=0.0, load_ohms=LOAD_OHMS):
    phasor = ideal_harmonic_phasor(order, amplitude, amplitude_error, phase_error_rad,
                                   source_ohms, on_ohms, load_ohms)
    return dbm(abs(phasor) ** 2 / (2 * load_ohms))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------
# Leeson's estimate (D. B. Leeson, "A simple model of feedback oscillator
# noise spectrum", Proc. IEEE, 1966):
#
#     L(df) = 10 log10[ 2 F k T / P_s (1 + (f0 / (2 Q df))^2) (1 + f_c / df) ]
#
# with P_s = V^2 / (2 R_p) the power in the tank's losses at differential
# peak V. ngspice has no periodic noise analysis, so F comes from .noise at
# the DC operating point: the noise current density that all sources put
# across the tank, over the tank's own 4kT/R_p. At that point both devices
# of each pair conduct all the time, where in oscillation they switch, so
# F and the figure are estimates, not a periodic-noise result. An ideal
# multiplier by N raises phase noise by 20 log10 N.

def noise_factor(current_density, tank_resistance, temperature_c):
    """Tank-referred noise current density (A^2/Hz) over 4kT/R_p."""
    thermal = 4 * BOLTZMANN * (temperature_c + CELSIUS_0) / tank_resistance
    if current_density <= 0 or not np.isfinite(current_density):
        raise ModelError(f"tank noise density {current_density} A^2/Hz is not positive")
    return current_density / thermal


def leeson_dbc(offset, frequency, quality, signal_power, factor, temperature_c,
               flicker_corner=0.0):
    finite("the Leeson inputs", offset, frequency, quality, signal_power, factor, flicker_corner)
    if min(offset, frequency, quality, signal_power, factor) <= 0 or flicker_corner < 0:
        raise ModelError("Leeson's inputs must be positive")
    kt = BOLTZMANN * (temperature_c + CELSIUS_0)
    spread = 1 + (frequency / (2 * quality * offset)) ** 2
    return 10 * np.log10(2 * factor * kt / signal_power * spread * (1 + flicker_corner / offset))


def multiplied_dbc(phase_noise_dbc, factor):
    return phase_noise_dbc + 20 * np.log10(factor)


def loaded_leeson(offset, frequency, inductance, tank_conductance, coupling_conductance,
                  noise_density, swing, temperature_c, flicker_corner=0.0):
    """Leeson's estimate for the tank loaded by the coupling devices.

    The devices are off at the DC operating point, so .noise leaves out
    their share: they add a loss G_c across the tank and, as channels near
    zero drain-source voltage, its thermal noise 4kT G_c.
    """
    if tank_conductance <= 0 or coupling_conductance < 0:
        raise ModelError("tank and coupling conductances must be positive")
    conductance = tank_conductance + coupling_conductance
    thermal = 4 * BOLTZMANN * (temperature_c + CELSIUS_0)
    factor = noise_factor(noise_density + thermal * coupling_conductance, 1 / conductance,
                          temperature_c)
    quality = tank_q(1 / conductance, inductance, frequency)
    power = swing ** 2 * conductance / 2
    return {"factor": factor, "quality": quality, "power_w": power,
            "coupling_s": coupling_conductance,
            "dbc": leeson_dbc(offset, frequency, quality, power, factor, temperature_c,
                              flicker_corner)}
