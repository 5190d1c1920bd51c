# ----------------------------------------------------------------------------
# test_netlist.py    Subcircuit reader and the loop bench's cuts by nets
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError
from sorfeed.netlist import (
    cut_pin,
    find_device,
    find_devices,
    instance_of,
    read_subcircuits,
    set_parameter,
    subcircuit,
)

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "extracted_sorfeed.spice").read_text()
SCHEMATIC = "\n".join((ROOT / "circuits" / name).read_text() for name in ("sorfeed_amp.sp", "sorfeed_bias.sp"))

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# ---- Reader ----------------------------------------------------------------

def test_reader_joins_continuations_and_skips_other_elements():
    cells = read_subcircuits(EXTRACTED)
    amp = subcircuit(cells, "sorfeed_amp")
    assert amp.ports == ("vcc", "vcca", "in", "out", "e2", "gnd", "vbias", "pd", "n1s")
    first = amp.instances[0]
    assert (first.name, first.pins, first.model) == ("x0", ("q1c", "in", "e1", "gnd"), "npn13g2")
    assert first.params == {"nx": "5", "le": "0.96u", "we": "0.12u"}
    assert (first.first, first.last) == (8, 9)
    # capacitors of the wiring are no instances
    assert all(instance.name.startswith("x") for instance in amp.instances)


def test_reader_refuses_broken_structure():
    with pytest.raises(MeasurementError, match="no .ends"):
        read_subcircuits(".subckt a x y\nxr x y gnd rppd\n")
    with pytest.raises(MeasurementError, match="defined twice"):
        read_subcircuits(".subckt a x\n.ends\n.subckt a x\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit nothing"):
        subcircuit(read_subcircuits(EXTRACTED), "nothing")


def test_parameter_set_and_replaced():
    cells = read_subcircuits(EXTRACTED)
    qref = find_device(subcircuit(cells, "sorfeed_bias"), "npn13G2", ("rc", "line", "sr"), ordered=True)
    text = set_parameter(EXTRACTED, qref, "selft", "0")
    again = find_device(subcircuit(read_subcircuits(text), "sorfeed_bias"), "npn13G2", ("rc", "line", "sr"), ordered=True)
    assert again.params == {"nx": "10", "selft": "0"}
    text = set_parameter(text, again, "SELFT", "1")
    assert "selft=1" in text and "selft=0" not in text


# ---- Devices by nets -------------------------------------------------------

@pytest.mark.parametrize("nets", [("in", "b2"), ("b2", "in")])
def test_resistor_found_with_either_end_first(nets):
    amp = subcircuit(read_subcircuits(EXTRACTED), "sorfeed_amp")
    assert find_device(amp, "rppd", nets, ordered=False).name == "x13"


def test_hbt_pins_compared_in_order():
    bias = subcircuit(read_subcircuits(EXTRACTED), "sorfeed_bias")
    assert find_device(bias, "npn13g2", ("xc", "line", "sx"), ordered=True).name == "x8"
    with pytest.raises(MeasurementError, match="no npn13g2 on sx, line, xc"):
        find_device(bias, "npn13g2", ("sx", "line", "xc"), ordered=True)


def test_every_device_on_the_nets():
    bias = subcircuit(read_subcircuits(EXTRACTED), "sorfeed_bias")
    fingers = find_devices(bias, "sg13_hv_pmos", ("vcca", "hg", "vcc"), ordered=False)
    assert [device.name for device in fingers] == [f"x{k}" for k in range(27, 35)]
    assert [device.name for device in find_devices(bias, "rsil", ("rx4", "rx"), ordered=False)] == ["x22"]
    with pytest.raises(MeasurementError, match="no sg13_hv_pmos on vcca, hg, gnd"):
        find_devices(bias, "sg13_hv_pmos", ("vcca", "hg", "gnd"), ordered=False)
    with pytest.raises(MeasurementError, match="8 devices sg13_hv_pmos on vcca, hg, vcc"):
        find_device(bias, "sg13_hv_pmos", ("vcca", "hg", "vcc"), ordered=False)


def test_missing_and_doubled_devices_fail():
    amp = subcircuit(read_subcircuits(EXTRACTED), "sorfeed_amp")
    with pytest.raises(MeasurementError, match="no rppd on in, e2 in sorfeed_amp"):
        find_device(amp, "rppd", ("in", "e2"), ordered=False)
    doubled = EXTRACTED.replace("X14 in vbias", "X22 b2 in gnd rppd w=2u l=1.2u\nX14 in vbias")
    amp = subcircuit(read_subcircuits(doubled), "sorfeed_amp")
    with pytest.raises(MeasurementError, match="2 devices rppd on in, b2 in sorfeed_amp: x13, x22"):
        find_device(amp, "rppd", ("in", "b2"), ordered=False)


def test_cut_moves_only_the_named_pin():
    amp = subcircuit(read_subcircuits(EXTRACTED), "sorfeed_amp")
    device = find_device(amp, "rppd", ("out", "n1"), ordered=False)
    text, cut = cut_pin(EXTRACTED, device, "n1")
    assert cut == "n1_loopcut"
    assert "x11 n1_loopcut out gnd rppd w=2u l=22.8u" in text.split("\n")
    assert "X4 n1 vcca gnd rsil w=4u l=44.4u" in text.split("\n")
    with pytest.raises(MeasurementError, match="0 pins on b2"):
        cut_pin(EXTRACTED, device, "b2")


