# ----------------------------------------------------------------------------
# channel.py    Pulse tail, recovery, compression, ringing and tones
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .pulse import BASELINE_SHARE, _average, _trace, _window


@dataclass(frozen=True)
class EchoFigures:
    residual: float     # V, output at the echo's start over the baseline
    height: float       # V, echo's peak over the output at its start


# ---- Checks ----------------------------------------------------------------

def _times(*values):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"times {values} are not all finite")
    return values


def _inside(t, start, stop, what):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(
            f"{what} {start:g} s to {stop:g} s does not fit inside the trace {t[0]:g} s to {t[-1]:g} s")


# ---- Baseline and peak -----------------------------------------------------

def baseline(t, v, start):
    """Mean output over the last fifth of the trace ahead of start."""
    t, v = _trace(t, v)
    (start,) = _times(start)
    if not t[0] < start <= t[-1]:
        raise MeasurementError(f"pulse start {start:g} s leaves no trace ahead of it")
    return _average(t, v, start - BASELINE_SHARE * (start - t[0]), start)


def pulse_peak(t, v, start, stop=None):
    """Largest output over its baseline from start to stop, or to the end of the trace."""
    t, v = _trace(t, v)
    stop = t[-1] if stop is None else stop
    start, stop = _times(start, stop)
    _inside(t, start, stop, "peak window")
    peak = float(np.max(_window(t, v, start, stop)[1])) - baseline(t, v, start)
    if not peak > 0:
        raise MeasurementError(f"output never rises above its baseline from {start:g} s to {stop:g} s")
    return peak


# ---- Tail --------------------------------------------------------------------

def tail_pct(t, v, start, end, peak, after, until):
    """Largest |output - baseline| from end + after to end + until, in % of peak.

    start is the start of the pulse, where the baseline is taken, and end the
    end of its falling edge. peak is the output pulse's height over its
    baseline, which may come from a finer run of the same pulse.
    """
    t, v = _trace(t, v)
    start, end, peak, after, until = _times(start, end, peak, after, until)
    if not start < end or not 0 <= after < until:
        raise MeasurementError(
            f"tail window {after:g} s to {until:g} s after a pulse from {start:g} s to {end:g} s is out of order")
    if not peak > 0:
        raise MeasurementError(f"pulse peak {peak:.4g} V is not positive")
    _inside(t, end + after, end + until, "tail window")

    level = baseline(t, v, start)
    tail = np.max(np.abs(_window(t, v, end + after, end + until)[1] - level))
    return float(100 * tail / peak)


# ---- Overload recovery -------------------------------------------------------

def recovery_time(t, v, start, end, band, watch):
    """Time from end until the output stays within band of its baseline.

    start is the start of the pulse and end the end of its falling edge.
    An output still outside the band at end + watch has not recovered, and
    no figure is given for it.
    """
    t, v = _trace(t, v)
    start, end, band, watch = _times(start, end, band, watch)
    if not start < end:
        raise MeasurementError(f"pulse end {end:g} s is not after its start {start:g} s")
    if not band > 0 or not watch > 0:
        raise MeasurementError(f"band {band:g} V and watch {watch:g} s must be positive")
    _inside(t, end, end + watch, "recovery watch")

    level = baseline(t, v, start)
    times, values = _window(t, v, end, end + watch)
    offset = values - level
    outside = np.flatnonzero(np.abs(offset) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == offset.size - 1:
        raise MeasurementError(
            f"output is still {1e3 * offset[-1]:.3g} mV from its baseline, outside the "
            f"{1e3 * band:.3g} mV band, at the end of the {1e9 * watch:.4g} ns watch")

    # crossing of the band edge on the side the output leaves from
    edge = math.copysign(band, offset[last])
    fraction = (offset[last] - edge) / (offset[last] - offset[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - end)


# ---- Echo on an overload tail --------------------------------------------------

def echo_figures(t, v, start, echo_start, echo_stop):
    """Residual under an echo and the echo's own height.

    start is the start of the first pulse, where the baseline is taken;
    the echo's peak is sought from echo_start to echo_stop.
    """
    t, v = _trace(t, v)
    start, echo_start, echo_stop = _times(start, echo_start, echo_stop)
    if not start < echo_start:
        raise MeasurementError(f"echo at {echo_start:g} s does not follow the pulse at {start:g} s")
    _inside(t, echo_start, echo_stop, "echo window")

    under = float(np.interp(echo_start, t, v))
    peak = float(np.max(_window(t, v, echo_start, echo_stop)[1]))
    return EchoFigures(under - baseline(t, v, start), peak - under)


# ---- Compression ---------------------------------------------------------------

def compression_point(amplitudes, peaks, drop_db=1.0):
    """Input amplitude where peak / amplitude has fallen drop_db below its
    value at the smallest amplitude, interpolated against log amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != peaks.shape or amplitudes.size < 3:
        raise MeasurementError("compression needs matching amplitudes and peaks, 3 or more")
    if not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(peaks)):
        raise MeasurementError("amplitudes or peaks are not all finite")
    if not np.all(amplitudes > 0) or not np.all(peaks > 0):
        raise MeasurementError("amplitudes and peaks must all be positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("amplitudes do not rise")
    if not drop_db > 0:
        raise MeasurementError(f"compression of {drop_db:g} dB is not positive")

    gain = 20 * np.log10(peaks / amplitudes)
    below = np.flatnonzero(gain <= gain[0] - drop_db)
    if below.size == 0:
        raise MeasurementError(
            f"gain falls by at most {gain[0] - gain.min():.3g} dB up to {amplitudes[-1]:g}, "
            f"never by {drop_db:g} dB")
    k = int(below[0])
    fraction = (gain[k - 1] - (gain[0] - drop_db)) / (gain[k - 1] - gain[k])
    low, high = np.log10(amplitudes[k - 1]), np.log10(amplitudes[k])
    return float(10 ** (low + fraction * (high - low)))


# ---- Ringing and tones -----------------------------------------------------

def swing(t, v, start, stop):
    """Peak-to-peak output from start to stop, window edges included."""
    t, v = _trace(t, v)
    start, stop = _times(start, stop)
    _inside(t, start, stop, "swing window")
    return float(np.ptp(_window(t, v, start, stop)[1]))


def _integral(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def tone_amplitude(t, v, freq, start, stop):
    """Amplitude of the component at freq from start to stop, a whole number of cycles."""
    t, v = _trace(t, v)
    freq, start, stop = _times(freq, start, stop)
    if not freq > 0:
        raise MeasurementError(f"tone frequency {freq:g} Hz is not positive")
    _inside(t, start, stop, "tone window")
    cycles = (stop - start) * freq
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasurementError(f"tone window {start:g} s to {stop:g} s holds {cycles:.4g} cycles, not a whole number")

    # Trapezoids over the solver's own points, which are not evenly spaced;
    # the mean comes off first, because on uneven steps an offset of volts
    # would leak into a tone of millivolts.
    times, values = _window(t, v, start, stop)
    values = values - _integral(times, values) / (stop - start)
    phase = 2 * math.pi * freq * times
    real = _integral(times, values * np.cos(phase))
    imaginary = _integral(times, values * np.sin(phase))
    return 2 * math.hypot(real, imaginary) / (stop - start)
