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

TRANSISTORS = {
    # name   instance in the amplifier block
    "Q1":  "xq1",
    "Q2a": "xq2a",
    "Q2b": "xq2b",
}

RESISTORS = {
    # name    model   nets on the pins
    "R_e1": ("rsil", ("e1", "gnd")),
    "R_e2": ("rsil", ("e2", "gnd")),
    "R_c1": ("rppd", ("vcca", "n1")),
    "R_f1": ("rppd", ("in", "f1")),
    "R_f2": ("rppd", ("f2", "n1")),
    "R_cc": ("rppd", ("vcca", "out")),
    "R_B":  ("rppd", ("vbias", "in")),
    "R_2a": ("rppd", ("b2", "e2")),
}

CAPACITORS = {
    "C_pk": ("cap_cmim", ("e1", "gnd")),
}

# Nets whose wiring capacitance each node of the equations carries. Q1's
# collector follows n1 through the diode Q1d.
NODES = {
    "C_in":  ["in"],
    "C_n1":  ["n1", "q1c"],
    "C_b2":  ["b2"],
    "C_out": ["out"],
}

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
    """Rf1 and Cf1 returned to ground at both ends: the branch at IN goes to
    ground instead of e2, and a copy hangs from e2 to ground."""
    block = amp_block(netlist)
    rf1 = find_device(block, "rppd", ("in", "f1"), ordered=False)
    plates = [x for x in block.instances if x.model == "cap_cmim" and sorted(x.pins[:2]) == ["e2", "f1"]]
    if not plates:
        raise MeasurementError("no Cf1 plate between f1 and e2")
    lines = netlist.split("\n")
    copies = []
    for plate in plates:
        words = instance_words(plate)
        lines[plate.first:plate.last + 1] = [" ".join("gnd" if w == "e2" else w for w in words)] + [""] * (plate.last - plate.first)
        copies.append(" ".join([words[0] + "_open"] + ["f1_open" if w == "f1" else w for w in words[1:]]))
    words = instance_words(rf1)
    copies.append(" ".join([words[0] + "_open"] + [{"f1": "f1_open", "in": "gnd"}.get(w, w) for w in words[1:]]))
    end = next(k for k, line in enumerate(lines) if line.lower().split()[:2] == [".ends", BLOCK])
    lines[end:end] = copies
    return "\n".join(lines)


# ---- Inputs of the equations -----------------------------------------------

def operating_point(folder, netlist, block):
    nets = sorted({pin for name in TRANSISTORS.values() for pin in device(block, name).pins[:3]})
    vectors = {net: net_vector(net, block) for net in nets}
    bench = sweep_bench()
    bench = [line for line in bench[:bench.index(".control")] if not line.lower().startswith(("v1 ", "v2 "))]
    stdout = ngspice(folder, "operating_point", [
        *circuit(netlist), *bench,
        "rport1 p1 0 50", "rport2 p2 0 50",
        ".control", "op", *(f"print {vector}" for vector in vectors.values()), ".endc",
    ])
    values = printed(stdout, [vector.lower() for vector in vectors.values()])
    return {net: values[vector.lower()] for net, vector in vectors.items()}


def device(block, name):
    for instance in block.instances:
        if instance.name == name and instance.model == HBT:
            return instance
    raise MeasurementError(f"no {HBT} {name} in {block.name}")


def transistors(folder, block, volts):
    """Y-parameters of a lone copy of each HBT at its operating point."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for name, instance in TRANSISTORS.items():
        hbt = device(block, instance)
        nx = hbt.params.get("nx", "1")
        collector, base, emitter = (volts[net] for net in hbt.pins[:3])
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


def capacitors(folder, block):
    """Each capacitor of the equations alone, from its susceptance at LOW_FREQ."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    for k, (name, (model, nets)) in enumerate(CAPACITORS.items()):
        words = instance_words(find_device(block, model, nets, ordered=False))
        lines += [" ".join([f"xprobe{k}", f"a{k}", "0", *words[3:]]), f"vprobe{k} a{k} 0 dc 0 ac 1"]
    currents = [f"i(vprobe{k})" for k in range(len(CAPACITORS))]
    lines += [".control", f"ac lin 1 {LOW_FREQ:g} {LOW_FREQ:g}", "wrdata capacitors.dat " + " ".join(currents), ".endc"]
    ngspice(folder, "capacitors", lines)
    table = np.loadtxt(folder / "capacitors.dat", ndmin=2)
    if table.shape != (1, 3 * len(currents)):
        raise MeasurementError(f"capacitors.dat holds {table.shape}, expected one row of {3 * len(currents)}")
    omega = 2 * math.pi * LOW_FREQ
    return {name: -table[0, 3 * k + 2] / omega for k, name in enumerate(CAPACITORS)}


def amplifier(folder, netlist):
    block = amp_block(netlist)
    volts = operating_point(folder, netlist, block)
    devices = transistors(folder, block, volts)
    wiring = node_capacitances(netlist, BLOCK, NODES)
    data = {name: asdict(value) for name, value in devices.items()}
    data.update(resistors(folder, block))
    data.update(capacitors(folder, block))
    data.update(wiring)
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
    amp, bare = amplifier(folder, netlist)
    prediction = predict(amp, R_S, R_L)
    loop = prediction.loop

    model = run_model(folder, prediction)
    closed = run_transistors(folder, "transistors", netlist)
    opened = run_transistors(folder, "open_loop", open_loop_netlist(netlist))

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
        ("pole_ghz",              ghz(pole_omega)),
        ("pole_q",                pole_q),
    ]
    return found


if __name__ == "__main__":
    sys.exit(report("model", figures))
