# ==============================================================================
# test_model.py   Model equations and bench readers on known answers
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from analysis import model
from analysis.harmonics import MeasureError
from analysis.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2

# Equations are those of Zhang et al., "85-to-127 GHz CMOS Signal Generation
# Using a Quadrature VCO With Passive Coupling and Broadband Harmonic
# Combining for Rotational Spectroscopy", Sections III-B and III-C.
#
# Equation (5) by hand: A = 0.5 V, R_S + R_ON = 100 ohm, R_L = 50 ohm, so
# V4 = 32 * 0.25 * 0.5 / (15 pi) = 84.88 mV and P4 = V4^2 / 100 ohm = 72.05 uW.
HAND_P4_DBM = -11.4236


def ideal_mixing(source_ohms=80.0, on_ohms=20.0, load_ohms=50.0):
    law = model.IdealSwitch(source_ohms, on_ohms, VDD)
    return model.Mixing(law, model.ResistiveLoad(load_ohms), (VDD - 0.7, VDD + 0.7))


def square_law(gate, drain, source, threshold=0.35, beta=0.02):
    """Symmetric square-law channel, no body effect."""
    forward = np.maximum(gate - source - threshold, 0.0) ** 2
    reverse = np.maximum(gate - drain - threshold, 0.0) ** 2
    return beta * (forward - reverse)


def equation_nine(amplitude, amplitude_error, phase_error, samples=1 << 16):
    """Harmonics of the sum of V1 to V4 of equation (9), square waves sampled directly."""
    x = (np.arange(samples) + 0.5) * 2 * np.pi / samples

    def square(y):
        return (np.sin(y) > 0).astype(float)

    low = amplitude - amplitude_error
    total = (amplitude * np.sin(x) * square(x - np.pi / 2 - phase_error)
             + low * np.sin(x - np.pi / 2 - phase_error) * square(x - np.pi)
             + amplitude * np.sin(x - np.pi) * square(x - 3 * np.pi / 2 - phase_error)
             + low * np.sin(x - 3 * np.pi / 2 - phase_error) * square(x))
    return {order: 2 * np.mean(total * np.exp(-1j * order * x)) for order in (2, 4, 6)}


# ------------------------------------------------------------------------------
# Switch mixing, ideal switches
# ------------------------------------------------------------------------------

def test_equation_five_by_hand():
    assert model.dbm(model.ideal_fourth_power(0.5, 80.0, 20.0, 50.0)) == pytest.approx(
        HAND_P4_DBM, abs=1e-3)


def test_switch_engine_meets_equation_five():
    result = ideal_mixing().solve(model.Ends(VDD, 0.5), 24e9)
    assert result["p4_dbm"] == pytest.approx(HAND_P4_DBM, abs=0.01)
    assert result["source_v"] == pytest.approx(VDD, abs=1e-4)
    assert result["conductance_s"] == pytest.approx(2 / 100.0, rel=1e-6)


def test_switch_engine_doubles_with_the_swing():
    mixing = ideal_mixing()
    single = mixing.solve(model.Ends(VDD, 0.25), 24e9)["p4_dbm"]
    double = mixing.solve(model.Ends(VDD, 0.5), 24e9)["p4_dbm"]
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.01)
    assert double == pytest.approx(HAND_P4_DBM, abs=0.01)


def test_conversion_efficiency_of_equation_eight():
    efficiency = model.ideal_conversion_efficiency()
    assert efficiency == pytest.approx(0.0576, abs=5e-5)
    assert -10 * np.log10(efficiency) == pytest.approx(12.4, abs=0.05)
    ratio = (model.ideal_fourth_power_max(0.5, 100.0, 0.0)
             / model.available_fundamental_power(0.5, 100.0))
    assert ratio == pytest.approx(efficiency, rel=1e-9)


def test_equation_six_is_the_best_load():
    loads = np.linspace(10.0, 200.0, 1901)
    powers = [model.ideal_fourth_power(0.5, 80.0, 20.0, load) for load in loads]
    assert loads[int(np.argmax(powers))] == pytest.approx(50.0, abs=0.1)
    assert max(powers) == pytest.approx(model.ideal_fourth_power_max(0.5, 80.0, 20.0), rel=1e-6)


def test_fourth_harmonic_phase_follows_the_sense():
    # Equation (4): V_L = -(32 k A / 15 pi) cos(4wt + pi/2), a phasor of -j
    expected = -1j * 32 * 0.25 * 0.5 / (15 * np.pi)
    assert model.ideal_harmonic_phasor(4, 0.5, 0, 0, 80.0, 20.0) == pytest.approx(expected)

    law = model.IdealSwitch(80.0, 20.0, VDD)
    leading, _ = model.norton(law, model.Ends(VDD, 0.5), VDD)
    reversed_sense, _ = model.norton(law, model.Ends(VDD, 0.5, iq_error_deg=180.0), VDD)
    assert np.degrees(np.angle(leading[4])) == pytest.approx(-90.0, abs=0.01)
    assert np.degrees(np.angle(reversed_sense[4])) == pytest.approx(90.0, abs=0.01)