def test_one_block_instance_in_the_top():
    top = subcircuit(read_subcircuits((ROOT / "circuits" / "sorfeed.sp").read_text()), "sorfeed")
    assert instance_of(top, "sorfeed_amp").name == "xamp"
    with pytest.raises(MeasurementError, match="0 instances"):
        instance_of(top, "rppd")


# ---- The loop bench's cuts -------------------------------------------------

@pytest.mark.parametrize("cells", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
@pytest.mark.parametrize("loop", bench.LOOPS, ids=[loop[0] for loop in bench.LOOPS])
def test_every_loop_cut(cells, loop):
    name, block, model, nets, at, moved = loop
    netlist, forward, back = bench.prepare(cells, *loop)
    cut = f"{at}_loopcut"
    assert (forward, back) == ((at, cut) if moved == "return" else (cut, at))
    changed = subcircuit(read_subcircuits(netlist), block)
    shifted = [instance for instance in changed.instances if cut in instance.pins]
    assert len(shifted) == (8 if name == "header" else 1)
    for instance in shifted:
        assert instance.model == model
        assert sorted(pin if pin != cut else at for pin in instance.pins[:len(nets)]) == sorted(nets)
    # every other instance keeps its line, and no device is left on the nets
    assert len(changed.instances) == len(subcircuit(read_subcircuits(cells), block).instances)
    with pytest.raises(MeasurementError, match="no "):
        find_devices(changed, model, nets, ordered=False)


def test_header_fingers_on_continued_lines_are_all_cut():
    netlist, _, _ = bench.prepare(EXTRACTED, *bench.LOOPS[-1])
    lines = netlist.split("\n")
    assert "x27 vcca hg_loopcut vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6" in lines
    assert "x30 vcca hg_loopcut vcc vcc sg13_hv_pmos w=900u l=0.45u ng=6" in lines
    assert "X26 hg ra vcc vcc sg13_hv_pmos w=10u l=1u ng=1" in lines
    assert "X36 hg pdb vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1" in lines


def test_cut_on_an_unknown_side_fails():
    name, block, model, nets, at, _ = bench.LOOPS[0]
    with pytest.raises(MeasurementError, match="sideways side"):
        bench.prepare(SCHEMATIC, name, block, model, nets, at, "sideways")


@pytest.mark.parametrize("cells", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_helper_loop_alone_runs_qref_cool(cells):
    for name, *loop in bench.LOOPS:
        netlist, _, _ = bench.prepare(cells, name, *loop)
        cells_of = read_subcircuits(netlist)
        cooled = {instance.pins[:3] for block in ("sorfeed_amp", "sorfeed_bias")
                  for instance in subcircuit(cells_of, block).instances if instance.params.get("selft") == "0"}
        assert cooled == ({("rc", "line", "sr")} if name == "helper" else set())


def test_cut_not_found_names_the_loop_nets():
    broken = EXTRACTED.replace("X14 in vbias", "X14 in vbias_moved")
    with pytest.raises(MeasurementError, match="no rppd on vbias, in in sorfeed_amp"):
        bench.prepare(broken, *bench.LOOPS[2])


def test_top_from_the_cells_when_they_hold_it():
    wired = (ROOT / "circuits" / "sorfeed_wired.sp").read_text()
    include, tops = bench.top_level(SCHEMATIC + "\n" + wired)
    assert include == "" and "sorfeed" in tops
    include, tops = bench.top_level(SCHEMATIC)
    assert include == f".include {ROOT / 'circuits' / 'sorfeed.sp'}" and "sorfeed" in tops


# ---- Least margin over the loops -----------------------------------------------

FREQ = np.geomspace(1e3, 1e11, 1601)


def two_pole(gain, second):
    s = 1j * FREQ
    return gain / ((1 + s / 1e4) * (1 + s / second))


@pytest.mark.parametrize("least", [loop[0] for loop in bench.LOOPS])
def test_least_margin_takes_every_loop(tmp_path, monkeypatch, least):
    # each loop crosses near 1 MHz; the one named least has its second pole
    # there too, so about 45 degrees, the others near 80 degrees
    gains = {name: two_pole(100, 1e6 if name == least else 5e6) for name, *_ in bench.LOOPS}
    monkeypatch.setattr(bench, "measure", lambda folder, cells, name, *loop: (FREQ, gains[name]))
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = dict(bench.figures())
    margins = {name: found[f"pm_{name}_deg"] for name, *_ in bench.LOOPS}
    assert found["pm_min_deg"] == min(margins.values()) == margins[least]
    assert 40 < margins[least] < 55 and all(value > 70 for name, value in margins.items() if name != least)


def test_a_loop_without_margin_fails_the_bench(tmp_path, monkeypatch):
    gains = {name: two_pole(100, 5e6) for name, *_ in bench.LOOPS}
    gains["header"] = -gains["header"]
    monkeypatch.setattr(bench, "measure", lambda folder, cells, name, *loop: (FREQ, gains[name]))
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="loop header"):
        bench.figures()
