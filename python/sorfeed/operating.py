# ----------------------------------------------------------------------------
# operating.py    HBT voltages and currents from transient runs
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError


@dataclass(frozen=True)
class Hbt:
    """One npn13G2 of a copy of the circuit, by the vectors that ngspice saves."""

    name: str
    collector: str
    base: str
    emitter: str
    current: str
    emitters: int

    @property
    def collector_current(self):
        """The collector current's vector, positive into the collector."""
        if not self.current.endswith("[ie]"):
            raise MeasurementError(f"{self.name}: {self.current} is no emitter current vector")
        return self.current.removesuffix("[ie]") + "[ic]"


# ---- Named wrdata ------------------------------------------------------------

def read_named(path):
    """{vector name: values} from a wrdata file written with wr_vecnames and
    wr_singlescale set, so one scale column leads and a names line heads it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {len(lines)} lines, need a names line and two data lines")
    names = [name.lower() for name in lines[0]]
    if len(names) < 2:
        raise MeasurementError(f"{path}: the names line is not a scale and vectors")
    try:
        data = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric data") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: the scale runs backwards")
    # 'wrdata all' lists the scale once more among the vectors
    table = {}
    for k, name in enumerate(names):
        if name in table:
            if name != names[0] or not np.array_equal(data[:, k], data[:, 0]):
                raise MeasurementError(f"{path}: vector {name} stands twice")
            continue
        table[name] = data[:, k]
    table["time"] = data[:, 0]
    return table


def vector(table, name):
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"vector {name} was not saved")
    return table[key]


# ---- Windows -------------------------------------------------------------------

def window(table, start, stop):
    """Index mask of the samples from start to stop."""
    time = table["time"]
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasurementError(f"the run has fewer than 2 samples from {start:g} to {stop:g} s")
    return mask


def average(table, name, mask):
    return float(np.mean(vector(table, name)[mask]))


# ---- Device figures --------------------------------------------------------

def collector_emitter(table, hbt):
    return vector(table, hbt.collector) - vector(table, hbt.emitter)


def base_collector(table, hbt):
    return vector(table, hbt.base) - vector(table, hbt.collector)


def emitter_current(table, hbt):
    """Current per emitter in amperes, positive out of the emitter."""
    if hbt.emitters < 1:
        raise MeasurementError(f"{hbt.name} has {hbt.emitters} emitters")
    return np.abs(vector(table, hbt.current)) / hbt.emitters


def worst(table, hbts, figure, mask):
    """(device, largest value) of figure over the devices and the window."""
    found = [(float(np.max(figure(table, hbt)[mask])), hbt.name) for hbt in hbts]
    if not found:
        raise MeasurementError("no device to judge")
    value, name = max(found)
    if not math.isfinite(value):
        raise MeasurementError(f"{figure.__name__} of {name} is {value}")
    return name, value


def worst_of_runs(runs, hbts, figure):
    """(device, run, largest value) of figure over every sample of each run;
    runs maps a run's name to its table."""
    if not runs:
        raise MeasurementError("no run to judge")
    found = []
    for run, table in runs.items():
        name, value = worst(table, hbts, figure, np.ones(vector(table, "time").size, dtype=bool))
        found.append((value, name, run))
    value, name, run = max(found)
    return name, run, value


# ---- Supply leads ----------------------------------------------------------

def ground_return(supplied, returned, tolerance=0.01):
    """Share of the supplied current that comes back through the ground lead.

    Both currents are in amperes, positive into the chip and out of it. A
    share away from 1 by more than tolerance means that part of the chip
    still returns to another ground, and no figure is given.
    """
    supplied, returned = float(supplied), float(returned)
    if not (math.isfinite(supplied) and math.isfinite(returned)):
        raise MeasurementError(f"lead currents {supplied:g} A and {returned:g} A are not finite")
    if not supplied > 0:
        raise MeasurementError(f"the supply lead carries {supplied:g} A into the chip")
    share = returned / supplied
    if abs(share - 1) > tolerance:
        raise MeasurementError(
            f"the ground lead returns {1e3 * returned:.4g} mA of the {1e3 * supplied:.4g} mA "
            f"supplied ({100 * share:.1f} %): the chip's ground is not on its lead")
    return share