# ------------------------------------------------------------------------------
# I/Q mismatch
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mixing", [ideal_mixing(), model.Mixing(square_law, model.ResistiveLoad(),
                                                                  (0.4, 1.3))])
def test_perfect_quadrature_leaks_nothing(mixing):
    ends = model.Ends(VDD, 0.6, ((2, 0.04, 110.0), (3, 0.03, 200.0)))
    result = mixing.solve(ends, 24e9)
    assert result["p4_dbm"] > -30
    assert result["p2_dbm"] < -200
    assert result["p6_dbm"] < -200


def test_amplitude_mismatch_by_hand():
    # 2nd against 4th: |b_1| dA / (|b_2| (2A - dA)) = (8/3)/(16/15) * 0.06/1.94
    expected = 20 * np.log10(0.4 * 1.94 / 0.06)
    fourth = model.ideal_harmonic_dbm(4, 1.0, 0.06)
    second = model.ideal_harmonic_dbm(2, 1.0, 0.06)
    assert fourth - second == pytest.approx(expected, abs=1e-6)
    assert fourth - second == pytest.approx(22.23, abs=0.01)


@pytest.mark.parametrize("amplitude_error, phase_deg", [(0.06, 0.0), (0.0, 2.0), (0.03, -3.0)])
def test_closed_form_meets_equation_nine(amplitude_error, phase_deg):
    direct = equation_nine(1.0, amplitude_error, np.radians(phase_deg))
    for order, phasor in direct.items():
        closed = model.ideal_harmonic_phasor(order, 1.0, amplitude_error, np.radians(phase_deg),
                                             0.0, 0.0, 50.0)
        assert 2 * closed == pytest.approx(phasor, abs=2e-4)


def test_switch_engine_meets_the_amplitude_mismatch():
    amplitude, error = 0.6, 0.036
    ends = model.Ends(VDD, amplitude - error, q_ratio=amplitude / (amplitude - error))
    result = ideal_mixing().solve(ends, 24e9)
    for order in (2, 4, 6):
        closed = model.ideal_harmonic_dbm(order, amplitude, error, 0.0, 80.0, 20.0, 50.0)
        assert result[f"p{order}_dbm"] == pytest.approx(closed, abs=0.02)


def test_switch_engine_near_the_phase_mismatch():
    # The engine lets the node move off the ends' dc level when the switching
    # is skewed, which equation (9) leaves out, so the 2nd differs slightly.
    ends = model.Ends(VDD, 0.6, iq_error_deg=-2.0)
    result = ideal_mixing().solve(ends, 24e9)
    for order, tolerance in ((2, 0.3), (4, 0.01), (6, 0.3)):
        closed = model.ideal_harmonic_dbm(order, 0.6, 0.0, np.radians(2.0), 80.0, 20.0, 50.0)
        assert result[f"p{order}_dbm"] == pytest.approx(closed, abs=tolerance)


def test_smaller_i_lowers_the_fourth():
    larger = model.ideal_harmonic_dbm(4, 1.0, -0.2)
    smaller = model.ideal_harmonic_dbm(4, 1.0, 0.2)
    assert larger - smaller == pytest.approx(20 * np.log10(2.2 / 1.8), abs=1e-6)


# ------------------------------------------------------------------------------
# Switch mixing, channel law and network
# ------------------------------------------------------------------------------

def test_square_law_settles_below_the_ends():
    ends = model.Ends(VDD, 0.6)
    source = model.self_bias(square_law, ends, 0.4, 1.3)
    theta = model.phase_grid()
    assert source < VDD - 0.1
    assert abs(np.mean(model.ring_current(square_law, ends, source, theta))) < 1e-9


def test_channel_table_interpolates_and_refuses_to_extrapolate():
    axis = np.linspace(0.2, 2.2, 21)
    source, gate, drain = np.meshgrid(axis, axis, axis, indexing="ij")
    table = model.ChannelTable(axis, axis, axis, 0.01 * (drain - source) * gate)
    assert table(1.5, 1.3, 1.0) == pytest.approx(0.01 * 0.3 * 1.5, rel=1e-4)
    with pytest.raises(ModelError):
        table(2.5, 1.3, 1.0)


@pytest.mark.parametrize("shape", [(21, 21, 20), (21, 20, 21)])
def test_channel_table_refuses_a_wrong_shape(shape):
    axis = np.linspace(0.2, 2.2, 21)
    with pytest.raises(ModelError):
        model.ChannelTable(axis, axis, axis, np.zeros(shape))


