#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    Two-pole model against the extracted transistors
# ----------------------------------------------------------------------------

import json
import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sorfeed import MeasurementError, bandwidth_3db, db_at, read_network  # noqa: E402
from sorfeed.netlist import find_device, instance_words, read_subcircuits, subcircuit  # noqa: E402
from sorfeed.poles import Transistor, amplifier_from, fit_poles, natural, node_capacitances, predict  # noqa: E402
from sorfeed.post import ngspice as run_deck, report, run_folder  # noqa: E402

BLOCK = "sorfeed_amp"
TOP   = ROOT / "circuits" / "sorfeed.sp"
DECK  = ROOT / "benches" / "sparam.sp"
HBT   = "npn13g2"

# Bond pad on IN and OUT, as every bench carries it
PAD = 30e-15

# Terminations of the S-parameter sweep
R_S = R_L = 50.0

# Devices are found by the nets on their pins, because an extraction
# renumbers them
TRANSISTORS = {
    # name   collector, base, emitter
    "Q1":  ("q1c", "in", "e1"),
    "Q2a": ("q2ac", "n1", "b2"),
    "Q2b": ("out", "b2", "e2"),
}

RESISTORS = {
    # name    model   nets on the pins
    "R_e1": ("rsil", ("e1", "gnd")),
    "R_e2": ("rsil", ("e2", "gnd")),
    "R_c1": ("rsil", ("vcca", "n1")),
    "R_f1": ("rppd", ("in", "b2")),
    "R_f2": ("rppd", ("out", "n1")),
    "R_cc": ("rppd", ("vcca", "out")),
    "R_B":  ("rppd", ("vbias", "in")),
    "R_2a": ("rppd", ("b2", "e2")),
}

CAPACITORS = {
    "C_pk": ("cap_cmim", ("e1", "gnd")),
}

# Devices other than the HBTs that load a node of the equations, each
# probed at its operating point and added to the node's capacitance
NODE_DEVICES = [
    # node     model            nets on the pins, in order     pin on the node
    ("C_in",  "diodevdd_2kv",  ("vcc", "in", "gnd"),           "in"),
    ("C_in",  "diodevss_2kv",  ("vcc", "in", "gnd"),           "in"),
    ("C_n1",  "sg13_hv_nmos",  ("n1", "pd", "gnd", "gnd"),     "n1"),
]

# Nets whose wiring capacitance each node of the equations carries. Q1's
# collector follows n1 through the diode Q1d.
NODES = {
    "C_in":  ["in"],
    "C_n1":  ["n1", "q1c"],
    "C_b2":  ["b2"],
    "C_out": ["out"],
}

# The open-loop run's inductor and capacitor are ideal bench elements
# outside the IP. The inductor keeps Rf1's DC path to b2, the capacitor
# grounds the cut end for AC, and the operating point may move by no more
# than OPEN_DC_SLACK (V) between the two runs.
OPEN_INDUCTANCE  = "1"
OPEN_CAPACITANCE = "1"
OPEN_DC_SLACK    = 1e-4

# Small-signal values: g_m and g_pi above the thermal corner, the
# capacitances and r_b where the reactances dominate
LOW_FREQ  = 1e9
HIGH_FREQ = 10e9

FIT_BAND     = (1e9, 25e9)
MATCH_POINTS = (1e9, 6e9)
PROBE_VOLTS  = 0.05


# ---- Runs ------------------------------------------------------------------

def ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* model bench, {name}", *lines, ".end", ""]))
    return run_deck(deck)


