# ----------------------------------------------------------------------------
# bias_cell.py    Layout of the bias and power-down block
# ----------------------------------------------------------------------------

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sorfeed_layout as sl

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CIRCUIT = os.path.join(ROOT, "circuits", "sorfeed_bias.sp")
OUTPUT = os.environ.get("BIAS_GDS",
                        os.path.join(ROOT, "build", "gds", "sorfeed_bias.gds"))
CELL = "sorfeed_bias"

# ----------------------------------------------------------------------------
# Layers and via rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0),     "GatPoly": (5, 0),   "Cont": (6, 0),
    "pSD": (14, 0),      "NWell": (31, 0),    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),    "Via1": (19, 0),     "Metal2": (10, 0),
    "Via2": (29, 0),     "Metal3": (30, 0),   "Via3": (49, 0),
    "Metal4": (50, 0),   "Via4": (66, 0),     "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "TopMetal1", "TopMetal2"]

# via between METALS[i] and METALS[i + 1]: layer, size, space, lower and
# upper enclosure
VIAS = [
    ("Via1",    0.19, 0.29, 0.05, 0.05),
    ("Via2",    0.19, 0.29, 0.05, 0.05),
    ("Via3",    0.19, 0.29, 0.05, 0.05),
    ("Via4",    0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]

CONTACT = (0.16, 0.20)

# Kit models to SG13_dev PCells
PCELLS = {
    "npn13G2": "npn13G2", "rsil": "rsil", "rppd": "rppd",
    "cap_cmim": "cmim", "sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV",
}
PCELL_KEYS = {
    "npn13G2": ["Nx"], "rsil": ["w", "l"], "rppd": ["w", "l"],
    "cmim": ["w", "l"], "pmosHV": ["w", "l", "ng"], "nmosHV": ["w", "l", "ng"],
}
TERMINALS = {
    "npn13G2": ["c", "b", "e", "bulk"], "rsil": ["a", "b", "bulk"],
    "rppd": ["a", "b", "bulk"], "cmim": ["top", "bottom"],
    "pmosHV": ["d", "g", "s", "bulk"], "nmosHV": ["d", "g", "s", "bulk"],
}


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def read_subckt(path, name):
    """Instances of one subcircuit: name -> (pcell, {terminal: net}, params)."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop()
            pcell = PCELLS[model]
            nets = dict(zip(TERMINALS[pcell], nodes))
            keep = {key: params[key] for key in PCELL_KEYS[pcell]}
            devices[words[0]] = (pcell, nets, keep)
    return devices


# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

class Drawing:
    """One cell under construction, with layers by name and a device table."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {key: layout.layer(value[0], 2)
                     for key, value in LAYERS.items() if key in METALS}
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (sl.snap(value) for value in (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)
        return box

    def vias(self, level, box):
        """Fill a box with the via array between METALS[level] and the next."""
        layer, size, space, low, high = VIAS[level]
        margin = max(low, high)
        width = box.width() - 2 * margin
        height = box.height() - 2 * margin
        columns = max(1, int((width + space) // (size + space)))
        rows = max(1, int((height + space) // (size + space)))
        x0 = box.center().x - (columns * size + (columns - 1) * space) / 2
        y0 = box.center().y - (rows * size + (rows - 1) * space) / 2
        x0 = round(x0 / 0.005) * 0.005
        y0 = round(y0 / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, box, bottom, top):
        """Metal on every level from bottom to top over box, with vias."""
        box = sl.dbox(box.left, box.bottom, box.right, box.top)
        first = METALS.index(bottom)
        last = METALS.index(top)
        for level in range(first, last + 1):
            self.cell.shapes(self.index[METALS[level]]).insert(box)
            if level < last:
                self.vias(level, box)

    def contacts(self, box):
        size, space = CONTACT
        columns = max(1, int((box.width() + space) // (size + space)))
        rows = max(1, int((box.height() + space) // (size + space)))
        x0 = box.center().x - (columns * size + (columns - 1) * space) / 2
        y0 = box.center().y - (rows * size + (rows - 1) * space) / 2
        x0 = round(x0 / 0.005) * 0.005
        y0 = round(y0 / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.box("Cont", x, y, x + size, y + size)

    def label(self, net, layer, box):
        """Port label and pin shape of net on a metal layer."""
        self.cell.shapes(self.pins[layer]).insert(box)
        self.cell.shapes(self.pins[layer]).insert(
            pya.DText(net, pya.DTrans(box.center().x, box.center().y)))
        self.cell.shapes(self.index[layer]).insert(box)

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        """Place a kit PCell with its bounding box's lower left at (x, y)."""
        strings = {key: str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", strings)
        if cell is None:
            raise RuntimeError("PCell %s not found" % name)
        turn = pya.DTrans(rotation, mirror, 0, 0)
        bbox = cell.dbbox().transformed(turn)
        trans = pya.DTrans(rotation, mirror, x - bbox.left, y - bbox.bottom)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(self, cell, trans)


class Device:
    """A placed PCell and its terminal shapes in the parent's coordinates."""

    def __init__(self, drawing, cell, trans):
        self.cell = cell
        self.trans = trans
        self.layout = drawing.layout
        self.bbox = cell.dbbox().transformed(trans)

    def shapes(self, layer, purpose=0):
        index = self.layout.find_layer(layer, purpose)
        if index is None:
            return []
        boxes = [shape.dbbox().transformed(self.trans)
                 for shape in self.cell.shapes(index).each()
                 if not shape.is_text()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def layer(self, name, purpose=0):
        return self.shapes(LAYERS[name][0], purpose)

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        box = pya.Region(self.cell.begin_shapes_rec(index)).bbox()
        return box.to_dtype(self.layout.dbu).transformed(self.trans)

    # MOS: source and drain stripes alternate from the left, gates between
    def stripes(self):
        return self.layer("Metal1")

    def gates(self):
        return self.layer("GatPoly")

    def active(self):
        return self.region("Activ")


# ----------------------------------------------------------------------------
# Device straps
# ----------------------------------------------------------------------------

def gate_bar(drawing, device, side=1):
    """Poly bar joining every gate above (side 1) or below (-1) the active,
    with its contact row under a Metal1 bar that is returned."""
    active = device.active()
    gates = device.gates()
    left = gates[0].left
    right = gates[-1].right
    edge = active.top if side > 0 else active.bottom
    inner = edge + side * 0.25
    outer = edge + side * 0.55
    for gate in gates:
        drawing.box("GatPoly", gate.left, edge, gate.right, inner)
    drawing.box("GatPoly", left, inner, right, outer)
    strip = pya.DBox(left + 0.07, min(inner, outer) + 0.07,
                     right - 0.07, max(inner, outer) - 0.07)
    drawing.contacts(strip)
    metal = drawing.box("Metal1", left + 0.02, min(inner, outer) + 0.02,
                        right - 0.02, max(inner, outer) - 0.02)
    oxide = device.region("ThickGateOx")
    drawing.box("ThickGateOx", oxide.left, min(oxide.bottom, outer - 0.34),
                oxide.right, max(oxide.top, outer + 0.34))
    return metal


def stripe_vias(drawing, stripe, y1, y2):
    """Via1 column on a source or drain stripe between y1 and y2."""
    center = stripe.center().x
    pad = drawing.box("Metal1", center - 0.105, y1, center + 0.105, y2)
    drawing.vias(0, pya.DBox(center - 0.145, y1, center + 0.145, y2))
    return pad


# ----------------------------------------------------------------------------
# Power-down header
# ----------------------------------------------------------------------------

# Source and drain straps run across the fingers in bands, so that no
# finger carries its current in Metal1 for more than one band.
HEADER_GAP = 1.0     # device to NWell tie
BAND       = 9.0     # strap band, target height
BAND_GAP   = 1.7     # between bands, above the TopMetal1 space
RAIL_WIDTH = 8.0     # VCC and VCCA rails


def draw_header(drawing, devices, names, x, top):
    """Header PMOS row in one NWell, fingers upright and NWell ties between
    the devices. Bands across the fingers alternate between a VCCA rail on
    the left and a VCC rail on the right; gates go to a PD trunk."""
    nets = devices[names[0]][1]
    if any(devices[name][1] != nets for name in names):
        raise RuntimeError("header devices differ in their nets")
    pcell, _, params = devices[names[0]]
    variant = drawing.layout.create_cell(
        pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    y = top - 1.2 - variant.dbbox().height()

    # devices and ties, left to right
    placed = []
    ties = []
    left = x
    for name in names:
        pcell, _, params = devices[name]
        if placed:
            active = placed[-1].active()
            size = {"w": "1u", "l": "%.2fu" % (active.height() - 2.5)}
            tie = drawing.pcell("ntap1", size, left, active.bottom + 1.0)
            ties.append(tie.layer("Metal1")[0])
            left = tie.bbox.right + HEADER_GAP
        device = drawing.pcell(pcell, params, left, y)
        placed.append(device)
        left = device.bbox.right + HEADER_GAP

    first = placed[0]
    last = placed[-1]
    active = first.active()
    span = (active.left, last.active().right)
    bottom = first.bbox.bottom - 1.0
    vcca_rail = sl.dbox(x - 4.0 - RAIL_WIDTH, bottom, x - 4.0, top)
    vcc_rail = sl.dbox(last.bbox.right + 2.0, bottom,
                       last.bbox.right + 2.0 + RAIL_WIDTH, top)
    trunk = drawing.box("Metal2", x - 2.2, bottom + 1.0, x - 1.6, top)

    # strap bands, drain and source in turn
    # Even stripes are sources. The ties share the source bands.
    low = active.bottom + 0.3
    length = active.top - 0.3 - low
    count = max(2, 2 * round((length + BAND_GAP) / (2 * (BAND + BAND_GAP))))
    height = (length - (count - 1) * BAND_GAP) / count
    for number in range(count):
        y1 = sl.snap(low + number * (height + BAND_GAP))
        y2 = sl.snap(low + number * (height + BAND_GAP) + height)
        source = number % 2 == 1
        band = sl.dbox(span[0], y1, span[1], y2)
        for device in placed:
            for index, stripe in enumerate(device.stripes()):
                if (index % 2 == 0) == source:
                    stripe_vias(drawing, stripe, y1, y2)
        if source:
            for tie in ties:
                reach = (max(y1, tie.bottom), min(y2, tie.top))
                if reach[1] - reach[0] > 0.5:
                    drawing.vias(0, pya.DBox(tie.left, reach[0],
                                             tie.right, reach[1]))
        drawing.box("Metal2", band.left, band.bottom, band.right, band.top)
        for level in range(1, 5):
            drawing.cell.shapes(drawing.index[METALS[level + 1]]).insert(band)
            drawing.vias(level, band)
        if source:
            drawing.box("TopMetal1", band.left, y1, vcc_rail.right, y2)
        else:
            drawing.box("TopMetal1", vcca_rail.left, y1, band.right, y2)

    # gate bars joined in Metal1 to the PD trunk
    bars = [gate_bar(drawing, device, 1) for device in placed]
    bar = bars[0]
    drawing.box("Metal1", trunk.left, bar.bottom, bars[-1].right, bar.top)
    drawing.vias(0, pya.DBox(trunk.left, bar.bottom - 0.05,
                             trunk.right, bar.top + 0.05))

    drawing.box("NWell", x, first.bbox.bottom, last.bbox.right, first.bbox.top)
    drawing.cell.shapes(drawing.index["TopMetal1"]).insert(vcca_rail)
    drawing.cell.shapes(drawing.index["TopMetal1"]).insert(vcc_rail)
    return {"vcca": vcca_rail, "vcc": vcc_rail, "pd": trunk}


# ----------------------------------------------------------------------------
# Net trunks
# ----------------------------------------------------------------------------

class Trunks:
    """Vertical Metal3 trunks, one a net, fed by Metal2 stubs from the east."""

    def __init__(self, drawing, order, x0, pitch, widths):
        self.drawing = drawing
        self.x = {}
        self.width = {}
        x = x0
        for net in order:
            width = widths.get(net, 0.6)
            self.x[net] = x + width / 2
            self.width[net] = width
            x += width + pitch
        self.right = x
        self.spans = {net: [] for net in order}
        self.stubs = []

    def tap(self, net, x, y):
        """Metal2 stub at y from x west to the net's trunk."""
        self.spans[net].append(y)
        self.stubs.append((net, x, y))
        trunk = self.x[net]
        self.drawing.box("Metal2", trunk - 0.2, y - 0.2, x, y + 0.2)
        self.drawing.vias(1, pya.DBox(trunk - 0.2, y - 0.2,
                                      trunk + 0.2, y + 0.2))

    def reach(self, net, y):
        self.spans[net].append(y)

    def draw(self):
        for net, ys in self.spans.items():
            if not ys:
                continue
            half = self.width[net] / 2
            self.drawing.box("Metal3", self.x[net] - half, min(ys) - 0.2,
                             self.x[net] + half, max(ys) + 0.2)


def pad(drawing, x, y, bottom, top, size=0.29):
    """Square via stack centred on (x, y)."""
    need = {"Metal1": 0.29, "Metal2": 0.29, "Metal3": 0.29, "Metal4": 0.29,
            "Metal5": 1.30, "TopMetal1": 1.30, "TopMetal2": 2.0}
    if METALS.index(top) >= METALS.index("TopMetal1"):
        size = max(size, need[top], 1.3 if top == "TopMetal1" else 2.0)
    half = size / 2
    box = pya.DBox(x - half, y - half, x + half, y + half)
    drawing.stack(box, bottom, top)
    return box


def m1(drawing, x1, y1, x2, y2, width=0.26):
    """Metal1 L from (x1, y1) vertically to y2, then to x2."""
    half = width / 2
    drawing.box("Metal1", x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    if abs(x2 - x1) > 1e-6:
        drawing.box("Metal1", min(x1, x2) - half, y2 - half, max(x1, x2) + half, y2 + half)


def mos_taps(drawing, trunks, device, nets, gate_side=1):
    """Source and drain vias below the active, gate bar above; stubs west."""
    active = device.active()
    stripes = device.stripes()
    y_source = active.bottom - 0.5
    y_drain = active.bottom - 1.15
    for index, stripe in enumerate(stripes):
        y = y_source if index % 2 == 0 else y_drain
        center = stripe.center().x
        drawing.box("Metal1", center - 0.08, y - 0.145, center + 0.08, stripe.top)
        pad(drawing, center, y, "Metal1", "Metal2")
    sources = [stripe.center().x for stripe in stripes[0::2]]
    drains = [stripe.center().x for stripe in stripes[1::2]]
    drawing.box("Metal2", sources[0], y_source - 0.2, sources[-1], y_source + 0.2)
    drawing.box("Metal2", drains[0], y_drain - 0.2, drains[-1], y_drain + 0.2)
    trunks.tap(nets["s"], sources[0], y_source)
    trunks.tap(nets["d"], drains[0], y_drain)
    bar = gate_bar(drawing, device, gate_side)
    y_gate = bar.center().y
    pad(drawing, bar.left + 0.2, y_gate, "Metal1", "Metal2")
    trunks.tap(nets["g"], bar.left + 0.2, y_gate)
    return active


def resistor_taps(drawing, trunks, device, nets):
    """Stubs from a horizontal resistor: west end at its centre line, east
    end on a Metal1 riser so that the two stubs do not meet."""
    ends = device.layer("Metal1", 2)
    ends.sort(key=lambda box: box.center().x)
    west, east = ends[0], ends[-1]
    lower = device_terminal(device, "a")
    a_is_west = abs(lower.center().x - west.center().x) < 1e-3
    net_west = nets["a"] if a_is_west else nets["b"]
    net_east = nets["b"] if a_is_west else nets["a"]
    yw = west.center().y
    pad(drawing, west.center().x, yw, "Metal1", "Metal2")
    trunks.tap(net_west, west.center().x, yw)
    rise = device.bbox.top + 0.45
    m1(drawing, east.center().x, east.center().y, east.center().x, rise)
    pad(drawing, east.center().x, rise, "Metal1", "Metal2")
    trunks.tap(net_east, east.center().x, rise)


def device_terminal(device, terminal):
    """Pin box of a two-terminal resistor: a is the PCell's lower end."""
    raw = [shape.dbbox() for shape in device.cell.shapes(
        device.layout.find_layer(8, 2)).each() if not shape.is_text()]
    raw.sort(key=lambda box: box.center().y)
    chosen = raw[0] if terminal == "a" else raw[-1]
    return chosen.transformed(device.trans)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

TRUNK_ORDER = ["e2", "n1", "vbias", "gnd", "iref", "pd", "line", "sc", "x",
               "vcca", "hc", "rc", "oc", "mc", "qse", "z"]
TRUNK_WIDTHS = {"e2": 2.0, "gnd": 1.5, "vcca": 1.5}
COLUMN = 36.0
CAPS = 152.0
HEADER = 226.0
HEADER_TOP = 192.5
TOP = 212.0


def draw_bias(layout):
    """Build the cell sorfeed_bias in layout and return it."""
    devices = read_subckt(CIRCUIT, CELL)
    drawing = Drawing(layout, CELL)
    cell = drawing.cell
    trunks = Trunks(drawing, TRUNK_ORDER, sl.EDGE_CLEARANCE + 1.0, 0.9,
                    TRUNK_WIDTHS)

    def place(name, x, y, rotation=0):
        pcell, nets, params = devices[name]
        return drawing.pcell(pcell, params, x, y, rotation), nets

    def tie(x, y, width):
        tap = drawing.pcell("ptap1", {"w": "%.2fu" % width, "l": "1u"}, x, y)
        box = tap.layer("Metal1", 2)[0]
        pad(drawing, box.left + 0.3, box.center().y, "Metal1", "Metal2")
        trunks.tap("gnd", box.left + 0.3, box.center().y)

    # substrate ties
    for y in (1.0, 39.5, 63.5, 143.5):
        tie(COLUMN, y, 60.0)

    # resistors, one a row
    y = 4.0
    for name in ["xrh", "xrcl", "xrch", "xrup", "xrz", "xrdn", "xrs", "xrqs"]:
        device, nets = place(name, COLUMN, y, 1)
        resistor_taps(drawing, trunks, device, nets)
        y = device.bbox.top + 1.6

    # clamps, one a row
    y = 42.5
    for name in ["xcla", "xcln", "xclb", "xcli"]:
        device, nets = place(name, COLUMN, y)
        mos_taps(drawing, trunks, device, nets)
        y = device.bbox.top + 2.2

    # Rref strips, Kelvin return from the last
    strips = []
    x = COLUMN
    for index in range(6, 0, -1):
        device, nets = place("xrref%d" % index, x, 78.5)
        strips.append((device, nets))
        x = device.bbox.right + 0.8
    # the chain alternates between the low and the high ends
    for index, (left, right) in enumerate(zip(strips[:-1], strips[1:])):
        a, b = left[0], right[0]
        end = 0 if index % 2 == 0 else -1
        pa = a.layer("Metal1", 2)
        pb = b.layer("Metal1", 2)
        pa.sort(key=lambda box: box.center().y)
        pb.sort(key=lambda box: box.center().y)
        ja, jb = pa[end], pb[end]
        drawing.box("Metal1", ja.left, ja.bottom, jb.right, ja.top)
    kelvin_device = strips[0][0]
    kelvin_pin = max(kelvin_device.layer("Metal1", 2), key=lambda b: b.top)
    kelvin = pya.DBox(kelvin_pin.right - 4.0, kelvin_pin.bottom,
                      kelvin_pin.right, kelvin_pin.top + 6.2)
    drawing.box("Metal1", kelvin_pin.left, kelvin_pin.bottom,
                kelvin_pin.right, kelvin.top)
    drawing.stack(kelvin, "Metal1", "TopMetal1")
    net, y_pin, metal, width = sl.EDGE_PINS["gnd_kelvin"]
    drawing.box("TopMetal1", 0.0, y_pin - width / 2, kelvin.right,
                y_pin + width / 2)
    ref_device = strips[-1][0]
    ref_pin = max(ref_device.layer("Metal1", 2), key=lambda b: b.top)

    # HBT row, bases on the line bus
    row = {}
    x = COLUMN
    for name in ["xqout", "xqm", "xqref", "xqs", "xqh"]:
        device, nets = place(name, x, 112.5)
        row[name] = (device, nets)
        x = device.bbox.right + 1.5
    y_line = 108.8
    y_iref = 106.6
    y_qse = 111.0
    collector_y = 121.4
    line_east = None
    for name in ["xqout", "xqm", "xqref", "xqs", "xqh"]:
        device, nets = row[name]
        bars = device.layer("Metal1", 2)
        bars.sort(key=lambda box: box.center().y)
        base, collector = bars[0], bars[-1]
        emitter = device.layer("Metal2", 2)[0]
        if nets["b"] == "line":
            xb = base.center().x
            drawing.box("Metal1", xb - 0.25, y_line - 0.25, xb + 0.25, base.top)
            pad(drawing, xb, y_line, "Metal1", "Metal2")
        else:
            xb = base.left + 0.3
            drawing.box("Metal1", xb - 0.2, y_iref - 0.2, xb + 0.2, base.top)
            pad(drawing, xb, y_iref, "Metal1", "Metal2")
            trunks.tap(nets["b"], xb, y_iref)
        xc = collector.center().x
        drawing.box("Metal1", xc - 0.2, collector.bottom, xc + 0.2,
                    collector_y + 0.2)
        pad(drawing, xc, collector_y, "Metal1", "Metal2")
        trunks.tap(nets["c"], xc, collector_y)
        collector_y += 0.8
        xe = emitter.center().x
        if nets["e"] == "e2":
            trunks.tap("e2", emitter.left + 0.2, emitter.center().y)
        elif nets["e"] == "qse":
            drawing.stack(pya.DBox(xe - 0.3, emitter.bottom, xe + 0.3,
                                   emitter.top), "Metal2", "Metal3")
            drawing.box("Metal3", xe - 0.3, y_qse - 0.3, xe + 0.3, emitter.top)
            pad(drawing, xe, y_qse, "Metal2", "Metal3", 0.4)
            trunks.tap("qse", xe, y_qse)
        elif nets["e"] == "line":
            drawing.stack(pya.DBox(xe - 0.3, emitter.bottom, xe + 0.3,
                                   emitter.top), "Metal2", "Metal3")
            drawing.box("Metal3", xe - 0.3, y_line - 0.3, xe + 0.3, emitter.top)
            pad(drawing, xe, y_line, "Metal2", "Metal3", 0.4)
            line_east = xe
    drawing.box("Metal2", COLUMN, y_line - 0.2, line_east, y_line + 0.2)
    trunks.tap("line", COLUMN, y_line)

    # reference node: Qm and Qref emitters to the top of Rref
    qm = row["xqm"][0].layer("Metal2", 2)[0]
    qref = row["xqref"][0].layer("Metal2", 2)[0]
    drawing.box("Metal2", qm.left, qm.bottom, qref.right, qm.top)
    ref_pad = pya.DBox(ref_pin.left, ref_pin.bottom, ref_pin.left + 4.0,
                       ref_pin.top + 4.2)
    xr = ref_pad.center().x
    drawing.stack(pya.DBox(xr - 1.5, qm.bottom, xr + 1.5, qm.top),
                  "Metal2", "Metal3")
    drawing.box("Metal1", ref_pin.left, ref_pin.bottom, ref_pin.right,
                ref_pad.top)
    drawing.stack(ref_pad, "Metal1", "Metal3")
    drawing.box("Metal3", xr - 1.5, ref_pad.bottom, xr + 1.5, qm.top)

    # cascodes
    y = 127.5
    for name in ["xmco", "xmcm"]:
        device, nets = place(name, COLUMN + 4.0, y)
        mos_taps(drawing, trunks, device, nets)
        y = device.bbox.top + 2.4

    # PMOS mirror, keeper and VBIAS source in one VCCA well
    y = 149.0
    well_bottom = y - 1.0
    tap = drawing.pcell("ntap1", {"w": "44u", "l": "1u"}, COLUMN + 2.0, y)
    tie_box = tap.layer("Metal1", 2)[0]
    pad(drawing, tie_box.left + 0.3, tie_box.center().y, "Metal1", "Metal2")
    trunks.tap("vcca", tie_box.left + 0.3, tie_box.center().y)
    y = tap.bbox.top + 2.0
    well_right = COLUMN
    for name in ["xmk", "xmp1", "xmp2", "xmsrc"]:
        device, nets = place(name, COLUMN + 2.0, y)
        active = mos_taps(drawing, trunks, device, nets)
        if active.height() > 12.0:
            side = drawing.pcell("ntap1", {"w": "1u", "l": "%.2fu" % (active.height() - 2.0)},
                                 device.bbox.right + 1.0, active.bottom + 1.0)
            tie_box = side.layer("Metal1", 2)[0]
            pad(drawing, tie_box.center().x, active.bottom + 2.0, "Metal1", "Metal2")
            trunks.tap("vcca", tie_box.center().x, active.bottom + 2.0)
            well_right = max(well_right, side.bbox.right)
        well_right = max(well_right, device.bbox.right)
        y = device.bbox.top + 2.3
    tap = drawing.pcell("ntap1", {"w": "8u", "l": "1u"}, COLUMN + 2.0, y - 1.0)
    tie_box = tap.layer("Metal1", 2)[0]
    pad(drawing, tie_box.left + 0.3, tie_box.center().y, "Metal1", "Metal2")
    trunks.tap("vcca", tie_box.left + 0.3, tie_box.center().y)
    drawing.box("NWell", COLUMN + 1.0, well_bottom, max(well_right, tap.bbox.right) + 0.5,
                tap.bbox.top)

    # servo capacitors on a shared VCCA plate, and the IREF capacitor
    cpin, _ = place("xcpin", CAPS, 20.0)
    cz2, _ = place("xcz2", CAPS, cpin.bbox.top + 3.0)
    cz1, _ = place("xcz1", CAPS, cz2.bbox.top + 3.0)
    if cz1.bbox.top > TOP - 16.0:
        raise RuntimeError("the capacitor column reaches the VCCA bar")
    plate = cz1.layer("Metal5")[0]
    drawing.box("Metal5", plate.left, cz2.layer("Metal5")[0].bottom,
                plate.right, TOP - 3.0)
    drawing.stack(pya.DBox(plate.left + 1.0, TOP - 15.0, plate.right - 1.0,
                           TOP - 3.0), "Metal5", "TopMetal1")
    top1 = cz1.layer("TopMetal1")[0]
    top2 = cz2.layer("TopMetal1")[0]
    y_z = (top2.top + top1.bottom) / 2
    z_pad = pad(drawing, trunks.x["z"], y_z, "Metal3", "TopMetal2")
    bridge = pya.DBox(top1.left + 4.0, top2.top - 8.0, top1.left + 12.0,
                      top1.bottom + 8.0)
    drawing.box("TopMetal2", bridge.left, bridge.bottom, bridge.right,
                bridge.top)
    for plate in (top1, top2):
        drawing.vias(5, bridge & plate)
    drawing.box("TopMetal2", z_pad.left, y_z - 1.0, bridge.left + 1.0, y_z + 1.0)
    trunks.reach("z", y_z)

    iref_plate = cpin.layer("TopMetal1")[0]
    y_i = iref_plate.center().y
    i_pad = pad(drawing, trunks.x["iref"], y_i, "Metal3", "TopMetal1")
    drawing.box("TopMetal1", i_pad.left, y_i - 1.0, iref_plate.left + 1.0,
                y_i + 1.0)
    trunks.reach("iref", y_i)
    pin = pya.DBox(iref_plate.center().x - 2.0, 0.0,
                   iref_plate.center().x + 2.0, iref_plate.bottom + 1.0)
    drawing.box("TopMetal1", pin.left, pin.bottom, pin.right, pin.top)
    sl.label(drawing.cell, "iref", "TopMetal1",
             sl.dbox(pin.left, 0.0, pin.right, 2.0))

    ground_plate = cpin.layer("Metal5")[0]
    y_g = ground_plate.top - 3.0
    g_pad = pad(drawing, trunks.x["gnd"], y_g, "Metal3", "Metal5", 0.6)
    drawing.box("Metal5", g_pad.left, y_g - 0.6, ground_plate.left + 1.0,
                y_g + 0.6)
    trunks.reach("gnd", y_g)

    # header, its PD trunk down to the PD pin and the core's PD trunk
    header = sorted(name for name in devices if name.startswith("xhd"))
    rails = draw_header(drawing, devices, header,
                        max(HEADER, cz1.bbox.right + 15.0), HEADER_TOP)
    pd_trunk = rails["pd"]
    drawing.box("Metal2", pd_trunk.left, 1.0, pd_trunk.right, pd_trunk.top)
    y_pd = 0.6
    drawing.box("Metal3", trunks.x["pd"] - 0.3, y_pd - 0.3, pd_trunk.right,
                y_pd + 0.3)
    pad(drawing, pd_trunk.center().x, 1.2, "Metal2", "Metal3", 0.6)
    drawing.box("Metal2", pd_trunk.left, 0.9, pd_trunk.right, 1.5)
    drawing.box("Metal3", pd_trunk.left, y_pd - 0.3, pd_trunk.right, 1.5)
    trunks.reach("pd", y_pd)
    sl.label(drawing.cell, "pd", "Metal3",
             sl.dbox(pd_trunk.left - 4.0, y_pd - 0.3, pd_trunk.left - 2.0,
                     y_pd + 0.3))
    vcc = rails["vcc"]
    sl.label(drawing.cell, "vcc", "TopMetal1",
             sl.dbox(vcc.left, vcc.top - 10.0, vcc.right, vcc.top))

    # VCCA bar from the header to the common edge, doubled in TopMetal2
    net, y_pin, metal, width = sl.EDGE_PINS["vcca"]
    vcca_rail = rails["vcca"]
    bar = pya.DBox(0.0, y_pin - width / 2, vcca_rail.right, y_pin + width / 2)
    drawing.box("TopMetal1", bar.left, bar.bottom, bar.right, bar.top)
    drawing.box("TopMetal1", vcca_rail.left, vcca_rail.bottom,
                vcca_rail.right, bar.top)
    double = pya.DBox(sl.EDGE_CLEARANCE, bar.bottom, bar.right, bar.top)
    # two TopMetal2 arms, because TM2 wider than 30 um needs slits
    drawing.box("TopMetal2", double.left, double.top - 28.0, double.right,
                double.top)
    drawing.box("TopMetal2", double.left, 148.0, double.right, 176.0)
    drawing.box("TopMetal2", double.left, 148.0, double.left + 14.0,
                double.top)
    drawing.vias(5, double)
    for rail in (vcca_rail, rails["vcc"]):
        drawing.box("TopMetal2", rail.left, rail.bottom, rail.right, bar.top
                    if rail is vcca_rail else rail.top)
        drawing.vias(5, rail)
    v_pad = pad(drawing, trunks.x["vcca"], y_pin, "Metal3", "TopMetal1")
    trunks.reach("vcca", y_pin)

    # ground bar to the common edge
    net, y_pin, metal, width = sl.EDGE_PINS["gnd"]
    g_pad = pad(drawing, trunks.x["gnd"], y_pin, "Metal3", "TopMetal1")
    drawing.box("TopMetal1", 0.0, y_pin - width / 2, g_pad.right,
                y_pin + width / 2)
    trunks.reach("gnd", y_pin)

    # signal pins
    for pin in ("e2", "n1"):
        net, y_pin, metal, width = sl.EDGE_PINS[pin]
        drawing.box("Metal3", 0.0, y_pin - width / 2, trunks.x[net],
                    y_pin + width / 2)
        trunks.reach(net, y_pin)
    net, y_pin, metal, width = sl.EDGE_PINS["vbias"]
    drawing.box("Metal4", 0.0, y_pin - width / 2, trunks.x["vbias"] + 0.3,
                y_pin + width / 2)
    drawing.stack(pya.DBox(trunks.x["vbias"] - 0.3, y_pin - 0.3,
                           trunks.x["vbias"] + 0.3, y_pin + 0.3),
                  "Metal3", "Metal4")
    trunks.reach("vbias", y_pin)
    for pin in sl.EDGE_PINS:
        sl.edge_pin(drawing.cell, pin, 0.0, "right")

    trunks.draw()
    return drawing.cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = draw_bias(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    cell.write(OUTPUT)
    print("wrote %s, %.1f x %.1f um" % (OUTPUT, cell.dbbox().width(),
                                        cell.dbbox().height()))


if __name__ == "__main__":
    main()