def test_channel_table_refuses_nan():
    axis = np.linspace(0.2, 2.2, 21)
    current = np.zeros((21, 21, 21))
    current[3, 4, 5] = np.nan
    with pytest.raises(ModelError):
        model.ChannelTable(axis, axis, axis, current)


def test_network_table_interpolates_and_refuses_gaps():
    frequency = np.array([40e9, 100e9, 160e9])
    table = model.NetworkTable(frequency, np.array([10, 20 + 10j, 30]), np.array([1, 0.5j, 0.2]))
    assert table.impedance(70e9) == pytest.approx(15 + 5j)
    with pytest.raises(ModelError):
        table.impedance(170e9)
    with pytest.raises(ModelError):
        model.NetworkTable(frequency, np.array([10, np.nan, 30]), np.ones(3))
    with pytest.raises(ModelError):
        model.NetworkTable(frequency[::-1], np.ones(3), np.ones(3))


def test_network_divides_the_norton_current():
    # One harmonic through Z = R_L in parallel with G0, then H = 0.5
    frequency = np.array([40e9, 200e9])
    halved = model.NetworkTable(frequency, np.full(2, 50.0 + 0j), np.full(2, 0.5 + 0j))
    mixing = model.Mixing(model.IdealSwitch(80.0, 20.0, VDD), halved, (VDD - 0.7, VDD + 0.7))
    result = mixing.solve(model.Ends(VDD, 0.5), 24e9)
    assert result["p4_dbm"] == pytest.approx(HAND_P4_DBM - 20 * np.log10(2), abs=0.01)


def test_coupling_conductance_of_a_resistor():
    # A law that is a plain 100 ohm resistor draws A/100 in phase from each end
    def resistor(gate, drain, source):
        return (drain - source) / 100.0
    assert model.coupling_conductance(resistor, model.Ends(VDD, 0.6), VDD) == pytest.approx(
        0.5 / 100.0, rel=1e-9)


def test_ends_refuse_bad_values():
    with pytest.raises(ModelError):
        model.Ends(VDD, -0.5)
    with pytest.raises(ModelError):
        model.Ends(VDD, 0.5, q_ratio=np.nan)
    with pytest.raises(ModelError):
        model.Ends(VDD, 0.5, ((1, 0.1, 0.0),))


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def tank_admittance(frequency, inductance=400e-12, capacitance=100e-15, conductance=2e-3):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(16e9, 34e9, 37)
    admittance = tank_admittance(frequency)
    f0, capacitance, inductance, conductance = model.resonance(frequency, admittance)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(400e-12 * 100e-15)), rel=1e-9)
    assert capacitance == pytest.approx(100e-15, rel=1e-9)
    assert inductance == pytest.approx(400e-12, rel=1e-9)
    assert conductance == pytest.approx(2e-3, rel=1e-9)


def test_resonance_refuses_missing_or_garbled_sweeps():
    frequency = np.linspace(16e9, 20e9, 9)
    with pytest.raises(ModelError):
        model.resonance(frequency, tank_admittance(frequency))
    frequency = np.linspace(16e9, 34e9, 37)
    admittance = tank_admittance(frequency)
    admittance[5] = np.nan
    with pytest.raises(ModelError):
        model.resonance(frequency, admittance)
    with pytest.raises(ModelError):
        model.resonance(frequency[:-1], tank_admittance(frequency))


def test_effective_capacitance_of_known_curves():
    volts = np.linspace(0.0, 1.2, 25)
    flat = np.full(25, 50e-15)
    assert model.effective_capacitance(0.6, 0.5, volts, flat) == pytest.approx(50e-15, rel=1e-9)
    line = 50e-15 + 20e-15 * volts
    assert model.effective_capacitance(0.6, 0.5, volts, line) == pytest.approx(
        50e-15 + 20e-15 * 0.6, rel=1e-6)
    # a step at mid-range, read at mid-range, averages its two levels
    step = np.where(volts < 0.6, 60e-15, 40e-15)
    assert model.effective_capacitance(0.6, 0.5, volts, step) == pytest.approx(50e-15, rel=0.02)


def synthetic_tank(offset=0.0):
    volts = np.linspace(0.0, 1.2, 25)
    varactor = 100e-15 - 20e-15 * volts
    banks = 4e-15 * np.arange(8)
    return model.Tank(400e-12, volts, varactor, np.full(25, 2e-3), banks, np.zeros(8),
                      gate_ratio=0.9, offset=offset)


def test_tank_tunes_up_with_vtune_and_down_with_bank():
    tank = synthetic_tank()
    assert tank.frequency(0, 1.05, 1.3) > tank.frequency(0, 0.15, 1.3)
    assert tank.frequency(7, 0.6, 1.3) < tank.frequency(0, 0.6, 1.3)
    expected = model.tank_frequency(400e-12, 100e-15 - 20e-15 * 0.6 + 12e-15)
    assert tank.frequency(3, 0.6, 1.3) == pytest.approx(expected, rel=1e-6)


