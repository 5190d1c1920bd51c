# ----------------------------------------------------------------------------
# hbts.py    Every npn13G2 of sorfeed, by saved vector
# ----------------------------------------------------------------------------

import importlib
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
    'wrdata all' names node voltages without v(). A copy of '' is a deck
    that places the blocks at its own top level."""
    if name.startswith("{"):
        port = name.strip("{}")
        if port not in ports:
            raise MeasurementError(f"the copy {copy or 'at the top'} names no net for its port {port}")
        return ports[port]
    return f"{copy}.{name}" if copy else name


def hbts(copy, ports):
    """The HBTs of one copy; ports maps in, out and iref to its top-level nets."""
    return [Hbt(name, node(copy, collector, ports), node(copy, base, ports), node(copy, emitter, ports),
                f"@q.{node(copy, instance, ports)}.qnpn13g2[ie]", emitters)
            for name, collector, base, emitter, instance, emitters in DEVICES]


def device(devices, name):
    found = [hbt for hbt in devices if hbt.name == name]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} HBTs named {name}")
    return found[0]


# ---- Saved vectors -----------------------------------------------------------
# Each deck that reads HBT vectors holds one .save card under TITLE, written
# here from what its post reads (the post's hbt_vectors), so that the card
# follows the circuit files. A test fails while a card is stale.

NODES  = ("collector", "base", "emitter")
DECKS  = ["op", "startup", "pulse", "overload", "step"]
TITLE  = "* ---- HBT vectors "
NOTE   = "* Written by python3 benches/hbts.py from the circuit files"
RULE   = 78
WIDTH  = 100


def vectors(devices, fields):
    """Saved names of the fields of devices, each once, nodes as v()."""
    found = []
    for hbt in devices:
        for field in fields:
            name = getattr(hbt, field)
            name = f"v({name})" if field in NODES else name
            if name not in found:
                found.append(name)
    return found


def save_card(names):
    """The title, note and .save card of names."""
    if not names:
        raise MeasurementError("a .save card needs at least one vector")
    lines, line = [TITLE + "-" * (RULE - len(TITLE)), NOTE, ".save"], "+"
    for name in names:
        if line != "+" and len(line) + 1 + len(name) > WIDTH:
            lines.append(line)
            line = "+"
        line += " " + name
    return lines + [line]


def with_card(text, names):
    """text with the card under TITLE replaced by one of names."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.startswith(TITLE)]
    if len(starts) != 1:
        raise MeasurementError(f"{len(starts)} lines begin with '{TITLE.strip()}', expected 1")
    end = starts[0] + 1
    while end < len(lines) and not lines[end].lower().startswith(".save"):
        if not lines[end].startswith("*"):
            raise MeasurementError(f"line {end + 1}: no .save card under '{TITLE.strip()}'")
        end += 1
    if end == len(lines):
        raise MeasurementError(f"no .save card under '{TITLE.strip()}'")
    end += 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join(lines[:starts[0]] + save_card(names) + lines[end:])


def stale(root=ROOT):
    """{deck path: text it should hold} of every deck whose card is stale."""
    sys.path.insert(0, str(root / "benches"))
    found = {}
    for name in DECKS:
        post = importlib.import_module(f"{name}_post")
        deck = root / "benches" / f"{name}.sp"
        text = deck.read_text()
        wanted = with_card(text, post.hbt_vectors())
        if wanted != text:
            found[deck] = wanted
    return found


def main(argv):
    check = argv[1:] == ["--check"]
    if argv[1:] and not check:
        print("usage: hbts.py [--check]", file=sys.stderr)
        return 2
    changed = stale()
    for deck, text in changed.items():
        if check:
            print(f"{deck.name}: the HBT card is stale", file=sys.stderr)
        else:
            deck.write_text(text)
            print(f"{deck.name}: HBT card written")
    return 1 if check and changed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
