# ----------------------------------------------------------------------------
# test_channel.py    Tail, recovery, compression and the overload post script
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import (
    MeasurementError,
    baseline,
    compression_point,
    echo_figures,
    flatness_db,
    pulse_peak,
    recovery_time,
    tail_pct,
)

ROOT   = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import overload_post  # noqa: E402
from named_runs import flat_run, write_named  # noqa: E402

START  = 100e-12
END    = 330e-12
OFFSET = 0.8e-3       # V, output ahead of the pulse


def triangle(t, centre, half_width, height):
    return height * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def timebase(stop, step=10e-12):
    return np.arange(0, stop + step / 2, step)


# ---- Flatness ----------------------------------------------------------------

def shelf(freq):
    # 4000 ohm below 10 MHz, falling to about 1000 ohm by 1 GHz
    return 1000 * (1 + 3 / (1 + 1j * freq / 10e6))


def resonance(freq, centre, quality):
    x = freq / centre
    return 1 / (1 - x ** 2 + 1j * x / quality)


FREQ = np.geomspace(100e3, 50e9, 4001)


def test_flatness_of_a_shelf():
    expected = 20 * math.log10(abs(shelf(1e6)) / abs(shelf(1e9)))
    assert flatness_db(FREQ, shelf(FREQ), 1e6, 1e9) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(12.0, abs=0.1)


def bump(freq, centre, peak_db):
    return (10 ** (peak_db / 20) - 1) * np.exp(-np.log10(freq / centre) ** 2 / 0.01)


@pytest.mark.parametrize("first, second", [(6.0, 3.0), (3.0, 6.0)])
def test_flatness_takes_the_larger_bump(first, second):
    # two bumps of unequal height inside the band, in both orders, over a
    # response that is flat at 1 GHz
    h = 1 + bump(FREQ, 5e6, first) + bump(FREQ, 200e6, second)
    assert flatness_db(FREQ, h, 1e6, 1e9) == pytest.approx(6.0, abs=0.01)


def test_flatness_ignores_peaks_outside_the_band():
    h = resonance(FREQ, 5e9, 3.0)
    assert flatness_db(FREQ, h, 1e6, 1e9) == pytest.approx(0.0, abs=0.01)


def test_flatness_of_a_falling_response_is_zero_or_more():
    h = 1 / (1 + 1j * FREQ / 100e6)
    found = flatness_db(FREQ, h, 1e6, 1e9)
    assert found == pytest.approx(20 * math.log10(abs(1 + 10j) / abs(1 + 0.01j)), abs=0.01)


@pytest.mark.parametrize("garble", ["short_sweep", "nan", "backwards", "empty_band"])
def test_flatness_refuses_bad_input(garble):
    freq, h, low, high = FREQ.copy(), shelf(FREQ), 1e6, 1e9
    if garble == "short_sweep":
        freq, h = freq[freq >= 10e6], h[freq >= 10e6]
    elif garble == "nan":
        h[1000] = np.nan
    elif garble == "backwards":
        freq[1000], freq[1001] = freq[1001], freq[1000]
    else:
        low, high = 1e9, 1e6
    with pytest.raises(MeasurementError):
        flatness_db(freq, h, low, high)


# ---- Baseline and peak ---------------------------------------------------------

def test_baseline_and_peak():
    t = timebase(600e-12, 0.5e-12)
    v = OFFSET + triangle(t, 300e-12, 150e-12, 0.1)
    assert baseline(t, v, START) == pytest.approx(OFFSET, abs=1e-12)
    assert pulse_peak(t, v, START) == pytest.approx(0.1, rel=1e-3)
    assert pulse_peak(t, v, START, 200e-12) == pytest.approx(0.1 / 3, rel=1e-2)


def test_negative_pulse_has_no_peak():
    t = timebase(600e-12, 0.5e-12)
    with pytest.raises(MeasurementError, match="never rises"):
        pulse_peak(t, OFFSET - triangle(t, 300e-12, 150e-12, 0.1), START)


def test_baseline_needs_trace_ahead_of_the_pulse():
    t = timebase(600e-12, 0.5e-12) + 200e-12
    with pytest.raises(MeasurementError):
        baseline(t, np.zeros(t.size), START)


# ---- Tail ----------------------------------------------------------------------

