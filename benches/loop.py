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
    find_devices,
    instance_of,
    read_subcircuits,
    set_parameter,
    subcircuit,
)
from sorfeed.post import ngspice, report, run_folder  # noqa: E402
from sorfeed.wrdata import read_wrdata  # noqa: E402

# ---- Cuts ------------------------------------------------------------------
# Each loop is cut where the returned signal enters a net: the feedback
# resistors and RB at IN and n1, and the helper's source on the mirror line,
# where the follower's low output impedance keeps the cut well posed. The
# moved pins lie on the return side there. The header loop is cut at the
# gates of every header finger instead, the forward side, because its two
# sense paths (Rx into rx, Rc1 and n1 into n1s) meet only at the error
# amplifier's output. Devices are found by the nets on their pins, because
# an extraction renumbers them; a resistor's ends may come in either order.

LOOPS = [
    # name      block           model           nets on the pins          cut at  moved pins
    ("global",  "sorfeed_amp",  "rppd",         ("in", "b2"),             "in",   "return"),
    ("local",   "sorfeed_amp",  "rppd",         ("out", "n1"),            "n1",   "return"),
    ("servo",   "sorfeed_amp",  "rppd",         ("vbias", "in"),          "in",   "return"),
    ("helper",  "sorfeed_bias", "sg13_hv_nmos", ("vcc", "iref", "line"),  "line", "return"),
    ("header",  "sorfeed_bias", "sg13_hv_pmos", ("vcca", "hg", "vcc"),    "hg",   "forward"),
]

# The helper loop returns through Qref's collector into the high-impedance
# iref node. npn13G2's self-heating network gives that collector a negative
# AC output conductance below its thermal corner (-1.5 uS in AC against
# +3.2 uS in DC and transient for a lone device at 200 uA), which puts a
# false right-half-plane pole near 29 kHz in this loop. Qref therefore runs
# with selft=0 in this bench's copy of the netlist only, for that loop only.
#
# The header loop was first cut at Rx's last strip, which left the n1s path
# closed: its phase rose from -41 degrees at 1 kHz through 180 near 0.5 MHz
# with |T| at 7.6 and a gain margin of -18 dB (tt, schematic). With selft=0
# in Q1, Q1d, Q2a, Q2b and Qx the rise stayed, so it was no self-heating
# artifact. At the header gates the loop is one pole. Cooling those HBTs
# there leaves its phase alone but moves their operating point, and near
# dropout at the slow corners that lowers the crossing from 1.4 to 1.0 MHz
# (slow_cold), so this loop runs with self-heating on. The step bench's load
# step on VCCA recovers with 46 ns at tt and 74 to 108 ns at the slow
# corners, a crossing of 3.4 and 1.5 to 2.2 MHz, against 3.4 and 1.2 to
# 1.4 MHz here.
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


def prepare(cells, name, block, model, nets, at, moved):
    """The cells with loop name cut and its devices cooled; (netlist,
    forward, back), the nets on either side of the cut."""
    netlist = cells
    for where, pins in COOLED.get(name, []):
        device = find_device(subcircuit(read_subcircuits(netlist), where), HBT, pins, ordered=True)
        netlist = set_parameter(netlist, device, "selft", "0")
    if moved not in ("return", "forward"):
        raise MeasurementError(f"loop {name}: moved pins on the {moved} side")

    # every device on the nets, read again after each cut because a cut
    # joins an instance's continuation lines
    ordered = model == HBT
    for _ in find_devices(subcircuit(read_subcircuits(netlist), block), model, nets, ordered):
        device = find_devices(subcircuit(read_subcircuits(netlist), block), model, nets, ordered)[0]
        netlist, cut = cut_pin(netlist, device, at)
    return (netlist, at, cut) if moved == "return" else (netlist, cut, at)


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
        "set num_threads=1",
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


def measure(folder, cells, name, block, model, nets, at, moved):
    include, tops = top_level(cells)
    path = "xdut." + instance_of(subcircuit(tops, TOP), block).name
    cut_netlist, forward, back = prepare(cells, name, block, model, nets, at, moved)
    runs = {}
    for run, (voltage, current) in {"voltage": (1, 0), "current": (0, 1)}.items():
        netlist = insert_lines(cut_netlist, block, [
            f"vloopinj {forward} {back} dc 0 ac {voltage}",
            f"iloopinj 0 {forward} dc 0 ac {current}",
        ])
        runs[run] = simulate(folder, name, run, netlist, include, [f"v({path}.{back})", f"v.{path}.vloopinj#branch"])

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
