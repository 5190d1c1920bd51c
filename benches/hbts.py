# ----------------------------------------------------------------------------
# hbts.py    Every npn13G2 of sorfeed, by saved vector
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sorfeed.operating import Hbt  # noqa: E402

# name   collector     base          emitter       instance       emitters
DEVICES = [
    ("q1",   "xamp.q1c",   "{in}",       "xamp.e1",    "xamp.xq1",    6),
    ("q1d",  "n1",         "n1",         "xamp.q1c",   "xamp.xq1d",   6),
    ("q2a",  "xamp.q2ac",  "n1",         "xamp.b2",    "xamp.xq2a",   1),
    ("q2b",  "{out}",      "xamp.b2",    "e2",         "xamp.xq2b",   6),
    ("qref", "xbias.rc",   "xbias.line", "xbias.ref",  "xbias.xqref", 10),
    ("qh",   "xbias.hc",   "{iref}",     "xbias.line", "xbias.xqh",   1),
    ("qout", "xbias.oc",   "xbias.line", "e2",         "xbias.xqout", 1),
    ("qm",   "xbias.mc",   "xbias.line", "xbias.ref",  "xbias.xqm",   1),
    ("qs",   "vbias",      "xbias.line", "xbias.qse",  "xbias.xqs",   5),
]


def node(copy, name, ports):
    """The saved vector of a node of copy, with ports named at the top level.
    'wrdata all' names node voltages without v()."""
    if name.startswith("{"):
        return ports[name.strip("{}")]
    return f"{copy}.{name}"


def hbts(copy, ports):
    """The HBTs of one copy; ports maps in, out and iref to its top-level nets."""
    return [Hbt(name, node(copy, collector, ports), node(copy, base, ports), node(copy, emitter, ports),
                f"@q.{copy}.{instance}.qnpn13g2[ie]", emitters)
            for name, collector, base, emitter, instance, emitters in DEVICES]


def saves(copies):
    """The .save cards for the emitter currents of every copy."""
    currents = [hbt.current for copy, ports in copies for hbt in hbts(copy, ports)]
    return ".save all " + " ".join(currents)
