#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# package.py    Stability and pulse with bond wires in the supply
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import (  # noqa: E402
    MeasurementError,
    max_db,
    mu_least,
    peaking_db,
    pulse_figures,
    read_complex,
    read_network,
    swing,
    worst_case,
)
from sorfeed.netlist import grounded_elements, read_subcircuits, rename_net, subcircuit  # noqa: E402
from sorfeed.operating import average, ground_return, read_named, vector, window  # noqa: E402
from sorfeed.post import ngspice, report, run_folder  # noqa: E402

# ---- Leads -----------------------------------------------------------------

# In a and b the 50 ohm load returns to board ground, as a bench port would.
# In the channel the load of OUT is the discriminator on the same chip, so c
# and d return it to the chip's ground: the load current then stays off the
# GND lead.
VARIANTS = [
    # name  VCC lead  GND lead  load return
    ("a",   "0.5n",   "0.25n",  "0"),
    ("b",   "0.25n",  "0.1n",   "0"),
    ("c",   "0.5n",   "0.25n",  "chip_ground"),
    ("d",   "0.25n",  "0.1n",   "chip_ground"),
]
BOARD_LOAD   = ("a", "b")
CHANNEL_LOAD = ("c", "d")

# ---- Netlist ---------------------------------------------------------------

TOP         = "sorfeed"
BLOCKS      = ("sorfeed_amp", "sorfeed_bias")
CHIP_GROUND = "chip_ground"

# ---- Bands and windows (Hz, s) ---------------------------------------------

MU_BAND     = (10e6, 50e9)
REFERENCE   = 1e9
PULSE       = (100e-12, 300e-12)
IDLE        = (20e-12, 90e-12)
RINGING     = (450e-12, 600e-12)
IREF        = 200e-6

# ---- Decks -----------------------------------------------------------------
# The ports, the photodiode and the bench sources return to board ground
# (node 0), the pads to chip_ground, which must be the name given above.

BOARD = """\
* ---- Supply leads ----------------------------------------------------------
vcc    board        0            {{vdd}}
lvcc   board        vcc          {vcc_lead}
lgnd   chip_ground  0            {gnd_lead}
iref   board        iref         200u

* PD is a static pin, strapped to the chip's ground by its 0 V source
vpd    pd           chip_ground  0

xdut   vcc  chip_ground  in  out  iref  pd  sorfeed

* ---- Bond pads -------------------------------------------------------------
cpin   in           chip_ground  30f
cpout  out          chip_ground  30f
cpref  iref         chip_ground  30f
cppd   pd           chip_ground  30f
cpvcc  vcc          chip_ground  30f
"""

SPARAM = """\
* ---- Ports with DC blocks --------------------------------------------------
cbin   p1           in           1u
cbout  p2           out          1u
v1     p1           0            dc 0  ac 1  portnum 1  z0 50
v2     p2           {load:<12} dc 0  portnum 2  z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1p 100p
wrdata {name}_leads.dat i(lvcc) i(lgnd)
sp dec 40 10meg 56.3g
let Rbase = 50
wrs2p {name}.s2p
.endc
"""

PHOTODIODE = """\
* ---- Photodiode, double bond wire and load ---------------------------------
ipd    0            pdn          dc 0  ac 1  pulse(0 200u 100p 30p 30p 170p 1)
cpd    pdn          0            100f
lbond  pdn          in           0.5n
cbout  out          load         1u
rload  load         {load:<12} 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(load) v(chip_ground) i(lvcc) i(lgnd)
tran 0.5p 600p
let vout = v(load){across}
wrdata {name}_pulse.dat vout i(lvcc) i(lgnd)
ac dec 40 100k 56.3g
let ztrans = v(load){across}
wrdata {name}_ztrans.dat ztrans
.endc
"""


# ---- Chip ground -----------------------------------------------------------
# ngspice ties a node named gnd to the global ground everywhere, a
# subcircuit's formal pin included, so the DUT's gnd pin on a bench node
# would leave every device on board ground and the GND lead idle. The net is
# therefore renamed in the cells' text and in the top's, and the lead
# currents after each run show whether the ground really moved.

def chip_netlist(cells):
    """The cells and the top with the net gnd renamed to the chip's ground."""
    if TOP not in read_subcircuits(cells):
        cells = cells + "\n" + (ROOT / "circuits" / "sorfeed.sp").read_text()
    renamed, count = rename_net(cells, "gnd", CHIP_GROUND)
    if count == 0:
        raise MeasurementError("the netlist holds no net gnd to move to the chip's ground")

    subcircuits = read_subcircuits(renamed)
    for name in (TOP, *BLOCKS):
        if CHIP_GROUND not in subcircuit(subcircuits, name).ports:
            raise MeasurementError(f"{name} has no pin on {CHIP_GROUND} after the rename")
    left = grounded_elements(renamed)
    if left:
        raise MeasurementError(f"{len(left)} elements still sit on a global ground, the first {left[0]}")
    return renamed


