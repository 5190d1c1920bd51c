# ----------------------------------------------------------------------------
# loop.py    Loop gain from double injection, and its margins
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError


# ---- Double injection ------------------------------------------------------

def loop_gain(voltage_ratio, current_ratio):
    """Return ratio from Middlebrook's two injections at one break.

    voltage_ratio is -v(return side)/v(forward side) with a series voltage
    injected; current_ratio is i(into the return side)/i(into the forward
    side) with a shunt current injected at the forward side. The combination
    is exact for any loading at the break.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasurementError(f"injection runs differ in length: {tv.shape}, {ti.shape}")
    if not np.all(np.isfinite(tv)) or not np.all(np.isfinite(ti)):
        raise MeasurementError("an injection run holds non-finite values")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("the injections cancel at some frequency")
    return (tv * ti - 1) / denominator


# ---- Margins ---------------------------------------------------------------

LOW_FREQUENCY = 1e3


@dataclass(frozen=True)
class Margins:
    """Figures of one loop. None marks a crossing that the sweep never met."""

    gain_low: float
    phase_low_deg: float
    crossing_hz: object
    phase_margin_deg: object
    gain_margin_db: object
    min_return_difference: float


def _checked(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError("loop gain needs matching frequency and gain arrays of 3 points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain holds non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies do not increase from above 0")
    return freq, gain


def value_at(freq, gain, at):
    """T at one frequency inside the sweep, interpolated in log frequency."""
    freq, gain = _checked(freq, gain)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    where = np.log10(freq)
    return complex(np.interp(np.log10(at), where, gain.real), np.interp(np.log10(at), where, gain.imag))


def check_feedback_sign(freq, gain, at=LOW_FREQUENCY):
    """Raise where |T| exceeds 1 at low frequency with its phase over 90
    degrees from 0. Such a loop latches (positive feedback), has an open-loop
    right-half-plane pole, or shows a model artifact, and no phase margin
    describes it."""
    low = value_at(freq, gain, at)
    phase = np.angle(low, deg=True)
    if abs(low) > 1 and abs(phase) > 90:
        raise MeasurementError(
            f"|T| = {abs(low):.4g} at {at:g} Hz with a phase of {phase:.1f} degrees: "
            "not a negative-feedback loop, so it has no phase margin")


def crossings(freq, gain):
    """Frequencies where |T| falls or rises through 1, interpolated in log-log."""
    freq, gain = _checked(freq, gain)
    level = np.log10(np.abs(gain))
    found = []
    for k in np.nonzero(np.diff(np.sign(level)) != 0)[0]:
        fraction = level[k] / (level[k] - level[k + 1])
        found.append(float(10 ** (np.log10(freq[k]) + fraction * np.log10(freq[k + 1] / freq[k]))))
    return found


def phase_margin(freq, gain):
    """Least phase margin in degrees over every unity-gain crossing, or None
    when |T| never reaches 1.

    The margin at a crossing is the angle between T and -1 there, 180 less
    the phase lag folded into -180 to 180 degrees. A loop that fails
    check_feedback_sign raises instead.
    """
    freq, gain = _checked(freq, gain)
    check_feedback_sign(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for at in crossings(freq, gain):
        angle = np.interp(np.log10(at), np.log10(freq), phase)
        folded = (angle + 180.0) % 360.0 - 180.0
        margins.append(180.0 - abs(folded))
    return float(min(margins)) if margins else None


def gain_margin_db(freq, gain):
    """Least gain margin in dB, -20 log10 |T| wherever T crosses the negative
    real axis, or None when it never does within the sweep."""
    freq, gain = _checked(freq, gain)
    where = np.log10(freq)
    level = np.log10(np.abs(gain))
    margins = []
    for k in range(freq.size - 1):
        first, second = gain[k].imag, gain[k + 1].imag
        if first == 0:
            if gain[k].real < 0:
                margins.append(-20 * level[k])
            continue
        if second == 0 or (first > 0) == (second > 0):
            continue
        fraction = first / (first - second)
        if gain[k].real + fraction * (gain[k + 1].real - gain[k].real) >= 0:
            continue
        margins.append(-20 * (level[k] + fraction * (level[k + 1] - level[k])))
    if gain[-1].imag == 0 and gain[-1].real < 0:
        margins.append(-20 * level[-1])
    return float(min(margins)) if margins else None


def min_return_difference(freq, gain):
    """Least |1 + T| over the sweep, the distance of T from -1.

    The least sample is refined by a parabola in log frequency through it
    and its neighbours, because the sweep steps past the true minimum.
    """
    freq, gain = _checked(freq, gain)
    distance = np.abs(1 + gain)
    k = int(np.argmin(distance))
    least = float(distance[k])
    if 0 < k < freq.size - 1:
        x = np.log10(freq[k - 1:k + 2])
        y = distance[k - 1:k + 2]
        a, b, c = np.polyfit(x - x[1], y, 2)
        if a > 0:
            least = float(min(least, max(c - b * b / (4 * a), 0.0)))
    return least


def margins(freq, gain, at=LOW_FREQUENCY):
    """Every figure of one loop; raises on a loop that check_feedback_sign refuses."""
    freq, gain = _checked(freq, gain)
    low = value_at(freq, gain, at)
    margin = phase_margin(freq, gain)
    found = crossings(freq, gain)
    return Margins(
        gain_low=float(abs(low)),
        phase_low_deg=float(np.angle(low, deg=True)),
        crossing_hz=found[-1] if found else None,
        phase_margin_deg=margin,
        gain_margin_db=gain_margin_db(freq, gain),
        min_return_difference=min_return_difference(freq, gain),
    )


# ---- Injection sources -----------------------------------------------------

def insert_lines(netlist, subckt, extra):
    """Add lines just before the .ends of one subcircuit."""
    pattern = re.compile(rf"(?ims)^(\.subckt\s+{re.escape(subckt)}\b.*?)(^\.ends\b)")
    if not pattern.search(netlist):
        raise MeasurementError(f"no subcircuit {subckt}")
    return pattern.sub(lambda match: match[1] + "\n".join(extra) + "\n" + match[2], netlist, count=1)
