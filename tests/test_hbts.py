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
    for k in range(1, 5):
        assert table[f"qout{k}"][:3] == ["xbias.oc", "xbias.line", "xbias.se"]
        assert table[f"qm{k}"][2] == "xbias.sm"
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


def test_copy_at_the_top_level_has_no_prefix():
    devices = hbts.hbts("", {"in": "in", "out": "out", "iref": "iref"})
    q2b = hbts.device(devices, "q2b")
    assert (q2b.collector, q2b.base, q2b.emitter) == ("out", "xamp.b2", "e2")
    assert q2b.current == "@q.xamp.xq2b.qnpn13g2[ie]"
    assert hbts.device(hbts.hbts("xa", {"in": "ina", "out": "outa", "iref": "irefa"}), "q1").collector_current \
        == "@q.xa.xamp.xq1.qnpn13g2[ic]"
    with pytest.raises(MeasurementError, match="0 HBTs named qh"):
        hbts.device(devices, "qh")


# ---- Saved vectors -----------------------------------------------------------

POSTS = {name: importlib.import_module(f"{name}_post") for name in hbts.DECKS}


def saved(text):
    """Vectors of the .save cards of a deck, as wrdata names them."""
    names, inside = set(), False
    for line in text.splitlines():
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


def bare(names):
    return {name[2:-1] if name.startswith("v(") else name for name in names}


def test_every_card_follows_the_circuit():
    stale = hbts.stale()
    assert not stale, f"run python3 benches/hbts.py: {', '.join(deck.name for deck in stale)} stale"


@pytest.mark.parametrize("name", hbts.DECKS)
def test_every_vector_a_post_reads_is_saved(name):
    missing = bare(POSTS[name].hbt_vectors()) - saved((BENCHES / f"{name}.sp").read_text())
    assert not missing, f"{name}.sp does not save {sorted(missing)}"


@pytest.mark.parametrize("name", ["op", "startup"])
def test_every_hbt_of_each_copy_is_read(name):
    post = POSTS[name]
    copies = [value for value in vars(post).values()
              if isinstance(value, tuple) and len(value) == 2 and isinstance(value[1], dict)]
    assert copies, f"{name}_post names no copy"
    read = bare(post.hbt_vectors())
    for copy in copies:
        for hbt in hbts.hbts(*copy):
            assert {hbt.collector, hbt.emitter, hbt.current} <= read


def test_vectors_each_once_with_nodes_in_v():
    devices = hbts.hbts("xa", {"in": "ina", "out": "outa", "iref": "irefa"})
    q1, q1d = hbts.device(devices, "q1"), hbts.device(devices, "q1d")
    # Q1's collector is Q1d's emitter, so q1c is listed once
    assert hbts.vectors([q1, q1d], ("collector", "emitter")) == [
        "v(xa.xamp.q1c)", "v(xa.xamp.e1)", "v(xa.xamp.n1)"]
    assert hbts.vectors([q1], ("current", "collector_current")) == [
        "@q.xa.xamp.xq1.qnpn13g2[ie]", "@q.xa.xamp.xq1.qnpn13g2[ic]"]


DECK = """* deck    A deck for the card writer
.include top.sp

* ---- HBT vectors -----------------------------------------------------------
* Written by python3 benches/hbts.py from the circuit files
.save
+ v(old) @q.old[ie]

.control
tran 1n 1u
.endc
.end
"""


def test_card_replaced_in_place():
    names = [f"v(node{k:02d}.inner.path)" for k in range(12)]
    text = hbts.with_card(DECK, names)
    assert text.startswith("* deck    A deck for the card writer\n.include top.sp\n\n* ---- HBT vectors ---")
    assert text.endswith("\n\n.control\ntran 1n 1u\n.endc\n.end\n")
    assert saved(text) == bare(names)
    assert all(len(line) <= hbts.WIDTH for line in text.splitlines())
    assert hbts.with_card(text, names) == text


@pytest.mark.parametrize("garble", ["no title", "two titles", "no card", "text between"])
def test_card_writer_refuses_a_garbled_deck(garble):
    text = DECK
    if garble == "no title":
        text = text.replace("* ---- HBT vectors", "* ---- Other vectors")
    elif garble == "two titles":
        text = text + text
    elif garble == "no card":
        text = text.split(".save")[0]
    else:
        text = text.replace(".save", "r1 a b 1k\n.save")
    with pytest.raises(MeasurementError):
        hbts.with_card(text, ["v(a)"])
    with pytest.raises(MeasurementError, match="at least one vector"):
        hbts.with_card(DECK, [])


def test_saved_reader_sees_a_missing_node():
    text = (BENCHES / "startup.sp").read_text()
    assert "xa.xbias.se" in saved(text)
    assert "xa.xbias.nothing" not in saved(text)


def test_stale_card_found_and_mended(tmp_path):
    (tmp_path / "benches").mkdir()
    for name in hbts.DECKS:
        (tmp_path / "benches" / f"{name}.sp").write_text((BENCHES / f"{name}.sp").read_text())
    deck = tmp_path / "benches" / "op.sp"
    fresh = deck.read_text()
    deck.write_text(fresh.replace("v(xa.xbias.xc)", "v(xa.xbias.hc)"))
    assert hbts.stale(tmp_path) == {deck: fresh}
