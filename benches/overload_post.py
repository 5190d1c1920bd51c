#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# overload_post.py    Recovery, compression and echo figures
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hbts import hbts, vectors  # noqa: E402
from sorfeed import (  # noqa: E402
    MeasurementError,
    compression_point,
    echo_figures,
    pulse_peak,
    read_waveform,
    recovery_time,
)
from sorfeed.operating import collector_emitter, read_named, worst_of_runs  # noqa: E402
from sorfeed.post import report, run_folder  # noqa: E402

# ---- Pulses (s), as in overload.sp -----------------------------------------
# A pulse ends at the end of its falling edge.

START      = 100e-12
END        = 330e-12
ECHO_START = 3.1e-9
ECHO_END   = 3.33e-9
ECHO_SEEK  = 0.5e-9

# ---- Limits ----------------------------------------------------------------

LONE       = 20         # uA, the pulse that sets the band
BAND_SHARE = 0.10
WATCH      = 300e-9

AMPLITUDE  = re.compile(r"^amplitude_(\d+(?:\.\d+)?)u\.dat$")

COPY = ("xdut", {"in": "in", "out": "out", "iref": "iref"})


def hbt_vectors():
    return vectors(hbts(*COPY), ("collector", "emitter"))


def amplitude_runs(run):
    """{amplitude in uA: path} of the peak-against-amplitude runs."""
    runs = {}
    for path in sorted(run.glob("amplitude_*.dat")):
        match = AMPLITUDE.match(path.name)
        if not match:
            raise MeasurementError(f"{path.name}: amplitude not understood")
        runs[float(match.group(1))] = path
    if LONE not in runs:
        raise MeasurementError(f"no run of the lone {LONE} uA pulse (amplitude_{LONE}u.dat)")
    return dict(sorted(runs.items()))


def figures():
    run = run_folder()

    # peaks against amplitude
    peaks = {amplitude: pulse_peak(*read_waveform(path), START)
             for amplitude, path in amplitude_runs(run).items()}
    compression = compression_point(list(peaks), list(peaks.values()))
    lone = peaks[LONE]

    # recovery
    time, vout = read_waveform(run / "overload.dat")
    recovery = recovery_time(time, vout, START, END, BAND_SHARE * lone, WATCH)
    device, _, vce = worst_of_runs({"overload": read_named(run / "overload_hbts.dat")}, hbts(*COPY), collector_emitter)
    print(f"overload_post: largest Vce through the 2 mA pulse {vce:.4f} V, {device}", file=sys.stderr)

    # echo on the overload tail
    time, vout = read_waveform(run / "echo.dat")
    echo = echo_figures(time, vout, START, ECHO_START, ECHO_END + ECHO_SEEK)

    return [
        ("recovery_ns",      recovery / 1e-9),
        ("compression_ua",   compression),
        ("lone_peak_mv",     lone / 1e-3),
        ("echo_residual_mv", echo.residual / 1e-3),
        ("echo_height_mv",   echo.height / 1e-3),
        ("vce_2ma_v",        vce),
    ]


if __name__ == "__main__":
    sys.exit(report("overload_post", figures))
