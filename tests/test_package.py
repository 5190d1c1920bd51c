# ----------------------------------------------------------------------------
# test_package.py    Chip-ground rename, lead checks and the package bench
# ----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError, swing
from sorfeed.netlist import grounded_elements, read_subcircuits, rename_net, subcircuit
from sorfeed.operating import ground_return

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "extracted_sorfeed.spice").read_text()
SCHEMATIC = "\n".join((ROOT / "circuits" / name).read_text() for name in ("sorfeed_amp.sp", "sorfeed_bias.sp"))

spec = importlib.util.spec_from_file_location("package_bench", ROOT / "benches" / "package.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

WORD = re.compile(r"(?<![\w!#$.:/\[\]<>])gnd(?![\w!#$.:/\[\]<>])", re.IGNORECASE)


# ---- Whole-word rename -----------------------------------------------------

def test_rename_changes_every_whole_word_and_nothing_else():
    text = "\n".join([
        ".subckt t a gnd vgnd gnd2",
        "r1 a gnd 1k",
        "r2 a GND 1k",
        "c1 gnd2 vgnd 1f",
        "x1 a x1_gnd x1.gnd gnd_a agnd gnd! sub",
        "v1 a gnd dc 0",
        "+ ac 1",
        "r3 a (gnd) 1k",
        ".ends",
    ])
    renamed, count = rename_net(text, "gnd", "chip_ground")
    assert count == 5
    assert renamed.split("\n") == [
        ".subckt t a chip_ground vgnd gnd2",
        "r1 a chip_ground 1k",
        "r2 a chip_ground 1k",
        "c1 gnd2 vgnd 1f",
        "x1 a x1_gnd x1.gnd gnd_a agnd gnd! sub",
        "v1 a chip_ground dc 0",
        "+ ac 1",
        "r3 a (chip_ground) 1k",
        ".ends",
    ]


def test_rename_in_both_cell_netlists():
    for text in (SCHEMATIC, EXTRACTED):
        whole = len(WORD.findall(text))
        renamed, count = rename_net(text, "gnd", "chip_ground")
        assert count == whole > 20
        assert not WORD.search(renamed)
        # every line keeps its other words
        for before, after in zip(text.split("\n"), renamed.split("\n")):
            assert WORD.sub("chip_ground", before) == after


def test_rename_refuses_a_name_already_taken_and_odd_names():
    with pytest.raises(MeasurementError, match="already holds"):
        rename_net("r1 a gnd 1k\nr2 a chip_ground 1k\n", "gnd", "chip_ground")
    with pytest.raises(MeasurementError, match="plain names"):
        rename_net("r1 a gnd 1k\n", "gnd", "chip ground")


# ---- Elements left on a global ground --------------------------------------

def test_grounded_elements_of_each_kind():
    text = "\n".join([
        "r0 top 0 1k",
        ".subckt t a b",
        "r1 a 0 1k",
        "c1 a b 1f",
        "c2 b gnd 1f",
        "q1 a b 0 npn13g2",
        "x1 a b 0 rppd w=1u l=2u",
        "x2 a b c rppd w=0 l=2u",
        "m1 a b c 0 nmos w=1u",
        "r2 a b 0",
        "rfloat0 net_4 0 1e15",
        "rfloat1 net_5 0 2t",
        "rsubstrate untied_substrate 0 1m",
        "rtie a 0 1meg",
        ".ends",
    ])
    # r0 sits outside every subcircuit, r2's 0 is its value, and the two
    # teraohm leaks of floating metal carry nothing
    assert grounded_elements(text) == ["r1", "c2", "q1", "x1", "m1", "rsubstrate", "rtie"]


def test_no_element_left_after_the_rename():
    assert grounded_elements(SCHEMATIC)
    assert grounded_elements(rename_net(SCHEMATIC, "gnd", "chip_ground")[0]) == []


# ---- Ground return ---------------------------------------------------------

def test_ground_return_of_a_balanced_chip():
    assert ground_return(18.26e-3, 18.25e-3) == pytest.approx(18.25 / 18.26, rel=1e-12)


@pytest.mark.parametrize("supplied, returned", [(18e-3, 0.0), (18e-3, 9e-3), (18e-3, 36e-3), (18e-3, -18e-3)])
def test_ground_return_refuses_a_lead_that_carries_too_little_or_too_much(supplied, returned):
    with pytest.raises(MeasurementError, match="not on its lead"):
        ground_return(supplied, returned)


@pytest.mark.parametrize("supplied, returned", [(0.0, 0.0), (-18e-3, -18e-3), (float("nan"), 18e-3)])
def test_ground_return_refuses_no_supply(supplied, returned):
    with pytest.raises(MeasurementError):
        ground_return(supplied, returned)


# ---- Ringing ---------------------------------------------------------------

def test_swing_of_a_sine_in_a_window():
    t = np.linspace(0, 600e-12, 6001)
    v = 0.1 + 0.35 * np.sin(2 * np.pi * 20e9 * t) * (t > 300e-12)
    assert swing(t, v, 450e-12, 600e-12) == pytest.approx(0.7, rel=1e-3)
    assert swing(t, v, 100e-12, 290e-12) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(450e-12, 700e-12), (500e-12, 450e-12)])
def test_swing_refuses_a_window_off_the_trace(start, stop):
    t = np.linspace(0, 600e-12, 601)
    with pytest.raises(MeasurementError):
        swing(t, np.zeros(t.size), start, stop)


# ---- Package bench ---------------------------------------------------------

