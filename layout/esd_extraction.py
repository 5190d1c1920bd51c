# ----------------------------------------------------------------------------
# esd_extraction.py    Own extraction of the cells that hold ESD diodes
# ----------------------------------------------------------------------------
# Magic extracts no IHP ESD diode, so signoff takes these cells' netlists
# from the project (the `extracted` key). Each is Magic's capacitance
# extraction, made by `signoff extract` against the circuit less its diodes,
# plus every diode that the kit's KLayout LVS deck finds in the layout.
# Run from the project's root after `make layout`; writes build/esd/.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "esd"
CELLS = ["sorfeed_amp", "sorfeed_bias", "sorfeed"]

# Pins of each diode as the kit's deck writes them (C B E), and the order
# of the kit's ngspice subcircuits
DECK_PINS = {
    "diodevdd_2kv": ("VSS", "VDD", "PAD"),
    "diodevss_2kv": ("VDD", "VSS", "PAD"),
}
MODEL_PINS = ("VDD", "PAD", "VSS")

CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells      = [{cells}]
schematic  = "circuits/{{cell}}.sp"
layout     = "gds/{{cell}}.gds"
parasitics = "c"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27
"""


def fail(text):
    sys.exit("esd_extraction.py: " + text)


def run(argv, cwd, log):
    """Run a tool with its output in a log; stop on a non-zero exit."""
    with open(log, "w") as out:
        status = subprocess.run(argv, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail("%s failed; see %s" % (argv[0], log.relative_to(ROOT)))


def joined_lines(text):
    """SPICE lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_diode(line):
    words = line.split()
    return bool(words) and words[0][0] in "xX" and words[-1] in DECK_PINS


# ---- Circuits less their diodes ---------------------------------------------

def bare_circuits(folder):
    """Copy every cell's circuit without its diode lines; return the diode count of each cell."""
    folder.mkdir(parents=True, exist_ok=True)
    own = {}
    for cell in CELLS:
        lines = joined_lines((ROOT / "circuits" / (cell + ".sp")).read_text())
        kept = [line for line in lines if not is_diode(line)]
        own[cell] = len(lines) - len(kept)
        (folder / (cell + ".sp")).write_text("\n".join(kept) + "\n")
    counts = {}
    for cell in CELLS:
        text = (ROOT / "circuits" / (cell + ".sp")).read_text()
        counts[cell] = own[cell] + sum(own[block] * len(re.findall(r"\s%s\s*$" % block, text, re.M))
                                       for block in own if block != cell)
    return counts


# ---- Diodes found by the kit's deck ------------------------------------------

def deck_diodes(cell, folder):
    """(model, {VDD, PAD, VSS: net}) of every ESD diode in a cell's GDS."""
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"
    netlist = folder / (cell + ".cir")
    netlist.unlink(missing_ok=True)
    options = {"input": ROOT / "build" / "gds" / (cell + ".gds"), "topcell": cell, "target_netlist": netlist,
               "report": folder / (cell + ".lvsdb"), "log": os.devnull, "run_mode": "flat", "thr": 1,
               "net_only": "true", "no_simplify": "true", "top_lvl_pins": "true"}
    argv = ["klayout", "-b", "-r", str(deck)]
    for key, value in options.items():
        argv += ["-rd", "%s=%s" % (key, value)]
    run(argv, folder, folder / (cell + ".log"))
    if not netlist.exists():
        fail("the kit's deck wrote no netlist for %s" % cell)
    found = []
    for line in joined_lines(netlist.read_text()):
        words = line.split()
        if len(words) >= 5 and words[0].startswith("D") and words[4] in DECK_PINS:
            nets = {}
            for pin, net in zip(DECK_PINS[words[4]], words[1:4]):
                names = set(net.split("|"))
                if len(names) != 1:
                    fail("%s: a diode pin is on a net with the labels %s" % (cell, net))
                nets[pin] = names.pop()
            found.append((words[4], nets))
    return found


# ---- Netlists ---------------------------------------------------------------

