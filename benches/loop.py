#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Phase margin of every feedback loop by double injection
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import MeasurementError  # noqa: E402
from sorfeed.loop import insert_lines, loop_gain, margins  # noqa: E402
from sorfeed.netlist import (  # noqa: E402
    cut_pin,
    find_device,
    instance_of,
    read_subcircuits,
    set_parameter,
    subcircuit,
)
from sorfeed.post import ngspice, report, run_folder  # noqa: E402
from sorfeed.wrdata import read_wrdata  # noqa: E402

# ---- Cuts ------------------------------------------------------------------
# Each loop is cut at the pin where the returned signal enters its net: the
# feedback resistors and RB at IN and n1, and the helper's emitter on the
# mirror line, where the follower's low output impedance keeps the cut well
# posed. Devices are found by the nets on their pins, because an extraction
# renumbers them; a resistor's ends may come in either order.

LOOPS = [
    # name      block           model      nets on the pins         cut at
    ("global",  "sorfeed_amp",  "rppd",    ("in", "b2"),            "in"),
    ("local",   "sorfeed_amp",  "rppd",    ("out", "n1"),           "n1"),
    ("servo",   "sorfeed_amp",  "rppd",    ("vbias", "in"),         "in"),
    ("helper",  "sorfeed_bias", "sg13_hv_nmos", ("vcc", "iref", "line"), "line"),
    ("header",  "sorfeed_bias", "rsil",    ("rx4", "rx"),           "rx"),
]

# The helper loop returns through Qref's collector into the high-impedance
# iref node. npn13G2's self-heating network gives that collector a negative
# AC output conductance below its thermal corner (-1.5 uS in AC against
# +3.2 uS in DC and transient for a lone device at 200 uA), which puts a
# false right-half-plane pole near 29 kHz in this loop. Qref therefore runs
# with selft=0 in this bench's copy of the netlist only, for that loop only.
COOLED = {
    "helper": [("sorfeed_bias", ("rc", "line", "sr"))],
}

HBT    = "npn13g2"
TOP    = "sorfeed"
SWEEP  = "ac dec 20 1k 100g"

BENCH = """\
vcc    vcc   0     {vdd}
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


# ---- Netlist ---------------------------------------------------------------

def top_level(cells):
    """(.include line or '', subcircuits of the top): the wired top when the
    cells hold one, else circuits/sorfeed.sp."""
    if TOP in read_subcircuits(cells):
        return "", read_subcircuits(cells)
    path = ROOT / "circuits" / "sorfeed.sp"
    return f".include {path}", read_subcircuits(path.read_text())


def prepare(cells, name, block, model, nets, at):
    """The cells with loop name cut and its devices cooled; (netlist, node, cut)."""
    netlist = cells
    for where, pins in COOLED.get(name, []):
        device = find_device(subcircuit(read_subcircuits(netlist), where), HBT, pins, ordered=True)
        netlist = set_parameter(netlist, device, "selft", "0")
    device = find_device(subcircuit(read_subcircuits(netlist), block), model, nets, ordered=model == HBT)
    netlist, cut = cut_pin(netlist, device, at)
    return netlist, at, cut


# ---- Runs ------------------------------------------------------------------

def simulate(folder, name, run, netlist, include, vectors):
    deck = folder / f"loop_{name}_{run}.sp"
    data = folder / f"loop_{name}_{run}.dat"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"* loop {name}, {run} injection",
        f".include {os.environ['SIGNOFF_HEADER']}",
        netlist,
        include,
        BENCH,
        ".control",
        SWEEP,
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))
    ngspice(deck)
    table = read_wrdata(data)
    # wrdata repeats the frequency column before each complex vector
    if table.shape[1] != 3 * len(vectors):
        raise MeasurementError(f"{data}: {table.shape[1]} columns for {len(vectors)} complex vectors")
    columns = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(len(vectors))]
    return table[:, 0], columns


def measure(folder, cells, name, block, model, nets, at):
    include, tops = top_level(cells)
    path = "xdut." + instance_of(subcircuit(tops, TOP), block).name
    cut_netlist, node, cut = prepare(cells, name, block, model, nets, at)
    runs = {}
    for run, (voltage, current) in {"voltage": (1, 0), "current": (0, 1)}.items():
        netlist = insert_lines(cut_netlist, block, [
            f"vloopinj {node} {cut} dc 0 ac {voltage}",
            f"iloopinj 0 {node} dc 0 ac {current}",
        ])
        runs[run] = simulate(folder, name, run, netlist, include, [f"v({path}.{cut})", f"v.{path}.vloopinj#branch"])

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


# ---- Figures ---------------------------------------------------------------
# crossing_<loop>_mhz is the highest frequency where |T| passes 1. A loop
# whose |T| stays below 1 has no phase margin, so it prints a crossing of 0
# and no pm_<loop>_deg, and pm_min_deg takes the loops that cross.
# gm_<loop>_db is left out where T never reaches the negative real axis
# within the sweep.

def loop_figures(name, found):
    figures = [
        (f"gain_{name}_1khz",              found.gain_low),
        (f"phase_{name}_1khz_deg",         found.phase_low_deg),
        (f"crossing_{name}_mhz",           (found.crossing_hz or 0.0) / 1e6),
        (f"min_return_difference_{name}",  found.min_return_difference),
    ]
    if found.phase_margin_deg is not None:
        figures.append((f"pm_{name}_deg", found.phase_margin_deg))
    if found.gain_margin_db is not None:
        figures.append((f"gm_{name}_db", found.gain_margin_db))
    return figures


def figures():
    folder = run_folder()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found, phase, refused = [], [], []
    for name, *loop in LOOPS:
        freq, gain = measure(folder, cells, name, *loop)
        try:
            result = margins(freq, gain)
        except MeasurementError as error:
            refused.append(f"loop {name}: {error}")
            continue
        found += loop_figures(name, result)
        if result.phase_margin_deg is not None:
            phase.append(result.phase_margin_deg)
    if refused:
        raise MeasurementError("; ".join(refused))
    if not phase:
        raise MeasurementError("no loop reaches unity gain, so there is no phase margin")
    return [("pm_min_deg", min(phase)), *found]


if __name__ == "__main__":
    sys.exit(report("loop", figures))