def test_tank_calibration_and_vtune_search():
    tank = synthetic_tank()
    measured = 0.99 * tank.frequency(2, 0.6, 1.3)
    calibrated = tank.calibrated(2, 0.6, 1.3, measured)
    assert calibrated.frequency(2, 0.6, 1.3) == pytest.approx(measured, rel=1e-9)
    assert calibrated.offset > 0
    target = tank.frequency(1, 0.8, 1.3)
    assert tank.vtune_for(1, target, 1.3, 0.15, 1.05) == pytest.approx(0.8, abs=1e-4)
    assert tank.vtune_for(1, 2 * target, 1.3, 0.15, 1.05) is None


def test_tank_refuses_a_short_bank():
    volts = np.linspace(0.0, 1.2, 25)
    with pytest.raises(ModelError):
        model.Tank(400e-12, volts, np.full(25, 1e-13), np.full(25, 2e-3), np.zeros(7), np.zeros(7))


# ------------------------------------------------------------------------------
# Band and bank overlap
# ------------------------------------------------------------------------------

def ladder(gap_after=None, gap=0.1e9):
    """Sixteen codes 0.4 GHz apart, each 0.6 GHz wide; one gap if asked."""
    ranges = {}
    start = 20e9
    for position, code in enumerate(model.code_order()):
        ranges[code] = (start, start + 0.6e9)
        start += 0.4e9
        if position == gap_after:
            start += 0.2e9 + gap
    return ranges


def test_overlap_of_a_ladder():
    lower, upper, least = model.least_overlap(ladder())
    assert least == pytest.approx(0.2e9)


def test_overlap_turns_negative_at_a_gap():
    lower, upper, least = model.least_overlap(ladder(gap_after=7))
    assert least == pytest.approx(-0.1e9)
    assert lower == (0, 0) and upper == (1, 7)


def test_overlap_refuses_missing_or_falling_codes():
    ranges = ladder()
    del ranges[(1, 3)]
    with pytest.raises(ModelError):
        model.overlaps(ranges)
    ranges = ladder()
    ranges[(0, 4)] = (22e9, 21e9)
    with pytest.raises(ModelError):
        model.overlaps(ranges)


def test_overlap_skips_a_code_that_is_not_usable():
    # without (0, 2) the codes on either side meet 0.8 GHz apart, 0.2 GHz short
    usable = {code: True for code in model.code_order()}
    usable[(0, 2)] = False
    order = model.usable_order(usable)
    assert (0, 2) not in order and len(order) == 15
    lower, upper, least = model.least_overlap(ladder(), order)
    assert least == pytest.approx(-0.2e9)
    assert lower == (0, 3) and upper == (0, 1)


def test_overlap_refuses_fewer_than_two_codes():
    usable = {code: code == (1, 0) for code in model.code_order()}
    with pytest.raises(ModelError):
        model.least_overlap(ladder(), model.usable_order(usable))


# ------------------------------------------------------------------------------
# Tail DAC, drive law and usable codes
# ------------------------------------------------------------------------------

def linear_dac(lsb=0.5e-3):
    return model.Dac(lsb * np.arange(32))


def test_oscillating_loss_averages_the_varactor_curve():
    volts = np.linspace(0.0, 1.2, 25)
    # loss falls linearly with vtune, so the average over a symmetric swing is the middle value
    lossy = model.Tank(400e-12, volts, np.full(25, 80e-15), 3e-3 - 1e-3 * volts, np.zeros(8),
                       0.5e-3 * np.arange(8), gate_ratio=0.9)
    assert lossy.oscillating_conductance(2, 0.6, 1.3) == pytest.approx(1e-3 + 3e-3 - 0.6e-3,
                                                                       rel=1e-6)
    assert lossy.oscillating_conductance(2, 0.6, 0.0) == pytest.approx(lossy.conductance(2, 0.6))
    # a step in the loss between 0.55 and 0.6 V, read at its middle, averages its two levels
    step = model.Tank(400e-12, volts, np.full(25, 80e-15), np.where(volts < 0.6, 3e-3, 1e-3),
                      np.zeros(8), np.zeros(8), gate_ratio=1.0)
    assert step.oscillating_conductance(0, 0.575, 1.0) == pytest.approx(2e-3, rel=0.02)


def test_tank_swing_meets_the_drive_law():
    # flat loss of 2 mS and V = 0.5 (I/G): 10 mA gives 2.5 V
    tank = synthetic_tank()
    assert model.tank_swing(tank, model.Drive(0.5, 1.0), 0, 0.6, 10e-3, 1.3) == pytest.approx(
        2.5, rel=1e-5)


