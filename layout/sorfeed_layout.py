# ----------------------------------------------------------------------------
# sorfeed_layout.py    Layout of the sorfeed blocks and top cell
# ----------------------------------------------------------------------------
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#         klayout -zz -r layout/sorfeed_layout.py
# Importing the file draws nothing; main() runs only as a script.
# SORFEED_GDS_DIR moves the output from build/gds.

import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = Path(os.environ.get("SORFEED_GDS_DIR", ROOT / "build" / "gds"))

# ----------------------------------------------------------------------------
# Common edge between sorfeed_amp and sorfeed_bias
# ----------------------------------------------------------------------------
# The bias block sits to the RIGHT of the amplifier. Both cells share y = 0
# and the top cell places sorfeed_bias with its x = 0 on the amplifier's
# right edge. Each pin is a metal strip of EDGE_PIN_DEPTH into its own cell,
# centred on y with the given width, so the two halves touch at the edge.
# Every other shape stays EDGE_CLEARANCE away from the edge (TM2.bR).

EDGE_PIN_DEPTH  = 3.0
EDGE_CLEARANCE  = 5.0

EDGE_PINS = {
    # pin          net      y (um)  layer        width (um)
    "gnd":        ("gnd",    87.0,  "TopMetal1", 14.0),
    "gnd_kelvin": ("gnd",   101.0,  "TopMetal1", 10.0),
    "e2":         ("e2",    124.0,  "Metal4",     2.0),
    "pd":         ("pd",    170.0,  "Metal4",     1.0),
    "vbias":      ("vbias", 180.0,  "Metal4",     2.0),
    "vcca":       ("vcca",  203.0,  "TopMetal1", 14.0),
    "vcc":        ("vcc",   219.0,  "TopMetal1",  8.0),
    "n1s":        ("n1s",   190.0,  "Metal5",     1.0),
}

# ----------------------------------------------------------------------------
# Layers and via rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":         1,
    "GatPoly":       5,
    "Cont":          6,
    "Metal1":        8,
    "Metal2":       10,
    "Via1":         19,
    "Via2":         29,
    "Metal3":       30,
    "NWell":        31,
    "MIM":          36,
    "ThickGateOx":  44,
    "Via3":         49,
    "Metal4":       50,
    "Via4":         66,
    "Metal5":       67,
    "TopVia1":     125,
    "TopMetal1":   126,
    "Vmim":        129,
    "TopVia2":     133,
    "TopMetal2":   134,
}
DRAWING = 0
PIN     = 2
TEXT    = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut between METALS[i] and METALS[i + 1]: name, size, space, lower and upper
# enclosure (um). Via1 to Via4 use the array spacing of V1.b1 and the endcap
# enclosure on every side, so any array and any wire direction is legal.
VIAS = [
    ("Via1",    0.19, 0.29, 0.05, 0.05),
    ("Via2",    0.19, 0.29, 0.05, 0.05),
    ("Via3",    0.19, 0.29, 0.05, 0.05),
    ("Via4",    0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]

GRID = 0.005

# High-corner sheet resistance (ohm/sq) and resistance of one cut (ohm), from
# the extraction rules of the kit's Magic technology
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
         "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.015}
CUT = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}

# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

class Device:
    """One instance line of a subcircuit: name, nets, model and parameters."""

    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    def __repr__(self):
        return "Device(%s %s %s %s)" % (self.name, self.nets, self.model, self.params)


class Subckt:
    """A subcircuit's ports and its devices in file order."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = {}


def read_subckt(path, name):
    """Read subcircuit NAME of a SPICE file into a Subckt."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())

    subckt = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            subckt = Subckt(name, [w for w in words[2:] if "=" not in w])
        elif head == ".ends" and subckt is not None:
            return subckt
        elif subckt is not None and head.startswith("x"):
            params = {}
            plain = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key] = value
                else:
                    plain.append(word)
            subckt.devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    raise ValueError("subcircuit %s not found in %s" % (name, path))


def spice_number(text):
    """A SPICE value such as '2u' or '1.2k' as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError("not a SPICE number: %r" % text)
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)

# ----------------------------------------------------------------------------
# PCells and their terminals
# ----------------------------------------------------------------------------

# model: PCell, parameters taken from the netlist, terminal names in net order
PCELLS = {
    "npn13G2":      ("npn13G2", ["Nx"],            ["c", "b", "e", "bn"]),
    "rsil":         ("rsil",    ["w", "l"],        ["a", "b", "bn"]),
    "rppd":         ("rppd",    ["w", "l"],        ["a", "b", "bn"]),
    "cap_cmim":     ("cmim",    ["w", "l"],        ["top", "bottom"]),
    "sg13_hv_nmos": ("nmosHV",  ["w", "l", "ng"],  ["d", "g", "s", "b"]),
    "sg13_hv_pmos": ("pmosHV",  ["w", "l", "ng"],  ["d", "g", "s", "b"]),
}


def layer(layout, name, purpose=DRAWING):
    """Layer index of a named IHP layer and purpose."""
    return layout.layer(LAYERS[name], purpose)


def pcell(layout, model, params):
    """One SG13_dev PCell variant; IHP PCells are made one at a time."""
    cell = layout.create_cell(model, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("SG13_dev has no PCell %s" % model)
    return cell


def device_pcell(layout, device):
    """The PCell variant for a netlist device, sized from its parameters."""
    pcell_name, keys, _ = PCELLS[device.model]
    given = {key.lower(): value for key, value in device.params.items()}
    params = {}
    for key in keys:
        value = given.get(key.lower())
        if value is None and key in ("Nx", "ng"):
            continue
        if value is None:
            raise ValueError("%s (%s) gives no %s" % (device.name, device.model, key))
        params[key] = int(value) if key in ("Nx", "ng") else value
    return pcell(layout, pcell_name, params)


def _shapes(layout, cell, name, purpose):
    """Boxes of one layer in a cell, in um, own coordinates."""
    index = layout.find_layer(LAYERS[name], purpose)
    if index is None:
        return []
    boxes = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            boxes.append(shape.dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return boxes


def pcell_terminals(layout, cell, model):
    """Terminal name -> list of (metal, DBox) of a PCell, own coordinates."""
    if model == "npn13G2":
        bars = sorted(_shapes(layout, cell, "Metal1", PIN), key=lambda b: b.center().y)
        return {"b": [("Metal1", bars[0])], "c": [("Metal1", bars[-1])],
                "e": [("Metal2", b) for b in _shapes(layout, cell, "Metal2", PIN)]}
    if model in ("rsil", "rppd"):
        ends = sorted(_shapes(layout, cell, "Metal1", PIN), key=lambda b: b.center().y)
        return {"a": [("Metal1", ends[0])], "b": [("Metal1", ends[-1])]}
    if model == "cap_cmim":
        return {"top": [("TopMetal1", b) for b in _shapes(layout, cell, "TopMetal1", DRAWING)],
                "bottom": [("Metal5", b) for b in _shapes(layout, cell, "Metal5", DRAWING)]}
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        strips = sorted(_shapes(layout, cell, "Metal1", DRAWING), key=lambda b: b.center().x)
        gates = sorted(_shapes(layout, cell, "GatPoly", DRAWING), key=lambda b: b.center().x)
        return {"s": [("Metal1", b) for b in strips[0::2]],
                "d": [("Metal1", b) for b in strips[1::2]],
                "g": [("GatPoly", b) for b in gates]}
    if model in ("ptap1", "ntap1"):
        pins = sorted(_shapes(layout, cell, "Metal1", PIN), key=lambda b: -b.area())
        return {"tap": [("Metal1", pins[0])]}
    raise KeyError(model)


class Placed:
    """A placed PCell instance with its terminals in the parent's um."""

    def __init__(self, device, instance, terminals):
        self.device = device
        self.instance = instance
        self.terminals = terminals

    @property
    def bbox(self):
        """Bounding box of the instance in um."""
        return self.instance.dbbox()

    def box(self, terminal, index=0):
        """DBox of one terminal."""
        return self.terminals[terminal][index][1]

    def net(self, terminal):
        """Net on a terminal, from the netlist."""
        names = PCELLS[self.device.model][2]
        return self.device.nets[names.index(terminal)]

    def on(self, net):
        """DBox of this device's terminal on a net."""
        return self.box(self.terminal_of(net))

    def extent(self, name):
        """Bounding box (um) of one drawing layer of the instance."""
        master = self.instance.cell
        box = db.DBox()
        for part in _shapes(master.layout(), master, name, DRAWING):
            box += part
        return box.transformed(self.instance.dcplx_trans)

    def terminal_of(self, net):
        """First terminal of this device on a net."""
        names = PCELLS[self.device.model][2]
        for name, value in zip(names, self.device.nets):
            if value == net and name in self.terminals:
                return name
        raise KeyError("%s has no pin on %s" % (self.device.name, net))


def place(cell, device, x, y, rotation=0, mirror=False, model=None, params=None):
    """Place a device's PCell with its bounding box's lower left at (x, y) um."""
    layout = cell.layout()
    if device is None:
        kind = model
        master = pcell(layout, model, params or {})
    else:
        kind = device.model
        master = device_pcell(layout, device)
    turn = db.DCplxTrans(1.0, rotation, mirror, 0.0, 0.0)
    box = master.dbbox().transformed(turn)
    trans = db.DCplxTrans(1.0, rotation, mirror, snap(x - box.left), snap(y - box.bottom))
    instance = cell.insert(db.DCellInstArray(master.cell_index(), trans))
    terminals = {}
    for name, pins in pcell_terminals(layout, master, kind).items():
        terminals[name] = [(metal, b.transformed(trans)) for metal, b in pins]
    return Placed(device, instance, terminals)


def place_oriented(cell, device, x, y, low_net):
    """Place a two-ended device upright or turned so its low_net end is at the bottom."""
    placed = place(cell, device, x, y)
    if placed.on(low_net).center().y > placed.bbox.center().y:
        placed.instance.delete()
        placed = place(cell, device, x, y, rotation=180)
    return placed


def tie(cell, model, x, y, width, height):
    """A ptap1 or ntap1 tie of width by height um with its lower left at (x, y) um."""
    return place(cell, None, x, y, model=model, params={"w": "%gu" % width, "l": "%gu" % height})

# ----------------------------------------------------------------------------
# Wires, vias, labels
# ----------------------------------------------------------------------------

def snap(value):
    """Round a coordinate in um to the 5 nm grid."""
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    """A grid-snapped DBox from two corners in um."""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(cell, metal, box, purpose=DRAWING):
    """Draw one rectangle on a layer."""
    cell.shapes(layer(cell.layout(), metal, purpose)).insert(
        dbox(box.left, box.bottom, box.right, box.top))
    return box


def draw(cell, metal, x1, y1, x2, y2):
    """Draw a grid-snapped rectangle from two corners in um; returns it."""
    return rect(cell, metal, dbox(x1, y1, x2, y2))


def wire(cell, metal, points, width):
    """Manhattan wire through points (um) of a width, drawn as boxes."""
    half = width / 2.0
    boxes = []
    for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError("wire segment is not Manhattan: %s" % ((x1, y1, x2, y2),))
        boxes.append(rect(cell, metal, dbox(min(x1, x2) - half, min(y1, y2) - half,
                                             max(x1, x2) + half, max(y1, y2) + half)))
    return boxes


def wire_ohms(length, width, metal):
    """High-corner resistance of a straight wire."""
    return length / width * SHEET[metal]


def wire_length(points, width=0.0):
    """Drawn length of a wire in um, end to end along its centre line."""
    return width + sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]))


def via_stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with via arrays; returns its ohms."""
    box = dbox(box.left, box.bottom, box.right, box.top)
    low, high = METALS.index(bottom), METALS.index(top)
    if low > high:
        low, high = high, low
    for level in range(low, high + 1):
        rect(cell, METALS[level], box)
    return sum(CUT[VIAS[level][0]] / via_array(cell, level, box) for level in range(low, high))


def via_array(cell, level, box):
    """Cuts between METALS[level] and the level above over box; returns their count."""
    name, size, space, enc_low, enc_high = VIAS[level]
    return cuts(cell, name, box, size, space, max(enc_low, enc_high))


def cuts(cell, name, box, size, space, enclosure):
    """Fill box, less the enclosure, with a centred array of square cuts."""
    width = box.width() - 2 * enclosure
    height = box.height() - 2 * enclosure
    columns = int(math.floor((width + space) / (size + space) + 1e-9))
    rows = int(math.floor((height + space) / (size + space) + 1e-9))
    if columns < 1 or rows < 1:
        raise ValueError("%s does not fit in %s" % (name, box))
    pitch = size + space
    x0 = snap(box.center().x - (columns * pitch - space) / 2.0)
    y0 = snap(box.center().y - (rows * pitch - space) / 2.0)
    shapes = cell.shapes(layer(cell.layout(), name))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            shapes.insert(dbox(x, y, x + size, y + size))
    return columns * rows


def label(cell, net, metal, box):
    """Port label: pin rectangle and text on the metal's pin and text purposes."""
    layout = cell.layout()
    rect(cell, metal, box, PIN)
    centre = box.center()
    text = db.DText(net, db.DTrans(snap(centre.x), snap(centre.y)))
    cell.shapes(layer(layout, metal, TEXT)).insert(text)
    cell.shapes(layer(layout, metal, PIN)).insert(text)


