# ----------------------------------------------------------------------------
# test_measure.py    S-parameter figures against known answers
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from sorfeed import (
    MeasurementError,
    bandwidth_3db,
    db_at,
    group_delay,
    group_delay_variation,
    max_db,
    mu,
    mu_least,
    mu_min,
    read_network,
    s21_db_at,
    worst_case,
)

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


def two_port(freq, s11=0, s21=0, s12=0, s22=0):
    freq = np.asarray(freq, dtype=float)
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


def analytic_bandwidth(reference):
    # |S21|^2 of two real poles, 3 dB under its value at the reference
    low, high = make_cases.POLE_LOW, make_cases.POLE_HIGH
    target = 10 ** 0.3 * (1 + (reference / low) ** 2) * (1 + (reference / high) ** 2)
    a = 1 / (low * high) ** 2
    b = 1 / low ** 2 + 1 / high ** 2
    c = 1 - target
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(u)


@pytest.fixture(scope="module")
def amp():
    return read_network(CASES / "amp.s2p")


# ---- Gain and bandwidth ----------------------------------------------------

def test_bandwidth_of_two_pole_model(amp):
    expected = analytic_bandwidth(1e9)
    assert 7e9 < expected < 7.3e9
    assert bandwidth_3db(amp) == pytest.approx(expected, rel=0.02)


def test_bandwidth_from_another_reference(amp):
    expected = analytic_bandwidth(0.1e9)
    assert bandwidth_3db(amp, reference=0.1e9) == pytest.approx(expected, rel=0.02)


def test_bandwidth_of_fine_grid_is_tighter():
    freq = np.geomspace(1e7, 5e10, 2001)
    network = two_port(freq, s21=make_cases.s21(freq), s12=0.01)
    assert bandwidth_3db(network) == pytest.approx(analytic_bandwidth(1e9), rel=1e-4)


def test_bandwidth_beyond_grid_refused(amp):
    with pytest.raises(MeasurementError, match="stays within 3 dB"):
        bandwidth_3db(amp[amp.f < 5e9])


def test_gain_at_1ghz(amp):
    expected = 20 * math.log10(abs(make_cases.s21(1e9)))
    assert s21_db_at(amp, 1e9) == pytest.approx(expected, abs=0.01)


def test_gain_on_grid_point_is_exact(amp):
    k = 30
    expected = 20 * math.log10(abs(amp.s[k, 1, 0]))
    assert s21_db_at(amp, amp.f[k]) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("freq", [1e6, 60e9, float("nan")])
def test_gain_off_grid_refused(amp, freq):
    with pytest.raises(MeasurementError):
        s21_db_at(amp, freq)


def test_grid_end_rounding_tolerated(amp):
    assert math.isfinite(s21_db_at(amp, amp.f[-1] * (1 + 1e-9)))


# ---- Match -----------------------------------------------------------------

def test_input_match_peak_at_band_edge(amp):
    level, zero, pole = make_cases.INPUT_MATCH
    f = 6e9
    expected = 20 * math.log10(level * abs(1 + 1j * f / zero) / abs(1 + 1j * f / pole))
    assert max_db(amp, 1, 1, 0.1e9, 6e9) == pytest.approx(expected, abs=0.02)


def test_match_band_outside_grid_refused(amp):
    with pytest.raises(MeasurementError, match="outside the grid"):
        max_db(amp, 1, 1, 1e6, 6e9)


def test_empty_band_refused(amp):
    with pytest.raises(MeasurementError, match="empty band"):
        max_db(amp, 1, 1, 6e9, 0.1e9)


def test_bad_index_refused(amp):
    with pytest.raises(MeasurementError, match="S31"):
        db_at(amp, 3, 1, 1e9)


# ---- Stability -------------------------------------------------------------

def test_mu_of_matched_unilateral_is_infinite():
    network = two_port(np.geomspace(1e7, 5e10, 50), s21=2.0)
    assert mu_min(network, 1e7, 5e10) == math.inf


def test_mu_of_lossless_series_inductor_is_one():
    freq = np.geomspace(1e7, 5e10, 200)
    z = 1j * 2 * math.pi * freq * 1e-9 / 50
    network = two_port(freq, s11=z / (z + 2), s21=2 / (z + 2), s12=2 / (z + 2), s22=z / (z + 2))
    assert np.allclose(mu(network), 1.0, atol=1e-9)
    assert mu_min(network, 1e7, 5e10) == pytest.approx(1.0, abs=1e-9)


def test_mu_worked_by_hand():
    # delta = 0.25 - 0.2 = 0.05; mu = 0.75 / (|0.5 - 0.025| + 0.2) = 10/9
    network = two_port([1e9, 2e9, 3e9], s11=0.5, s21=2.0, s12=0.1, s22=0.5)
    assert mu_min(network, 1e9, 3e9) == pytest.approx(10 / 9, rel=1e-12)


def test_mu_min_finds_the_dip():
    freq = np.linspace(1e9, 10e9, 10)
    s12 = np.where(freq == 4e9, 0.1, 0.0)
    network = two_port(freq, s11=0.5, s21=2.0, s12=s12, s22=0.5)
    assert mu_min(network, 1e9, 10e9) == pytest.approx(10 / 9, rel=1e-12)
    # unilateral, so mu = 1 / |S22|
    assert mu_min(network, 5e9, 10e9) == pytest.approx(2.0, rel=1e-12)