def printed(stdout, names):
    """{name: value} of ngspice 'name = value' print lines."""
    values = {}
    for line in stdout.split("\n"):
        key, sep, value = line.partition("=")
        if sep and key.strip().lower() in names:
            try:
                values[key.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasurementError(f"ngspice printed '{line.strip()}', not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return values


def sweep_bench():
    """The sparam bench's lines, without its own include and supply value."""
    lines = DECK.read_text().split("\n")[1:]
    kept = [line for line in lines
            if not line.lower().startswith((".include", ".param vdd")) and line.strip().lower() != ".end"]
    if ".control" not in kept or not any(line.strip().startswith("sp ") for line in kept):
        raise MeasurementError(f"{DECK} holds no .control block with an sp line")
    return kept


def circuit(netlist):
    return [f".include {os.environ['SIGNOFF_HEADER']}", netlist, f".include {TOP}"]


# ---- Netlist ---------------------------------------------------------------

def amp_block(netlist):
    return subcircuit(read_subcircuits(netlist), BLOCK)


def net_vector(net, block):
    """The vector of a net of the amplifier block in the bench."""
    top = subcircuit(read_subcircuits(TOP.read_text()), "sorfeed")
    placed = next(x for x in top.instances if x.model == BLOCK)
    outside = dict(zip(block.ports, placed.pins))
    if net not in outside:
        return f"v(xdut.{placed.name}.{net})"
    if outside[net] in top.ports:
        bench = {"gnd": "0", "vcc": "vcc", "in": "in", "out": "out", "iref": "iref", "pd": "pd"}
        return f"v({bench[outside[net]]})"
    return f"v(xdut.{outside[net]})"


def open_loop_netlist(netlist):
    """The global loop broken for AC with its DC kept. Rf1's end at b2 moves
    to a node that an inductor ties to b2 and a capacitor grounds, and a
    copy of Rf1 from b2 to that node loads b2 as the loop does."""
    block = amp_block(netlist)
    rf1 = find_device(block, "rppd", ("in", "b2"), ordered=False)
    lines = netlist.split("\n")
    words = instance_words(rf1)
    lines[rf1.first:rf1.last + 1] = [" ".join("f1_open" if w == "b2" else w for w in words)] + [""] * (rf1.last - rf1.first)
    added = [
        " ".join([words[0] + "_open"] + ["f1_open" if w == "in" else w for w in words[1:]]),
        f"lopen_f1 f1_open b2 {OPEN_INDUCTANCE}",
        f"copen_f1 f1_open gnd {OPEN_CAPACITANCE}",
    ]
    end = next(k for k, line in enumerate(lines) if line.lower().split()[:2] == [".ends", BLOCK])
    lines[end:end] = added
    return "\n".join(lines)


# ---- Inputs of the equations -----------------------------------------------

def bias_nets():
    nets = {net for pins in TRANSISTORS.values() for net in pins}
    nets |= {net for _, _, pins, _ in NODE_DEVICES for net in pins}
    return sorted(nets - {"gnd"})


def operating_point(folder, name, netlist, block):
    """{net: volts} of the sparam bench's circuit with 50 ohm ports."""
    vectors = {net: net_vector(net, block) for net in bias_nets()}
    bench = sweep_bench()
    bench = [line for line in bench[:bench.index(".control")] if not line.lower().startswith(("v1 ", "v2 "))]
    stdout = ngspice(folder, name, [
        *circuit(netlist), *bench,
        "rport1 p1 0 50", "rport2 p2 0 50",
        ".control", "op", *(f"print {vector}" for vector in vectors.values()), ".endc",
    ])
    values = printed(stdout, [vector.lower() for vector in vectors.values()])
    return dict({net: values[vector.lower()] for net, vector in vectors.items()}, gnd=0.0)


def transistors(folder, block, volts):
    """Y-parameters of a lone copy of each HBT at its operating point."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for name, nets in TRANSISTORS.items():
        hbt = find_device(block, HBT, nets, ordered=True)
        nx = hbt.params.get("nx", "1")
        collector, base, emitter = (volts[net] for net in nets)
        for drive in ("b", "c"):
            tag = f"{name}{drive}".lower()
            lines += [
                f"xq{tag} c{tag} b{tag} e{tag} 0 npn13G2 Nx={nx}",
                f"vb{tag} b{tag} 0 dc {base} ac {1 if drive == 'b' else 0}",
                f"vc{tag} c{tag} 0 dc {collector} ac {1 if drive == 'c' else 0}",
                f"ve{tag} e{tag} 0 dc {emitter}",
            ]
    currents = [f"i(v{pin}{name.lower()}{drive})" for name in TRANSISTORS for drive in "bc" for pin in "bc"]
    lines += [".control", f"ac lin 10 {LOW_FREQ:g} {HIGH_FREQ:g}", "wrdata transistors.dat " + " ".join(currents), ".endc"]
    ngspice(folder, "transistors", lines)
    table = np.loadtxt(folder / "transistors.dat", ndmin=2)
    if table.shape[1] != 3 * len(currents):
        raise MeasurementError(f"transistors.dat holds {table.shape[1]} columns, expected {3 * len(currents)}")
    rows = [np.flatnonzero(np.isclose(table[:, 0], f, rtol=1e-6)) for f in (LOW_FREQ, HIGH_FREQ)]
    if any(row.size != 1 for row in rows):
        raise MeasurementError(f"transistors.dat lacks {LOW_FREQ / 1e9:g} or {HIGH_FREQ / 1e9:g} GHz")
    table = table[[rows[0][0], rows[1][0]]]
    column = {name: -(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]) for k, name in enumerate(currents)}
    omega = 2 * math.pi * HIGH_FREQ
    found = {}
    for name in TRANSISTORS:
        tag = name.lower()
        y11, y21 = column[f"i(vb{tag}b)"], column[f"i(vc{tag}b)"]
        y12, y22 = column[f"i(vb{tag}c)"], column[f"i(vc{tag}c)"]
        y_be = y11 + y12
        g_pi = y_be[0].real
        C_pi = y_be[1].imag / omega
        r_b = (1 / y_be[1]).real - g_pi / (g_pi ** 2 + (omega * C_pi) ** 2)
        found[name] = Transistor(g_m=y21[0].real, g_pi=g_pi, C_pi=C_pi, C_mu=-y12[1].imag / omega,
                                 C_cs=(y22[1] + y12[1]).imag / omega, r_b=r_b)
    return found


def resistors(folder, block):
    """Each resistor of the equations alone, across PROBE_VOLTS at this corner."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for k, (name, (model, nets)) in enumerate(RESISTORS.items()):
        words = instance_words(find_device(block, model, nets, ordered=False))
        lines += [" ".join([f"xprobe{k}", f"a{k}", "0", "0", *words[4:]]), f"vprobe{k} a{k} 0 dc {PROBE_VOLTS}"]
    lines += [".control", "op", *(f"print i(vprobe{k})" for k in range(len(RESISTORS))), ".endc"]
    values = printed(ngspice(folder, "resistors", lines), [f"i(vprobe{k})" for k in range(len(RESISTORS))])
    return {name: -PROBE_VOLTS / values[f"i(vprobe{k})"] for k, name in enumerate(RESISTORS)}


def capacitances(folder, block, volts, entries):
    """Capacitance at one pin of each device alone, from its susceptance at
    LOW_FREQ, with every pin held at its operating point; one value per entry."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for k, (model, nets, node) in enumerate(entries):
        instance = find_device(block, model, nets, ordered=False)
        pins = []
        for j, net in enumerate(instance.pins):
            if net == node:
                pins.append(f"a{k}")
            elif net == "gnd":
                pins.append("0")
            else:
                pins.append(f"d{k}_{j}")
                lines.append(f"vdc{k}_{j} d{k}_{j} 0 dc {volts[net]}")
        words = instance_words(instance)
        lines += [" ".join([f"xprobe{k}", *pins, *words[1 + len(instance.pins):]]),
                  f"vprobe{k} a{k} 0 dc {volts[node]} ac 1"]
    currents = [f"i(vprobe{k})" for k in range(len(entries))]
    lines += [".control", f"ac lin 1 {LOW_FREQ:g} {LOW_FREQ:g}", "wrdata capacitances.dat " + " ".join(currents), ".endc"]
    ngspice(folder, "capacitances", lines)
    table = np.loadtxt(folder / "capacitances.dat", ndmin=2)
    if table.shape != (1, 3 * len(currents)):
        raise MeasurementError(f"capacitances.dat holds {table.shape}, expected one row of {3 * len(currents)}")
    omega = 2 * math.pi * LOW_FREQ
    return [-table[0, 3 * k + 2] / omega for k in range(len(entries))]


def amplifier(folder, netlist, block, volts):
    devices = transistors(folder, block, volts)
    wiring = node_capacitances(netlist, BLOCK, NODES)
    named = list(CAPACITORS.items())
    loads = capacitances(folder, block, volts,
                         [(model, nets, nets[0]) for _, (model, nets) in named]
                         + [(model, nets, node) for _, model, nets, node in NODE_DEVICES])
    data = {name: asdict(value) for name, value in devices.items()}
    data.update(resistors(folder, block))
    data.update({name: value for (name, _), value in zip(named, loads)})
    data.update(wiring)
    for (node, *_), value in zip(NODE_DEVICES, loads[len(named):]):
        data[node] += value
    data["C_in"] += PAD
    data["C_out"] += PAD
    (folder / "amplifier.json").write_text(json.dumps(data, indent=1) + "\n")
    bare = dict(data, **{name: data[name] - wiring[name] for name in NODES})
    return amplifier_from(data, "amplifier.json"), amplifier_from(bare, "amplifier without wiring")


# ---- Model -----------------------------------------------------------------

def model_card(prediction):
    hz = 1 / (2 * math.pi)
    (p1, p2), (z1, z2), (z3, z4) = prediction.poles, prediction.zeros_in, prediction.zeros_out
    values = {
        "z0": R_S, "s21": prediction.s21,
        "p1r": p1.real * hz, "p1i": p1.imag * hz, "p2r": p2.real * hz, "p2i": p2.imag * hz,
        "rin": prediction.R_in,
        "z1r": z1.real * hz, "z1i": z1.imag * hz, "z2r": z2.real * hz, "z2i": z2.imag * hz,
        "rout": prediction.R_out,
        "z3r": z3.real * hz, "z3i": z3.imag * hz, "z4r": z4.real * hz, "z4i": z4.imag * hz,
    }
    return [".model sorfeed_card sorfeed2p"] + [f"+ {name}={value:.9g}" for name, value in values.items()]


def run_model(folder, prediction):
    bench = sweep_bench()
    sweep = [line for line in bench if line.strip().startswith(("sp ", "let rbase", "let Rbase"))]
    card = model_card(prediction)
    (folder / "model.card").write_text("\n".join(card) + "\n")
    ngspice(folder, "model", [
        "n1 p1 p2 0 sorfeed_card", *card,
        "v1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 p2 0 dc 0 portnum 2 z0 50",
        ".control", *sweep, "wrs2p model.s2p", ".endc",
    ])
    return read_network(folder / "model.s2p")


def run_transistors(folder, name, netlist):
    bench = [line.replace("sparam.s2p", f"{name}.s2p") for line in sweep_bench()]
    ngspice(folder, name, [*circuit(netlist), *bench])
    return read_network(folder / f"{name}.s2p", amplifier=False)


# ---- Figures ---------------------------------------------------------------

def peaking(network):
    """Rise of |S21| above its 1 GHz value, 0 for a response that only falls."""
    above = network.f >= 1e9
    gain = 20 * np.log10(np.abs(network.s[above, 1, 0]))
    return max(float(np.max(gain) - db_at(network, 2, 1, 1e9)), 0.0)


def ghz(omega):
    return omega / (2 * math.pi * 1e9)


def figures():
    folder = run_folder()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    block = amp_block(netlist)
    volts = operating_point(folder, "operating_point", netlist, block)
    amp, bare = amplifier(folder, netlist, block, volts)
    prediction = predict(amp, R_S, R_L)
    loop = prediction.loop

    # Open loop at the closed loop's operating point
    open_netlist = open_loop_netlist(netlist)
    open_volts = operating_point(folder, "open_loop_operating_point", open_netlist, block)
    shift = max(abs(open_volts[net] - volts[net]) for net in volts)
    if shift > OPEN_DC_SLACK:
        raise MeasurementError(f"the open-loop run moves the operating point by {1e3 * shift:.3g} mV")

    model = run_model(folder, prediction)
    closed = run_transistors(folder, "transistors", netlist)
    opened = run_transistors(folder, "open_loop", open_netlist)

    bw_model = bandwidth_3db(model)
    bw_transistors = bandwidth_3db(closed)
    fitted, _, fit_error = fit_poles(opened.f, opened.s[:, 1, 0], *FIT_BAND, 3)
    fit_real = [p for p in fitted if abs(p.imag) <= 1e-9 * abs(p)]
    fit_pair = [p for p in fitted if abs(p.imag) > 1e-9 * abs(p)]
    if len(fit_real) != 1 or len(fit_pair) != 2:
        raise MeasurementError(f"the open-loop fit gives no real pole and pair: {fitted}")
    fit_omega, fit_q = natural(fit_pair)
    local_omega, local_q = natural(loop.local_poles)
    pole_omega, pole_q = natural(prediction.poles)

    found = [
        ("bw_error_pct",          100 * abs(bw_model - bw_transistors) / bw_transistors),
        ("bw_model_ghz",          bw_model / 1e9),
        ("bw_transistors_ghz",    bw_transistors / 1e9),
        ("bw_predicted_ghz",      prediction.bandwidth / 1e9),
        ("bw_bare_ghz",           predict(bare, R_S, R_L).bandwidth / 1e9),
        ("peaking_model_db",      peaking(model)),
        ("s21_1ghz_model_db",     db_at(model, 2, 1, 1e9)),
        ("s21_1ghz_db",           db_at(closed, 2, 1, 1e9)),
    ]
    for f in MATCH_POINTS:
        tag = f"{f / 1e9:g}ghz"
        found += [
            (f"s11_{tag}_model_db", db_at(model, 1, 1, f)),
            (f"s11_{tag}_db",       db_at(closed, 1, 1, f)),
            (f"s22_{tag}_model_db", db_at(model, 2, 2, f)),
            (f"s22_{tag}_db",       db_at(closed, 2, 2, f)),
        ]
    found += [
        ("loop_gain",             loop.T),
        ("local_loop_gain",       loop.T_2),
        ("open_pole_input_ghz",   ghz(loop.omega_p1)),
        ("open_pole_local_ghz",   ghz(local_omega)),
        ("open_pole_local_q",     local_q),
        ("open_fit_real_ghz",     ghz(-fit_real[0].real)),
        ("open_fit_pair_ghz",     ghz(fit_omega)),
        ("open_fit_pair_q",       fit_q),
        ("open_fit_error_pct",    100 * fit_error),
        ("open_bw_model_ghz",     prediction.open_loop_bandwidth / 1e9),
        ("open_bw_transistors_ghz", bandwidth_3db(opened) / 1e9),
        ("open_dc_shift_mv",      1e3 * shift),
        ("pole_ghz",              ghz(pole_omega)),
        ("pole_q",                pole_q),
    ]
    return found


if __name__ == "__main__":
    sys.exit(report("model", figures))