def test_dac_code_for_a_current():
    dac = linear_dac()
    assert dac.code_for(7.25e-3) == pytest.approx(14.5)
    assert dac.current(20) == pytest.approx(10e-3)
    # past full scale the last step continues
    assert dac.code_for(16.5e-3) == pytest.approx(33.0)


def test_dac_of_a_bending_table():
    # each code adds less than the one before, as the DAC leaves saturation
    currents = 1e-3 * np.sqrt(np.arange(32))
    dac = model.Dac(currents)
    assert dac.code_for(1e-3 * np.sqrt(9)) == pytest.approx(9.0)
    assert dac.code_for(1e-3 * (np.sqrt(9) + np.sqrt(10)) / 2) == pytest.approx(9.5)


@pytest.mark.parametrize("currents", [np.arange(31) * 1e-3, np.arange(32)[::-1] * 1e-3,
                                      np.where(np.arange(32) == 5, np.nan, np.arange(32) * 1e-3)])
def test_dac_refuses_a_short_falling_or_garbled_table(currents):
    with pytest.raises(ModelError):
        model.Dac(currents)


def test_dac_refuses_a_code_outside_five_bits():
    with pytest.raises(ModelError):
        linear_dac().current(32)
    with pytest.raises(ModelError):
        linear_dac().code_for(0.0)


def on_law(drive, frequency):
    """Swing of V = 0.4 (I/G)^0.5 (f / 20 GHz)^2."""
    return 0.4 * drive ** 0.5 * (frequency / 20e9) ** 2


def test_drive_law_through_runs_at_one_frequency():
    # V = 0.4 (I/G)^0.5 needs I/G = 10.5625 V for 1.3 V
    runs = ([18e-3, 24.5e-3, 9e-3], [2e-3, 2e-3, 1e-3], [1.2, 1.4, 1.2], [20e9] * 3)
    drive = model.Drive.through(*runs, 0.5)
    assert drive.scale == pytest.approx(0.4, rel=1e-9)
    assert drive.frequency_exponent == 0.0
    assert drive.current_for(1.3, 1.0, 20e9) == pytest.approx(10.5625, rel=1e-9)
    assert drive.swing(16e-3, 1e-3, 20e9) == pytest.approx(1.6, rel=1e-9)
    # two runs that need 9 and 16 V for one swing meet in their geometric mean, 12 V
    apart = model.Drive.through([9e-3, 16e-3], [1e-3, 1e-3], [1.3, 1.3], [20e9] * 2, 0.5)
    assert apart.current_for(1.3, 1.0, 20e9) == pytest.approx(12.0, rel=1e-9)


def test_drive_law_takes_up_the_frequency():
    drives, frequencies = np.array([9.0, 10.0, 12.0]), np.array([19e9, 20e9, 21e9])
    drive = model.Drive.through(1e-3 * drives, [1e-3] * 3, on_law(drives, frequencies),
                                frequencies, 0.5)
    assert drive.frequency_exponent == pytest.approx(2.0, rel=1e-9)
    assert drive.swing(16e-3, 1e-3, 22e9) == pytest.approx(on_law(16.0, 22e9), rel=1e-9)
    assert drive.current_for(on_law(16.0, 18e9), 1e-3, 18e9) == pytest.approx(16e-3, rel=1e-9)


@pytest.mark.parametrize("currents, conductances, swings, frequencies, exponent", [
    ([], [], [], [], 0.5),
    ([10e-3], [2e-3], [1.3], [20e9], 0.0),
    ([10e-3], [-2e-3], [1.3], [20e9], 0.5),
    ([10e-3], [2e-3], [np.nan], [20e9], 0.5),
    ([10e-3], [2e-3], [1.3], [-20e9], 0.5),
    ([10e-3, 12e-3], [2e-3, 2e-3], [1.3, 1.4], [20e9], 0.5),
])
def test_drive_law_refuses_no_runs_or_garbled_ones(currents, conductances, swings, frequencies,
                                                   exponent):
    with pytest.raises(ModelError):
        model.Drive.through(currents, conductances, swings, frequencies, exponent)


def test_secant_exponent_in_both_orders():
    # V = 0.4 (I/G)^0.5 at I/G of 9 and 16 V
    low, high = (9e-3, 1e-3, 1.2), (32e-3, 2e-3, 1.6)
    assert model.secant_exponent(low, high) == pytest.approx(0.5)
    assert model.secant_exponent(high, low) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [
    ((10e-3, 2e-3, 1.3), (10.1e-3, 2e-3, 1.31)),
    ((10e-3, 2e-3, 1.4), (14e-3, 2e-3, 1.2)),
    ((10e-3, 2e-3, 1.2), (14e-3, 2e-3, np.nan)),
])
def test_secant_exponent_refuses_close_falling_or_garbled_runs(first, second):
    with pytest.raises(ModelError):
        model.secant_exponent(first, second)


