#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse_post.py    Sign-off figures from the pulse and ZT runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# The package beside this script goes ahead of any installed copy, so the
# figures always come from the checked-out code.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hbts import hbts, vectors  # noqa: E402
from sorfeed import (  # noqa: E402
    flatness_db,
    magnitude_at,
    peaking_db,
    pulse_figures,
    pulse_peak,
    read_complex,
    read_waveform,
    tail_pct,
)
from sorfeed.operating import collector_emitter, read_named, worst_of_runs  # noqa: E402
from sorfeed.post import report, run_folder, seconds  # noqa: E402

# ---- Pulse window (start of the rising and of the falling input edge) -----

START_DEFAULT = 100e-12
STOP_DEFAULT  = 300e-12
EDGE          = 30e-12

# ---- Tail window, from the end of the falling edge -------------------------

TAIL_AFTER    = 1e-9
TAIL_UNTIL    = 50e-9

# ---- Transimpedance --------------------------------------------------------

# Below the Cf1 corner the global loop opens and ZT rises to its open-loop
# value, so the peaking is taken from 1 GHz upward.
ZT_REFERENCE  = 1e9
FLAT_LOW      = 1e6

COPY = ("xdut", {"in": "in", "out": "out", "iref": "iref"})


def hbt_vectors():
    return vectors(hbts(*COPY), ("collector", "emitter"))


def figures():
    run = run_folder()
    start = seconds("PULSE_START", START_DEFAULT)
    stop = seconds("PULSE_STOP", STOP_DEFAULT)

    time, vout = read_waveform(run / "pulse.dat")
    freq, ztrans = read_complex(run / "ztrans.dat")
    long_time, long_vout = read_waveform(run / "tail.dat")
    pulse = pulse_figures(time, vout, start, stop)

    # The 600 ps run has the finer step, so the peak comes from it.
    peak = pulse_peak(time, vout, start)
    tail = tail_pct(long_time, long_vout, start, stop + EDGE, peak, TAIL_AFTER, TAIL_UNTIL)

    # Vce of every HBT through the 600 ps run and the tail run
    runs = {name: read_named(run / f"{name}_hbts.dat") for name in ("pulse", "tail")}
    device, which, vce = worst_of_runs(runs, hbts(*COPY), collector_emitter)
    print(f"pulse_post: largest Vce {vce:.4f} V, {device} in the {which} run", file=sys.stderr)

    return [
        ("overshoot_pct",  pulse.overshoot_pct),
        ("rise_ps",        pulse.rise_time / 1e-12),
        ("zt_peaking_db",  peaking_db(freq, ztrans, ZT_REFERENCE)),
        ("zt_1ghz_ohm",    magnitude_at(freq, ztrans, ZT_REFERENCE)),
        ("zt_flatness_db", flatness_db(freq, ztrans, FLAT_LOW, ZT_REFERENCE)),
        ("tail_pct",       tail),
        ("vce_pulse_v",    vce),
    ]


if __name__ == "__main__":
    sys.exit(report("pulse_post", figures))
