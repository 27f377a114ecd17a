# ==============================================================================
# test_extractors.py   Raw reader and harmonic extractors on known waveforms
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import harmonics
from analysis.rawfile import RawFileError, read_raw

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_cases  # noqa: E402

FREQUENCY = 24e9
PERIODS = 16


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write_all(tmp_path_factory.mktemp("cases"))


def load(cases, name):
    columns = read_raw(cases / name)
    time = columns["time"]
    i_diff = columns["v(ip)"] - columns["v(in)"]
    q_diff = columns["v(qp)"] - columns["v(qn)"]
    return time, i_diff, q_diff, columns["v(out)"]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_binary_and_ascii_agree_on_figures(cases):
    for name in ("quadrature_lead92.raw", "quadrature_lead92_ascii.raw"):
        time, i_diff, q_diff, _ = load(cases, name)
        assert time[0] == 0.0
        assert len(time) > 1000
        assert harmonics.amplitude(time, i_diff, FREQUENCY, 1, PERIODS) == pytest.approx(0.9, rel=2e-3)


def test_truncated_file_is_an_error(cases):
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cases / "truncated.raw")


def test_garbled_header_is_an_error(cases):
    with pytest.raises(RawFileError):
        read_raw(cases / "garbled.raw")


def test_missing_file_is_an_error(cases):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(cases / "no_such_file.raw")


def test_empty_file_is_an_error(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(empty)


# ------------------------------------------------------------------------------
# Frequency and swing
# ------------------------------------------------------------------------------

def test_fundamental_frequency(cases):
    time, i_diff, _, _ = load(cases, "quadrature_lead92.raw")
    assert harmonics.fundamental_hz(time, i_diff) == pytest.approx(FREQUENCY, rel=1e-4)


def test_differential_swing_is_not_doubled_or_halved(cases):
    time, i_diff, _, _ = load(cases, "quadrature_lead92.raw")
    assert harmonics.amplitude(time, i_diff, FREQUENCY, 1, PERIODS) == pytest.approx(0.90, rel=5e-3)
    time, i_diff, _, _ = load(cases, "quadrature_lead87_small.raw")
    assert harmonics.amplitude(time, i_diff, FREQUENCY, 1, PERIODS) == pytest.approx(0.45, rel=5e-3)


def test_flat_record_has_no_frequency():
    time = np.linspace(0, 1e-9, 2000)
    with pytest.raises(harmonics.MeasureError):
        harmonics.fundamental_hz(time, np.full_like(time, 1.2))


def test_window_longer_than_record_is_an_error(cases):
    time, i_diff, _, _ = load(cases, "quadrature_lead92.raw")
    with pytest.raises(harmonics.MeasureError):
        harmonics.amplitude(time, i_diff, FREQUENCY, 1, 200)


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------

def test_iq_error_sign_when_i_leads_by_more(cases):
    time, i_diff, q_diff, _ = load(cases, "quadrature_lead92.raw")
    error = harmonics.iq_error_deg(time, i_diff, q_diff, FREQUENCY, PERIODS)
    assert error == pytest.approx(2.0, abs=0.05)


def test_iq_error_sign_when_i_leads_by_less(cases):
    time, i_diff, q_diff, _ = load(cases, "quadrature_lead87_small.raw")
    error = harmonics.iq_error_deg(time, i_diff, q_diff, FREQUENCY, PERIODS)
    assert error == pytest.approx(-3.0, abs=0.05)


def test_iq_swap_reads_reversed_sense(cases):
    time, i_diff, q_diff, _ = load(cases, "quadrature_lag90.raw")
    error = harmonics.iq_error_deg(time, i_diff, q_diff, FREQUENCY, PERIODS)
    assert abs(error) == pytest.approx(180.0, abs=0.05)
    swapped = harmonics.iq_error_deg(time, q_diff, i_diff, FREQUENCY, PERIODS)
    assert swapped == pytest.approx(0.0, abs=0.05)


# ------------------------------------------------------------------------------
# Output harmonics
# ------------------------------------------------------------------------------

def test_fourth_harmonic_power(cases):
    time, _, _, out = load(cases, "quadrature_lead92.raw")
    expected = 10 * np.log10(0.02 ** 2 / 100 / 1e-3)
    assert harmonics.harmonic_dbm(time, out, FREQUENCY, 4, PERIODS) == pytest.approx(expected, abs=0.05)


def test_fourth_harmonic_power_catches_factor_of_two(cases):
    time, _, _, out = load(cases, "quadrature_lead92.raw")
    full = harmonics.harmonic_dbm(time, out, FREQUENCY, 4, PERIODS)
    half = harmonics.harmonic_dbm(time, out / 2, FREQUENCY, 4, PERIODS)
    assert full - half == pytest.approx(6.02, abs=0.02)


def test_rejection_takes_the_stronger_spur(cases):
    time, _, _, out = load(cases, "quadrature_lead92.raw")
    assert harmonics.rejection_db(time, out, FREQUENCY, PERIODS) == pytest.approx(20.0, abs=0.05)
    assert harmonics.rejection_db(time, out, FREQUENCY, PERIODS, unwanted=(6, 2)) == pytest.approx(20.0, abs=0.05)
    assert harmonics.rejection_db(time, out, FREQUENCY, PERIODS, unwanted=(6,)) == pytest.approx(26.02, abs=0.05)


def test_power_of_nothing_is_minus_infinity():
    assert harmonics.power_dbm(0.0) == -np.inf
    assert harmonics.power_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-2.5, 1.0], [1.0, -2.5]])
def test_worst_magnitude_either_order(values):
    assert harmonics.worst(values, "magnitude") == -2.5


@pytest.mark.parametrize("values", [[-30.0, -24.0], [-24.0, -30.0]])
def test_worst_low_either_order(values):
    assert harmonics.worst(values, "low") == -30.0


@pytest.mark.parametrize("values", [[1.31, 1.42], [1.42, 1.31]])
def test_worst_high_either_order(values):
    assert harmonics.worst(values, "high") == 1.42


def test_worst_of_nothing_or_nan_is_an_error():
    with pytest.raises(harmonics.MeasureError):
        harmonics.worst([])
    with pytest.raises(harmonics.MeasureError):
        harmonics.worst([1.0, float("nan")])


def test_wrap_degrees():
    assert harmonics.wrap_degrees(181.0) == pytest.approx(-179.0)
    assert harmonics.wrap_degrees(-180.0) == 180.0
    assert harmonics.wrap_degrees(-270.0) == pytest.approx(90.0)