def test_needed_codes_follow_the_conductance():
    # V = 0.5 (I/G): 1.3 V needs I/G = 2.6 V, so 2 mS needs 5.2 mA, code 10.4
    tank = synthetic_tank()
    dac = linear_dac()
    drive = model.Drive(0.5, 1.0)
    codes = model.needed_codes(tank, dac, drive, 0, 1.3, [0.15, 0.6, 1.05])
    assert codes == pytest.approx([10.4, 10.4, 10.4])
    assert model.search_code(codes[0]) == 10


@pytest.mark.parametrize("codes, usable", [
    ([12.0, 30.0], True), ([30.0, 12.0], True), ([12.0, 30.2], False), ([30.2, 12.0], False),
    ([0.9, 5.0], False), ([5.0, 0.9], False), ([1.0, 5.0], True),
])
def test_a_code_is_usable_from_1_to_30_over_the_range(codes, usable):
    assert model.is_usable(codes) is usable


def test_usable_refuses_a_garbled_code():
    with pytest.raises(ModelError):
        model.is_usable([12.0, np.nan])


@pytest.mark.parametrize("needed, code", [(14.7, 14), (31.9, 31), (45.0, 31), (0.6, 0)])
def test_search_code_is_the_integer_part_within_the_range(needed, code):
    assert model.search_code(needed) == code


@pytest.mark.parametrize("per_code, target, code", [
    (0.05, 1.3, 26), (0.05, 1.32, 26), (0.0419, 1.3, 31), (1.0, 0.9, 0), (0.125, 1.625, 13),
])
def test_binary_search_keeps_the_largest_code_at_or_below_target(per_code, target, code):
    trials = []

    def swing_at(trial):
        trials.append(trial)
        return per_code * trial

    assert model.binary_search(swing_at, target) == code
    assert trials[0] == 16 and len(trials) == 5


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_leeson_by_hand():
    # 2kT/P at 290 K and 1 mW, times 1 + (24 GHz / (2 * 5 * 10 MHz))^2 = 57601
    expected = 10 * np.log10(2 * 1.380649e-23 * 290.0 / 1e-3 * 57601)
    estimate = model.leeson_dbc(10e6, 24e9, 5.0, 1e-3, 1.0, 290.0 - 273.15)
    assert estimate == pytest.approx(expected, abs=1e-9)
    assert estimate == pytest.approx(-123.36, abs=0.01)


def test_leeson_scales_with_factor_corner_and_multiplier():
    base = model.leeson_dbc(10e6, 24e9, 5.0, 1e-3, 1.0, 27.0)
    assert model.leeson_dbc(10e6, 24e9, 5.0, 1e-3, 2.0, 27.0) - base == pytest.approx(
        10 * np.log10(2), abs=1e-9)
    assert model.leeson_dbc(10e6, 24e9, 5.0, 1e-3, 1.0, 27.0, 10e6) - base == pytest.approx(
        10 * np.log10(2), abs=1e-9)
    assert model.multiplied_dbc(base, 4) - base == pytest.approx(12.041, abs=1e-3)


def test_noise_factor_of_the_tank_alone():
    thermal = 4 * 1.380649e-23 * 300.15 / 250.0
    assert model.noise_factor(thermal, 250.0, 27.0) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ModelError):
        model.noise_factor(0.0, 250.0, 27.0)


def test_leeson_refuses_bad_inputs():
    with pytest.raises(ModelError):
        model.leeson_dbc(10e6, 24e9, -5.0, 1e-3, 1.0, 27.0)
    with pytest.raises(ModelError):
        model.leeson_dbc(10e6, 24e9, 5.0, np.nan, 1.0, 27.0)


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 1.0e9  2.0 \n 2.0e9  3.0 \n\n 3.0e9  4.0 \n")
    assert bench.read_columns(path, 2)[:, 1] == pytest.approx([2.0, 3.0, 4.0])


