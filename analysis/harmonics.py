# ==============================================================================
# harmonics.py   Harmonic, swing and phase extractors
# ==============================================================================

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    pass


SAMPLES_PER_PERIOD = 256


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def rising_crossings(time, value, start=0.0):
    """Interpolated times where value - mean crosses zero upwards after start."""
    keep = time >= start
    t = time[keep]
    v = value[keep] - np.mean(value[keep])
    if len(t) < 4:
        raise MeasureError("window holds fewer than four points")
    below = v[:-1] < 0
    above = v[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def fundamental_hz(time, value, start=0.0):
    crossings = rising_crossings(time, value, start)
    if len(crossings) < 4:
        raise MeasureError(f"only {len(crossings)} rising crossings, no oscillation")
    periods = np.diff(crossings)
    if np.max(periods) > 1.5 * np.min(periods):
        raise MeasureError("period varies by more than 50 %, not settled")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# ------------------------------------------------------------------------------
# Phasors over whole periods
# ------------------------------------------------------------------------------

def window(time, frequency, periods, stop=None):
    """Start and stop of the last whole number of periods ending at stop."""
    stop = time[-1] if stop is None else stop
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"{periods} periods do not fit in the record")
    return start, stop


def phasor(time, value, frequency, harmonic, periods, stop=None):
    """Complex peak amplitude of a harmonic, phase against cos at the window start."""
    start, stop = window(time, frequency, periods, stop)
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (stop - start) / count
    near = slice(max(np.searchsorted(time, start) - 4, 0), np.searchsorted(time, stop) + 4)
    samples = resample(time[near], value[near], grid)
    turns = harmonic * frequency * (grid - start)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * turns))


def resample(time, value, grid):
    # a cubic spline, because linear interpolation of 0.5 ps steps loses
    # about 1 % of a 100 GHz harmonic
    distinct = np.concatenate((np.diff(time) > 0, [True]))
    return CubicSpline(time[distinct], value[distinct])(grid)


def amplitude(time, value, frequency, harmonic, periods, stop=None):
    return abs(phasor(time, value, frequency, harmonic, periods, stop))


def power_dbm(peak_volts, load_ohms=50.0):
    if peak_volts <= 0:
        return -np.inf
    return 10.0 * np.log10(peak_volts ** 2 / (2.0 * load_ohms) / 1e-3)


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    folded = np.mod(angle + 180.0, 360.0) - 180.0
    return 180.0 if folded == -180.0 else float(folded)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def iq_error_deg(time, in_phase, quadrature, frequency, periods, stop=None):
    """Phase of I less phase of Q less 90 degrees.

    Zero when I leads Q by exactly 90 degrees, near -180 when the
    quadrature sense is reversed.
    """
    i_phasor = phasor(time, in_phase, frequency, 1, periods, stop)
    q_phasor = phasor(time, quadrature, frequency, 1, periods, stop)
    difference = np.degrees(np.angle(i_phasor) - np.angle(q_phasor))
    return wrap_degrees(difference - 90.0)


def harmonic_dbm(time, value, fundamental, harmonic, periods, load_ohms=50.0, stop=None):
    peak = amplitude(time, value, fundamental, harmonic, periods, stop)
    return power_dbm(peak, load_ohms)


def rejection_db(time, value, fundamental, periods, wanted=4, unwanted=(2, 6), stop=None):
    """Wanted harmonic above the strongest unwanted one, in dB."""
    wanted_dbm = harmonic_dbm(time, value, fundamental, wanted, periods, stop=stop)
    spur_dbm = max(harmonic_dbm(time, value, fundamental, order, periods, stop=stop)
                   for order in unwanted)
    return wanted_dbm - spur_dbm


def worst(values, bad="high"):
    """The worst of several figures: the highest, the lowest, or the largest magnitude."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if any(not np.isfinite(item) for item in values):
        raise MeasureError("a value to pick a worst from is not finite")
    if bad == "high":
        return max(values)
    if bad == "low":
        return min(values)
    if bad == "magnitude":
        return max(values, key=abs)
    raise ValueError(f"unknown sense {bad!r}")
