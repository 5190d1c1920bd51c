# ----------------------------------------------------------------------------
# pulse.py    Step response and peaking figures
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

# ---- Windows and limits ----------------------------------------------------

BASELINE_SHARE = 0.20    # last part of the pre-pulse window
PLATEAU_SHARE  = 0.25    # last part of the pulse-on window
NOISE_MARGIN   = 5.0     # step over pre-pulse peak-to-peak
LOW_LEVEL      = 0.10
HIGH_LEVEL     = 0.90


@dataclass(frozen=True)
class PulseFigures:
    baseline: float         # V
    plateau: float          # V
    rise_time: float        # s, 10 % to 90 % of the step
    overshoot_pct: float    # % of the step, floored at 0


# ---- Trace helpers ---------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and voltage shapes differ: {t.shape}, {v.shape}")
    if t.size < 4:
        raise MeasurementError(f"{t.size} samples, need at least 4")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("trace holds non-finite samples")

    # ngspice may repeat a time point at a breakpoint, so only a step back fails
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        bad = int(back[0]) + 1
        raise MeasurementError(f"time runs backwards at sample {bad} ({t[bad]:g} s)")
    if t[-1] <= t[0]:
        raise MeasurementError("trace spans no time")
    return t, v


def _window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return times, values


def _average(t, v, start, stop):
    # Average over time, not over samples: the transient step is adaptive and
    # packs samples where the waveform moves.
    times, values = _window(t, v, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def _rising_crossing(t, v, level, start, stop):
    times, values = _window(t, v, start, stop)
    if values[0] >= level:
        raise MeasurementError(
            f"output is already at {values[0]:.4g} V, above the {level:.4g} V "
            f"crossing, at pulse start {start:g} s")

    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise MeasurementError(f"output never reaches {level:.4g} V during the pulse")
    k = int(above[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))


# ---- Pulse figures ---------------------------------------------------------

def pulse_figures(t, v, t_start, t_stop):
    """Rise time and overshoot of a positive output pulse applied from t_start to t_stop."""
    t, v = _trace(t, v)
    t_start, t_stop = float(t_start), float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasurementError("pulse window is not finite")
    if not t[0] < t_start < t_stop <= t[-1]:
        raise MeasurementError(
            f"pulse window {t_start:g} s to {t_stop:g} s does not fit "
            f"inside the trace {t[0]:g} s to {t[-1]:g} s")

    # baseline and noise
    quiet_start = t_start - BASELINE_SHARE * (t_start - t[0])
    baseline = _average(t, v, quiet_start, t_start)
    noise = float(np.ptp(_window(t, v, quiet_start, t_start)[1]))

    # plateau and polarity
    plateau = _average(t, v, t_stop - PLATEAU_SHARE * (t_stop - t_start), t_stop)
    step = plateau - baseline
    if not step > 0:
        raise MeasurementError(
            f"plateau is {step:.4g} V from baseline: the output pulse is not positive")
    if step < NOISE_MARGIN * noise:
        raise MeasurementError(
            f"step {step:.4g} V is under {NOISE_MARGIN:g}x the pre-pulse noise "
            f"of {noise:.4g} V peak-to-peak")

    # edges
    low = _rising_crossing(t, v, baseline + LOW_LEVEL * step, t_start, t_stop)
    high = _rising_crossing(t, v, baseline + HIGH_LEVEL * step, t_start, t_stop)

    # overshoot
    peak = float(np.max(_window(t, v, t_start, t_stop)[1]))
    overshoot = max(0.0, 100 * (peak - plateau) / step)

    return PulseFigures(baseline, plateau, high - low, overshoot)


# ---- Frequency response ----------------------------------------------------

def _response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise MeasurementError(f"frequency and response shapes differ: {freq.shape}, {h.shape}")
    if freq.size < 2:
        raise MeasurementError(f"{freq.size} frequency points, need at least 2")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(h)):
        raise MeasurementError("response holds non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies do not increase")
    if h[0] == 0:
        raise MeasurementError("response is zero at the lowest frequency")
    return freq, h


def low_magnitude(freq, h):
    """|h| at the lowest frequency."""
    _, h = _response(freq, h)
    return float(abs(h[0]))


def magnitude_at(freq, h, at):
    """|h| at one frequency, interpolated in dB against log frequency."""
    freq, h = _response(freq, h)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(h))
    return float(10 ** (np.interp(np.log10(at), np.log10(freq), magnitude) / 20))


def peaking_db(freq, h, reference=None):
    """Largest |h| in dB over its value at the reference frequency.

    With no reference the lowest frequency serves, and the whole sweep is
    searched; with one, only the frequencies from the reference upward.
    """
    freq, h = _response(freq, h)
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(h))
    if reference is None:
        return float(np.max(magnitude) - magnitude[0])
    base = 20 * np.log10(magnitude_at(freq, h, reference))
    return float(max(np.max(magnitude[freq >= reference], initial=base), base) - base)


def _band(freq, low, high):
    """(low, high, mask of the samples strictly inside) of a band within the sweep."""
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high)) or not low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty or not finite")
    if not freq[0] <= low or not high <= freq[-1]:
        raise MeasurementError(
            f"band {low:g} to {high:g} Hz reaches outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return low, high, (freq > low) & (freq < high)


def flatness_db(freq, h, low, high):
    """Largest |h| from low to high in dB over its value at high."""
    freq, h = _response(freq, h)
    low, high, inside = _band(freq, low, high)
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(h[inside]))
    edges = [magnitude_at(freq, h, at) for at in (low, high)]
    if not all(math.isfinite(edge) and edge > 0 for edge in edges):
        raise MeasurementError(f"response is zero or not finite at {low:g} or {high:g} Hz")
    edges = [20 * math.log10(edge) for edge in edges]
    return float(np.max(magnitude, initial=max(edges)) - edges[1])


def largest_db(freq, h, low, high):
    """(frequency, dB) of the largest |h| from low to high, band edges included."""
    freq, h = _response(freq, h)
    low, high, inside = _band(freq, low, high)
    where = np.concatenate([[low], freq[inside], [high]])
    magnitude = np.array([magnitude_at(freq, h, at) for at in where])
    if not np.all(magnitude > 0):
        raise MeasurementError(f"response is zero somewhere from {low:g} to {high:g} Hz")
    k = int(np.argmax(magnitude))
    return float(where[k]), float(20 * math.log10(magnitude[k]))