def tail_trace(first, second, stop=51e-9):
    # a large bump 0.5 ns after the pulse, inside the 1 ns guard, then two
    # bumps of the given heights at 5 ns and 20 ns after it
    t = timebase(stop)
    v = (OFFSET + triangle(t, 300e-12, 150e-12, 0.1)
         + triangle(t, END + 0.5e-9, 0.3e-9, 0.02)
         + triangle(t, END + 5e-9, 1e-9, first)
         + triangle(t, END + 20e-9, 1e-9, second))
    return t, v


@pytest.mark.parametrize("first, second", [(-3e-3, 2e-3), (2e-3, -3e-3), (3e-3, -2e-3), (-2e-3, 3e-3)])
def test_tail_takes_the_largest_magnitude(first, second):
    t, v = tail_trace(first, second)
    assert tail_pct(t, v, START, END, 0.1, 1e-9, 50e-9) == pytest.approx(3.0, abs=1e-6)


def test_tail_scales_with_the_given_peak():
    t, v = tail_trace(3e-3, 0)
    assert tail_pct(t, v, START, END, 0.2, 1e-9, 50e-9) == pytest.approx(1.5, abs=1e-6)


def test_tail_window_ends_where_asked():
    t, v = tail_trace(0, 0)
    v = v + triangle(t, END + 50.5e-9, 0.2e-9, 5e-3)
    assert tail_pct(t, v, START, END, 0.1, 1e-9, 50e-9) == pytest.approx(0.0, abs=1e-9)
    assert tail_pct(t, v, START, END, 0.1, 1e-9, 50.5e-9) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("garble", ["short_trace", "nan", "backwards", "zero_peak", "end_before_start"])
def test_tail_refuses_bad_input(garble):
    t, v = tail_trace(3e-3, 0)
    start, end, peak = START, END, 0.1
    if garble == "short_trace":
        t, v = tail_trace(3e-3, 0, stop=40e-9)
    elif garble == "nan":
        v[2000] = np.nan
    elif garble == "backwards":
        t[2000] = t[1990]
    elif garble == "zero_peak":
        peak = 0.0
    else:
        start, end = END, START
    with pytest.raises(MeasurementError):
        tail_pct(t, v, start, end, peak, 1e-9, 50e-9)


# ---- Recovery --------------------------------------------------------------------

BAND  = 1.4e-3
WATCH = 300e-9


def decay(t, height, tau):
    return height * np.exp(-np.clip(t - END, 0, None) / tau) * (t >= END)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_an_exponential(sign):
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + triangle(t, 215e-12, 115e-12, 0.4) + sign * decay(t, 0.05, 20e-9)
    expected = 20e-9 * math.log(0.05 / BAND)
    assert recovery_time(t, v, START, END, BAND, WATCH) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("early, late", [(3e-3, -3e-3), (-3e-3, 3e-3), (6e-3, 2e-3), (2e-3, 6e-3)])
def test_recovery_follows_the_last_excursion(early, late):
    # the band is left for the last time 2 * (1 - BAND / height) ns from the
    # centre of the later triangle, whatever the signs and heights
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + triangle(t, END + 10e-9, 2e-9, early) + triangle(t, END + 100e-9, 2e-9, late)
    expected = 100e-9 + 2e-9 * (1 - BAND / abs(late))
    assert recovery_time(t, v, START, END, BAND, WATCH) == pytest.approx(expected, rel=1e-4)


def test_recovery_uses_the_baseline_ahead_of_the_pulse():
    # the output rests 0.8 mV above zero, so a band taken about zero would end
    # the 1.4 mV band at a different time
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + decay(t, -0.05, 20e-9)
    expected = 20e-9 * math.log(0.05 / BAND)
    assert recovery_time(t, v, START, END, BAND, WATCH) == pytest.approx(expected, rel=1e-3)
    assert recovery_time(t, v - OFFSET, START, END, BAND, WATCH) == pytest.approx(expected, rel=1e-3)


def test_recovery_inside_the_band_at_once_is_zero():
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + triangle(t, 215e-12, 115e-12, 0.4) + decay(t, 0.5e-3, 1e-9)
    assert recovery_time(t, v, START, END, BAND, WATCH) == 0.0


def test_recovery_that_never_settles_gives_no_figure():
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + decay(t, 0.05, 200e-9)
    with pytest.raises(MeasurementError, match="watch"):
        recovery_time(t, v, START, END, BAND, WATCH)


def test_recovery_outside_the_band_only_at_the_end_gives_no_figure():
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + triangle(t, END + WATCH, 1e-9, 5e-3)
    with pytest.raises(MeasurementError, match="watch"):
        recovery_time(t, v, START, END, BAND, WATCH)