@pytest.mark.parametrize("cells", [SCHEMATIC, EXTRACTED], ids=["schematic", "extracted"])
def test_chip_netlist_moves_every_ground(cells):
    netlist = bench.chip_netlist(cells)
    cells = read_subcircuits(netlist)
    for name in ("sorfeed", "sorfeed_amp", "sorfeed_bias"):
        assert "chip_ground" in subcircuit(cells, name).ports
        assert "gnd" not in subcircuit(cells, name).ports
    assert not WORD.search(netlist)


def test_chip_netlist_takes_a_top_held_by_the_cells():
    top = (ROOT / "circuits" / "sorfeed.sp").read_text()
    netlist = bench.chip_netlist(SCHEMATIC + "\n" + top)
    assert netlist.lower().count(".subckt sorfeed ") == 1


@pytest.mark.parametrize("garble", ["no_gnd", "left_on_zero", "no_block"])
def test_chip_netlist_refuses_a_failed_rename(garble):
    if garble == "no_gnd":
        text = WORD.sub("vss", SCHEMATIC)
    elif garble == "left_on_zero":
        text = SCHEMATIC.replace("xre1  e1   gnd  gnd  rsil", "xre1  e1   0    0    rsil")
    else:
        text = (ROOT / "circuits" / "sorfeed_amp.sp").read_text()
    with pytest.raises(MeasurementError):
        bench.chip_netlist(text)


def write_leads(path, vcc, gnd):
    t = np.linspace(0, 100e-12, 101)
    rows = np.column_stack([t, np.full(t.size, vcc), np.full(t.size, gnd)])
    lines = ["time i(lvcc) i(lgnd)"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_lead_currents_add_the_reference(tmp_path):
    write_leads(tmp_path / "leads.dat", 18.06e-3, 18.26e-3)
    supplied, returned = bench.lead_currents(tmp_path / "leads.dat")
    assert supplied == pytest.approx(18.26e-3, rel=1e-9)
    assert returned == pytest.approx(18.26e-3, rel=1e-9)


def test_lead_currents_of_an_idle_ground_lead_fail(tmp_path):
    write_leads(tmp_path / "leads.dat", 18.06e-3, 1e-11)
    with pytest.raises(MeasurementError, match="not on its lead"):
        ground_return(*bench.lead_currents(tmp_path / "leads.dat"))


@pytest.mark.parametrize("garble, message", [("no_ground_lead", "i\\(lgnd\\)"), ("short_run", "fewer than 2"),
                                             ("missing", "no such file")])
def test_lead_currents_refuse_a_garbled_run(tmp_path, garble, message):
    path = tmp_path / "leads.dat"
    t = np.linspace(0, 100e-12, 101)
    if garble == "no_ground_lead":
        path.write_text("time i(lvcc)\n" + "\n".join(f"{time:.6e} 1e-3" for time in t) + "\n")
    elif garble == "short_run":
        path.write_text("time i(lvcc) i(lgnd)\n0 1e-3 1e-3\n1e-12 1e-3 1e-3\n2e-12 1e-3 1e-3\n")
    with pytest.raises(MeasurementError, match=message):
        bench.lead_currents(path)


def variant(mu, overshoot=4.0):
    return {"mu": mu, "mu_ghz": 17.0, "s11_max_db": -3.0, "s21_peak": 0.5, "zt_peaking": 0.8,
            "overshoot": overshoot, "ringing_mv": 0.1, "gnd_lead": 18.26}


@pytest.mark.parametrize("first, second", [(-0.64, 0.26), (0.26, -0.64)])
def test_summary_takes_the_smaller_mu(first, second):
    found = {"a": variant(first), "b": variant(second), "c": variant(1.4), "d": variant(1.3)}
    lines = dict(bench.summary(found))
    assert lines["mu_package"] == -0.64
    assert (lines["mu_package_a"], lines["mu_package_b"]) == (first, second)


@pytest.mark.parametrize("first, second", [(1.34, 1.2), (1.2, 1.34)])
def test_summary_takes_the_channel_mu_from_its_own_variants(first, second):
    found = {"a": variant(-0.6), "b": variant(-0.2), "c": variant(first), "d": variant(second)}
    lines = dict(bench.summary(found))
    assert lines["mu_package_channel"] == 1.2
    assert lines["mu_package"] == -0.6


def test_summary_leaves_out_an_overshoot_that_was_not_measured():
    found = {"a": variant(1.2, overshoot=None), "b": variant(1.3), "c": variant(1.3), "d": variant(1.3)}
    lines = dict(bench.summary(found))
    assert "overshoot_package_a_pct" not in lines
    assert lines["overshoot_package_b_pct"] == 4.0
    assert lines["ringing_package_a_mv"] == 0.1


@pytest.mark.parametrize("found", [{}, {"a": None, "b": None}], ids=["nothing", "no_channel"])
def test_summary_of_missing_variants_fails(found):
    found = {name: variant(1.2) for name in found}
    with pytest.raises(MeasurementError):
        bench.summary(found)


# ---- The trap itself, in ngspice -------------------------------------------

TRAP = """\
* gnd as a formal pin
.subckt t a gnd
r1 a gnd 1k
.ends
vin in 0 1
xt in cg t
rcg cg 0 1k
.control
set num_threads=1
op
print v(cg)
.endc
.end
"""


def chip_ground_volts(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "trap.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "trap.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    match = re.search(r"^v\(cg\) = (\S+)", done.stdout, re.MULTILINE)
    assert match, done.stdout + done.stderr
    return float(match[1])


def test_gnd_pin_stays_on_board_ground_until_renamed(tmp_path):
    assert chip_ground_volts(tmp_path, TRAP) == 0.0
    body = TRAP.split(".subckt", 1)[1].split(".ends", 1)[0]
    renamed = TRAP.replace(body, rename_net(body, "gnd", "chip_ground")[0])
    assert chip_ground_volts(tmp_path, renamed) == pytest.approx(0.5, rel=1e-6)
