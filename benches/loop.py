#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Phase margin of every feedback loop by double injection
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import MeasurementError  # noqa: E402
from sorfeed.loop import (  # noqa: E402
    break_pin,
    dc_phase,
    insert_lines,
    loop_gain,
    low_frequency_gain,
    phase_margin,
)
from sorfeed.post import report, run_folder  # noqa: E402
from sorfeed.wrdata import read_wrdata  # noqa: E402

# ---- Breaks ----------------------------------------------------------------
# Each loop is cut at the pin of the device that returns the signal: the
# feedback resistors, RB into IN, and the helper's emitter into the mirror
# line, where the follower's low output impedance keeps the break well posed.

LOOPS = [
    # name      subcircuit      instance  pin
    ("global",  "sorfeed_amp",  "xrf1",   1),
    ("local",   "sorfeed_amp",  "xrf2",   2),
    ("servo",   "sorfeed_bias", "xrb",    2),
    ("helper",  "sorfeed_bias", "xqh",    3),
]

PATHS = {"sorfeed_amp": "xdut.xamp", "sorfeed_bias": "xdut.xbias"}

SWEEP = "ac dec 20 1k 100g"

BENCH = """\
.include {top}

vcc    vcc   0     {{vdd}}
iref   vcc   iref  200u
vpd    pd    0     0

* photodiode and double bond wire, dark
ipd    0     pdn   0
cpd    pdn   0     100f
lbond  pdn   in    0.5n

xdut   vcc   0     in   out  iref  pd   sorfeed
cbout  out   load  1u
rload  load  0     50

cpin   in    0     30f
cpout  out   0     30f
cpref  iref  0     30f
cppd   pd    0     30f
cpvcc  vcc   0     30f
"""


def simulate(folder, name, run, netlist, vectors):
    deck = folder / f"loop_{name}_{run}.sp"
    data = folder / f"loop_{name}_{run}.dat"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* loop {name}, {run} injection",
        f".include {os.environ['SIGNOFF_HEADER']}",
        netlist,
        BENCH.format(top=ROOT / "circuits" / "sorfeed.sp"),
        ".control",
        SWEEP,
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"loop_{name}_{run}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise MeasurementError(f"ngspice failed on the {run} injection of loop {name}; see {deck.with_suffix('.log')}")
    table = read_wrdata(data)
    # wrdata repeats the frequency column before each complex vector
    columns = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(len(vectors))]
    return table[:, 0], columns


def measure(folder, cells, name, subckt, instance, pin):
    cut_netlist, node, cut = break_pin(cells, subckt, instance, pin)
    path = PATHS[subckt]
    runs = {}
    for run, (voltage, current) in {"voltage": (1, 0), "current": (0, 1)}.items():
        netlist = insert_lines(cut_netlist, subckt, [
            f"vloopinj {node} {cut} dc 0 ac {voltage}",
            f"iloopinj 0 {node} dc 0 ac {current}",
        ])
        runs[run] = simulate(folder, name, run, netlist, [f"v({path}.{cut})", f"v.{path}.vloopinj#branch"])

    freq, (returned, _) = runs["voltage"]
    other, (_, into_return) = runs["current"]
    if not np.array_equal(freq, other):
        raise MeasurementError(f"the two runs of loop {name} have other frequencies")

    # v(forward) = v(return) + 1 in the voltage run, and the injected 1 A
    # splits between the two sides in the current run.
    voltage_ratio = -returned / (returned + 1)
    current_ratio = into_return / (1 - into_return)
    gain = loop_gain(voltage_ratio, current_ratio)
    np.savetxt(folder / f"loop_{name}.csv", np.column_stack([freq, gain.real, gain.imag]),
               delimiter=",", header="frequency,real,imaginary", comments="")
    return freq, gain


def figures():
    folder = run_folder()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found, margins = [], []
    for name, subckt, instance, pin in LOOPS:
        freq, gain = measure(folder, cells, name, subckt, instance, pin)
        margin = phase_margin(freq, gain)
        margins.append(margin)
        found.append((f"pm_{name}_deg", margin))
        found.append((f"gain_{name}_1khz", low_frequency_gain(freq, gain)))
        found.append((f"phase_{name}_1khz_deg", dc_phase(freq, gain)))
    return [("pm_min_deg", min(margins)), *found]


if __name__ == "__main__":
    sys.exit(report("loop", figures))
