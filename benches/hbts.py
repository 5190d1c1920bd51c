# ----------------------------------------------------------------------------
# hbts.py    Every npn13G2 of sorfeed, by saved vector
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import MeasurementError  # noqa: E402
from sorfeed.netlist import read_subcircuits, subcircuit  # noqa: E402
from sorfeed.operating import Hbt  # noqa: E402

TOP    = ROOT / "circuits" / "sorfeed.sp"
BLOCKS = [ROOT / "circuits" / "sorfeed_amp.sp", ROOT / "circuits" / "sorfeed_bias.sp"]
MODEL  = "npn13g2"


def device_table(top=TOP, blocks=BLOCKS, name="sorfeed"):
    """(name, collector, base, emitter, instance, emitters) of every npn13G2,
    with nets as paths below one copy of the top: a top port as {port},
    a top net as 'n1', a net inside a block as 'xamp.e1'."""
    cells = read_subcircuits("\n".join(Path(path).read_text() for path in [top, *blocks]))
    parent = subcircuit(cells, name)
    table = []
    for placed in parent.instances:
        if placed.model not in cells:
            continue
        block = cells[placed.model]
        if len(block.ports) != len(placed.pins):
            raise MeasurementError(f"{placed.name} gives {block.name} {len(placed.pins)} nets for {len(block.ports)} ports")
        outside = dict(zip(block.ports, placed.pins))

        def path(net):
            if net not in outside:
                return f"{placed.name}.{net}"
            if outside[net] in parent.ports:
                return "{" + outside[net] + "}"
            return outside[net]

        for device in block.instances:
            if device.model != MODEL:
                continue
            collector, base, emitter = (path(net) for net in device.pins[:3])
            emitters = int(float(device.params.get("nx", "1")))
            table.append((device.name.removeprefix("x"), collector, base, emitter,
                          f"{placed.name}.{device.name}", emitters))
    if not table:
        raise MeasurementError(f"no {MODEL} below {name}")
    return table


DEVICES = device_table()


def node(copy, name, ports):
    """The saved vector of a node of copy, with ports named at the top level.
    'wrdata all' names node voltages without v()."""
    if name.startswith("{"):
        port = name.strip("{}")
        if port not in ports:
            raise MeasurementError(f"the copy {copy} names no net for its port {port}")
        return ports[port]
    return f"{copy}.{name}"


def hbts(copy, ports):
    """The HBTs of one copy; ports maps in, out and iref to its top-level nets."""
    return [Hbt(name, node(copy, collector, ports), node(copy, base, ports), node(copy, emitter, ports),
                f"@q.{copy}.{instance}.qnpn13g2[ie]", emitters)
            for name, collector, base, emitter, instance, emitters in DEVICES]
