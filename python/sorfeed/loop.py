# ----------------------------------------------------------------------------
# loop.py    Loop gain from double injection, and its margins
# ----------------------------------------------------------------------------

import re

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
    """Least phase margin in degrees over every unity-gain crossing.

    The margin at a crossing is the angle between T and -1 there, 180 less
    the phase lag folded into -180 to 180 degrees. A loop whose gain never
    reaches 1 has no crossing and returns 180. A loop that starts near -180
    degrees (an open loop with a right-half-plane pole) is judged the same
    way, which is the Nyquist distance from -1; dc_phase tells such a loop.
    """
    freq, gain = _checked(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for at in crossings(freq, gain):
        angle = np.interp(np.log10(at), np.log10(freq), phase)
        folded = (angle + 180.0) % 360.0 - 180.0
        margins.append(180.0 - abs(folded))
    return float(min(margins, default=180.0))


def dc_phase(freq, gain):
    """Phase of T at the lowest frequency, in degrees."""
    freq, gain = _checked(freq, gain)
    return float(np.angle(gain[0], deg=True))


def low_frequency_gain(freq, gain):
    """|T| at the lowest frequency of the sweep."""
    freq, gain = _checked(freq, gain)
    return float(abs(gain[0]))


# ---- Netlist break ---------------------------------------------------------

def break_pin(netlist, subckt, instance, pin):
    """Cut one pin of one instance off its net and return (netlist, node, cut).

    The pin moves to a new node named after the old one, which the caller
    joins back through the injection sources inside the same subcircuit.
    """
    lines = netlist.split("\n")
    inside, done = False, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and head == instance.lower():
            if done is not None:
                raise MeasurementError(f"{instance} stands twice in {subckt}")
            # pins run up to the subcircuit or model name, the last word without '='
            name_at = max(k for k, word in enumerate(words) if "=" not in word)
            if not 1 <= pin < name_at:
                raise MeasurementError(f"{instance} in {subckt} has no pin {pin}")
            node = words[pin]
            cut = f"{node}_loopcut"
            words[pin] = cut
            lines[index] = " ".join(words)
            done = (node, cut)
    if done is None:
        raise MeasurementError(f"no instance {instance} in subcircuit {subckt}")
    return "\n".join(lines), done[0], done[1]


def insert_lines(netlist, subckt, extra):
    """Add lines just before the .ends of one subcircuit."""
    pattern = re.compile(rf"(?ims)^(\.subckt\s+{re.escape(subckt)}\b.*?)(^\.ends\b)")
    if not pattern.search(netlist):
        raise MeasurementError(f"no subcircuit {subckt}")
    return pattern.sub(lambda match: match[1] + "\n".join(extra) + "\n" + match[2], netlist, count=1)
