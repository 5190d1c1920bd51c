# ----------------------------------------------------------------------------
# test_hbts.py    HBT table from the circuits, and the saved vectors
# ----------------------------------------------------------------------------

import importlib
import re
import sys
from pathlib import Path

import pytest

from sorfeed import MeasurementError

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import hbts  # noqa: E402

# ---- Table from the circuit files ------------------------------------------

def test_every_hbt_of_the_blocks_is_listed():
    text = "\n".join((ROOT / "circuits" / name).read_text() for name in ("sorfeed_amp.sp", "sorfeed_bias.sp"))
    written = re.findall(r"(?im)^(x\w+)\s+.*\bnpn13g2\b", text)
    assert sorted(instance.split(".")[-1] for *_, instance, _ in hbts.DEVICES) == sorted(name.lower() for name in written)


def test_sense_pair_has_its_own_emitter_nets():
    table = {name: row for name, *row in hbts.DEVICES}
    assert table["qout"][:3] == ["xbias.oc", "xbias.line", "xbias.se"]
    assert table["qm"][2] == "xbias.sm"
    assert table["qref"][2] == "xbias.sr"
    assert table["q1"][1] == "{in}"
    assert table["q2b"][:3] == ["{out}", "xamp.b2", "e2"]


def test_table_follows_a_changed_circuit(tmp_path):
    top = tmp_path / "top.sp"
    block = tmp_path / "block.sp"
    top.write_text(".subckt sorfeed vcc gnd in out\nxblk vcc in out mid gnd blk\n.ends sorfeed\n")
    block.write_text("\n".join([
        ".subckt blk vcc a y m gnd",
        "xqa  y  a  inner  gnd  npn13G2  Nx=3",
        "xqb  vcc  m",
        "+ y  gnd  npn13G2",
        "xr   inner  gnd  gnd  rppd  w=1u  l=2u",
        ".ends blk",
    ]))
    table = hbts.device_table(top, [block])
    assert table == [
        ("qa", "{out}", "{in}", "xblk.inner", "xblk.xqa", 3),
        ("qb", "{vcc}", "mid", "{out}", "xblk.xqb", 1),
    ]


def test_table_refuses_a_wrong_port_count(tmp_path):
    top = tmp_path / "top.sp"
    block = tmp_path / "block.sp"
    top.write_text(".subckt sorfeed vcc gnd\nxblk vcc gnd blk\n.ends sorfeed\n")
    block.write_text(".subckt blk vcc gnd extra\nxq vcc vcc gnd gnd npn13G2\n.ends blk\n")
    with pytest.raises(MeasurementError, match="2 nets for 3 ports"):
        hbts.device_table(top, [block])


def test_unnamed_port_refused():
    with pytest.raises(MeasurementError, match="port in"):
        hbts.hbts("xa", {"out": "outa", "iref": "irefa"})


# ---- Saved vectors -----------------------------------------------------------

def saved(deck):
    """Vectors of the .save cards of a deck, as wrdata names them."""
    names, inside = set(), False
    for line in (BENCHES / deck).read_text().splitlines():
        words = line.split()
        if not words:
            inside = False
            continue
        if words[0].lower() == ".save":
            inside, words = True, words[1:]
        elif inside and words[0] == "+":
            words = words[1:]
        else:
            inside = False
            continue
        for word in words:
            match = re.fullmatch(r"v\((.+)\)", word, re.IGNORECASE)
            names.add((match.group(1) if match else word).lower())
    return names


def needed(post):
    module = importlib.import_module(post)
    copies = [value for value in vars(module).values()
              if isinstance(value, tuple) and len(value) == 2 and isinstance(value[1], dict)]
    assert copies, f"{post} names no copy"
    vectors = set()
    for copy in copies:
        for hbt in hbts.hbts(*copy):
            vectors |= {hbt.collector, hbt.base, hbt.emitter, hbt.current}
    return {vector.lower() for vector in vectors}


@pytest.mark.parametrize("deck, post", [("op.sp", "op_post"), ("startup.sp", "startup_post")])
def test_every_vector_of_the_table_is_saved(deck, post):
    missing = needed(post) - saved(deck)
    assert not missing, f"{deck} does not save {sorted(missing)}"


def test_saved_reader_sees_a_missing_node():
    assert "xa.xbias.se" in saved("startup.sp")
    assert "xa.xbias.nothing" not in saved("startup.sp")
