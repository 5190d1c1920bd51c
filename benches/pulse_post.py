#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse_post.py    Sign-off figures from the pulse and ZT runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# The package beside this script goes ahead of any installed copy, so the
# figures always come from the checked-out code.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sorfeed import (  # noqa: E402
    magnitude_at,
    peaking_db,
    pulse_figures,
    read_complex,
    read_waveform,
)
from sorfeed.post import report, run_folder, seconds  # noqa: E402

# ---- Pulse window (start of the rising and of the falling input edge) -----

START_DEFAULT = 100e-12
STOP_DEFAULT  = 300e-12

# Below the Cf1 corner the global loop opens and ZT rises to its open-loop
# value, so the peaking is taken from 1 GHz upward.
ZT_REFERENCE  = 1e9


def figures():
    run = run_folder()
    start = seconds("PULSE_START", START_DEFAULT)
    stop = seconds("PULSE_STOP", STOP_DEFAULT)

    time, vout = read_waveform(run / "pulse.dat")
    freq, ztrans = read_complex(run / "ztrans.dat")
    pulse = pulse_figures(time, vout, start, stop)

    return [
        ("overshoot_pct", pulse.overshoot_pct),
        ("rise_ps",       pulse.rise_time / 1e-12),
        ("zt_peaking_db", peaking_db(freq, ztrans, ZT_REFERENCE)),
        ("zt_1ghz_ohm",   magnitude_at(freq, ztrans, ZT_REFERENCE)),
    ]


if __name__ == "__main__":
    sys.exit(report("pulse_post", figures))