@pytest.mark.parametrize("garble", ["short_trace", "nan", "backwards", "zero_band", "end_before_start"])
def test_recovery_refuses_bad_input(garble):
    t = timebase(END + WATCH + 1e-9)
    v = OFFSET + decay(t, 0.05, 20e-9)
    start, end, band = START, END, BAND
    if garble == "short_trace":
        t, v = t[t < 200e-9], v[t < 200e-9]
    elif garble == "nan":
        v[5000] = np.nan
    elif garble == "backwards":
        t[5000] = t[4000]
    elif garble == "zero_band":
        band = 0.0
    else:
        start, end = END, START
    with pytest.raises(MeasurementError):
        recovery_time(t, v, start, end, band, WATCH)


# ---- Echo ------------------------------------------------------------------------

def test_echo_on_a_residual():
    t = timebase(10e-9, 1e-12)
    v = (OFFSET + triangle(t, 215e-12, 115e-12, 0.4) + 0.02 * (t >= END)
         + triangle(t, 3.3e-9, 0.2e-9, 0.014))
    echo = echo_figures(t, v, START, 3.1e-9, 3.83e-9)
    assert echo.residual == pytest.approx(0.02, abs=1e-9)
    assert echo.height == pytest.approx(0.014, abs=1e-6)


def test_echo_before_the_pulse_is_refused():
    t = timebase(10e-9, 1e-12)
    with pytest.raises(MeasurementError):
        echo_figures(t, np.zeros(t.size), 3.1e-9, START, 1e-9)


# ---- Compression -------------------------------------------------------------------

def limiter(amplitude, gain=700.0, ceiling=0.38):
    return ceiling * np.tanh(gain * amplitude / ceiling)


def exact_compression(reference=20e-6, gain=700.0, ceiling=0.38):
    # tanh(x) / x falls 1 dB below its value at the reference at one x;
    # bisection on it
    x = gain * reference / ceiling
    low, high, target = x, 3.0, 10 ** (-1 / 20) * math.tanh(x) / x
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if math.tanh(middle) / middle > target else (low, middle)
    return low * ceiling / gain


def test_compression_of_a_soft_limiter():
    amplitudes = np.geomspace(20e-6, 2e-3, 400)
    found = compression_point(amplitudes, limiter(amplitudes))
    assert found == pytest.approx(exact_compression(), rel=1e-3)


def test_compression_on_a_coarse_sweep():
    amplitudes = np.array([20, 100, 200, 300, 400, 450, 500, 550, 600, 700, 800, 1000, 1500, 2000]) * 1e-6
    found = compression_point(amplitudes, limiter(amplitudes))
    assert found == pytest.approx(exact_compression(), rel=0.02)


def test_compression_takes_the_first_fall():
    amplitudes = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    gains_db = np.array([0.0, -0.5, -1.5, -0.2, -3.0])
    peaks = amplitudes * 10 ** (gains_db / 20)
    expected = 10 ** (math.log10(2) + 0.5 * (math.log10(3) - math.log10(2)))
    assert compression_point(amplitudes, peaks) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("garble", ["never", "falling", "nan", "negative", "short", "unequal"])
def test_compression_refuses_bad_input(garble):
    amplitudes = np.array([20, 100, 200, 500, 1000, 2000]) * 1e-6
    peaks = limiter(amplitudes)
    if garble == "never":
        amplitudes = amplitudes / 10
        peaks = limiter(amplitudes)
    elif garble == "falling":
        amplitudes, peaks = amplitudes[::-1], peaks[::-1]
    elif garble == "nan":
        peaks[2] = np.nan
    elif garble == "negative":
        peaks[0] = -peaks[0]
    elif garble == "short":
        amplitudes, peaks = amplitudes[:2], peaks[:2]
    else:
        peaks = peaks[:-1]
    with pytest.raises(MeasurementError):
        compression_point(amplitudes, peaks)


# ---- overload_post.py ----------------------------------------------------------------

AMPLITUDES = [20, 100, 200, 300, 400, 500, 600, 800, 1000, 2000]


def run(folder=None):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "overload_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def write_trace(path, t, v):
    path.write_text("".join(f" {a:.10e} {b:.10e}\n" for a, b in zip(t, v)))


def overload_trace(t, tau):
    return OFFSET + triangle(t, 215e-12, 115e-12, 0.38) + decay(t, 0.03, tau)