def edge_pin(cell, pin, edge_x, inside):
    """Draw an EDGE_PINS strip at edge_x, reaching into the cell, labelled."""
    net, y, metal, width = EDGE_PINS[pin]
    x_inner = edge_x - EDGE_PIN_DEPTH if inside == "left" else edge_x + EDGE_PIN_DEPTH
    box = dbox(edge_x, y - width / 2.0, x_inner, y + width / 2.0)
    rect(cell, metal, box)
    label(cell, net, metal, box)
    return box


def new_layout():
    """An empty layout in the sg13g2 technology."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def write_gds(layout, cell, path):
    """Write one cell and its subcells to a GDS file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def pad(cell, metal, terminal_box, y1, y2, x1=None, x2=None):
    """Metal from a terminal bar out to a pad spanning y1..y2 (x defaults to the bar)."""
    left = terminal_box.left if x1 is None else x1
    right = terminal_box.right if x2 is None else x2
    low = min(y1, terminal_box.bottom)
    high = max(y2, terminal_box.top)
    rect(cell, metal, dbox(left, low, right, high))
    return dbox(left, y1, right, y2)


def report_line(text):
    """Print one line of the drawn-figure report."""
    print("sorfeed_layout: " + text)
    sys.stdout.flush()

# ----------------------------------------------------------------------------
# Amplifier block
# ----------------------------------------------------------------------------

DIODE_X      =   2.5
DIODE_Y      =  82.0
DIODE_GAP    =   2.5
OUT_WIDTH    =   4.0
IN_WIDTH     =   2.0
N1_WIDTH     =   0.5
N1_STRAP     =  16.0
B2_Y         = 162.0
VCC_WIDTH    =   8.0
PLATE_GAP    =   3.0
STRAP_GAP    =   4.0

# drawn from the kit's esd PCell
ESD_MODELS   = ("diodevdd_2kv", "diodevss_2kv")


def rail_span(pin):
    """Bottom and top (um) of an edge pin's strip."""
    _, y, _, width = EDGE_PINS[pin]
    return y - width / 2.0, y + width / 2.0


def clear_of(y, height, blocked):
    """Lowest y at or above y where a stack of a height misses every blocked band."""
    for low, high in sorted(blocked):
        if y < high and y + height > low:
            y = high
    return y


def vcca_riser(cell, terminal_box, vcca_bottom, blocked, width=None):
    """Stack to TopMetal1 over a resistor's top bar, clear of crossing lines,
    then up to VCCA; returns the stack's box."""
    width = width or terminal_box.width()
    x1 = terminal_box.center().x - width / 2.0
    # The stack stands on the bar itself unless a crossing line is in the way
    y = clear_of(terminal_box.top, 3.0, blocked)
    bottom = terminal_box.bottom if y == terminal_box.top else y
    stack = pad(cell, "Metal1", terminal_box, bottom, y + 3.0, x1, x1 + width)
    via_stack(cell, stack, "Metal1", "TopMetal1")
    rect(cell, "TopMetal1", dbox(stack.left, stack.bottom, stack.right, vcca_bottom + 1.0))
    return stack


def decoupling(cell, device, x, y, rail_stack, vcca_bottom, figures):
    """A decoupling plate standing on the ground rail, its top plate strapped
    up to the VCCA rail in two TopMetal1 straps; returns the placed plate."""
    plate = place(cell, device, x, y)
    bottom, top = plate.box("bottom"), plate.box("top")
    ground = rail_stack(bottom.left, bottom.right)
    draw(cell, "Metal5", bottom.left, ground.bottom, bottom.right, bottom.bottom + 1.0)
    ground_ohms = (via_stack(cell, ground, "Metal5", "TopMetal1")
                   + wire_ohms(bottom.bottom - ground.top, bottom.width(), "Metal5"))
    # Two straps, because bare TopMetal1 wider than 30 um needs slits
    width = (top.width() - STRAP_GAP) / 2.0
    for left in (top.left, top.right - width):
        draw(cell, "TopMetal1", left, top.top - 1.0, left + width, vcca_bottom + 1.0)
    strap_ohms = wire_ohms(vcca_bottom - top.top, 2 * width, "TopMetal1")
    cut_count = via_count(ground, level=4)
    figures.setdefault("plates", []).append((device.name, strap_ohms, ground_ohms, cut_count))
    return plate


def via_count(box, level=0):
    """Cuts that via_array puts in a box at one level (Via1 unless told)."""
    _, size, space, low, high = VIAS[level]
    enclosure = max(low, high)
    columns = int(math.floor((box.width() - 2 * enclosure + space) / (size + space) + 1e-9))
    rows = int(math.floor((box.height() - 2 * enclosure + space) / (size + space) + 1e-9))
    return max(columns, 0) * max(rows, 0)


def esd_pcell(layout, device):
    """The kit's ESD PCell for a diodevdd_2kv or diodevss_2kv instance."""
    if device.model not in ESD_MODELS:
        raise ValueError("%s is no ESD diode" % device.name)
    cell = layout.create_cell("esd", "SG13_dev", {"model": device.model})
    if cell is None:
        raise RuntimeError("SG13_dev has no PCell esd")
    return cell


def place_esd(cell, device, x, y):
    """Place an ESD diode with its PCell origin at (x, y) um; returns its pins.

    The PAD pin is the Metal2 strip on the left. The other Metal2 strip is
    VDD on a diodevdd_2kv and VSS on a diodevss_2kv; the outer Metal1 ring
    is the remaining supply."""
    layout = cell.layout()
    master = esd_pcell(layout, device)
    trans = db.DCplxTrans(1.0, 0.0, False, snap(x), snap(y))
    cell.insert(db.DCellInstArray(master.cell_index(), trans))
    strips = sorted(_shapes(layout, master, "Metal2", PIN), key=lambda b: b.center().x)
    ring = _shapes(layout, master, "Metal1", DRAWING)
    ring = max(ring, key=lambda b: b.area()).transformed(trans)
    strip = "vdd" if device.model == "diodevdd_2kv" else "vss"
    other = "vss" if strip == "vdd" else "vdd"
    box = master.dbbox().transformed(trans)
    return {"pad": strips[0].transformed(trans), strip: strips[-1].transformed(trans),
            other + "_ring": ring, "bbox": box}


def ring_side(ring, side, depth=1.35):
    """The bottom or top side of a diode's outer Metal1 ring."""
    if side == "bottom":
        return dbox(ring.left, ring.bottom, ring.right, ring.bottom + depth)
    return dbox(ring.left, ring.top - depth, ring.right, ring.top)


def shapes_extent(cell, limit):
    """Rightmost x (um) of every shape that stops short of limit."""
    right = 0.0
    layout = cell.layout()
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            if box.right < limit - 1e-6:
                right = max(right, box.right)
            shapes.next()
    return right


