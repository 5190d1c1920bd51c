#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py    Start-up figures from the supply ramp and PD cycle
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hbts import device, hbts, vectors  # noqa: E402
from sorfeed.operating import (  # noqa: E402
    average,
    collector_emitter,
    emitter_current,
    read_named,
    vector,
    window,
    worst,
)
from sorfeed.post import report, run_folder  # noqa: E402

# ---- Windows (s) -------------------------------------------------------------

WHOLE        = (0.0, 12.0e-6)
AFTER_RAMP   = (4.8e-6, 5.0e-6)
AFTER_PD     = (11.8e-6, 12.0e-6)
RELEASE      = 8.2e-6

# A bias current is settled when both windows agree within 2 % and 0.5 uA
# and neither moves by more than 1 % within itself.
AGREE        = 0.02
FLOOR        = 0.5e-6
FLAT         = 0.01

COPY = ("xa", {"in": "ina", "out": "outa", "iref": "irefa"})


def hbt_vectors():
    return vectors(hbts(*COPY), ("collector", "emitter", "current"))


def settled(table, devices):
    ramp, release = window(table, *AFTER_RAMP), window(table, *AFTER_PD)
    for hbt in devices:
        current = np.abs(vector(table, hbt.current))
        first, last = average(table, hbt.current, ramp), average(table, hbt.current, release)
        if abs(abs(first) - abs(last)) > AGREE * abs(last) + FLOOR:
            return 0
        for mask in (ramp, release):
            if np.ptp(current[mask]) > FLAT * np.mean(current[mask]) + FLOOR:
                return 0
    return 1


def settling_time(table, devices):
    """Time after PD is released until Q2b stays within 1 % of its final current."""
    q2b = device(devices, "q2b")
    time, current = table["time"], np.abs(vector(table, q2b.current))
    final = abs(average(table, q2b.current, window(table, *AFTER_PD)))
    outside = np.nonzero((time >= RELEASE) & (np.abs(current - final) > 0.01 * final))[0]
    return float(time[outside[-1]] - RELEASE) if outside.size else 0.0


def figures():
    table = read_named(run_folder() / "startup.dat")
    devices = hbts(*COPY)
    whole = window(table, *WHOLE)
    return [
        ("settled",         settled(table, devices)),
        ("ie_peak_ma",      worst(table, devices, emitter_current, whole)[1] * 1e3),
        ("vce_peak_v",      worst(table, devices, collector_emitter, whole)[1]),
        ("settle_us",       settling_time(table, devices) * 1e6),
    ]


if __name__ == "__main__":
    sys.exit(report("startup_post", figures))
