#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply_post.py    Supply rejection figures from the VCC sweep
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# The package beside this script goes ahead of any installed copy, so the
# figures always come from the checked-out code.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sorfeed import MeasurementError, largest_db, magnitude_at, read_complex, tone_amplitude  # noqa: E402
from sorfeed.operating import read_named, vector  # noqa: E402
from sorfeed.post import report, run_folder  # noqa: E402

# ---- Band and tone ---------------------------------------------------------

BAND        = (1e6, 1e9)
TONE        = 1e6
TONE_VOLTS  = 10e-3
TONE_WINDOW = (4e-6, 8e-6)

# An output tone 120 dB under the stimulus is the solver's rounding, not a
# rejection, and means the tone never reached the load.
TONE_FLOOR  = 1e-6

# ---- Sources at IN ---------------------------------------------------------
# The photodiode is the source of use and makes the row. The 50 ohm source
# reads 10 dB or more worse and is printed beside it, so the two are never
# mistaken for each other.

SOURCES = [
    # suffix     sweep                     load      supply
    ("",         "supply_photodiode.dat",  "loadp",  "vccp"),
    ("_50ohm",   "supply_source.dat",      "loads",  "vccs"),
]


def tone_db(table, load, supply):
    time = table["time"]
    out = tone_amplitude(time, vector(table, f"v({load})"), TONE, *TONE_WINDOW)
    into = tone_amplitude(time, vector(table, f"v({supply})"), TONE, *TONE_WINDOW)
    if abs(into / TONE_VOLTS - 1) > 0.02:
        raise MeasurementError(f"{supply} carries {1e3 * into:.4g} mV of tone, not the {1e3 * TONE_VOLTS:g} mV set")
    if not out > TONE_FLOOR * into:
        raise MeasurementError(f"no {TONE / 1e6:g} MHz tone reaches {load}")
    return 20 * math.log10(out / into)


def source_figures(run, tones, suffix, sweep, load, supply):
    freq, rejection = read_complex(run / sweep)
    peak_freq, peak_db = largest_db(freq, rejection, *BAND)
    low_db = 20 * math.log10(magnitude_at(freq, rejection, BAND[0]))
    return [
        (f"supply_rejection{suffix}_db",            peak_db),
        (f"supply_rejection{suffix}_peak_mhz",      peak_freq / 1e6),
        (f"supply_rejection{suffix}_1mhz_db",       low_db),
        (f"supply_rejection{suffix}_1mhz_tran_db",  tone_db(tones, load, supply)),
    ]


def figures():
    run = run_folder()
    tones = read_named(run / "supply_tone.dat")
    found = []
    for source in SOURCES:
        found += source_figures(run, tones, *source)
    return found


if __name__ == "__main__":
    sys.exit(report("supply_post", figures))