def draw_amp(layout, netlist=None, edge=None):
    """Draw cell sorfeed_amp from circuits/sorfeed_amp.sp; return the cell and its figures."""
    amp = netlist or read_subckt(ROOT / "circuits" / "sorfeed_amp.sp", "sorfeed_amp")
    dev = amp.devices

    # The common edge follows the devices: a trial drawing with the edge far
    # away gives the rightmost shape, and the edge goes EDGE_CLEARANCE beyond it.
    if edge is None:
        _, trial = draw_amp(new_layout(), amp, 1000.0)
        edge = math.ceil(trial["extent"] + EDGE_CLEARANCE)
    cell = layout.create_cell("sorfeed_amp")
    figures = {}
    inner = edge - EDGE_PIN_DEPTH

    def via1(box, enclosure):
        return cuts(cell, "Via1", box, 0.19, 0.29, enclosure)

    gnd_bottom, gnd_top = rail_span("gnd")
    vcca_bottom, vcca_top = rail_span("vcca")
    vcc_bottom, vcc_top = rail_span("vcc")
    band = gnd_top + 2.0
    blocked = [(low - 1.0, high + 1.0) for low, high in
               ((B2_Y - 1.0, B2_Y + 1.0), rail_span("pd"), rail_span("vbias"), rail_span("n1s"))]

    def rail_stack(x1, x2, top=gnd_top - 1.0):
        return dbox(x1, gnd_bottom + 1.0, x2, top)

    # ---- ESD diodes on IN, under the ground rail ----------------------------
    esd = [device for device in dev.values() if device.model in ESD_MODELS]
    upper = next(d for d in esd if d.model == "diodevdd_2kv")
    lower = next(d for d in esd if d.model == "diodevss_2kv")
    if {d.nets[1] for d in esd} != {"in"} or len(esd) != 2:
        raise RuntimeError("the amplifier's ESD diodes are not the pair on IN")
    first = place_esd(cell, upper, DIODE_X, DIODE_Y)
    second_x = first["bbox"].right + DIODE_GAP + (DIODE_X - first["pad"].left)
    second = place_esd(cell, lower, second_x, DIODE_Y)

    # VSS: the first diode's bottom ring and the second's VSS strip climb to the rail
    via_stack(cell, ring_side(first["vss_ring"], "bottom"), "Metal1", "TopMetal1")
    vss = second["vss"]
    via_stack(cell, dbox(vss.left, vss.bottom, vss.right, gnd_top - 0.5), "Metal2", "TopMetal1")

    # VDD: a Metal3 strap over the diodes' tops, fed from the VCC line above
    vdd = first["vdd"]
    strap_top = second["vdd_ring"].top
    strap_bottom = strap_top - 2.55
    draw(cell, "Metal2", vdd.left, vdd.top - 1.0, vdd.right, strap_top)
    via_stack(cell, dbox(vdd.left, strap_bottom, vdd.right, strap_top), "Metal2", "Metal3")
    via_stack(cell, ring_side(second["vdd_ring"], "top"), "Metal1", "Metal3")
    draw(cell, "Metal3", first["bbox"].left + 3.0, strap_bottom, second["vdd_ring"].right, strap_top)
    vcc_x1 = first["bbox"].left + 3.0
    vcc_x2 = vcc_x1 + VCC_WIDTH
    via_stack(cell, dbox(vcc_x1, strap_bottom, vcc_x2, strap_top), "Metal3", "TopMetal1")
    vcc_points = [(vcc_x1 + VCC_WIDTH / 2.0, strap_bottom + VCC_WIDTH / 2.0),
                  (vcc_x1 + VCC_WIDTH / 2.0, (vcc_bottom + vcc_top) / 2.0), (inner, (vcc_bottom + vcc_top) / 2.0)]
    wire(cell, "TopMetal1", vcc_points, VCC_WIDTH)

    # ---- Rails -------------------------------------------------------------
    column = second["bbox"].right + 3.0
    draw(cell, "TopMetal1", 0.0, gnd_bottom, inner, gnd_top)
    draw(cell, "TopMetal1", column, vcca_bottom, inner, vcca_top)

    # ---- Q1, Re1 and Cpk ---------------------------------------------------
    # Re1 sits on the ground rail and right under Q1's emitter, because the
    # extraction carries no wiring resistance and any would add to its 1.7 ohm.
    q1_x = column + dev_width(layout, dev["xrf1"]) + dev_width(layout, dev["xrb"]) + 3.2
    re1 = place_oriented(cell, dev["xre1"], q1_x + 2.0, band, "gnd")
    rail = rail_stack(re1.on("gnd").left, re1.on("gnd").right, re1.on("gnd").bottom)
    pad(cell, "Metal1", re1.on("gnd"), rail.bottom, rail.top)
    via_stack(cell, rail, "Metal1", "TopMetal1")

    q1 = place(cell, dev["xq1"], q1_x, re1.bbox.top + 1.0)
    e1_bar = q1.box("e")
    e1_end = re1.on("e1")
    # The pad reaches up to 0.4 um under Q1's base bar for four rows of cuts
    e1_pad = pad(cell, "Metal1", e1_end, e1_end.bottom, q1.box("b").bottom - 0.4,
                 e1_bar.left + 0.6, e1_end.right)
    e1_cuts = dbox(max(e1_bar.left, e1_pad.left), e1_pad.bottom,
                   min(e1_bar.right, e1_pad.right), e1_pad.top)
    draw(cell, "Metal2", e1_cuts.left, e1_cuts.bottom, e1_cuts.right, e1_bar.top)
    figures["q1_emitter_cuts"] = via1(e1_cuts, 0.06)

    cpk = place(cell, dev["xcpk"], q1.bbox.right + 4.0, band)
    cpk_bottom = cpk.box("bottom")
    draw(cell, "Metal5", cpk_bottom.left, rail.bottom, cpk_bottom.right, cpk_bottom.top)
    via_stack(cell, rail_stack(cpk_bottom.left, cpk_bottom.right), "Metal5", "TopMetal1")
    e1_stack = dbox(cpk_bottom.left - 3.6, e1_bar.bottom - 0.3,
                    cpk_bottom.left - 0.6, e1_bar.bottom + 8.0)
    draw(cell, "Metal2", e1_bar.right - 0.5, e1_bar.bottom, e1_stack.right, e1_bar.top)
    figures["e1_stack"] = via_stack(cell, e1_stack, "Metal2", "TopMetal1")
    draw(cell, "TopMetal1", e1_stack.left, e1_stack.bottom, cpk.box("top").left + 2.0, e1_stack.top)

    # ---- IN: pin, diode pads, Rf1, RB --------------------------------------
    base = q1.box("b")
    in_y = base.center().y
    for diode in (first, second):
        if not diode["pad"].bottom + 1.0 < in_y < diode["pad"].top - 1.0:
            raise RuntimeError("IN misses an ESD diode's pad strip")
    in_drop = dbox(second["bbox"].right + 0.5, in_y - IN_WIDTH / 2.0,
                   second["bbox"].right + 2.5, in_y + IN_WIDTH / 2.0)
    wire(cell, "Metal3", [(IN_WIDTH / 2.0, in_y), (in_drop.right - IN_WIDTH / 2.0, in_y)], IN_WIDTH)
    for diode in (first, second):
        strip = diode["pad"]
        via_stack(cell, dbox(strip.left, in_y - IN_WIDTH / 2.0, strip.right, in_y + IN_WIDTH / 2.0),
                  "Metal2", "Metal3")
    via_stack(cell, in_drop, "Metal1", "Metal3")
    rf1 = place_oriented(cell, dev["xrf1"], column, in_y - 0.6, "in")
    rb = place_oriented(cell, dev["xrb"], rf1.bbox.right + 1.2, in_y - 0.6, "in")
    in_points = [(in_drop.left + IN_WIDTH / 2.0, in_y), (base.left + 0.3 - IN_WIDTH / 2.0, in_y)]
    wire(cell, "Metal1", in_points, IN_WIDTH)
    pad(cell, "Metal1", rb.on("in"), in_y - 0.5, in_y + 0.5)
    pad(cell, "Metal1", rf1.on("in"), in_y - 0.5, in_y + 0.5)
    label(cell, "in", "Metal3", dbox(0.0, in_y - IN_WIDTH / 2.0, 2.0, in_y + IN_WIDTH / 2.0))
    figures["in_wire"] = (in_drop.right + wire_length(in_points, IN_WIDTH), IN_WIDTH, "Metal3 and Metal1")

    vbias_bottom, vbias_top = rail_span("vbias")
    vb = pad(cell, "Metal1", rb.on("vbias"), vbias_bottom - 0.4, vbias_top + 0.4)
    via_stack(cell, vb, "Metal1", "Metal4")
    draw(cell, "Metal4", vb.left, vbias_bottom, inner, vbias_top)

    # ---- Q1d and Rc1 above Q1 ----------------------------------------------
    q1d = place(cell, dev["xq1d"], q1.bbox.left, q1.bbox.top + 1.5)
    collector = q1.box("c")
    strap = dbox(collector.left + 0.6, collector.bottom, collector.right - 0.6, q1d.box("e").top)
    draw(cell, "Metal2", strap.left, collector.bottom + 0.05, strap.right, strap.top)
    # Three rows of cuts: the collector bar is extended up by 1 um for them
    landing = draw(cell, "Metal1", strap.left, collector.bottom, strap.right, collector.top + 1.0)
    figures["q1_collector_cuts"] = via1(landing, 0.05)
    figures["q1_collector_strap"] = strap.width()

    # n1 runs from Rc1 to Q1d in Metal1 and Metal2, both N1_STRAP wide
    diode = q1d.box("b")
    top_bar = q1d.box("c")
    n1_left = diode.left - 1.6
    n1_pad = pad(cell, "Metal1", top_bar, q1d.bbox.top, q1d.bbox.top + 3.0, n1_left, n1_left + N1_STRAP)
    draw(cell, "Metal1", n1_left, diode.bottom, diode.left + 0.2, diode.top)
    draw(cell, "Metal1", n1_left, diode.bottom, n1_left + 1.0, n1_pad.top)
    rc1 = place_oriented(cell, dev["xrc1"], n1_pad.center().x - dev_width(layout, dev["xrc1"]) / 2.0,
                         n1_pad.top - 0.4, "n1")
    rc1_end = rc1.on("n1")
    pad(cell, "Metal1", rc1_end, n1_pad.bottom, rc1_end.top)
    n1_metal2 = draw(cell, "Metal2", n1_left, top_bar.bottom, n1_left + N1_STRAP, n1_pad.top)
    # the n1 stack at the right end brings its own cuts
    via1(dbox(n1_left, n1_pad.bottom, n1_pad.right - 2.5, n1_pad.top), 0.05)
    figures["n1_strap"] = (n1_pad.width(), n1_metal2.width())
    figures["rc1_riser"] = vcca_riser(cell, rc1.on("vcca"), vcca_bottom, blocked)
    n1_stack = dbox(n1_pad.right - 2.0, n1_pad.bottom, n1_pad.right, n1_pad.top)
    via_stack(cell, n1_stack, "Metal1", "Metal3")
    n1_y = n1_stack.center().y

    # ---- Decoupling beside the Rc1 riser -----------------------------------
    plates = sorted(name for name, device in dev.items()
                    if device.model == "cap_cmim" and device.nets == ["vcca", "gnd"])
    near_rc1, near_rcc = plates[:len(plates) // 2], plates[len(plates) // 2:]
    x = cpk.bbox.right + PLATE_GAP
    for name in near_rc1:
        plate = decoupling(cell, dev[name], x, band, rail_stack, vcca_bottom, figures)
        x = plate.bbox.right + PLATE_GAP
    last_plate = plate

    # ---- Column positions right of the plates ------------------------------
    # Rf2, Rsn and Q2a stand close to the last plate, because every micrometre
    # of the n1 line adds to n1's capacitance
    rf2_x = last_plate.bbox.right + 2.0
    rsn_x = rf2_x + dev_width(layout, dev["xrf2"]) + 1.2
    q2a_x = rsn_x + dev_width(layout, dev["xrsn"]) + 3.0
    r2a_x = q2a_x + dev_width(layout, dev["xq2a"]) + 2.0

    # ---- Re2 and Q2b -------------------------------------------------------
    re2 = place_oriented(cell, dev["xre2"], r2a_x + dev_width(layout, dev["xr2a"]) + 4.0, band, "gnd")
    ground = re2.on("gnd")
    rail = rail_stack(ground.left, ground.right, ground.bottom)
    pad(cell, "Metal1", ground, rail.bottom, rail.top)
    figures["re2_ground_stack"] = via_stack(cell, rail, "Metal1", "TopMetal1")
    figures["re2_ground"] = rail
    # Kelvin ground: the tap leaves Re2's ground bar in Metal1 and climbs on a
    # stack of its own above the rail, so Re2's current through the rail
    # stack stays out of the servo's reference.
    kelvin_bottom, kelvin_top = rail_span("gnd_kelvin")
    kelvin_width = kelvin_top - kelvin_bottom
    tap_y = max(gnd_top + 2.0, ground.bottom - 0.5)
    tap = dbox(ground.right + 2.0, tap_y, ground.right + 4.0 + kelvin_width, kelvin_top)
    draw(cell, "Metal1", ground.right - 0.5, ground.bottom, tap.right, ground.top)
    figures["kelvin_stack"] = via_stack(cell, tap, "Metal1", "TopMetal1")
    kelvin_x = tap.center().x
    kelvin_y = (kelvin_bottom + kelvin_top) / 2.0
    kelvin_points = [(kelvin_x, tap.bottom + kelvin_width / 2.0), (kelvin_x, kelvin_y), (inner, kelvin_y)]
    wire(cell, "TopMetal1", kelvin_points, kelvin_width)
    figures["kelvin_wire"] = (wire_length(kelvin_points, kelvin_width), kelvin_width, "TopMetal1")

    sense = re2.on("e2")
    e2_pad = pad(cell, "Metal1", sense, sense.top, sense.top + 2.0)
    via_stack(cell, e2_pad, "Metal1", "Metal4")
    figures["e2_pad_cuts"] = via_count(e2_pad)
    q2b_x = sense.center().x - dev_width(layout, dev["xq2b"]) / 2.0
    q2b = place(cell, dev["xq2b"], q2b_x, e2_pad.top + 2.2)
    emitter = q2b.box("e")
    draw(cell, "Metal2", emitter.left + 0.2, e2_pad.bottom, emitter.right - 0.2, emitter.top)
    figures["e2_strap"] = (emitter.bottom - e2_pad.center().y, emitter.width() - 0.4, "Metal2")
    e2_bottom, e2_top = rail_span("e2")
    e2_y = EDGE_PINS["e2"][1]
    e2_width = e2_top - e2_bottom
    # e2 rises clear of the wider Q2b
    e2_jog = max(e2_pad.right + 4.0, q2b.bbox.right + 2.0)
    e2_points = [(e2_pad.right - e2_width / 2.0, e2_pad.center().y), (e2_jog, e2_pad.center().y),
                 (e2_jog, e2_y), (inner, e2_y)]
    wire(cell, "Metal4", e2_points, e2_width)
    figures["e2_wire"] = (wire_length(e2_points, e2_width), e2_width, "Metal4")

    # ---- Rcc and OUT -------------------------------------------------------
    out_pad = pad(cell, "Metal1", q2b.box("c"), q2b.bbox.top, q2b.bbox.top + 3.0)
    figures["out_pad"] = out_pad.width()
    rcc = place_oriented(cell, dev["xrcc"], out_pad.center().x - dev_width(layout, dev["xrcc"]) / 2.0,
                         out_pad.top - 0.4, "out")
    pad(cell, "Metal1", rcc.on("out"), out_pad.bottom, rcc.on("out").top)
    figures["rcc_riser"] = vcca_riser(cell, rcc.on("vcca"), vcca_bottom, blocked)
    # The stack up to the OUT line spans Rcc's end, not the whole collector
    # pad: over the pad of the 12-emitter Q2b it put 3.7 fF more on OUT.
    out_foot = dbox(rcc.on("out").left, out_pad.bottom, rcc.on("out").right, out_pad.top)
    figures["out_stack"] = via_stack(cell, out_foot, "Metal1", "TopMetal2")
    figures["out_pad_cuts"] = via_count(out_foot)
    out_x = out_pad.center().x - OUT_WIDTH / 2.0
    out_stack = dbox(out_x, out_pad.bottom, out_x + OUT_WIDTH, out_pad.top)
    top_y = vcc_top + 2.0
    out_points = [(out_stack.center().x, out_stack.bottom), (out_stack.center().x, top_y - OUT_WIDTH / 2.0)]
    wire(cell, "TopMetal2", out_points, OUT_WIDTH)
    label(cell, "out", "TopMetal2", dbox(out_stack.left, top_y - 2.0, out_stack.right, top_y))
    figures["out_wire"] = (wire_length(out_points, OUT_WIDTH), OUT_WIDTH, "TopMetal2")

    # ---- Q2a, Rd2a, R2a ------------------------------------------------------
    q2a = place(cell, dev["xq2a"], q2a_x, n1_y + 6.0)
    base2a = q2a.box("b")
    n1_link = pad(cell, "Metal1", base2a, n1_y - 1.0, n1_y + 1.0)
    via_stack(cell, n1_link, "Metal1", "Metal3")

    up = pad(cell, "Metal1", q2a.box("c"), q2a.bbox.top, q2a.bbox.top + 2.0)
    rd2a = place_oriented(cell, dev["xrd2a"], up.center().x - dev_width(layout, dev["xrd2a"]) / 2.0,
                          up.top - 0.4, "q2ac")
    pad(cell, "Metal1", rd2a.on("q2ac"), up.bottom, rd2a.on("q2ac").top)
    vcca_riser(cell, rd2a.on("vcca"), vcca_bottom, blocked)

    b2 = q2a.box("e")
    base2b = q2b.box("b")
    r2a = place_oriented(cell, dev["xr2a"], r2a_x, e2_pad.bottom, "e2")
    b2_end = r2a.on("b2")
    b2_x = b2_end.center().x
    draw(cell, "Metal2", b2.left, b2.bottom, b2_x + 1.0, b2.top)
    b2_riser = draw(cell, "Metal2", b2_x - 1.0, min(b2_end.bottom, b2.bottom),
                    b2_x + 1.0, max(b2_end.top + 0.5, b2.top))
    via1(dbox(b2_x - 1.0, b2_end.bottom, b2_x + 1.0, b2_end.top + 0.5), 0.05)
    pad(cell, "Metal1", b2_end, b2_end.bottom, b2_end.top + 0.5, b2_x - 1.0, b2_x + 1.0)
    b2_y = base2b.center().y
    wire(cell, "Metal1", [(b2_x, b2_end.top + 0.25), (b2_x, b2_y), (base2b.left + 0.05, b2_y)], 0.5)
    e2_end = r2a.on("e2")
    draw(cell, "Metal1", e2_end.left, e2_end.bottom, e2_pad.left + 0.5, e2_end.top)

    # ---- Rf2 from n1 up to the OUT line ------------------------------------
    rf2 = place_oriented(cell, dev["xrf2"], rf2_x, n1_y + 2.0, "n1")
    link = pad(cell, "Metal1", rf2.on("n1"), n1_y - 1.0, n1_y + 1.0)
    via_stack(cell, link, "Metal1", "Metal3")
    f2_end = rf2.on("out")
    f2_stack = pad(cell, "Metal1", f2_end, f2_end.top - 2.0, f2_end.top)
    via_stack(cell, f2_stack, "Metal1", "TopMetal2")
    f2_y = f2_stack.center().y
    f2_points = [(f2_stack.left + 1.0, f2_y), (out_stack.center().x, f2_y)]
    wire(cell, "TopMetal2", f2_points, 2.0)
    figures["rf2_wire"] = (wire_length(f2_points, 2.0), 2.0, "TopMetal2")

    # ---- Rsn from n1 to the n1s pin ----------------------------------------
    rsn = place_oriented(cell, dev["xrsn"], rsn_x, n1_y + 2.0, "n1")
    link = pad(cell, "Metal1", rsn.on("n1"), n1_y - 1.0, n1_y + 1.0)
    via_stack(cell, link, "Metal1", "Metal3")
    sense_end = rsn.on("n1s")
    sense_stack = pad(cell, "Metal1", sense_end, sense_end.top - 1.0, sense_end.top)
    # Rsn ends above the b2, PD and VBIAS lines, so n1s climbs straight to Metal5
    if sense_stack.bottom < rail_span("vbias")[1] + 1.0:
        raise RuntimeError("Rsn ends under the VBIAS line")
    via_stack(cell, sense_stack, "Metal1", "Metal5")
    n1s_y = EDGE_PINS["n1s"][1]
    n1s_width = EDGE_PINS["n1s"][3]
    x_sense = sense_stack.center().x
    n1s_points = [(x_sense, sense_stack.center().y), (x_sense, n1s_y), (inner, n1s_y)]
    wire(cell, "Metal5", n1s_points, n1s_width)
    figures["n1s_wire"] = (wire_length(n1s_points, n1s_width), n1s_width, "Metal5")

    # ---- n1 clamp under Q2a, gate from PD ----------------------------------
    clamp = place(cell, dev["xcln"], q2a_x + 0.5, band + 1.5)
    active = clamp.extent("Activ")
    source, drain = clamp.box("s"), clamp.box("d")
    source_pad = dbox(source.center().x - 1.0, gnd_top - 3.0, source.center().x + 1.0, gnd_top - 1.0)
    via_stack(cell, source_pad, "Metal1", "TopMetal1")
    draw(cell, "Metal1", source.left, source_pad.top - 0.5, source.right, source.top)
    x_drain = drain.center().x
    via_pad(cell, x_drain, active.center().y, "Metal1", "Metal2")
    draw(cell, "Metal2", x_drain - 0.2, active.center().y, x_drain + 0.2, n1_y)
    via_pad(cell, x_drain, n1_y, "Metal2", "Metal3", 0.6)
    gate = gate_bar(cell, clamp)
    gate_left = clamp.box("g").left
    pd_pad = dbox(gate_left - 1.6, gate.bottom, gate_left - 0.8, gate.bottom + 0.8)
    draw(cell, "Metal1", pd_pad.left, gate.bottom, gate.right, gate.top)
    via_stack(cell, pd_pad, "Metal1", "Metal4")
    pd_y = EDGE_PINS["pd"][1]
    pd_width = EDGE_PINS["pd"][3]
    pd_points = [(pd_pad.center().x, pd_pad.center().y), (pd_pad.center().x, pd_y), (inner, pd_y)]
    wire(cell, "Metal4", pd_points, pd_width)
    figures["pd_wire"] = (wire_length(pd_points, pd_width), pd_width, "Metal4")

    # ---- n1 line along the column --------------------------------------------
    # It runs under Cpk and the plates beside Rc1; N1_WIDTH is 0.5 um to keep
    # their capacitance off n1.
    draw(cell, "Metal3", n1_stack.left, n1_y - N1_WIDTH / 2.0, n1_link.right, n1_y + N1_WIDTH / 2.0)
    figures["n1_wire"] = (n1_link.right - n1_stack.left, N1_WIDTH, "Metal3")

    # ---- Rf1 to b2, over Cpk and the plates --------------------------------
    b2_start = rf1.on("b2")
    b2_foot = pad(cell, "Metal1", b2_start, b2_start.bottom, b2_start.top + 2.0)
    via_stack(cell, b2_foot, "Metal1", "Metal5")
    drop = dbox(b2_x - 1.0, B2_Y - 1.0, b2_x + 1.0, B2_Y + 1.0)
    b2_points = [(b2_foot.center().x, b2_foot.center().y), (b2_foot.center().x, B2_Y), (b2_x, B2_Y)]
    wire(cell, "Metal5", b2_points, 2.0)
    via_stack(cell, drop, "Metal4", "Metal5")
    b2_landing = dbox(b2_x - 1.0, b2_riser.top - 2.0, b2_x + 1.0, b2_riser.top)
    via_stack(cell, b2_landing, "Metal2", "Metal4")
    draw(cell, "Metal4", b2_x - 1.0, b2_landing.bottom, b2_x + 1.0, B2_Y + 1.0)
    figures["b2_wire"] = (wire_length(b2_points, 2.0) + B2_Y - b2_landing.bottom, 2.0, "Metal5 and Metal4")

    # ---- Decoupling beside the Rcc riser, over the Kelvin line -------------
    x = max(tap.right, e2_jog + e2_width / 2.0) + PLATE_GAP
    for name in near_rcc:
        plate = decoupling(cell, dev[name], x, kelvin_top + 2.0, rail_stack, vcca_bottom, figures)
        x = plate.bbox.right + PLATE_GAP

    # ---- Substrate tie -----------------------------------------------------
    tie_cell = tie(cell, "ptap1", last_plate.bbox.right + 2.0, gnd_bottom + 8.0, 3.0, 3.0)
    via_stack(cell, tie_cell.box("tap"), "Metal1", "TopMetal1")

    # ---- Edge pins and ports -----------------------------------------------
    for pin in EDGE_PINS:
        edge_pin(cell, pin, edge, "left")
    label(cell, "gnd", "TopMetal1", dbox(0.0, gnd_bottom, 4.0, gnd_top))
    label(cell, "vcca", "TopMetal1", dbox(column, vcca_bottom, column + 4.0, vcca_top))

    figures["edge_x"] = edge
    figures["vcca_rail"] = vcca_top - vcca_bottom
    figures["ground_rail"] = gnd_top - gnd_bottom
    figures["extent"] = shapes_extent(cell, inner)
    figures["cpk"] = (cpk.box("top").width(), cpk.box("top").height())
    figures["cpk_mim"] = tuple(spice_number(dev["xcpk"].params[key]) * 1e6 for key in ("w", "l"))
    return cell, figures


def dev_size(layout, device):
    """Width and height (um) of a device's PCell, unrotated."""
    box = device_pcell(layout, device).dbbox()
    return box.width(), box.height()


def dev_width(layout, device):
    """Width (um) of a device's PCell, unrotated."""
    return dev_size(layout, device)[0]

# ----------------------------------------------------------------------------
# Bias block
# ----------------------------------------------------------------------------

# Source and drain straps of the header run across the fingers in bands, so
# that no finger carries its current in Metal1 for more than one band.
HEADER_GAP   =   1.0
BAND         =   9.0
BAND_GAP     =   1.7
RAIL_WIDTH   =   8.0

COLUMN          =   50.0
CAPS            =  160.0
CAPS_GAP        =    8.0
HEADER          =  236.0
HEADER_TOP      =  192.5
TOP             =  212.0
REGULATOR       =  -92.0
HBT_ROW         =  112.5
HBT_GAP         =    0.5
LINE_BUS        =  108.8
COLLECTOR_Y     =  121.4
COLLECTOR_STEP  =    0.8
EMITTER_STRAP   =    1.9

# x is last, because its TopMetal2 pad is wider than the trunk pitch allows
TRUNK_ORDER  = ["vbias", "gnd", "iref", "pd", "line", "sc", "vcca", "vcc", "rc", "oc", "mc", "xc",
                "rx", "n1s", "ra", "rt", "tl", "su", "pdb", "hg", "x"]
TRUNK_WIDTHS = {"vbias": 1.0, "gnd": 1.5, "vcca": 1.5}

# smallest square pad that a via stack up to these levels needs
TOP_PAD      = {"TopMetal1": 1.3, "TopMetal2": 2.0}

# Metal2 stubs of the VBIAS source and bleed, for their 1.25 mA
WIDE_STUB    =   1.0

# tap levels of devices side by side in one row
LEVEL_BELOW  =   1.3
LEVEL_ABOVE  =   0.65


class Trunks:
    """Vertical Metal3 trunks, one a net, fed by Metal2 stubs from the east."""

    def __init__(self, cell, order, x0, pitch, widths):
        self.cell = cell
        self.x = {}
        self.width = {}
        x = x0
        for net in order:
            width = widths.get(net, 0.6)
            self.x[net] = x + width / 2
            self.width[net] = width
            x += width + pitch
        self.spans = {net: [] for net in order}

    def tap(self, net, x, y, width=0.4):
        """Metal2 stub at y from x west to the net's trunk; returns its Via2 cuts."""
        trunk = self.x[net]
        half = width / 2
        self.spans[net] += [y - half + 0.2, y + half - 0.2]
        draw(self.cell, "Metal2", trunk - half, y - half, x, y + half)
        reach = max(half, min(width, self.width[net]) / 2)
        return via_array(self.cell, 1, db.DBox(trunk - reach, y - half, trunk + reach, y + half))

    def reach(self, net, y):
        self.spans[net].append(y)

    def draw(self):
        for net, ys in self.spans.items():
            if ys:
                half = self.width[net] / 2
                draw(self.cell, "Metal3", self.x[net] - half, min(ys) - 0.2,
                     self.x[net] + half, max(ys) + 0.2)


def via_pad(cell, x, y, bottom, top, size=0.29):
    """Square via stack centred on (x, y) um; returns its box."""
    half = max(size, TOP_PAD.get(top, 0.0)) / 2
    box = dbox(x - half, y - half, x + half, y + half)
    via_stack(cell, box, bottom, top)
    return box


def gate_bar(cell, device, below=False):
    """Poly bar joining every gate above (or below) the active, contacted under a Metal1 bar that is returned."""
    active = device.extent("Activ")
    gates = [box for _, box in device.terminals["g"]]
    left, right = gates[0].left, gates[-1].right
    if below:
        inner, outer = active.bottom - 0.25, active.bottom - 0.55
        edge = active.bottom
    else:
        inner, outer = active.top + 0.25, active.top + 0.55
        edge = active.top
    for gate in gates:
        draw(cell, "GatPoly", gate.left, edge, gate.right, inner)
    draw(cell, "GatPoly", left, inner, right, outer)
    low, high = min(inner, outer), max(inner, outer)
    cuts(cell, "Cont", db.DBox(left + 0.07, low + 0.07, right - 0.07, high - 0.07), 0.16, 0.20, 0.0)
    metal = draw(cell, "Metal1", left + 0.02, low + 0.02, right - 0.02, high - 0.02)
    oxide = device.extent("ThickGateOx")
    if below:
        draw(cell, "ThickGateOx", oxide.left, min(oxide.bottom, low - 0.34), oxide.right, oxide.top)
    else:
        draw(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, max(oxide.top, high + 0.34))
    return metal


def mos_row(cell, trunks, devices):
    """Taps of MOS devices placed side by side on one bottom line: source and
    drain vias below the actives and gates above, each device a level further
    out than the one west of it, so that its stubs pass the others."""
    bars = [gate_bar(cell, device) for device in devices]
    gate_y = max(bar.center().y for bar in bars)
    for level, (device, bar) in enumerate(zip(devices, bars)):
        active = device.extent("Activ")
        drop = level * LEVEL_BELOW
        for terminal, y in (("s", active.bottom - 0.5 - drop), ("d", active.bottom - 1.15 - drop)):
            centres = []
            for _, stripe in device.terminals[terminal]:
                centre = stripe.center().x
                draw(cell, "Metal1", centre - 0.08, y - 0.145, centre + 0.08, stripe.top)
                via_pad(cell, centre, y, "Metal1", "Metal2")
                centres.append(centre)
            draw(cell, "Metal2", centres[0], y - 0.2, centres[-1], y + 0.2)
            trunks.tap(device.net(terminal), centres[0], y)
        x = bar.left + 0.2
        y = gate_y + level * LEVEL_ABOVE
        draw(cell, "Metal1", x - 0.145, bar.bottom, x + 0.145, y + 0.145)
        via_pad(cell, x, y, "Metal1", "Metal2")
        trunks.tap(device.net("g"), x, y)
    return max(bar.top for bar in bars) + (len(devices) - 1) * LEVEL_ABOVE


def row_depth(count):
    """Depth of the taps of a row of count devices below its actives."""
    return 1.15 + 0.2 + (count - 1) * LEVEL_BELOW


def resistor_taps(cell, trunks, device, width=None):
    """Stubs from a horizontal resistor: west end at its centre line, east
    end on a Metal1 riser so that the two stubs do not meet. With a width,
    pads, riser and stubs are that wide for a high current; returns the
    fewest Via1 cuts of the two ends."""
    west, east = sorted(("a", "b"), key=lambda end: device.box(end).center().x)
    west_box, east_box = device.box(west), device.box(east)
    if width is None:
        x = east_box.center().x
        via_pad(cell, west_box.center().x, west_box.center().y, "Metal1", "Metal2")
        trunks.tap(device.net(west), west_box.center().x, west_box.center().y)
        rise = device.bbox.top + 0.45
        wire(cell, "Metal1", [(x, east_box.center().y), (x, rise)], 0.26)
        via_pad(cell, x, rise, "Metal1", "Metal2")
        trunks.tap(device.net(east), x, rise)
        return 1
    # The end bars are as long as the resistor is wide, and the pads take
    # the current across their whole length.
    west_pad = draw(cell, "Metal1", west_box.left - 1.2, west_box.bottom, west_box.right, west_box.top)
    west_cuts = via_array(cell, 0, dbox(west_pad.left, west_pad.bottom, west_box.left, west_pad.top))
    draw(cell, "Metal2", west_pad.left, west_pad.bottom, west_box.left, west_pad.top)
    trunks.tap(device.net(west), west_pad.left + 0.5, west_box.center().y, width)
    # Metal1 is rated at half the current density of Metal2
    riser = 1.6 * width
    rise = device.bbox.top + 0.6 + width / 2
    draw(cell, "Metal1", east_box.left, east_box.bottom, east_box.left + riser, east_box.top)
    draw(cell, "Metal1", east_box.left, east_box.bottom, east_box.left + riser, rise + width / 2)
    landing = dbox(east_box.left, rise - width / 2, east_box.left + riser, rise + width / 2)
    east_cuts = via_array(cell, 0, landing)
    rect(cell, "Metal2", landing)
    trunks.tap(device.net(east), landing.left, rise, width)
    return min(west_cuts, east_cuts)


def place_across(cell, device, x, y, west_net):
    """Place a two-ended device lying east to west with its west_net end on the west."""
    placed = place(cell, device, x, y, 90)
    if placed.on(west_net).center().x > placed.bbox.center().x:
        placed.instance.delete()
        placed = place(cell, device, x, y, 270)
    return placed


def instance_number(name):
    """Trailing number of an instance name such as xqm3."""
    return int(re.search(r"(\d+)$", name).group(1))


def common_centroid(first, second):
    """Two equal groups of names in the order A B B A, pair by pair, so that
    both have their centroid at the middle of the row."""
    if len(first) != len(second) or len(first) % 2:
        raise ValueError("no common-centroid order for %d and %d instances" % (len(first), len(second)))
    order = []
    for index in range(0, len(first), 2):
        order += [first[index], second[index], second[index + 1], first[index + 1]]
    return order


def draw_header(cell, dev, names, x, top):
    """Header PMOS row in one NWell, fingers upright and NWell ties between
    the devices. Bands across the fingers alternate between a VCCA rail on
    the left and a VCC rail on the right; gates go to a Metal2 gate trunk."""
    if any(dev[name].nets != dev[names[0]].nets for name in names):
        raise RuntimeError("header devices differ in their nets")
    y = top - 1.2 - dev_size(cell.layout(), dev[names[0]])[1]

    # Devices and ties, left to right
    placed = []
    ties = []
    left = x
    for name in names:
        if placed:
            active = placed[-1].extent("Activ")
            well_tie = tie(cell, "ntap1", left, active.bottom + 1.0, 1.0, round(active.height() - 2.5, 2))
            ties.append(well_tie.extent("Metal1"))
            left = well_tie.bbox.right + HEADER_GAP
        placed.append(place(cell, dev[name], left, y))
        left = placed[-1].bbox.right + HEADER_GAP

    first, last = placed[0], placed[-1]
    active = first.extent("Activ")
    bottom = first.bbox.bottom - 1.0
    vcca_rail = dbox(x - 4.0 - RAIL_WIDTH, bottom, x - 4.0, top)
    vcc_rail = dbox(last.bbox.right + 2.0, bottom, last.bbox.right + 2.0 + RAIL_WIDTH, top)
    trunk = draw(cell, "Metal2", x - 2.2, bottom + 1.0, x - 1.6, top)

    # Strap bands, drain and source in turn
    low = active.bottom + 0.3
    length = active.top - 0.3 - low
    count = max(2, 2 * round((length + BAND_GAP) / (2 * (BAND + BAND_GAP))))
    height = (length - (count - 1) * BAND_GAP) / count
    figures = {"drain_cuts": 0, "drain_band": 0.0}
    for number in range(count):
        y1 = snap(low + number * (height + BAND_GAP))
        y2 = snap(low + number * (height + BAND_GAP) + height)
        source = number % 2 == 1
        for device in placed:
            for _, stripe in device.terminals["s" if source else "d"]:
                centre = stripe.center().x
                draw(cell, "Metal1", centre - 0.105, y1, centre + 0.105, y2)
                cut_count = via_array(cell, 0, db.DBox(centre - 0.145, y1, centre + 0.145, y2))
                if not source:
                    figures["drain_cuts"] += cut_count
        if source:
            for tie_box in ties:
                reach = (max(y1, tie_box.bottom), min(y2, tie_box.top))
                if reach[1] - reach[0] > 0.5:
                    via_array(cell, 0, db.DBox(tie_box.left, reach[0], tie_box.right, reach[1]))
        band = dbox(active.left, y1, last.extent("Activ").right, y2)
        via_stack(cell, band, "Metal2", "TopMetal1")
        if source:
            draw(cell, "TopMetal1", band.left, y1, vcc_rail.right, y2)
        else:
            draw(cell, "TopMetal1", vcca_rail.left, y1, band.right, y2)
            figures["drain_band"] += y2 - y1
    # The Metal1 of a drain finger brings into its band at most the current
    # of a gap and half a source band
    figures["finger"] = (BAND_GAP + height / 2) / length
    figures["drains"] = sum(len(device.terminals["d"]) for device in placed)

    # Gate bars to the gate trunk
    bars = [gate_bar(cell, device) for device in placed]
    draw(cell, "Metal1", trunk.left, bars[0].bottom, bars[-1].right, bars[0].top)
    via_array(cell, 0, db.DBox(trunk.left, bars[0].bottom - 0.05, trunk.right, bars[0].top + 0.05))

    draw(cell, "NWell", x, first.bbox.bottom, last.bbox.right, first.bbox.top)
    rect(cell, "TopMetal1", vcca_rail)
    rect(cell, "TopMetal1", vcc_rail)
    return {"vcca": vcca_rail, "vcc": vcc_rail, "gate": trunk, "figures": figures}


def draw_source(cell, trunks, device):
    """A wide PMOS in its own well: source and drain bars above the active,
    WIDE_STUB wide for the VBIAS current, gate contacted below it onto the x
    line in TopMetal2, and an NWell tie along its east side; returns the
    gate bar and the tap figures."""
    active = device.extent("Activ")
    figures = {}
    for terminal, y in (("s", active.top + 0.75), ("d", active.top + 2.15)):
        centres = []
        for _, stripe in device.terminals[terminal]:
            centre = stripe.center().x
            draw(cell, "Metal1", centre - 0.08, stripe.top - 0.1, centre + 0.08, y + 0.145)
            via_pad(cell, centre, y, "Metal1", "Metal2")
            centres.append(centre)
        draw(cell, "Metal2", centres[0], y - WIDE_STUB / 2, centres[-1], y + WIDE_STUB / 2)
        figures[terminal] = (len(centres), trunks.tap(device.net(terminal), centres[0], y, WIDE_STUB))
    bar = gate_bar(cell, device, below=True)
    # NWell ties on both sides, since the fingers span more than the
    # latch-up distance; each rises onto the source bar
    source_y = active.top + 0.75
    sides = []
    for x in (device.bbox.left - 2.0, device.bbox.right + 1.0):
        side = tie(cell, "ntap1", x, active.bottom + 1.0, 1.0, round(active.height() - 2.0, 2))
        tap = side.box("tap")
        draw(cell, "Metal1", tap.left, tap.top - 1.0, tap.right, source_y + 0.5)
        via_array(cell, 0, dbox(tap.left, source_y - 0.5, tap.right, source_y + 0.5))
        draw(cell, "Metal2", tap.left, source_y - WIDE_STUB / 2, tap.right, source_y + WIDE_STUB / 2)
        sides.append(side)
    draw(cell, "Metal2", sides[0].box("tap").right, source_y - WIDE_STUB / 2,
         sides[1].box("tap").left, source_y + WIDE_STUB / 2)
    draw(cell, "NWell", sides[0].bbox.left - 0.5, active.bottom - 1.5, sides[1].bbox.right + 0.5, active.top + 1.5)
    return bar, figures


def draw_bias(layout):
    """Draw cell sorfeed_bias from circuits/sorfeed_bias.sp; return the cell and its figures."""
    dev = read_subckt(ROOT / "circuits" / "sorfeed_bias.sp", "sorfeed_bias").devices
    cell = layout.create_cell("sorfeed_bias")
    trunks = Trunks(cell, TRUNK_ORDER, EDGE_CLEARANCE + 1.0, 0.9, TRUNK_WIDTHS)
    figures = {}

    def tie_to(net, model, x, y, width, height):
        placed = tie(cell, model, x, y, width, height)
        tap = placed.box("tap")
        via_pad(cell, tap.left + 0.3, tap.center().y, "Metal1", "Metal2")
        trunks.tap(net, tap.left + 0.3, tap.center().y)
        return placed

    def row(names, y, x=COLUMN):
        placed = []
        for name in names:
            placed.append(place(cell, dev[name], x, y + row_depth(len(names))))
            x = placed[-1].bbox.right + 1.5
        return mos_row(cell, trunks, placed), placed

    # ---- Supply regulator, under the servo ---------------------------------
    y = tie_to("gnd", "ptap1", COLUMN, REGULATOR + 1.0, 60.0, 1.0).bbox.top + 2.0
    device = place_across(cell, dev["xrt"], COLUMN, y, dev["xrt"].nets[0])
    resistor_taps(cell, trunks, device)
    y = device.bbox.top + 1.6

    # Rx: five rsil strips one a row, joined at alternate ends
    strips = sorted(name for name in dev if re.fullmatch(r"xrx\d+", name))
    chain = []
    for index, name in enumerate(strips):
        chain.append(place_across(cell, dev[name], COLUMN, y, dev[name].nets[index % 2]))
        y = chain[-1].bbox.top + 1.6
    for lower, upper in zip(chain[:-1], chain[1:]):
        joint_net = lower.device.nets[1]
        low, high = lower.on(joint_net), upper.on(joint_net)
        draw(cell, "Metal1", low.left, low.bottom, low.right, high.top)
    start = chain[0].on(chain[0].device.nets[0])
    via_pad(cell, start.center().x, start.center().y, "Metal1", "Metal2")
    trunks.tap(chain[0].device.nets[0], start.center().x, start.center().y)
    end = chain[-1].on(chain[-1].device.nets[1])
    rise = chain[-1].bbox.top + 0.45
    wire(cell, "Metal1", [(end.center().x, end.center().y), (end.center().x, rise)], 0.26)
    via_pad(cell, end.center().x, rise, "Metal1", "Metal2")
    trunks.tap(chain[-1].device.nets[1], end.center().x, rise)

    # NMOS of the regulator and the beta helper in one row, the matched pair
    # xmna and xmnb side by side in the same orientation
    y = tie_to("gnd", "ptap1", COLUMN, y + 0.4, 60.0, 1.0).bbox.top + 1.0
    top, _ = row(["xmcx", "xmh", "xmsw", "xmna", "xmnb", "xmsu", "xmdt", "xmin"], y)
    y = tie_to("gnd", "ptap1", COLUMN, top + 1.0, 60.0, 1.0).bbox.top + 2.0

    # PMOS on VCC in one well: the mirror pair side by side, PD pull-up,
    # inverter and keepers
    well_bottom = y
    y = tie_to("vcc", "ntap1", COLUMN + 2.0, well_bottom + 1.0, 44.0, 1.0).bbox.top + 1.0
    top, pmos = row(["xmpa", "xmpb", "xmpu", "xmip"], y)
    well_right = max(device.bbox.right for device in pmos)
    y = top + 2.3
    for name in ["xmsp", "xmku"]:
        device = place(cell, dev[name], COLUMN + 2.0, y)
        top = mos_row(cell, trunks, [device])
        well_right = max(well_right, device.bbox.right)
        y = top + 2.3
    last_tie = tie_to("vcc", "ntap1", COLUMN + 2.0, y - 1.0, 44.0, 1.0)
    draw(cell, "NWell", COLUMN + 1.0, well_bottom, max(well_right, last_tie.bbox.right) + 0.5,
         last_tie.bbox.top)
    if last_tie.bbox.top > -1.0:
        raise RuntimeError("the regulator reaches the servo rows")

    # ---- n1s filter beside the error amplifier -----------------------------
    # Csn stands east of the 60 um substrate ties, above the Rx strips and
    # beside the error amplifier; its top plate goes to the n1s trunk, its
    # bottom plate to the ground trunk.
    csn = place(cell, dev["xcsn"], COLUMN + 62.0, chain[-1].bbox.top + 3.0)
    if csn.bbox.top > 0.0:
        raise RuntimeError("Csn reaches the resistor rows")
    plate = csn.box("top")
    y_n1s = plate.center().y
    n1s_pad = via_pad(cell, trunks.x["n1s"], y_n1s, "Metal3", "TopMetal1")
    draw(cell, "TopMetal1", n1s_pad.left, y_n1s - 1.0, plate.left + 1.0, y_n1s + 1.0)
    trunks.reach("n1s", y_n1s)
    ground_plate = csn.box("bottom")
    y_ground = ground_plate.bottom + 3.0
    ground_pad = via_pad(cell, trunks.x["gnd"], y_ground, "Metal3", "Metal5", 0.6)
    draw(cell, "Metal5", ground_pad.left, y_ground - 0.6, ground_plate.left + 1.0, y_ground + 0.6)
    trunks.reach("gnd", y_ground)

    # ---- Substrate ties ----------------------------------------------------
    for y in (1.0, 39.5, 63.5, 143.5):
        tie_to("gnd", "ptap1", COLUMN, y, 60.0, 1.0)

    # ---- Resistors and clamps, one a row -----------------------------------
    y = 4.0
    for name in ["xrh", "xrs"]:
        device = place(cell, dev[name], COLUMN, y, 90)
        resistor_taps(cell, trunks, device)
        y = device.bbox.top + 1.6
    bleed = place(cell, dev["xrdn"], COLUMN, y, 90)
    figures["bleed_cuts"] = resistor_taps(cell, trunks, bleed, WIDE_STUB)
    y = bleed.bbox.top + 2.2 + WIDE_STUB
    if y > 38.5:
        raise RuntimeError("the resistor rows reach the clamps")

    y = 42.5
    for name in ["xcla", "xclb", "xcli"]:
        device = place(cell, dev[name], COLUMN, y)
        mos_row(cell, trunks, [device])
        y = device.bbox.top + 2.2

    # ---- Rref strips, Kelvin return from the last --------------------------
    # The strips hang so that the tallest emitter resistor standing on them
    # ends 2.5 um under the line bus.
    tallest = max(dev_size(layout, dev[name])[1] for name in ("xrsr", "xrsm", "xrsx"))
    strip_y = LINE_BUS - 2.5 - tallest - 0.6 - dev_size(layout, dev["xrref1"])[1]
    if strip_y < 65.5:
        raise RuntimeError("the Rref strips reach the substrate tie")
    strips = []
    x = COLUMN
    for index in range(6, 0, -1):
        strips.append(place(cell, dev["xrref%d" % index], x, strip_y))
        x = strips[-1].bbox.right + 0.8
    # the chain alternates between the low and the high ends
    for index, (left, right) in enumerate(zip(strips[:-1], strips[1:])):
        end = "a" if index % 2 == 0 else "b"
        joint = left.box(end)
        draw(cell, "Metal1", joint.left, joint.bottom, right.box(end).right, joint.top)
    kelvin_pin = strips[0].box("b")
    kelvin_bottom, kelvin_top = rail_span("gnd_kelvin")
    kelvin = dbox(kelvin_pin.right - 4.0, kelvin_pin.bottom, kelvin_pin.right, kelvin_bottom + 2.0)
    draw(cell, "Metal1", kelvin_pin.left, kelvin_pin.bottom, kelvin_pin.right, kelvin.top)
    via_stack(cell, kelvin, "Metal1", "TopMetal1")
    draw(cell, "TopMetal1", 0.0, kelvin_bottom, kelvin.right, kelvin_top)
    ref_pin = strips[-1].box("b")

    # ---- HBT row, bases on the line bus ------------------------------------
    # Qref, the Qx instances, then Qout and Qm interleaved about one centre,
    # all in one orientation
    qx = sorted((name for name in dev if re.fullmatch(r"xqx\d+", name)), key=instance_number)
    qout = sorted((name for name in dev if re.fullmatch(r"xqout\d+", name)), key=instance_number)
    qm = sorted((name for name in dev if re.fullmatch(r"xqm\d+", name)), key=instance_number)
    row_hbt = []
    x = COLUMN
    for name in ["xqref"] + qx + common_centroid(qout, qm):
        row_hbt.append(place(cell, dev[name], x, HBT_ROW))
        x = row_hbt[-1].bbox.right + HBT_GAP
    y_line = LINE_BUS
    # one collector line a net, each on its own level
    levels = {}
    for device in row_hbt:
        levels.setdefault(device.net("c"), COLLECTOR_Y + len(levels) * COLLECTOR_STEP)
    collectors = {}
    line_east = COLUMN
    for device in row_hbt:
        base, collector = device.box("b"), device.box("c")
        if device.net("b") != "line":
            raise RuntimeError("%s has its base off the line" % device.device.name)
        xb = base.center().x
        draw(cell, "Metal1", xb - 0.25, y_line - 0.25, xb + 0.25, base.top)
        via_pad(cell, xb, y_line, "Metal1", "Metal2")
        line_east = max(line_east, xb)
        xc = collector.center().x
        level = levels[device.net("c")]
        draw(cell, "Metal1", xc - 0.2, collector.bottom, xc + 0.2, level + 0.2)
        via_pad(cell, xc, level, "Metal1", "Metal2")
        collectors.setdefault(device.net("c"), []).append(xc)
    for net, xs in collectors.items():
        draw(cell, "Metal2", min(xs), levels[net] - 0.2, max(xs), levels[net] + 0.2)
        trunks.tap(net, max(xs), levels[net])
    draw(cell, "Metal2", COLUMN, y_line - 0.2, line_east, y_line + 0.2)
    trunks.tap("line", COLUMN, y_line)

    # ---- Emitters of the repeated instances joined ---------------------------
    # A group without another device between its ends joins in Metal2 at the
    # emitters. Qout's emitters join in Metal3 over the Qm instances between
    # them, and Qm's in Metal2 under the row, above the line bus.
    groups = {}
    for device in row_hbt:
        groups.setdefault(device.net("e"), []).append(device)
    sense_net = dev[qout[0]].nets[2]
    low_strap = {}
    for net, members in groups.items():
        emitters = [device.box("e") for device in members]
        y = emitters[0].center().y
        first, last = row_hbt.index(members[0]), row_hbt.index(members[-1])
        if last - first + 1 == len(members):
            if len(members) > 1:
                draw(cell, "Metal2", emitters[0].center().x, y - 0.3, emitters[-1].center().x, y + 0.3)
        elif net == sense_net:
            for emitter in emitters:
                x_centre = emitter.center().x
                via_stack(cell, dbox(x_centre - 0.6, emitter.bottom, x_centre + 0.6, emitter.top),
                          "Metal2", "Metal3")
            draw(cell, "Metal3", emitters[0].center().x, y - 0.3, emitters[-1].center().x, y + 0.3)
        elif not low_strap:
            y_low = HBT_ROW - EMITTER_STRAP
            for emitter in emitters:
                x_centre = emitter.center().x
                draw(cell, "Metal2", x_centre - 0.3, y_low - 0.2, x_centre + 0.3, emitter.bottom + 0.1)
            draw(cell, "Metal2", emitters[0].center().x - 0.3, y_low - 0.2,
                 emitters[-1].center().x + 0.3, y_low + 0.2)
            low_strap = {"net": net, "y": y_low}
        else:
            raise RuntimeError("more than one interleaved emitter group under the HBT row")

    # ---- Emitter resistors of Qref, Qm and Qx, standing on Rref's top ------
    # Each stands under the instance of its group nearest the group's centre,
    # above the Rref strips, and climbs to its emitter, or to Qm's strap under
    # the row, in Metal3
    base = max(strip.bbox.top for strip in strips) + 0.6
    feet = []
    for name in ("xrsr", "xrsm", "xrsx"):
        resistor, low = dev[name], dev[name].nets[0]
        members = groups[low]
        middle = sum(device.box("e").center().x for device in members) / len(members)
        anchor = min(members, key=lambda device: abs(device.box("e").center().x - middle))
        emitter = anchor.box("e")
        x_centre = emitter.center().x
        placed = place_oriented(cell, resistor, x_centre - dev_width(layout, resistor) / 2.0, base, "ref")
        foot = placed.on(low)
        foot_pad = pad(cell, "Metal1", foot, foot.bottom, foot.top + 1.0)
        stack = dbox(x_centre - 0.6, foot_pad.bottom, x_centre + 0.6, foot_pad.top)
        via_stack(cell, stack, "Metal1", "Metal3")
        if low_strap.get("net") == low:
            y_low = low_strap["y"]
            via_stack(cell, dbox(x_centre - 0.6, y_low - 0.3, x_centre + 0.6, y_low + 0.3), "Metal2", "Metal3")
            draw(cell, "Metal3", x_centre - 0.3, stack.bottom, x_centre + 0.3, y_low + 0.3)
        else:
            via_stack(cell, dbox(x_centre - 0.6, emitter.bottom, x_centre + 0.6, emitter.top), "Metal2", "Metal3")
            draw(cell, "Metal3", x_centre - 0.3, stack.bottom, x_centre + 0.3, emitter.top)
        feet.append(placed.on("ref"))
    ref_bar = draw(cell, "Metal1", ref_pin.left, min(foot.bottom for foot in feet),
                   max(foot.right for foot in feet), max(foot.top for foot in feet))
    draw(cell, "Metal1", ref_pin.left, ref_pin.bottom, ref_pin.right, ref_bar.top)

    # ---- e2 sense: Rse beside Qout, Cse beyond, e2 in Metal4 to the edge ---
    east = row_hbt[-1]
    if east.net("e") != sense_net:
        raise RuntimeError("the HBT row ends on %s, not on a Qout instance" % east.device.name)
    sense = east.box("e")
    e2_x = east.bbox.right + 1.0
    rse_placed = place_oriented(cell, dev["xrse"], e2_x + 1.6, 0.0, "e2")
    shift = sense.center().y - rse_placed.on("se").bottom
    rse_placed.instance.delete()
    rse_placed = place_oriented(cell, dev["xrse"], e2_x + 1.6, shift, "e2")
    se_end, e2_end = rse_placed.on("se"), rse_placed.on("e2")
    se_pad = pad(cell, "Metal1", se_end, se_end.bottom, se_end.top + 0.7)
    via_array(cell, 0, se_pad)
    se_stack = dbox(se_pad.right + 0.6, sense.center().y - 1.0, se_pad.right + 2.6, sense.center().y + 1.0)
    draw(cell, "Metal2", sense.right - 0.5, se_pad.bottom, se_stack.right, se_pad.top)
    draw(cell, "Metal2", se_stack.left, se_stack.bottom, se_stack.right, se_stack.top)
    via_stack(cell, se_stack, "Metal2", "TopMetal1")
    foot = pad(cell, "Metal1", e2_end, e2_end.bottom - 1.2, e2_end.top)
    via_stack(cell, foot, "Metal1", "Metal4")
    e2_bottom, e2_top = rail_span("e2")
    draw(cell, "Metal4", e2_x - 0.4, foot.bottom, foot.right, foot.top)
    draw(cell, "Metal4", e2_x - 0.4, foot.bottom, e2_x + 0.4, e2_top)
    draw(cell, "Metal4", 0.0, e2_bottom, e2_x + 0.4, e2_top)

    cse = place(cell, dev["xcse"], se_stack.right + 1.5, 66.0)
    plate = cse.box("top")
    draw(cell, "TopMetal1", se_stack.left, plate.top - 2.0, se_stack.right, se_stack.top)
    draw(cell, "TopMetal1", se_stack.left, plate.top - 2.0, plate.left + 2.0, plate.top)
    y_cse = 70.0
    c_pad = via_pad(cell, trunks.x["gnd"], y_cse, "Metal3", "Metal5", 0.6)
    draw(cell, "Metal5", c_pad.left, y_cse - 0.6, cse.box("bottom").left + 1.0, y_cse + 0.6)
    trunks.reach("gnd", y_cse)

    # ---- Cascodes side by side ---------------------------------------------
    top, _ = row(["xmco", "xmcm"], 124.4)
    if top > 142.5:
        raise RuntimeError("the cascodes reach the substrate tie")

    # ---- PMOS mirror, side by side, and keeper in one VCCA well ------------
    well_bottom = 148.0
    y = tie_to("vcca", "ntap1", COLUMN + 2.0, well_bottom + 1.0, 44.0, 1.0).bbox.top + 2.0
    keeper = place(cell, dev["xmk"], COLUMN + 2.0, y)
    top = mos_row(cell, trunks, [keeper])
    top, mirror = row(["xmp1", "xmp2"], top + 1.0, COLUMN + 2.0)
    well_right = max(device.bbox.right for device in mirror + [keeper])
    y = top + 2.3
    last_tie = tie_to("vcca", "ntap1", COLUMN + 2.0, y - 1.0, 8.0, 1.0)
    draw(cell, "NWell", COLUMN + 1.0, well_bottom, max(well_right, last_tie.bbox.right) + 0.5,
         last_tie.bbox.top)

    # ---- Servo capacitors on a shared VCCA plate ---------------------------
    # The column moves east of the VBIAS source and Cse when the HBT row grows
    source_x = east.bbox.right + 18.0
    caps_x = max(CAPS, source_x + dev_width(layout, dev["xmsrc"]) + CAPS_GAP, cse.bbox.right + CAPS_GAP)
    cpin = place(cell, dev["xcpin"], caps_x, 20.0)
    servo = []
    y = cpin.bbox.top + 3.0
    for name in sorted(name for name in dev if name.startswith("xcz")):
        servo.append(place(cell, dev[name], caps_x, y))
        y = servo[-1].bbox.top + 3.0
    if servo[-1].bbox.top > TOP - 16.0:
        raise RuntimeError("the capacitor column reaches the VCCA bar")
    # A 20 um strap joins the bottom plates to the VCCA bar: bare Metal5
    # wider than 30 um needs slits
    plate = servo[-1].box("bottom")
    strap = dbox(plate.center().x - 10.0, servo[0].box("bottom").bottom, plate.center().x + 10.0, TOP - 3.0)
    rect(cell, "Metal5", strap)
    via_stack(cell, dbox(strap.left, TOP - 15.0, strap.right, TOP - 3.0), "Metal5", "TopMetal1")
    tops = [placed.box("top") for placed in servo]
    y_x = tops[0].top - 5.0
    x_pad = via_pad(cell, trunks.x["x"], y_x, "Metal3", "TopMetal2")
    bridge = db.DBox(tops[0].left + 4.0, y_x - 4.0, tops[0].left + 12.0, tops[-1].top - 1.0)
    rect(cell, "TopMetal2", bridge)
    for plate in tops:
        via_array(cell, 5, bridge & plate)
    x_line = draw(cell, "TopMetal2", x_pad.left, y_x - 1.0, bridge.left + 1.0, y_x + 1.0)
    trunks.reach("x", y_x)

    # ---- VBIAS source, gate on the x line ------------------------------------
    source = place(cell, dev["xmsrc"], source_x, x_line.top + 2.2)
    gate, figures["source"] = draw_source(cell, trunks, source)
    gate_pad = dbox(gate.left - 3.0, x_line.bottom, gate.left - 1.0, x_line.top)
    via_stack(cell, gate_pad, "Metal1", "TopMetal2")
    draw(cell, "Metal1", gate_pad.right - 0.4, gate_pad.top - 0.4, gate.left + 0.1, gate.top)

    # ---- IREF capacitor ----------------------------------------------------
    iref_plate = cpin.box("top")
    y_i = iref_plate.center().y
    i_pad = via_pad(cell, trunks.x["iref"], y_i, "Metal3", "TopMetal1")
    draw(cell, "TopMetal1", i_pad.left, y_i - 1.0, iref_plate.left + 1.0, y_i + 1.0)
    trunks.reach("iref", y_i)

    ground_plate = cpin.box("bottom")
    y_g = ground_plate.top - 3.0
    g_pad = via_pad(cell, trunks.x["gnd"], y_g, "Metal3", "Metal5", 0.6)
    draw(cell, "Metal5", g_pad.left, y_g - 0.6, ground_plate.left + 1.0, y_g + 0.6)
    trunks.reach("gnd", y_g)

    # ---- Header, gates to the hg trunk in Metal4 ---------------------------
    header = sorted(name for name in dev if name.startswith("xhd"))
    header_x = max(HEADER, servo[-1].bbox.right + 15.0)
    rails = draw_header(cell, dev, header, header_x, HEADER_TOP)
    figures["header"] = rails["figures"]
    gate_trunk = rails["gate"]
    y_hg = gate_trunk.bottom - 0.5
    draw(cell, "Metal2", gate_trunk.left, y_hg - 0.3, gate_trunk.right, gate_trunk.bottom + 0.1)
    via_stack(cell, dbox(gate_trunk.left, y_hg - 0.3, gate_trunk.right, y_hg + 0.3), "Metal2", "Metal4")
    via_pad(cell, trunks.x["hg"], y_hg, "Metal3", "Metal4", 0.6)
    draw(cell, "Metal4", trunks.x["hg"] - 0.3, y_hg - 0.3, gate_trunk.right, y_hg + 0.3)
    trunks.reach("hg", y_hg)

    # ---- PD pin at the foot of the block -----------------------------------
    bottom = REGULATOR
    pd_riser = dbox(gate_trunk.left - 1.2, bottom + 0.9, gate_trunk.left - 0.6, bottom + 15.0)
    y_pd = bottom + 0.3
    rect(cell, "Metal2", pd_riser)
    draw(cell, "Metal3", trunks.x["pd"] - 0.3, y_pd - 0.3, pd_riser.right, y_pd + 0.3)
    via_pad(cell, pd_riser.center().x, bottom + 1.2, "Metal2", "Metal3", 0.6)
    draw(cell, "Metal3", pd_riser.left, y_pd - 0.3, pd_riser.right, bottom + 1.5)
    trunks.reach("pd", y_pd)
    label(cell, "pd", "Metal3", dbox(pd_riser.left - 4.0, y_pd - 0.3, pd_riser.left - 2.0, y_pd + 0.3))
    vcc = rails["vcc"]
    label(cell, "vcc", "TopMetal1", dbox(vcc.left, vcc.top - 10.0, vcc.right, vcc.top))

    # ---- ESD diodes of PD and IREF at the foot of the block ----------------
    # PD's pair sits by the PD riser, IREF's beyond it with the IREF pin.
    # Ground comes down in Metal5 from Cpin's bottom plate, IREF in TopMetal1
    # from its top plate, VCC in Metal4 from the header's VCC rail.
    pairs = []
    x = gate_trunk.right + 1.6
    for pin in ("pd", "iref"):
        pair = [d for d in dev.values() if d.model in ESD_MODELS and d.nets[1] == pin]
        pair.sort(key=lambda d: ESD_MODELS.index(d.model))
        if [d.model for d in pair] != list(ESD_MODELS):
            raise RuntimeError("%s has no diodevdd_2kv and diodevss_2kv pair" % pin)
        placed = []
        for device in pair:
            diode = place_esd(cell, device, x + 2.12, bottom + 1.0)
            placed.append(diode)
            x = diode["bbox"].right + DIODE_GAP
        pairs.append(placed)

    ground_y = (pairs[0][0]["vss_ring"].top - 1.35, pairs[0][0]["vss_ring"].top + 0.45)
    vcc_y = (bottom + 1.0, bottom + 3.5)
    pad_y = {"pd": (bottom + 13.0, bottom + 15.0), "iref": (bottom + 25.0, bottom + 28.5)}
    for pin, (upper, lower) in zip(("pd", "iref"), pairs):
        via_stack(cell, ring_side(upper["vss_ring"], "top"), "Metal1", "Metal5")
        vss = lower["vss"]
        draw(cell, "Metal2", vss.left, vss.top - 1.0, vss.right, ground_y[1])
        via_stack(cell, dbox(vss.left, ground_y[0], vss.right, ground_y[1]), "Metal2", "Metal5")
        vdd = upper["vdd"]
        draw(cell, "Metal2", vdd.left, vcc_y[0], vdd.right, vdd.bottom + 1.0)
        via_stack(cell, dbox(vdd.left, vcc_y[0], vdd.right, vcc_y[1]), "Metal2", "Metal4")
        via_stack(cell, ring_side(lower["vdd_ring"], "bottom"), "Metal1", "Metal4")
        low, high = pad_y[pin]
        top_metal = "Metal3" if pin == "pd" else "TopMetal1"
        for diode in (upper, lower):
            strip = diode["pad"]
            via_stack(cell, dbox(strip.left, low, strip.right, high), "Metal2", top_metal)
    last = pairs[-1][-1]
    draw(cell, "Metal5", ground_plate.right - 3.0, ground_y[0], ground_plate.right, ground_plate.bottom + 1.0)
    draw(cell, "Metal5", ground_plate.right - 3.0, ground_y[0], last["vss"].right, ground_y[1])
    draw(cell, "Metal4", pairs[0][0]["vdd"].left, vcc_y[0], vcc.right, vcc_y[1])
    draw(cell, "TopMetal1", vcc.left, vcc_y[0], vcc.right, vcc.bottom + 1.0)
    via_stack(cell, dbox(vcc.left, vcc_y[0], vcc.right, vcc_y[1]), "Metal4", "TopMetal1")
    pd_low, pd_high = pad_y["pd"]
    via_pad(cell, pd_riser.center().x, (pd_low + pd_high) / 2.0, "Metal2", "Metal3", 0.6)
    draw(cell, "Metal3", pd_riser.left, pd_low, pairs[0][1]["pad"].right, pd_high)
    iref_low, iref_high = pad_y["iref"]
    draw(cell, "TopMetal1", iref_plate.right - 3.0, iref_low, iref_plate.right, iref_plate.bottom + 1.0)
    draw(cell, "TopMetal1", iref_plate.right - 3.0, iref_low, pairs[1][1]["pad"].right, iref_high)
    iref_pad = pairs[1][0]["pad"]
    draw(cell, "TopMetal1", iref_pad.left, bottom, iref_pad.right, iref_high)
    label(cell, "iref", "TopMetal1", dbox(iref_pad.left, bottom, iref_pad.right, bottom + 2.0))

    # ---- VCCA bar to the common edge, doubled in TopMetal2 -----------------
    vcca_bottom, vcca_top = rail_span("vcca")
    vcca_rail = rails["vcca"]
    bar = db.DBox(0.0, vcca_bottom, vcca_rail.right, vcca_top)
    rect(cell, "TopMetal1", bar)
    draw(cell, "TopMetal1", vcca_rail.left, vcca_rail.bottom, vcca_rail.right, bar.top)
    double = db.DBox(EDGE_CLEARANCE, bar.bottom, bar.right, bar.top)
    # Split into two TopMetal2 arms, because TopMetal2 wider than 30 um needs slits
    draw(cell, "TopMetal2", double.left, double.top - 28.0, double.right, double.top)
    draw(cell, "TopMetal2", double.left, 148.0, double.right, 176.0)
    draw(cell, "TopMetal2", double.left, 148.0, double.left + 14.0, double.top)
    via_array(cell, 5, double)
    draw(cell, "TopMetal2", vcca_rail.left, vcca_rail.bottom, vcca_rail.right, bar.top)
    via_array(cell, 5, vcca_rail)
    rect(cell, "TopMetal2", vcc)
    via_array(cell, 5, vcc)
    # Three TopVia1 cuts along the trunk for the VBIAS source's current
    y = EDGE_PINS["vcca"][1]
    half = trunks.width["vcca"] / 2
    vcca_pad = dbox(trunks.x["vcca"] - half, y - 1.5, trunks.x["vcca"] + half, y + 1.5)
    via_stack(cell, vcca_pad, "Metal3", "TopMetal1")
    figures["vcca_cuts"] = via_count(vcca_pad, level=4)
    trunks.reach("vcca", y)
    via_pad(cell, trunks.x["vcc"], EDGE_PINS["vcc"][1], "Metal3", "TopMetal1")
    trunks.reach("vcc", EDGE_PINS["vcc"][1])

    # ---- VCC over the VCCA bar to the common edge --------------------------
    vcc_bottom, vcc_top = rail_span("vcc")
    draw(cell, "TopMetal1", vcc.left, vcc.top - 1.0, vcc.right, vcc_top)
    draw(cell, "TopMetal1", 0.0, vcc_bottom, vcc.right, vcc_top)

    # ---- Ground bar and signal pins at the common edge ---------------------
    gnd_bottom, gnd_top = rail_span("gnd")
    y = EDGE_PINS["gnd"][1]
    half = trunks.width["gnd"] / 2
    g_pad = dbox(trunks.x["gnd"] - half, y - 1.5, trunks.x["gnd"] + half, y + 1.5)
    via_stack(cell, g_pad, "Metal3", "TopMetal1")
    figures["ground_cuts"] = via_count(g_pad, level=4)
    draw(cell, "TopMetal1", 0.0, gnd_bottom, g_pad.right, gnd_top)
    trunks.reach("gnd", EDGE_PINS["gnd"][1])
    # The Kelvin bar joins the ground bar next to the common edge. The kit's
    # LVS deck, which the ESD diodes call for, takes no port in two pieces;
    # joined here, only this block's own return current (up to about 2.5 mA)
    # shares the Kelvin wire in the amplifier, against Re2's ground stack.
    draw(cell, "TopMetal1", EDGE_CLEARANCE, gnd_top - 1.0, EDGE_CLEARANCE + 4.0, kelvin_bottom + 1.0)

    for pin, metal in (("vbias", "Metal4"), ("pd", "Metal4"), ("n1s", "Metal5")):
        low, high = rail_span(pin)
        x_trunk = trunks.x[pin]
        size = trunks.width[pin]
        draw(cell, metal, 0.0, low, x_trunk + size / 2, high)
        via_pad(cell, x_trunk, EDGE_PINS[pin][1], "Metal3", metal, size)
        trunks.reach(pin, EDGE_PINS[pin][1])
    for pin in EDGE_PINS:
        edge_pin(cell, pin, 0.0, "right")

    figures["vcca_bar"] = bar.height()
    figures["vcca_rail"] = vcca_rail.width()
    figures["vcc_rail"] = vcc.width()
    figures["vbias_trunk"] = trunks.width["vbias"]
    figures["vcca_trunk"] = trunks.width["vcca"]
    figures["ground_trunk"] = trunks.width["gnd"]
    trunks.draw()
    return cell, figures

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

TOP_PORTS = ["vcc", "gnd", "in", "out", "iref", "pd"]


def port_labels(cell):
    """Net name -> list of (metal, DBox of its pin shape) for every labelled pin in a cell."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        texts = layout.find_layer(LAYERS[metal], TEXT)
        pins = layout.find_layer(LAYERS[metal], PIN)
        if texts is None or pins is None:
            continue
        for shape in cell.shapes(texts).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            for pin in cell.shapes(pins).each():
                if not pin.is_text() and pin.dbbox().contains(db.DPoint(point.x, point.y)):
                    found.setdefault(shape.dtext.string, []).append((metal, pin.dbbox()))
                    break
    return found


def on_boundary(box, outline):
    """True where a box touches the outline of a cell."""
    return (abs(box.left - outline.left) < 1e-3 or abs(box.right - outline.right) < 1e-3
            or abs(box.bottom - outline.bottom) < 1e-3 or abs(box.top - outline.top) < 1e-3)


def draw_top(layout, amp, bias, edge):
    """Cell sorfeed: the amplifier at the origin, the bias block abutted at x = edge on its right."""
    top = layout.create_cell("sorfeed")
    placements = [(amp, db.DCplxTrans(0.0, 0.0)), (bias, db.DCplxTrans(edge, 0.0))]
    for child, trans in placements:
        top.insert(db.DCellInstArray(child.cell_index(), trans))

    # Each port is labelled where a block's pin reaches the top cell's outline
    outline = top.dbbox()
    for port in TOP_PORTS:
        found = [(metal, box.transformed(trans)) for child, trans in placements
                 for metal, box in port_labels(child).get(port, [])]
        outer = [(metal, box) for metal, box in found if on_boundary(box, outline)]
        if not outer:
            raise RuntimeError("no block labels the top port %s on the cell outline" % port)
        label(top, port, *outer[0])
    return top

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def area(cell):
    """Bounding-box width, height and area of a cell in um."""
    box = cell.dbbox()
    return box.width(), box.height(), box.width() * box.height()


# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

# Operating point at fast_hot and 2.625 V, from the op bench on the
# schematic (signoff sim --schematic). Rc1 carries Q1's current, Rf2's and
# Q2a's base current; Rf2's is its 0.45 V over 1.34 kohm at fast_hot. The
# VBIAS source and its bleed are taken at the bleed's 1.25 mA with VBIAS at
# 0.62 V (fast_cold), above the source's 0.9 mA.
SUPPLY_CURRENT = 17.63e-3
HEADER_CURRENT = 17.63e-3
Q1_CURRENT     = 3.32e-3
RF2_CURRENT    = 0.34e-3
RC1_CURRENT    = 3.67e-3
Q2B_CURRENT    = 11.85e-3
RE2_CURRENT    = 13.4e-3
VBIAS_CURRENT  = 1.25e-3
# VCCA trunk of the bias block (the VBIAS source, Rx and the mirror) and
# the block's own return, which stays below about 2.5 mA
TRUNK_CURRENT  = 1.4e-3
BIAS_RETURN    = 2.5e-3
# Rref's reference current (Qref, Qm and Qx) and the sense current of the
# four Qout instances together
RREF_CURRENT   = 0.33e-3
SENSE_CURRENT  = 27.5e-6

# Kit current-density limits (process specification, current density rules).
# Beyond Via1, Metal1, Metal2 and TopMetal1 the figures are those of
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, rev. 1.2,
# section 2.15, at 105 C for 11 years.
METAL_LIMITS = {"Metal1": 1e-3, "Metal2": 2e-3, "Metal3": 2e-3, "Metal4": 2e-3, "Metal5": 2e-3,
                "TopMetal1": 15e-3, "TopMetal2": 16e-3}
CUT_LIMITS   = {"Via1": 0.4e-3, "Via2": 0.4e-3, "Via3": 0.4e-3, "Via4": 0.4e-3,
                "TopVia1": 1.4e-3, "TopVia2": 10e-3}
# Metal1 lines of 0.16 to 0.36 um are rated by the line, not by the width
NARROW_METAL1 = 0.36
NARROW_LIMIT  = 0.36e-3

WIRES = [
    # figure        printed as
    ("in_wire",     "IN, pin to Q1 base"),
    ("b2_wire",     "b2, Rf1 to R2a"),
    ("out_wire",    "OUT, Q2b collector to pin"),
    ("rf2_wire",    "OUT, Rf2 to the OUT line"),
    ("e2_strap",    "e2, Q2b emitter to Re2"),
    ("e2_wire",     "e2 sense, Re2 top to edge pin"),
    ("kelvin_wire", "Kelvin ground, Re2 ground to pin"),
    ("n1_wire",     "n1, Q1d to Q2a base"),
    ("n1s_wire",    "n1s, Rsn to edge pin"),
    ("pd_wire",     "PD, edge pin to the n1 clamp"),
]


def stack_cuts(box, top="TopMetal1"):
    """Via1 and topmost cuts of a via stack from Metal1 over a box."""
    level = METALS.index(top) - 1
    return {"Via1": via_count(box), VIAS[level][0]: via_count(box, level)}


def current_checks(amp, bias):
    """(strap, current, {cut: count}, {metal: width}) of every high-current
    strap of both blocks; a width under NARROW_METAL1 of Metal1 is one line."""
    n1_metal1, n1_metal2 = amp["n1_strap"]
    header = bias["header"]
    finger = HEADER_CURRENT / header["drains"] * header["finger"]
    source_fingers, source_cuts = bias["source"]["d"]
    return [
        ("Q1 collector to Q1d",    Q1_CURRENT,  {"Via1": amp["q1_collector_cuts"]},
         {"Metal2": amp["q1_collector_strap"]}),
        ("Q1 emitter to Re1",      Q1_CURRENT,  {"Via1": amp["q1_emitter_cuts"]}, {}),
        ("n1, Rc1 to Q1d",         RC1_CURRENT, {}, {"Metal1": n1_metal1, "Metal2": n1_metal2}),
        ("n1 line, Q1d to Rf2",    RF2_CURRENT, {}, {"Metal3": amp["n1_wire"][1]}),
        ("Rc1 to VCCA",            RC1_CURRENT, stack_cuts(amp["rc1_riser"]),
         {"TopMetal1": amp["rc1_riser"].width()}),
        ("Q2b emitter to Re2",     RE2_CURRENT, {"Via1": amp["e2_pad_cuts"]}, {"Metal2": amp["e2_strap"][1]}),
        ("Re2 to the ground rail", RE2_CURRENT, stack_cuts(amp["re2_ground"]), {}),
        ("Q2b collector to Rcc",   Q2B_CURRENT, {"Via1": amp["out_pad_cuts"]}, {"Metal1": amp["out_pad"]}),
        ("Rcc to VCCA",            Q2B_CURRENT, stack_cuts(amp["rcc_riser"]),
         {"TopMetal1": amp["rcc_riser"].width()}),
        ("VCCA rail, amplifier",   SUPPLY_CURRENT, {}, {"TopMetal1": amp["vcca_rail"]}),
        ("Ground rail, amplifier", SUPPLY_CURRENT, {}, {"TopMetal1": amp["ground_rail"]}),
        ("VCCA bar, bias block",   SUPPLY_CURRENT, {}, {"TopMetal1": bias["vcca_bar"]}),
        ("Header VCC rail",        HEADER_CURRENT, {}, {"TopMetal1": bias["vcc_rail"]}),
        ("Header VCCA rail",       HEADER_CURRENT, {}, {"TopMetal1": bias["vcca_rail"]}),
        ("Header drain bands",     HEADER_CURRENT, {"Via1": header["drain_cuts"]},
         {"TopMetal1": header["drain_band"]}),
        ("Header drain finger",    finger,      {}, {"Metal1": 0.16}),
        ("VBIAS source finger",    VBIAS_CURRENT / source_fingers, {"Via1": 1}, {"Metal1": 0.16}),
        ("VBIAS source bars",      VBIAS_CURRENT, {"Via2": source_cuts},
         {"Metal2": WIDE_STUB, "Metal3": bias["vbias_trunk"]}),
        ("VBIAS bleed taps",       VBIAS_CURRENT, {"Via1": bias["bleed_cuts"]}, {"Metal2": WIDE_STUB}),
        ("VCCA trunk, bias block", TRUNK_CURRENT, {"TopVia1": bias["vcca_cuts"]},
         {"Metal3": bias["vcca_trunk"]}),
        ("Ground trunk, bias block", BIAS_RETURN, {"TopVia1": bias["ground_cuts"]},
         {"Metal3": bias["ground_trunk"]}),
    ]


def check_currents(amp, bias):
    """Print the current a cut and a micrometre of each strap beside the
    kit's limit; raise where one is over."""
    over = []
    for name, amperes, counts, widths in current_checks(amp, bias):
        parts = []
        for via, count in counts.items():
            parts.append("%s %d, %.3f mA a cut (%g)" % (via, count, amperes / count * 1e3, CUT_LIMITS[via] * 1e3))
            if amperes / count > CUT_LIMITS[via]:
                over.append(name)
        for metal, width in widths.items():
            if metal == "Metal1" and width <= NARROW_METAL1:
                parts.append("%s %.2f um line, %.3f mA (%g)" % (metal, width, amperes * 1e3, NARROW_LIMIT * 1e3))
                if amperes > NARROW_LIMIT:
                    over.append(name)
                continue
            parts.append("%s %.1f um, %.2f mA/um (%g)" % (metal, width, amperes / width * 1e3,
                                                           METAL_LIMITS[metal] * 1e3))
            if amperes / width > METAL_LIMITS[metal]:
                over.append(name)
        report_line("%-26s %6.3f mA: %s" % (name, amperes * 1e3, "; ".join(parts)))
    if over:
        raise RuntimeError("over the kit's current density: %s" % ", ".join(over))

def main():
    """Draw both blocks and the top cell into GDS_DIR and print the drawn figures."""
    layout = new_layout()
    amp, figures = draw_amp(layout)
    write_gds(layout, amp, GDS_DIR / "sorfeed_amp.gds")
    report_line("%-34s %.1f x %.1f um, %.0f um2, common edge at x = %.1f um"
                % (("sorfeed_amp",) + area(amp) + (figures["edge_x"],)))
    for name, text in WIRES:
        length, width, metal = figures[name]
        report_line("%-34s %6.1f um long, %4.1f um wide, %s" % (text, length, width, metal))
    for text, ohms, amperes in (
            ("Re2 ground stack, Re2 current only", figures["re2_ground_stack"], RE2_CURRENT),
            ("Kelvin ground, stack and wire", figures["kelvin_stack"] + wire_ohms(*figures["kelvin_wire"]),
             RREF_CURRENT),
            ("e2 sense wire", wire_ohms(*figures["e2_wire"]), SENSE_CURRENT)):
        report_line("%-34s %6.1f mohm, %.3f mV at %g mA" % (text, ohms * 1e3, ohms * amperes * 1e3, amperes * 1e3))
    report_line("%-34s %.2f x %.2f um MIM, top plate %.2f x %.2f um"
                % (("Cpk",) + figures["cpk_mim"] + figures["cpk"]))
    # The decoupling carries no DC, so its straps are judged by resistance
    for name, strap_ohms, ground_ohms, cut_count in figures["plates"]:
        report_line("%-34s %4.1f mohm to VCCA, %4.1f mohm to ground on %d TopVia1 cuts"
                    % (name + " straps", strap_ohms * 1e3, ground_ohms * 1e3, cut_count))

    bias, bias_figures = draw_bias(layout)
    write_gds(layout, bias, GDS_DIR / "sorfeed_bias.gds")
    report_line("%-34s %.1f x %.1f um, %.0f um2" % (("sorfeed_bias",) + area(bias)))
    top = draw_top(layout, amp, bias, figures["edge_x"])
    write_gds(layout, top, GDS_DIR / "sorfeed.gds")
    report_line("%-34s %.1f x %.1f um, %.0f um2" % (("sorfeed",) + area(top)))
    check_currents(figures, bias_figures)


if __name__ == "__main__":
    main()
