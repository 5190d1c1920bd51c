# ----------------------------------------------------------------------------
# wrdata.py    Readers for ngspice wrdata column files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """All columns of a wrdata file as a 2-D array, one row per point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not an ASCII data file") from None

    rows = []
    width = None
    named = False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue

        # names line written with wr_vecnames set
        if not rows and not named and not any(_is_number(token) for token in tokens):
            named = True
            continue

        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric data") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: non-finite data")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(values)} columns, earlier lines have {width}")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data lines, need at least 2")
    return np.array(rows)


def read_waveform(path):
    """(time, value) from the first two columns of a transient wrdata file."""
    data = read_wrdata(path)
    if data.shape[1] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} column, need time and value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time column runs backwards")
    return data[:, 0], data[:, 1]


def read_complex(path):
    """(frequency, complex value) from a wrdata file of one complex AC vector."""
    data = read_wrdata(path)
    if data.shape[1] != 3:
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns, expected frequency, real, imaginary")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency column does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