def write_overload_run(folder, tau=20e-9):
    t = timebase(600e-12, 0.5e-12)
    for amplitude in AMPLITUDES:
        peak = float(limiter(amplitude * 1e-6))
        write_trace(folder / f"amplitude_{amplitude}u.dat", t, OFFSET + triangle(t, 300e-12, 150e-12, peak))
    t = timebase(END + WATCH + 0.2e-9, 20e-12)
    write_trace(folder / "overload.dat", t, overload_trace(t, tau))
    t = timebase(10e-9, 2e-12)
    write_trace(folder / "echo.dat", t, overload_trace(t, tau) + triangle(t, 3.3e-9, 0.2e-9, 0.014))
    write_overload_hbts(folder)


def write_overload_hbts(folder, q2b=1.62, q2a=1.20):
    """Vce of Q2b and Q2a through the 2 mA run, each peaking once at the
    given value, every other node at 0.5 V."""
    t = timebase(END + WATCH + 0.2e-9, 20e-12)
    vectors = flat_run(overload_post.hbt_vectors(), t)
    vectors["xdut.e2"] = np.full(t.size, 0.07)
    vectors["out"] = 0.07 + 1.2 + (q2b - 1.2) * triangle(t, 0.4e-9, 0.2e-9, 1.0)
    vectors["xdut.xamp.q2ac"] = 0.5 + 0.9 + (q2a - 0.9) * triangle(t, 2e-9, 0.5e-9, 1.0)
    write_named(folder / "overload_hbts.dat", t, vectors)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    return {key: float(value) for key, value in values.items()}


def test_overload_post_figures(tmp_path):
    write_overload_run(tmp_path)
    values = figures(run(tmp_path))
    assert list(values) == ["recovery_ns", "compression_ua", "lone_peak_mv",
                            "echo_residual_mv", "echo_height_mv", "vce_2ma_v"]

    lone = float(limiter(20e-6))
    assert values["lone_peak_mv"] == pytest.approx(lone * 1e3, abs=1e-3)
    assert values["recovery_ns"] == pytest.approx(20 * math.log(0.03 / (0.1 * lone)), rel=1e-3)
    assert values["compression_ua"] == pytest.approx(exact_compression() * 1e6, rel=0.03)
    # the echo's apex at 3.3 ns sits on a tail that has fallen since 3.1 ns
    residual = 0.03 * math.exp(-(3.1e-9 - END) / 20e-9)
    under_apex = 0.03 * math.exp(-(3.3e-9 - END) / 20e-9)
    assert values["echo_residual_mv"] == pytest.approx(residual * 1e3, abs=1e-3)
    assert values["echo_height_mv"] == pytest.approx(14 + (under_apex - residual) * 1e3, abs=1e-3)
    assert values["vce_2ma_v"] == pytest.approx(1.62, abs=1e-4)


@pytest.mark.parametrize("q2b, q2a, name", [(1.62, 1.20, "q2b"), (1.30, 1.71, "q2a")])
def test_overload_post_names_the_device(tmp_path, q2b, q2a, name):
    write_overload_run(tmp_path)
    write_overload_hbts(tmp_path, q2b, q2a)
    done = run(tmp_path)
    assert figures(done)["vce_2ma_v"] == pytest.approx(max(q2b, q2a), abs=1e-4)
    assert done.stderr.strip().endswith(f"V, {name}")


def test_overload_post_never_settling_fails(tmp_path):
    write_overload_run(tmp_path, tau=200e-9)
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "watch" in done.stderr


@pytest.mark.parametrize("missing", ["overload.dat", "echo.dat", "amplitude_20u.dat", "overload_hbts.dat"])
def test_overload_post_missing_file_fails(tmp_path, missing):
    write_overload_run(tmp_path)
    (tmp_path / missing).unlink()
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert missing.split(".")[0] in done.stderr


@pytest.mark.parametrize("garble", ["name", "text", "short"])
def test_overload_post_garbled_run_fails(tmp_path, garble):
    write_overload_run(tmp_path)
    if garble == "name":
        (tmp_path / "amplitude_1m.dat").write_text((tmp_path / "amplitude_1000u.dat").read_text())
    elif garble == "text":
        lines = (tmp_path / "overload.dat").read_text().split("\n")
        lines[300] = " 6.0e-9 abc"
        (tmp_path / "overload.dat").write_text("\n".join(lines))
    else:
        lines = (tmp_path / "overload.dat").read_text().split("\n")
        (tmp_path / "overload.dat").write_text("\n".join(lines[:5000]))
    done = run(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_overload_post_without_run_folder():
    done = run()
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr
