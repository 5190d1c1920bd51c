#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_post.py    Servo and supply regulator step figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hbts import device, hbts  # noqa: E402
from sorfeed import MeasurementError  # noqa: E402
from sorfeed.operating import read_named, vector  # noqa: E402
from sorfeed.post import report, run_folder  # noqa: E402
from sorfeed.step import step_figures  # noqa: E402

# ---- Steps (s) ---------------------------------------------------------------

SERVO_STEPS = [
    # name         at       judged until
    ("iref_up",    10e-6,   15e-6),
    ("iref_down",  15e-6,   20e-6),
    ("vcc_up",     20e-6,   25e-6),
]
HEADER_STEPS = [
    ("vcc_up",     20e-6,   25e-6),
    ("load_on",    25e-6,   30e-6),
    ("load_off",   30e-6,   35e-6),
]
WINDOW = 0.5e-6

# ---- Vectors -----------------------------------------------------------------

# The deck places the blocks at its own top level
COPY = ("", {"in": "in", "out": "out", "iref": "iref"})
VCCA = "vcca"

# VCCA settles within 1 mV, 0.4 % of Q1's current through Rc1's 80 ohm
VCCA_BAND = 1e-3


def hbt_vectors():
    devices = hbts(*COPY)
    return [device(devices, "q2b").current, device(devices, "q1").collector_current]


# The servo holds the final change of a supply step near zero, so where it
# lies inside the 1 % settling band the supply step's overshoot is its
# largest excursion from the final current, in percent of that current.
def overshoot(figures):
    if figures.overshoot_pct is not None:
        return figures.overshoot_pct
    return figures.deviation_pct


def current(table, name, what):
    value = np.abs(vector(table, name))
    if not np.all(value > 0):
        raise MeasurementError(f"{what} carries no current somewhere in the run")
    return value


def servo(time, q2b):
    found, overshoots, settles, first = [], [], [], None
    for name, at, end in SERVO_STEPS:
        step = step_figures(time, q2b, at, end, WINDOW)
        first = first or step
        overshoots.append(overshoot(step))
        settles.append(step.settle_time * 1e6)
        found += [
            (f"step_change_{name}_pct",    100 * step.change / step.before),
            (f"step_overshoot_{name}_pct", overshoot(step)),
            (f"step_settle_{name}_us",     step.settle_time * 1e6),
        ]
    return [
        ("step_overshoot_pct", max(overshoots)),
        ("step_settle_us",     max(settles)),
        ("i_q2b_ma",           first.before * 1e3),
        *found,
    ]


def header(time, q1, vcca):
    found, settles, first = [], [], None
    for name, at, end in HEADER_STEPS:
        step = step_figures(time, q1, at, end, WINDOW)
        supply = step_figures(time, vcca, at, end, WINDOW, limit=VCCA_BAND)
        first = first or step
        settles.append(step.settle_time * 1e6)
        found += [
            (f"q1_change_{name}_pct",      100 * step.change / step.before),
            (f"q1_deviation_{name}_pct",   step.deviation_pct),
            (f"q1_settle_{name}_us",       step.settle_time * 1e6),
            (f"vcca_change_{name}_mv",     supply.change * 1e3),
            (f"vcca_deviation_{name}_mv",  supply.deviation * 1e3),
            (f"vcca_settle_{name}_us",     supply.settle_time * 1e6),
        ]
    return [
        ("header_step_settle_us", max(settles)),
        ("i_q1_ma",               first.before * 1e3),
        *found,
    ]


def figures():
    table = read_named(run_folder() / "step.dat")
    devices = hbts(*COPY)
    time = table["time"]
    q2b = current(table, device(devices, "q2b").current, "Q2b")
    q1 = current(table, device(devices, "q1").collector_current, "Q1")
    return servo(time, q2b) + header(time, q1, vector(table, VCCA))


if __name__ == "__main__":
    sys.exit(report("step_post", figures))