def test_mu_undefined_refused():
    network = two_port([1e9, 2e9], s11=1.0, s21=2.0)
    with pytest.raises(MeasurementError, match="undefined"):
        mu_min(network, 1e9, 2e9)


@pytest.mark.parametrize("deep, shallow", [(4e9, 7e9), (7e9, 4e9)])
def test_mu_least_gives_the_deeper_dip_and_its_frequency(deep, shallow):
    # unilateral at every other point, so mu = 1 / |S22| = 2 there; with
    # S12 = 0.1 the hand-worked point above gives 10/9, with 0.05 about 1.5
    freq = np.linspace(1e9, 10e9, 10)
    s12 = np.select([freq == deep, freq == shallow], [0.1, 0.05], 0.0)
    network = two_port(freq, s11=0.5, s21=2.0, s12=s12, s22=0.5)
    assert mu_least(network, 1e9, 10e9) == pytest.approx((deep, 10 / 9), rel=1e-12)
    assert mu_min(network, 1e9, 10e9) == pytest.approx(10 / 9, rel=1e-12)


def test_mu_least_at_a_band_edge_between_grid_points():
    # unilateral, mu = 1 / |S22|, and S22 falls with frequency; at the edge
    # S22 is interpolated against log frequency
    freq = np.linspace(1e9, 10e9, 10)
    network = two_port(freq, s11=0.3, s21=2.0, s22=np.linspace(0.9, 0.0, 10))
    where, value = mu_least(network, 1.5e9, 10e9)
    edge = 0.9 - 0.1 * math.log(1.5) / math.log(2)
    assert where == 1.5e9
    assert value == pytest.approx(1 / edge, rel=1e-9)


def test_mu_least_refuses_a_band_off_the_grid():
    network = two_port(np.linspace(1e9, 10e9, 10), s11=0.5, s21=2.0, s22=0.5)
    with pytest.raises(MeasurementError, match="outside the grid"):
        mu_least(network, 1e9, 20e9)


def test_mu_of_model_amplifier(amp):
    value = mu_min(amp, 10e6, 50e9)
    assert value == pytest.approx(float(np.min(mu(amp))), rel=1e-12)
    assert value > 1


# ---- Group delay -----------------------------------------------------------

def test_pure_delay():
    tau = 100e-12
    freq = np.linspace(0.1e9, 10e9, 400)
    network = two_port(freq, s21=np.exp(-2j * math.pi * freq * tau), s12=0.01)
    assert np.allclose(group_delay(network), tau, rtol=1e-9)
    assert group_delay_variation(network, 0.5e9, 8e9) < 1e-16


def test_one_pole_delay():
    pole = 5e9
    freq = np.geomspace(1e7, 5e10, 371)
    network = two_port(freq, s21=4 / (1 + 1j * freq / pole), s12=0.01)

    def delay(f):
        return 1 / (2 * math.pi * pole) / (1 + (f / pole) ** 2)

    assert group_delay_variation(network, 0.5e9, 8e9) == pytest.approx(
        delay(0.5e9) - delay(8e9), rel=0.01)


def test_coarse_grid_for_delay_refused():
    tau = 1e-9
    freq = np.geomspace(1e7, 5e10, 75)
    network = two_port(freq, s21=np.exp(-2j * math.pi * freq * tau), s12=0.01)
    with pytest.raises(MeasurementError, match="too coarse"):
        group_delay_variation(network, 0.5e9, 8e9)


# ---- Zero S21 --------------------------------------------------------------

ZERO_FREQ = np.geomspace(1e7, 5e10, 371)


def all_zero_s21():
    return two_port(ZERO_FREQ, s11=0.1, s12=0.01, s22=0.15)


def one_zero_s21():
    # the grid point just above 1 GHz, inside every band below
    s21 = make_cases.s21(ZERO_FREQ)
    s21[np.searchsorted(ZERO_FREQ, 1e9)] = 0
    return two_port(ZERO_FREQ, s11=0.1, s21=s21, s12=0.01, s22=0.15)


S21_READERS = {
    "s21_db_at":             lambda network: s21_db_at(network, 1e9),
    "db_at":                 lambda network: db_at(network, 2, 1, 1e9),
    "max_db":                lambda network: max_db(network, 2, 1, 0.5e9, 8e9),
    "bandwidth_3db":         bandwidth_3db,
    "group_delay":           group_delay,
    "group_delay_variation": lambda network: group_delay_variation(network, 0.5e9, 8e9),
    "mu":                    mu,
    "mu_min":                lambda network: mu_min(network, 0.5e9, 8e9),
}


@pytest.mark.parametrize("reader", S21_READERS.values(), ids=S21_READERS.keys())
@pytest.mark.parametrize("network", [all_zero_s21, one_zero_s21], ids=["all_zero", "one_zero"])
def test_zero_s21_refused(network, reader):
    with pytest.raises(MeasurementError, match="S21 is zero"):
        reader(network())


# ---- Worst case ------------------------------------------------------------

CORNERS = {"tt": 16.0, "ss": 15.2, "ff": 16.8, "sf": 15.9}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    values = dict(list(CORNERS.items())[::order])
    assert worst_case(values, "min") == ("ss", 15.2)
    assert worst_case(values, "max") == ("ff", 16.8)


def test_worst_corner_numpy_values():
    values = {corner: np.float64(value) for corner, value in CORNERS.items()}
    assert worst_case(values, "max") == ("ff", 16.8)


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": 1.0}, "typ"),
])
def test_worst_case_refusals(values, sense):
    with pytest.raises(MeasurementError):
        worst_case(values, sense)
