# ----------------------------------------------------------------------------
# measure.py    S-parameter figures of a two-port amplifier
# ----------------------------------------------------------------------------

import math

import numpy as np

from .errors import MeasurementError

# Allow a part-per-million overshoot at the grid ends: a decade sweep
# accumulates rounding and its last point can land just short of the stop.
GRID_SLACK = 1e-6

# Refuse a group delay when S21 turns more than a quarter turn between grid
# points: the phase unwrap would be guessing.
PHASE_STEP_LIMIT = math.pi / 2


# ---- Grid helpers ----------------------------------------------------------

def _grid(network):
    if network.nports != 2:
        raise MeasurementError(f"{network.nports}-port network, expected 2 ports")
    freq = np.asarray(network.f, dtype=float)
    if freq.size < 2:
        raise MeasurementError(f"{freq.size} frequency points, need at least 2")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency grid is not finite and increasing")
    return freq


def _sparam(network, i, j):
    if i not in (1, 2) or j not in (1, 2):
        raise MeasurementError(f"no S{i}{j} in a two-port")
    values = np.asarray(network.s[:, i - 1, j - 1])
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"S{i}{j} holds non-finite values")

    # A zero S21 has no dB and no phase, and it spoils the interpolation and
    # slopes at its neighbours too, so it is refused anywhere on the grid.
    if (i, j) == (2, 1):
        zeros = np.flatnonzero(values == 0)
        if zeros.size:
            raise MeasurementError(
                f"S21 is zero at {zeros.size} of {values.size} grid points, "
                f"the first at {network.f[zeros[0]]:g} Hz")
    return values


def _db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def _clamp(freq, f):
    if not math.isfinite(f):
        raise MeasurementError(f"frequency {f} is not finite")
    low, high = freq[0], freq[-1]
    if low * (1 - GRID_SLACK) <= f < low:
        return low
    if high < f <= high * (1 + GRID_SLACK):
        return high
    if not low <= f <= high:
        raise MeasurementError(
            f"{f:g} Hz is outside the grid {low:g} Hz to {high:g} Hz")
    return f


def _interpolate(freq, values, f):
    """Value at f, linear against log frequency between grid points."""
    f = _clamp(freq, f)
    k = int(np.searchsorted(freq, f))
    if freq[k] == f:
        return values[k]

    low, high = values[k - 1], values[k]
    if low == high:
        return low
    if freq[k - 1] > 0:
        weight = math.log(f / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
    else:
        weight = (f - freq[k - 1]) / (freq[k] - freq[k - 1])
    return low + weight * (high - low)


def _band(freq, fmin, fmax):
    fmin = _clamp(freq, fmin)
    fmax = _clamp(freq, fmax)
    if not fmin < fmax:
        raise MeasurementError(f"empty band {fmin:g} Hz to {fmax:g} Hz")
    return fmin, fmax, (freq >= fmin) & (freq <= fmax)


def _over_band(freq, values, fmin, fmax):
    fmin, fmax, inside = _band(freq, fmin, fmax)
    edges = [_interpolate(freq, values, fmin), _interpolate(freq, values, fmax)]
    return np.concatenate([values[inside], edges])


# ---- Gain and match --------------------------------------------------------

def db_at(network, i, j, freq):
    """|Sij| in dB at freq, interpolated in dB against log frequency."""
    grid = _grid(network)
    return float(_interpolate(grid, _db(_sparam(network, i, j)), freq))


def s21_db_at(network, freq):
    """|S21| in dB at freq."""
    return db_at(network, 2, 1, freq)


def max_db(network, i, j, fmin, fmax):
    """Largest |Sij| in dB from fmin to fmax, band edges included."""
    grid = _grid(network)
    return float(np.max(_over_band(grid, _db(_sparam(network, i, j)), fmin, fmax)))


def bandwidth_3db(network, reference=1e9):
    """First frequency above reference where |S21| is 3 dB below its value there."""
    grid = _grid(network)
    gain = _db(_sparam(network, 2, 1))
    if not reference > 0:
        raise MeasurementError(f"reference {reference:g} Hz must be positive")

    before_f = _clamp(grid, reference)
    before = _interpolate(grid, gain, before_f)
    target = before - 3.0

    for k in np.flatnonzero(grid > before_f):
        if gain[k] <= target:
            weight = (before - target) / (before - gain[k])
            return float(before_f * (grid[k] / before_f) ** weight)
        before_f, before = grid[k], gain[k]

    raise MeasurementError(
        f"|S21| stays within 3 dB of its {reference / 1e9:g} GHz value "
        f"up to the grid end at {grid[-1] / 1e9:g} GHz")


# ---- Stability -------------------------------------------------------------

def _mu(s):
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (
            np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu(network):
    """Edwards-Sinsky stability factor mu at each grid point."""
    _grid(network)
    s = np.asarray(network.s)
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold non-finite values")
    _sparam(network, 2, 1)
    return _mu(s)


def mu_least(network, fmin, fmax):
    """(frequency, mu) where mu is least from fmin to fmax, band edges included."""
    grid = _grid(network)
    values = mu(network)
    fmin, fmax, inside = _band(grid, fmin, fmax)

    # S interpolated at the edges, then mu: mu itself may be infinite there
    s = np.asarray(network.s)
    edges = np.array([[[_interpolate(grid, s[:, i, j], f) for j in (0, 1)] for i in (0, 1)]
                      for f in (fmin, fmax)])
    values = np.concatenate([values[inside], _mu(edges)])
    where = np.concatenate([grid[inside], [fmin, fmax]])

    if np.any(np.isnan(values)):
        raise MeasurementError("mu is undefined (0/0) inside the band")
    k = int(np.argmin(values))
    return float(where[k]), float(values[k])


def mu_min(network, fmin, fmax):
    """Least mu from fmin to fmax, band edges included."""
    return mu_least(network, fmin, fmax)[1]


# ---- Group delay -----------------------------------------------------------

def group_delay(network):
    """Group delay of S21 in seconds at each grid point."""
    grid = _grid(network)
    phase = np.unwrap(np.angle(_sparam(network, 2, 1)))
    return -np.gradient(phase, 2 * math.pi * grid)


def group_delay_variation(network, fmin, fmax):
    """Spread (max - min) of the S21 group delay from fmin to fmax, in seconds."""
    grid = _grid(network)
    delay = group_delay(network)
    fmin, fmax, _ = _band(grid, fmin, fmax)

    # phase steps that reach into the band
    first = int(np.searchsorted(grid, fmin, side="right")) - 1
    last = int(np.searchsorted(grid, fmax, side="left"))
    phase = np.unwrap(np.angle(_sparam(network, 2, 1)))
    step = np.max(np.abs(np.diff(phase[first:last + 1])))
    if step > PHASE_STEP_LIMIT:
        raise MeasurementError(
            f"S21 phase moves {math.degrees(step):.0f} degrees between grid points "
            "in the band: grid too coarse for group delay")

    values = _over_band(grid, delay, fmin, fmax)
    return float(np.max(values) - np.min(values))


# ---- Corners ---------------------------------------------------------------

def worst_case(values_by_corner, sense):
    """(corner, value) of the worst corner: the smallest for 'min', the largest for 'max'."""
    if sense not in ("min", "max"):
        raise MeasurementError(f"sense '{sense}', expected 'min' or 'max'")
    if not values_by_corner:
        raise MeasurementError("no corners given")

    values = {}
    for corner, value in values_by_corner.items():
        value = float(value)
        if math.isnan(value):
            raise MeasurementError(f"corner {corner} has no value (NaN)")
        values[corner] = value

    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
