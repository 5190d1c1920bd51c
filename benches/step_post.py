#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_post.py    Servo step figures from the step run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sorfeed import MeasurementError  # noqa: E402
from sorfeed.operating import read_named, vector  # noqa: E402
from sorfeed.post import report, run_folder  # noqa: E402
from sorfeed.step import step_figures  # noqa: E402

# ---- Steps (s) ---------------------------------------------------------------

STEPS = [
    # name         at       judged until
    ("iref_up",    5e-6,    10e-6),
    ("iref_down",  10e-6,   15e-6),
    ("vcc_up",     15e-6,   20e-6),
]
WINDOW  = 0.5e-6
CURRENT = "@q.xa.xamp.xq2b.qnpn13g2[ie]"


# The servo holds the final change of a supply step near zero, so where it
# lies inside the 1 % settling band the supply step's overshoot is its
# largest excursion from the final current, in percent of that current.
def overshoot(figures):
    if figures.overshoot_pct is not None:
        return figures.overshoot_pct
    return figures.deviation_pct


def figures():
    table = read_named(run_folder() / "step.dat")
    time, current = table["time"], np.abs(vector(table, CURRENT))
    if not np.all(current > 0):
        raise MeasurementError("Q2b carries no current somewhere in the run")

    found, overshoots, settles, first = [], [], [], None
    for name, at, end in STEPS:
        step = step_figures(time, current, at, end, WINDOW)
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


if __name__ == "__main__":
    sys.exit(report("step_post", figures))
