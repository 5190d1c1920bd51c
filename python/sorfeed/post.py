# ----------------------------------------------------------------------------
# post.py    Shared plumbing for the bench post scripts
# ----------------------------------------------------------------------------

import math
import os
import subprocess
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


def ngspice(deck, timeout=600):
    """Run deck in batch mode in its own folder, keep its log beside it as
    .log, and return stdout; a non-zero exit or an error line fails."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or "Error" in log or "error:" in log:
        raise MeasurementError(f"ngspice failed on {deck.name}; see {deck.with_suffix('.log')}")
    return done.stdout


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
