# ----------------------------------------------------------------------------
# post.py    Shared plumbing for the bench post scripts
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from .errors import MeasurementError


def run_folder(variable="SIGNOFF_DIR"):
    """The run folder named by an environment variable."""
    value = os.environ.get(variable, "")
    if not value:
        raise MeasurementError(f"{variable} is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise MeasurementError(f"{variable}={value} is not a folder")
    return folder


def seconds(variable, default):
    """A time in seconds from an environment variable, or the default."""
    value = os.environ.get(variable, "").strip()
    if not value:
        return float(default)
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"{variable}={value} is not a number of seconds") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{variable}={value} is not finite")
    return number


def report(name, measure):
    """Print 'name = value' lines from measure(), or an error; return the exit code.

    measure returns (name, value) pairs. Nothing is printed on stdout unless
    every value came out finite.
    """
    try:
        figures = list(measure())
        for figure, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{figure} is {value}")
    except (MeasurementError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.4f}")
    return 0