@pytest.mark.parametrize("text", ["", " 1.0 2.0\n", " 1.0 2.0\n 2.0 x\n",
                                  " 1.0 2.0\n 2.0 3.0 4.0\n", " 1.0 2.0\n 2.0 nan\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bench.read_columns(path, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_columns(tmp_path / "missing.txt", 2)


def test_read_complex_refuses_other_scales(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1 2 3 1 4 5\n 2 2 3 3 4 5\n")
    with pytest.raises(MeasureError):
        bench.read_complex(path, 2)
    path.write_text(" 1 2 3 1 4 5\n 2 2 3 2 4 5\n")
    frequency, (first, second) = bench.read_complex(path, 2)
    assert first == pytest.approx([2 + 3j, 2 + 3j])
    assert second == pytest.approx([4 + 5j, 4 + 5j])


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 8, 26)
    density = 1e-17 * (1 + 2e6 / frequency)
    assert bench.flicker_corner(frequency, density) == pytest.approx(2e6, rel=1e-6)
    with pytest.raises(MeasureError):
        bench.flicker_corner(frequency[:2], density[:2])


def test_flicker_corner_refuses_noise_that_falls_toward_low_frequency():
    frequency = np.logspace(3, 8, 26)
    density = 1e-17 * (1 - 5e2 / frequency)
    with pytest.raises(MeasureError, match="flicker"):
        bench.flicker_corner(frequency, density)


EXTRACTED = """.subckt hq_core vdd vss ip in qp qn s1 s2
X11 s1 qp ip vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=7.28p as=6.08p
X69 qp in s2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p
.ends
"""

SCHEMATIC = """.subckt hq_core vdd vss ip in qp qn s1 s2
XK1     ip   qp   s1   vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8
+ as=7.28p  ad=6.08p
.ends hq_core
"""


def test_coupling_device_from_either_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert bench.coupling_device(path) == ("Xchannel source gate drain 0 sg13_lv_nmos "
                                           "w=32u l=0.13u ng=8 ad=7.28p as=6.08p")
    path.write_text(SCHEMATIC)
    assert bench.coupling_device(path) == ("Xchannel drain gate source 0 sg13_lv_nmos "
                                           "w=32u l=0.13u ng=8 as=7.28p ad=6.08p")


@pytest.mark.parametrize("text", [
    "",
    EXTRACTED.replace("X11 s1 qp ip", "X11 s1 qn ip"),
    EXTRACTED.replace(".ends", "X12 ip qp s1 vss sg13_lv_nmos w=1u\n.ends"),
])
def test_coupling_device_refuses_none_or_two(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bench.coupling_device(path)


def test_end_shape_of_a_known_waveform():
    frequency = 24e9
    time = np.arange(0, 1e-9, 0.5e-12)
    phase = 2 * np.pi * frequency * time + 0.7

    def end(shift):
        return (1.19 + 0.6 * np.cos(phase + shift) + 0.024 * np.cos(2 * (phase + shift) + 1.0)
                + 0.012 * np.cos(3 * (phase + shift) - 2.0))

    dc, shape = bench.end_shape(time, end(0.0), end(np.pi), frequency, 20, time[-1])
    orders = {order: (ratio, phase) for order, ratio, phase in shape}
    assert dc == pytest.approx(1.19, abs=1e-4)
    assert orders[2][0] == pytest.approx(0.04, rel=1e-3)
    assert orders[2][1] == pytest.approx(np.degrees(1.0), abs=0.1)
    assert orders[3][0] == pytest.approx(0.02, rel=1e-3)
    assert orders[3][1] == pytest.approx(np.degrees(-2.0), abs=0.1)
    assert orders[4][0] < 1e-4


def shape_parameters(swings, vtunes, second, band=0):
    shapes = [[ratio, 0.0, 0.0, 0.0] for ratio in second]
    return {"run_band": np.full(len(swings), band), "run_swing": np.array(swings),
            "run_vtune": np.array(vtunes), "run_drop": 0.01 * np.array(swings),
            "run_shape": np.array(shapes, dtype=complex)}


def test_end_shape_is_a_plane_through_the_runs_near_target():
    # 2nd of 4 % - 10 % per volt of swing above 1.2 V + 4 % per volt of vtune above 0.5 V;
    # the run at 0.6 V of swing stays out
    swings, vtunes = [1.2, 1.4, 1.2, 1.3, 0.6], [0.5, 0.5, 0.9, 0.2, 0.5]
    second = [0.04 - 0.1 * (swing - 1.2) + 0.04 * (vtune - 0.5)
              for swing, vtune in zip(swings, vtunes)]
    second[-1] = 0.5
    drop, shape = bench.shape_at(shape_parameters(swings, vtunes, second), 0, 1.3, 0.75, 1.3)
    assert drop == pytest.approx(0.013)
    assert shape[0][0] == 2 and shape[0][1] == pytest.approx(0.04 - 0.01 + 0.01)
    assert shape[0][2] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("swings, vtunes", [([1.2, 1.4, 0.6], [0.5, 0.6, 0.7]),
                                            ([1.2, 1.4, 1.3], [0.5, 0.5, 0.5])])
def test_end_shape_refuses_too_few_runs_or_one_vtune(swings, vtunes):
    with pytest.raises(ModelError):
        bench.shape_at(shape_parameters(swings, vtunes, [0.04] * 3), 0, 1.3, 0.6, 1.3)


def run_at(current, conductance, swing, band=0):
    return {"band": band, "current": current, "conductance": conductance, "swing_v": swing,
            "f_ghz": 24.0}


def test_drive_law_of_a_band_leaves_out_runs_far_from_target():
    # the runs near 1.3 V need 6.76 V of I/G on V = 0.5 (I/G)^0.5; the run at 0.6 V would not
    runs = [run_at(8e-3, 2e-3, 1.0), run_at(12.5e-3, 2e-3, 1.25), run_at(1e-3, 2e-3, 0.6)]
    assert bench.drive_law(runs, 0.5, 1.3).current_for(1.3, 1.0, 24e9) == pytest.approx(6.76)
    with pytest.raises(ModelError):
        bench.drive_law(runs[2:], 0.5, 1.3)


def ladder_tanks():
    """Band 0 banks and band 1 banks on one synthetic tank each, band 1 a third higher."""
    volts = np.linspace(0.0, 1.2, 25)
    band0 = model.Tank(400e-12, volts, 100e-15 - 20e-15 * volts, np.full(25, 2e-3),
                       4e-15 * np.arange(8), np.zeros(8))
    band1 = model.Tank(225e-12, volts, 100e-15 - 20e-15 * volts, np.full(25, 2e-3),
                       4e-15 * np.arange(8), np.zeros(8))
    return {0: band0, 1: band1}


def test_setting_takes_only_usable_codes():
    tanks = ladder_tanks()
    target = tanks[0].frequency(0, 0.6, 1.3)
    usable = {code: True for code in model.code_order()}
    band, bank, vtune = bench.setting_for(tanks, usable, target, 1.3, 0.15, 1.05)
    assert (band, bank) == (0, 0) and vtune == pytest.approx(0.6, abs=1e-4)
    usable[(0, 0)] = False
    band, bank, vtune = bench.setting_for(tanks, usable, target, 1.3, 0.15, 1.05)
    assert (band, bank) == (0, 1) and vtune > 0.6
    usable = {code: False for code in model.code_order()}
    assert bench.setting_for(tanks, usable, target, 1.3, 0.15, 1.05) is None
    with pytest.raises(ModelError):
        bench.point_setting(tanks, usable, 1.3, 0.15, 1.05)


def test_parameters_refuse_a_missing_file_or_key(tmp_path):
    with pytest.raises(ModelError):
        bench.load_parameters(tmp_path / "missing.npz")
    path = tmp_path / "partial.npz"
    np.savez(path, vdd=1.2)
    with pytest.raises(ModelError):
        bench.load_parameters(path)
    path.write_text("not an archive")
    with pytest.raises(ModelError):
        bench.load_parameters(path)


def test_loaded_leeson_adds_the_coupling_loss_and_noise():
    # Tank alone: 2 mS, its own thermal noise only, so F = 1
    thermal = 4 * 1.380649e-23 * 300.15
    alone = model.loaded_leeson(10e6, 24e9, 400e-12, 2e-3, 0.0, thermal * 2e-3, 1.3, 27.0)
    assert alone["factor"] == pytest.approx(1.0, rel=1e-12)
    assert alone["power_w"] == pytest.approx(1.3 ** 2 * 2e-3 / 2, rel=1e-12)
    assert alone["quality"] == pytest.approx(500.0 / (2 * np.pi * 24e9 * 400e-12), rel=1e-12)

    # a noiseless-looking tank with a quiet coupling load of equal size: F stays 1,
    # the power doubles and Q halves, so the estimate rises by 10 log10(2)
    loaded = model.loaded_leeson(10e6, 24e9, 400e-12, 1e-3, 1e-3, thermal * 1e-3, 1.3, 27.0)
    assert loaded["factor"] == pytest.approx(1.0, rel=1e-12)
    halved = model.loaded_leeson(10e6, 24e9, 400e-12, 1e-3, 0.0, thermal * 1e-3, 1.3, 27.0)
    assert loaded["dbc"] - halved["dbc"] == pytest.approx(10 * np.log10(2), abs=0.01)
    with pytest.raises(ModelError):
        model.loaded_leeson(10e6, 24e9, 400e-12, -1e-3, 0.0, thermal, 1.3, 27.0)


def test_overlap_counts_a_range_top_that_no_code_reaches():
    # the ladder ends at 26.6 GHz, 0.4 GHz short of the top
    lower, upper, least = model.least_overlap(ladder(), span=(21e9, 27e9))
    assert least == pytest.approx(-0.4e9)
    assert lower == (1, 0) and upper == model.RANGE_END


def test_overlap_counts_a_range_bottom_that_no_code_reaches():
    # the ladder starts at 20 GHz, 0.5 GHz above the bottom
    lower, upper, least = model.least_overlap(ladder(), span=(19.5e9, 26.5e9))
    assert least == pytest.approx(-0.5e9)
    assert lower == model.RANGE_END and upper == (0, 7)


def test_overlap_with_a_missing_band_ends_short_of_the_top():
    usable = {code: code[0] == 0 for code in model.code_order()}
    lower, upper, least = model.least_overlap(ladder(), model.usable_order(usable),
                                              span=(20e9, 27e9))
    assert upper == model.RANGE_END and least == pytest.approx(23.4e9 - 27e9)