def lead_currents(path):
    """(into the chip, back through the GND lead) in A, before the pulse."""
    table = read_named(path)
    idle = window(table, *IDLE)
    supplied = average(table, "i(lvcc)", idle) + IREF
    returned = average(table, "i(lgnd)", idle)
    return supplied, returned


# ---- Runs ------------------------------------------------------------------

# With the default tolerances an HBT stalled some lead transients at their
# first time point ('timestep too small'), and each tolerance set below
# stalls a different corner, so a stalled run is repeated with the next.
TOLERANCES = [
    ".option reltol=1e-4 abstol=1e-10",
    ".option reltol=5e-4",
    ".option reltol=1e-3",
    ".option reltol=2e-4",
]


def simulate(folder, name, netlist, board, bench):
    deck = folder / f"{name}.sp"
    for tolerance in TOLERANCES:
        deck.write_text("\n".join([
            f"* package {name}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            tolerance,
            netlist,
            board,
            bench,
            ".end",
            "",
        ]))
        ngspice(deck)
        if "simulation(s) aborted" not in deck.with_suffix(".log").read_text():
            return
        print(f"package: {name} stalled with '{tolerance}', repeated", file=sys.stderr)
    raise MeasurementError(f"{name} stalled with every tolerance set; see {deck.with_suffix('.log')}")


def measure(folder, netlist, variant, vcc_lead, gnd_lead, load):
    """{figure: value} of one lead variant, with the ground return checked."""
    board = BOARD.format(vcc_lead=vcc_lead, gnd_lead=gnd_lead)
    small, pulse = f"package_{variant}", f"package_{variant}_pulse"
    for path in [*folder.glob(f"{small}*.dat"), *folder.glob(f"{small}*.s2p")]:
        path.unlink()

    simulate(folder, small, netlist, board, SPARAM.format(name=small, load=load))
    # the output is read across the load, wherever it returns
    across = "" if load == "0" else f" - v({load})"
    simulate(folder, pulse, netlist, board, PHOTODIODE.format(name=pulse, load=load, across=across))

    returned = []
    for path in (folder / f"{small}_leads.dat", folder / f"{pulse}_pulse.dat"):
        supplied, back = lead_currents(path)
        ground_return(supplied, back)
        returned.append(back)

    network = read_network(folder / f"{small}.s2p")
    mu_freq, mu_value = mu_least(network, *MU_BAND)
    freq, ztrans = read_complex(folder / f"{pulse}_ztrans.dat")
    table = read_named(folder / f"{pulse}_pulse.dat")
    time, vout = table["time"], vector(table, "vout")

    # An output that oscillates may have no plateau, and then its overshoot
    # is left out with the reason on stderr; the ringing figure shows the
    # oscillation either way.
    try:
        overshoot = pulse_figures(time, vout, *PULSE).overshoot_pct
    except MeasurementError as error:
        print(f"package: no overshoot for variant {variant}: {error}", file=sys.stderr)
        overshoot = None

    return {
        "mu":         mu_value,
        "mu_ghz":     mu_freq / 1e9,
        "s11_max_db": max_db(network, 1, 1, *MU_BAND),
        "s21_peak":   peaking_db(network.f, network.s[:, 1, 0], REFERENCE),
        "zt_peaking": peaking_db(freq, ztrans, REFERENCE),
        "overshoot":  overshoot,
        "ringing_mv": swing(time, vout, *RINGING) * 1e3,
        "gnd_lead":   min(returned) * 1e3,
    }


# ---- Figures ---------------------------------------------------------------

def summary(found):
    """Figure lines from {variant: measure()}; mu_package is the least mu with
    the load on board ground, mu_package_channel with it on the chip's."""
    lines = []
    for figure, group in (("mu_package", BOARD_LOAD), ("mu_package_channel", CHANNEL_LOAD)):
        missing = [variant for variant in group if variant not in found]
        if missing:
            raise MeasurementError(f"lead variant {', '.join(missing)} was not measured")
        _, least = worst_case({variant: found[variant]["mu"] for variant in group}, "min")
        lines.append((figure, least))
    for variant, values in found.items():
        lines += [
            (f"mu_package_{variant}",             values["mu"]),
            (f"mu_package_{variant}_ghz",         values["mu_ghz"]),
            (f"s11_max_package_{variant}_db",     values["s11_max_db"]),
            (f"s21_peak_package_{variant}_db",    values["s21_peak"]),
            (f"zt_peaking_package_{variant}_db",  values["zt_peaking"]),
            (f"ringing_package_{variant}_mv",     values["ringing_mv"]),
            (f"gnd_lead_package_{variant}_ma",    values["gnd_lead"]),
        ]
        if values["overshoot"] is not None:
            lines.append((f"overshoot_package_{variant}_pct", values["overshoot"]))
    return lines


def figures():
    folder = run_folder()
    netlist = chip_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    found = {variant: measure(folder, netlist, variant, *leads) for variant, *leads in VARIANTS}
    return summary(found)


if __name__ == "__main__":
    sys.exit(report("package", figures))
