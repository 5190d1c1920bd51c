# ----------------------------------------------------------------------------
# touchstone.py    Strict two-port Touchstone reader
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import skrf

from .errors import MeasurementError
from .measure import db_at

# ---- Option line -----------------------------------------------------------

UNIT_SCALE = {
    "HZ":  1.0,
    "KHZ": 1e3,
    "MHZ": 1e6,
    "GHZ": 1e9,
}
PARAMETERS = ("S", "Y", "Z", "H", "G")
FORMATS    = ("MA", "DB", "RI")
PORT_COUNT = re.compile(r"\.s(\d+)p$", re.IGNORECASE)
REFERENCE  = 50.0

# freq plus four complex pairs
COLUMNS = 9


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{token}' is not a finite number")
    return value


def _option(line, where):
    # Touchstone 1.1 defaults
    unit, parameter, form, resistance = "GHZ", "S", "MA", 50.0

    tokens = line[1:].split()
    k = 0
    while k < len(tokens):
        token = tokens[k].upper()
        if token in UNIT_SCALE:
            unit = token
        elif token in PARAMETERS:
            parameter = token
        elif token in FORMATS:
            form = token
        elif token == "R":
            if k + 1 == len(tokens):
                raise MeasurementError(f"{where}: option R has no value")
            resistance = _number(tokens[k + 1], where)
            k += 1
        else:
            raise MeasurementError(f"{where}: unknown option '{tokens[k]}'")
        k += 1

    if parameter != "S":
        raise MeasurementError(f"{where}: {parameter}-parameters, expected S")
    if resistance <= 0:
        raise MeasurementError(f"{where}: reference resistance {resistance:g} ohm")
    # Every figure is taken against 50 ohm ports, so another reference is
    # refused rather than measured as if it were 50 ohm.
    if resistance != REFERENCE:
        raise MeasurementError(f"{where}: reference resistance {resistance:g} ohm, expected {REFERENCE:g}")
    return UNIT_SCALE[unit], form, resistance


def _complex(first, second, form):
    if form == "RI":
        return complex(first, second)
    if form == "DB":
        magnitude = 10 ** (first / 20)
    else:
        magnitude = first
    return magnitude * complex(math.cos(math.radians(second)), math.sin(math.radians(second)))


# ---- Reader ----------------------------------------------------------------

def _text(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not an ASCII Touchstone file") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text


def _parse(path, text):
    option = None
    lines = []

    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue

        if line.startswith("#"):
            if option is not None:
                raise MeasurementError(f"{where}: second option line")
            if lines:
                raise MeasurementError(f"{where}: option line after the data")
            option = _option(line, where)
        elif line.startswith("["):
            raise MeasurementError(f"{where}: Touchstone 2.0 keyword, expected version 1.1")
        else:
            lines.append((where, line.split()))

    if option is None:
        raise MeasurementError(f"{path}: no option line")

    rows = []
    for where, tokens in lines:
        if len(tokens) != COLUMNS:
            raise MeasurementError(
                f"{where}: {len(tokens)} columns, a two-port line has {COLUMNS}")
        values = [_number(token, where) for token in tokens]
        if option[1] == "MA" and min(values[1::2]) < 0:
            raise MeasurementError(f"{where}: negative magnitude")
        rows.append(values)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} frequency points, need at least 2")
    return option, rows


def read_network(path, amplifier=True):
    """Read a two-port Touchstone 1.1 file into a scikit-rf Network.

    With amplifier set, port 1 must be the input (see check_orientation).
    """
    path = Path(path)
    match = PORT_COUNT.search(path.name)
    if match and int(match.group(1)) != 2:
        raise MeasurementError(f"{path}: {match.group(1)}-port file, expected 2 ports")

    (scale, form, resistance), rows = _parse(path, _text(path))

    freq = np.array([row[0] for row in rows]) * scale
    if freq[0] < 0:
        raise MeasurementError(f"{path}: negative frequency {freq[0]:g} Hz")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}: frequency {freq[bad]:g} Hz does not increase on {freq[bad - 1]:g} Hz")

    # file order is S11 S21 S12 S22
    s = np.empty((len(rows), 2, 2), dtype=complex)
    for k, row in enumerate(rows):
        s[k, 0, 0] = _complex(row[1], row[2], form)
        s[k, 1, 0] = _complex(row[3], row[4], form)
        s[k, 0, 1] = _complex(row[5], row[6], form)
        s[k, 1, 1] = _complex(row[7], row[8], form)

    network = skrf.Network(
        frequency=skrf.Frequency.from_f(freq, unit="Hz"),
        s=s,
        z0=resistance,
        name=path.stem,
    )
    if amplifier:
        check_orientation(network)
    return network


# ---- Orientation -----------------------------------------------------------

def check_orientation(network, freq=1e9):
    """Raise unless |S21| exceeds |S12| at freq, as it must with port 1 = IN."""
    forward = db_at(network, 2, 1, freq)
    reverse = db_at(network, 1, 2, freq)
    if not forward > reverse:
        raise MeasurementError(
            f"|S21| = {forward:.2f} dB does not exceed |S12| = {reverse:.2f} dB "
            f"at {freq / 1e9:g} GHz: port 1 is not the amplifier input")
