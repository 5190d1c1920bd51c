# ----------------------------------------------------------------------------
# test_pulse.py    Step response and peaking against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sorfeed import MeasurementError, low_magnitude, peaking_db, pulse_figures

START  = 100e-12
STOP   = 300e-12
STEP   = 0.1e-12
OFFSET = 0.35       # V, output common mode
SWING  = 0.12       # V


def first_order(t, tau, t0=START):
    age = np.clip(t - t0, 0, None)
    return OFFSET + SWING * (1 - np.exp(-age / tau))


def second_order(t, zeta, fn, t0=START):
    omega = 2 * math.pi * fn
    damped = omega * math.sqrt(1 - zeta ** 2)
    age = np.clip(t - t0, 0, None)
    ring = np.exp(-zeta * omega * age) / math.sqrt(1 - zeta ** 2)
    return OFFSET + SWING * (1 - ring * np.sin(damped * age + math.acos(zeta)))


def timebase(stop=400e-12):
    return np.arange(0, stop, STEP)


# ---- Rise time -------------------------------------------------------------

@pytest.mark.parametrize("tau", [10e-12, 20e-12])
def test_first_order_rise(tau):
    t = timebase()
    result = pulse_figures(t, first_order(t, tau), START, STOP)
    assert result.rise_time == pytest.approx(math.log(9) * tau, rel=0.01)
    assert result.overshoot_pct == pytest.approx(0.0, abs=0.05)
    assert result.baseline == pytest.approx(OFFSET, abs=1e-9)
    assert result.plateau == pytest.approx(OFFSET + SWING, rel=1e-3)


def test_rise_on_adaptive_time_steps():
    # fine steps where the edge moves, coarse ones elsewhere, as a transient run
    tau = 20e-12
    rng = np.random.default_rng(7)
    coarse = np.sort(rng.uniform(0, 400e-12, 300))
    fine = np.arange(START, START + 8 * tau, 0.05e-12)
    t = np.unique(np.concatenate([[0.0, 400e-12], coarse, fine]))
    result = pulse_figures(t, first_order(t, tau), START, STOP)
    assert result.rise_time == pytest.approx(math.log(9) * tau, rel=0.01)
    assert result.baseline == pytest.approx(OFFSET, abs=1e-9)


def test_repeated_time_point_accepted():
    t = timebase()
    t = np.insert(t, 500, t[500])
    v = first_order(t, 20e-12)
    result = pulse_figures(t, v, START, STOP)
    assert result.rise_time == pytest.approx(math.log(9) * 20e-12, rel=0.01)


def test_quiet_noise_accepted():
    t = timebase()
    rng = np.random.default_rng(11)
    v = first_order(t, 20e-12) + rng.normal(0, SWING / 2000, t.size)
    result = pulse_figures(t, v, START, STOP)
    assert result.rise_time == pytest.approx(math.log(9) * 20e-12, rel=0.05)


# ---- Overshoot -------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_overshoot(zeta):
    t = timebase()
    result = pulse_figures(t, second_order(t, zeta, 30e9), START, STOP)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert result.overshoot_pct == pytest.approx(expected, abs=0.5)


# ---- Refusals --------------------------------------------------------------

def test_inverted_pulse_refused():
    t = timebase()
    v = 2 * OFFSET - first_order(t, 20e-12)
    with pytest.raises(MeasurementError, match="not positive"):
        pulse_figures(t, v, START, STOP)


def test_flat_trace_refused():
    t = timebase()
    with pytest.raises(MeasurementError, match="not positive"):
        pulse_figures(t, np.full(t.size, OFFSET), START, STOP)


def test_reversed_time_refused():
    t = timebase()
    v = first_order(t, 20e-12)
    with pytest.raises(MeasurementError, match="backwards"):
        pulse_figures(t[::-1], v[::-1], START, STOP)


@pytest.mark.parametrize("where", ["t", "v"])
def test_nan_sample_refused(where):
    t = timebase()
    v = first_order(t, 20e-12)
    (t if where == "t" else v)[1500] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        pulse_figures(t, v, START, STOP)