def circuit_hbts(cell):
    """{(collector, base, emitter, substrate, emitters): [instance names]} of
    the cell's npn13G2, from its circuit file."""
    groups = {}
    for line in joined_lines((ROOT / "circuits" / (cell + ".sp")).read_text()):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() == "npn13g2":
            emitters = next((w.split("=")[1] for w in words[6:] if w.lower().startswith("nx=")), "1")
            key = tuple(w.lower() for w in words[1:5]) + (emitters,)
            groups.setdefault(key, []).append(words[0])
    return groups


def named_hbts(cell, lines):
    """The lines with each unnamed npn13G2 given its circuit name.

    Magic's match keeps the name of an HBT that its nets single out, but
    repeated instances on the same nets come out numbered. They are
    interchangeable, so they take the circuit's names in order, and the
    benches can probe each of them.
    """
    groups = circuit_hbts(cell)
    if not groups:
        return lines
    taken = {line.split()[0].lower() for line in lines if line.strip()}
    for names in groups.values():
        names[:] = [name for name in names if name.lower() not in taken]
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and re.fullmatch(r"X\d+", words[0]) and words[5].lower() == "npn13g2":
            emitters = next((w.split("=")[1] for w in words[6:] if w.lower().startswith("nx=")), "1")
            names = groups.get(tuple(w.lower() for w in words[1:5]) + (emitters,), [])
            if not names:
                fail("%s: %s on %s matches no unnamed npn13G2 of the circuit" % (cell, words[0], " ".join(words[1:5])))
            words[0] = names.pop(0)
            line = " ".join(words)
        out.append(line)
    left = [name for names in groups.values() for name in names]
    if left:
        fail("%s: the extraction has no npn13G2 for %s" % (cell, ", ".join(left)))
    return out


def own_netlist(cell, magic, diodes, ports):
    """Magic's netlist of a cell with the diode instances added and its
    repeated HBTs named."""
    lines = named_hbts(cell, magic.read_text().splitlines())
    end = next(n for n, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = []
    for number, (model, nets) in enumerate(diodes, 1):
        loose = [net for net in nets.values() if net not in ports]
        if loose:
            fail("%s: a %s has pins on %s, which is no port of the cell" % (cell, model, ", ".join(loose)))
        added.append("xesd%d %s %s" % (number, " ".join(nets[pin] for pin in MODEL_PINS), model))
    head = ["* %s, Magic's capacitance extraction with the ESD diodes of the kit's LVS deck" % cell]
    return "\n".join(head + lines[1:end] + added + lines[end:]) + "\n"


def main():
    for cell in CELLS:
        if not (ROOT / "build" / "gds" / (cell + ".gds")).exists():
            fail("build/gds/%s.gds is missing; run make layout first" % cell)
    shutil.rmtree(WORK, ignore_errors=True)
    for folder in ("circuits", "gds", "kit", "extracted"):
        (WORK / folder).mkdir(parents=True)

    # ---- Magic's extraction of the circuits less their diodes ---------------
    counts = bare_circuits(WORK / "circuits")
    for cell in CELLS:
        shutil.copy(ROOT / "build" / "gds" / (cell + ".gds"), WORK / "gds")
    (WORK / "extract.toml").write_text(CONFIG.format(cells=", ".join('"%s"' % cell for cell in CELLS)))
    run(["signoff", "extract", "extract.toml"] + CELLS, WORK, WORK / "extract.log")

    # ---- Diodes and the cells' own netlists ----------------------------------
    for cell in CELLS:
        magic = WORK / "build" / "extracted" / (cell + ".spice")
        ports = magic.read_text().split(".subckt", 1)[1].split("\n", 1)[0].split()[1:]
        diodes = deck_diodes(cell, WORK / "kit")
        if len(diodes) != counts[cell]:
            fail("%s: the kit's deck finds %d ESD diodes, the circuit has %d" % (cell, len(diodes), counts[cell]))
        path = WORK / "extracted" / (cell + ".spice")
        path.write_text(own_netlist(cell, magic, diodes, ports))
        print("esd_extraction.py: wrote %s with %d ESD diodes" % (path.relative_to(ROOT), len(diodes)))


if __name__ == "__main__":
    main()
