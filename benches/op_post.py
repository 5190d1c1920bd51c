#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# op_post.py    Operating-point figures from the op run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hbts import device, hbts, vectors  # noqa: E402
from sorfeed import MeasurementError  # noqa: E402
from sorfeed.operating import (  # noqa: E402
    average,
    base_collector,
    collector_emitter,
    emitter_current,
    read_named,
    window,
    worst,
)
from sorfeed.post import report, run_folder  # noqa: E402

# ---- Windows (s) -------------------------------------------------------------

ACTIVE    = (3.5e-6, 4.0e-6)
POWERDOWN = (5.5e-6, 6.0e-6)

DARK  = ("xa", {"in": "ina", "out": "outa", "iref": "irefa"})
LIT   = ("xb", {"in": "inb", "out": "outb", "iref": "irefb"})
NOREF = ("xc", {"in": "inc", "out": "outc", "iref": "irefc"})

SUPPLY = "vcc_a"
VCCA   = "xa.vcca"


def hbt_vectors():
    devices = hbts(*DARK) + hbts(*LIT) + hbts(*NOREF)
    return vectors(devices, ("collector", "base", "emitter", "current")) + [device(hbts(*DARK), "q1").collector_current]


def output_stage(table, copy, mask):
    return -average(table, device(hbts(*copy), "q2b").current, mask)


def rest(table, copy, mask):
    """Q1's collector current and OUT less Q2b's Vbe, at rest."""
    devices = hbts(*copy)
    q2b = device(devices, "q2b")
    level = average(table, q2b.collector, mask) - average(table, q2b.base, mask) + average(table, q2b.emitter, mask)
    return average(table, device(devices, "q1").collector_current, mask), level


def figures():
    table = read_named(run_folder() / "op.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD is not a supply voltage")
    active, down = window(table, *ACTIVE), window(table, *POWERDOWN)
    dark, lit, noref = hbts(*DARK), hbts(*LIT), hbts(*NOREF)

    vce = max(worst(table, dark + lit, collector_emitter, active)[1],
              worst(table, dark + lit, collector_emitter, down)[1])
    vbc = worst(table, dark + lit, base_collector, active)[1]
    current = worst(table, dark + lit, emitter_current, active)[1]

    # ngspice gives a source's current flowing in at its positive node
    supply = -average(table, f"{SUPPLY}#branch", active) - average(table, "vref#branch", active) / 2
    leakage = -average(table, f"{SUPPLY}#branch", down)

    dark_stage, lit_stage = output_stage(table, DARK, active), output_stage(table, LIT, active)
    if not dark_stage > 0:
        raise MeasurementError(f"Q2b carries {dark_stage:g} A")
    q1, level = rest(table, DARK, active)
    if not q1 > 0:
        raise MeasurementError(f"Q1 carries {q1:g} A")
    vcca = average(table, VCCA, active)

    return [
        ("vce_max_v",     vce),
        ("vbc_max_v",     vbc),
        ("ie_max_ma",     current * 1e3),
        ("i_q2b_ma",      dark_stage * 1e3),
        ("ipd_shift_pct", 100 * abs(lit_stage - dark_stage) / dark_stage),
        ("power_mw",      supply * vdd * 1e3),
        ("pd_current_ua", leakage * 1e6),
        ("ie_noref_ma",   worst(table, noref, emitter_current, active)[1] * 1e3),
        ("vce_noref_v",   worst(table, noref, collector_emitter, active)[1]),
        ("q1_ma",         q1 * 1e3),
        ("out_level_v",   level),
        ("vcca_v",        vcca),
        ("header_drop_v", average(table, SUPPLY, active) - vcca),
    ]


if __name__ == "__main__":
    sys.exit(report("op_post", figures))