@pytest.mark.parametrize("start, stop", [
    (float("nan"), STOP),
    (START, float("nan")),
    (STOP, START),
    (0.0, STOP),
    (START, 500e-12),
])
def test_bad_window_refused(start, stop):
    t = timebase()
    with pytest.raises(MeasurementError):
        pulse_figures(t, first_order(t, 20e-12), start, stop)


def test_noisy_baseline_refused():
    t = timebase()
    rng = np.random.default_rng(3)
    v = first_order(t, 20e-12) + rng.normal(0, SWING / 20, t.size)
    with pytest.raises(MeasurementError, match="noise"):
        pulse_figures(t, v, START, STOP)


def test_edge_just_before_window_refused():
    # 14 % of the step at t_start: quiet enough for the noise check
    t = timebase()
    v = first_order(t, 20e-12, t0=START - 3e-12)
    with pytest.raises(MeasurementError, match="already"):
        pulse_figures(t, v, START, STOP)


def test_edge_well_before_window_refused():
    t = timebase()
    v = first_order(t, 20e-12, t0=START - 20e-12)
    with pytest.raises(MeasurementError, match="noise"):
        pulse_figures(t, v, START, STOP)


def test_mismatched_lengths_refused():
    t = timebase()
    with pytest.raises(MeasurementError, match="shapes"):
        pulse_figures(t, first_order(t, 20e-12)[:-1], START, STOP)


# ---- Peaking ---------------------------------------------------------------

def low_pass(freq, zeta, fn=5e9, gain=1000.0):
    x = freq / fn
    return gain / (1 - x ** 2 + 2j * zeta * x)


def test_flat_response_has_no_peaking():
    freq = np.geomspace(1e6, 1e11, 101)
    assert peaking_db(freq, np.full(freq.size, 800 + 0j)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_second_order_peaking(zeta):
    freq = np.geomspace(1e6, 1e11, 4001)
    expected = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    assert peaking_db(freq, low_pass(freq, zeta)) == pytest.approx(expected, abs=0.01)


def test_overdamped_response_has_no_peaking():
    freq = np.geomspace(1e6, 1e11, 401)
    assert peaking_db(freq, low_pass(freq, 0.9)) == pytest.approx(0.0, abs=1e-6)


def test_low_magnitude_is_first_point():
    freq = np.geomspace(1e6, 1e11, 401)
    assert low_magnitude(freq, low_pass(freq, 0.5)) == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize("case", ["reversed", "nan", "zero", "short"])
def test_bad_response_refused(case):
    freq = np.geomspace(1e6, 1e11, 101)
    h = low_pass(freq, 0.5)
    if case == "reversed":
        freq = freq[::-1]
    elif case == "nan":
        h[10] = np.nan
    elif case == "zero":
        h[0] = 0
    else:
        freq, h = freq[:1], h[:1]
    with pytest.raises(MeasurementError):
        peaking_db(freq, h)


def test_peaking_from_reference_ignores_low_band():
    freq = np.geomspace(1e6, 1e11, 2001)
    x = freq / 5e9
    # a low-frequency shelf 6 dB up, as the open global loop gives below Cf1
    shelf = 1 + 1 / (1 + 1j * freq / 20e6)
    h = 1000 * shelf / (1 - x ** 2 + 2j * 0.4 * x)
    at_1ghz = abs(np.interp(1e9, freq, np.abs(h)))
    peak = 1000 / (2 * 0.4 * np.sqrt(1 - 0.16))
    assert peaking_db(freq, h, 1e9) == pytest.approx(20 * np.log10(peak / at_1ghz), abs=0.05)
    # measured from the lowest frequency, the shelf hides the peak
    assert peaking_db(freq, h) == pytest.approx(0.0, abs=1e-9)


def test_peaking_reference_outside_sweep_fails():
    freq = np.geomspace(1e6, 1e9, 101)
    with pytest.raises(MeasurementError):
        peaking_db(freq, np.full(freq.size, 5 + 0j), 2e9)
