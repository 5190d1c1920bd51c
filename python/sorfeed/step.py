# ----------------------------------------------------------------------------
# step.py    Overshoot and settling of one step in a waveform
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

BAND = 0.01
FLAT = 0.1


@dataclass(frozen=True)
class StepFigures:
    """One step. overshoot_pct is None where the final change lies inside
    the settling band, so that no overshoot can be taken of it."""

    before: float
    final: float
    change: float
    overshoot_pct: object
    deviation: float
    deviation_pct: float
    settle_time: float


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("a step needs matching time and value arrays of 4 points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time column runs backwards")
    return time, value


def _level(time, value, start, stop, what, band, limit):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasurementError(f"{what}: fewer than 2 samples from {start:g} to {stop:g} s")
    level = float(np.mean(value[mask]))
    if level == 0:
        raise MeasurementError(f"{what}: the level is 0, so no band can be taken of it")
    # A level that still drifts by a tenth of the band within its window is
    # no settled value, and a settling time taken against it would be wrong.
    width = band * abs(level) if limit is None else limit
    if np.ptp(value[mask]) > FLAT * width:
        raise MeasurementError(
            f"{what}: moves by {np.ptp(value[mask]):.4g} from {start:g} to {stop:g} s, "
            f"more than {FLAT:g} of the band of {width:.4g}")
    return level


def step_figures(time, value, at, end, window, band=BAND, limit=None):
    """Figures of the step at time at, judged until end.

    The level before is the mean over the window just ahead of at, the
    final one the mean over the window just ahead of end, and both must be
    flat within a tenth of band. The settling time runs from at to the last
    time that the value lies outside band times the final value,
    interpolated on the band edge. The overshoot is the largest excursion
    beyond the final value in the direction of the change, in percent of
    the change; deviation is the largest excursion either way, and
    deviation_pct the same in percent of the final value. A limit, in the
    value's unit, replaces the band relative to the final value.
    """
    if limit is not None and not limit > 0:
        raise MeasurementError(f"a settling band of {limit:g} is no band")
    time, value = _checked(time, value)
    if not time[0] <= at - window or not at < end - window or not end <= time[-1]:
        raise MeasurementError(
            f"a step at {at:g} s judged until {end:g} s with {window:g} s windows does not fit "
            f"the run from {time[0]:g} to {time[-1]:g} s")
    before = _level(time, value, at - window, at, f"before the step at {at:g} s", band, limit)
    final = _level(time, value, end - window, end, f"after the step at {at:g} s", band, limit)
    change = final - before
    if limit is None:
        limit = band * abs(final)

    after = (time > at) & (time <= end)
    offset = value[after] - final
    deviation = float(np.max(np.abs(offset)))
    deviation_pct = 100 * deviation / abs(final)
    if abs(change) > limit:
        overshoot_pct = 100 * max(0.0, float(np.max(np.sign(change) * offset))) / abs(change)
    else:
        overshoot_pct = None

    times = time[after]
    outside = np.nonzero(np.abs(offset) > limit)[0]
    if outside.size == 0:
        settle = 0.0
    else:
        k = outside[-1]
        if k + 1 >= times.size:
            raise MeasurementError(f"the step at {at:g} s is still outside the band at {end:g} s")
        first, second = abs(offset[k]), abs(offset[k + 1])
        fraction = (first - limit) / (first - second) if first != second else 1.0
        settle = float(times[k] + fraction * (times[k + 1] - times[k]) - at)
    return StepFigures(before, final, change, overshoot_pct, deviation, deviation_pct, settle)
