# ----------------------------------------------------------------------------
# test_step.py    Step overshoot and settling, and the step post script
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError
from sorfeed.netlist import read_subcircuits, subcircuit
from sorfeed.step import step_figures

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import step_post  # noqa: E402
from named_runs import write_named  # noqa: E402

Q2B, Q1 = step_post.hbt_vectors()
TIME = np.linspace(0, 10e-6, 20001)
AT, END, WINDOW = 2e-6, 10e-6, 0.5e-6
TAU = 100e-9


def first_order(before, final):
    rise = 1 - np.exp(-np.clip(TIME - AT, 0, None) / TAU)
    return before + (final - before) * rise


def second_order(before, final, damping, natural=2 * np.pi * 5e6):
    t = np.clip(TIME - AT, 0, None)
    damped = natural * np.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * natural * t)
    rise = 1 - envelope * (np.cos(damped * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * t))
    return before + (final - before) * rise


# ---- Known answers -----------------------------------------------------------

def test_first_order_settles_into_the_band():
    # 10 to 11: the band is 1 % of 11, so exp(-t/tau) = 0.11
    found = step_figures(TIME, first_order(10.0, 11.0), AT, END, WINDOW)
    assert found.before == pytest.approx(10.0)
    assert found.final == pytest.approx(11.0)
    assert found.change == pytest.approx(1.0)
    assert found.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert found.settle_time == pytest.approx(TAU * np.log(1 / 0.11), rel=2e-3)


def test_first_order_downwards_has_no_overshoot():
    # 11 to 10: band 0.1 of a change of 1, so exp(-t/tau) = 0.1
    found = step_figures(TIME, first_order(11.0, 10.0), AT, END, WINDOW)
    assert found.change == pytest.approx(-1.0)
    assert found.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert found.settle_time == pytest.approx(TAU * np.log(10), rel=2e-3)


@pytest.mark.parametrize("damping", [0.3, 0.4, 0.6])
@pytest.mark.parametrize("before, final", [(10.0, 11.0), (11.0, 10.0)], ids=["up", "down"])
def test_second_order_overshoot(damping, before, final):
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    found = step_figures(TIME, second_order(before, final, damping), AT, END, WINDOW)
    assert found.overshoot_pct == pytest.approx(expected, abs=0.05)
    # the largest excursion either way is the change itself, just after the edge
    assert found.deviation_pct == pytest.approx(100 * 1.0 / final, abs=0.01)


def test_second_order_settles_on_its_envelope():
    # the last exit from the band lies within one half period of the envelope's
    damping, natural = 0.4, 2 * np.pi * 5e6
    found = step_figures(TIME, second_order(10.0, 11.0, damping), AT, END, WINDOW)
    half_period = np.pi / (natural * np.sqrt(1 - damping ** 2))
    bound = np.log(1 / (0.11 * np.sqrt(1 - damping ** 2))) / (damping * natural)
    assert bound - half_period <= found.settle_time <= bound


def test_disturbance_inside_the_band_has_no_overshoot():
    # a 4 % spike that returns to the same level
    value = 12.0 + 0.48 * np.exp(-np.clip(TIME - AT, 0, None) / TAU) * (TIME > AT)
    found = step_figures(TIME, value, AT, END, WINDOW)
    assert found.overshoot_pct is None
    assert found.deviation_pct == pytest.approx(4.0, abs=0.01)
    assert found.settle_time == pytest.approx(TAU * np.log(4), rel=5e-3)


@pytest.mark.parametrize("sign", [1, -1], ids=["rise", "dip"])
def test_disturbance_against_an_absolute_band(sign):
    # 20 mV on 2.2 V decaying with tau: 1 mV is left after tau ln 20
    value = 2.2 + sign * 0.02 * np.exp(-np.clip(TIME - AT, 0, None) / TAU) * (TIME > AT)
    found = step_figures(TIME, value, AT, END, WINDOW, limit=1e-3)
    assert found.deviation == pytest.approx(0.02, rel=1e-3)
    assert found.deviation_pct == pytest.approx(100 * 0.02 / 2.2, rel=1e-3)
    assert found.overshoot_pct is None
    assert found.settle_time == pytest.approx(TAU * np.log(20), rel=5e-3)
    # a band twice as wide is left one tau ln 2 sooner
    wider = step_figures(TIME, value, AT, END, WINDOW, limit=2e-3)
    assert found.settle_time - wider.settle_time == pytest.approx(TAU * np.log(2), rel=1e-2)


def test_absolute_band_judges_a_real_step():
    # 2.2 to 2.23 V: with a 1 mV band the step overshoots nothing and settles
    # when exp(-t/tau) reaches 1/30
    found = step_figures(TIME, first_order(2.2, 2.23), AT, END, WINDOW, limit=1e-3)
    assert found.change == pytest.approx(0.03)
    assert found.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert found.settle_time == pytest.approx(TAU * np.log(30), rel=5e-3)


@pytest.mark.parametrize("limit", [0.0, -1e-3, float("nan")])
def test_absolute_band_must_be_positive(limit):
    with pytest.raises(MeasurementError, match="no band"):
        step_figures(TIME, first_order(2.2, 2.23), AT, END, WINDOW, limit=limit)


def test_absolute_band_judges_the_levels_too():
    # 0.2 mV of drift ahead of the step is more than a tenth of a 1 mV band
    value = first_order(2.2, 2.23) + 2e-4 * (TIME > AT - 0.2e-6)
    with pytest.raises(MeasurementError, match="before the step"):
        step_figures(TIME, value, AT, END, WINDOW, limit=1e-3)
    # the level before is the mean over the window, 0.4 of it raised
    assert step_figures(TIME, value, AT, END, WINDOW, limit=5e-3).change == pytest.approx(0.03012, abs=1e-6)


def test_flat_waveform_settles_at_once():
    found = step_figures(TIME, np.full(TIME.size, 5.0), AT, END, WINDOW)
    assert found.settle_time == 0.0 and found.overshoot_pct is None


# ---- Refusals ------------------------------------------------------------------

def test_unsettled_before_the_step_fails():
    value = first_order(10.0, 11.0) + 0.05 * (TIME > AT - 0.2e-6)
    with pytest.raises(MeasurementError, match="before the step"):
        step_figures(TIME, value, AT, END, WINDOW)


def test_unsettled_at_the_end_fails():
    slow = 10 + (1 - np.exp(-np.clip(TIME - AT, 0, None) / 5e-6))
    with pytest.raises(MeasurementError, match="after the step"):
        step_figures(TIME, slow, AT, END, WINDOW)


@pytest.mark.parametrize("bad", ["nan", "length", "backwards", "short", "outside", "zero"])
def test_garbled_input_fails(bad):
    time, value = TIME.copy(), first_order(10.0, 11.0)
    at, end = AT, END
    if bad == "nan":
        value[100] = np.nan
    elif bad == "length":
        value = value[:-1]
    elif bad == "backwards":
        time[5000], time[5001] = time[5001], time[5000]
    elif bad == "short":
        time, value = time[:3], value[:3]
    elif bad == "outside":
        end = 20e-6
    else:
        value = np.zeros(TIME.size)
    with pytest.raises(MeasurementError):
        step_figures(time, value, at, end, WINDOW)


# ---- step_post.py ----------------------------------------------------------------

def run(folder):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def write_run(folder, current, supply=None):
    time = np.linspace(0, 35e-6, 70001)
    q1, vcca = (supply or header_synthetic)(time)
    write_named(folder / "step.dat", time, {
        Q2B: -current(time),
        Q1:  q1,
        "vcca": vcca,
    })


def synthetic(time):
    # +10 % at 10 us, back at 15 us, both second order with 25.4 % overshoot;
    # a 3 % spike at 20 us that leaves the level alone
    def response(at, damping=0.4, natural=2 * np.pi * 5e6):
        t = np.clip(time - at, 0, None)
        damped = natural * np.sqrt(1 - damping ** 2)
        envelope = np.exp(-damping * natural * t)
        return 1 - envelope * (np.cos(damped * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * t))
    spike = 0.36e-3 * np.exp(-np.clip(time - 20e-6, 0, None) / 50e-9) * (time > 20e-6)
    return 12e-3 + 1.2e-3 * (response(10e-6) - response(15e-6)) + spike


HEADER_TAU = 40e-9


def header_synthetic(time, load=1.0):
    """Q1's current and VCCA: +5 % and +18 mV at the VCC step at 20 us, and
    -6 % and -24 mV at the load step at 25 us, undone at 30 us, each decaying
    with one time constant back to its level; load scales both load steps."""
    def kick(at):
        return np.exp(-np.clip(time - at, 0, None) / HEADER_TAU) * (time > at)
    q1 = 3.45e-3 * (1 + 0.05 * kick(20e-6) - load * 0.06 * kick(25e-6) + load * 0.06 * kick(30e-6))
    vcca = 2.2 + 0.018 * kick(20e-6) - load * 0.024 * kick(25e-6) + load * 0.024 * kick(30e-6)
    return q1, vcca


def test_post_script_figures(tmp_path):
    write_run(tmp_path, synthetic)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    values = {key: float(value) for key, value in values.items()}
    assert values["step_overshoot_pct"] == pytest.approx(25.38, abs=0.1)
    assert values["step_overshoot_iref_down_pct"] == pytest.approx(25.38, abs=0.1)
    assert values["step_change_iref_up_pct"] == pytest.approx(10.0, abs=0.01)
    assert values["step_change_iref_down_pct"] == pytest.approx(-100 * 1.2 / 13.2, abs=0.01)
    # the first sample after the edge has decayed by 1 %
    assert values["step_overshoot_vcc_up_pct"] == pytest.approx(2.97, abs=0.01)
    assert values["step_settle_vcc_up_us"] == pytest.approx(0.05 * np.log(3), rel=0.01)
    assert values["i_q2b_ma"] == pytest.approx(12.0, abs=1e-6)
    assert 0 < values["step_settle_us"] < 0.2

    # the header steps: 1 % of Q1 is reached after tau ln 5 and tau ln 6, and
    # 1 mV of VCCA after tau ln 18 and tau ln 24; the largest excursion is
    # the first sample, 0.5 ns after the edge
    tau = HEADER_TAU * 1e6
    first = np.exp(-0.5e-9 / HEADER_TAU)
    assert values["i_q1_ma"] == pytest.approx(3.45, abs=1e-6)
    assert values["q1_deviation_vcc_up_pct"] == pytest.approx(5.0 * first, rel=1e-3)
    assert values["q1_deviation_load_on_pct"] == pytest.approx(6.0 * first, rel=1e-3)
    assert values["q1_change_load_on_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["q1_settle_vcc_up_us"] == pytest.approx(tau * np.log(5), rel=0.01)
    assert values["q1_settle_load_off_us"] == pytest.approx(tau * np.log(6), rel=0.01)
    assert values["vcca_deviation_vcc_up_mv"] == pytest.approx(18.0 * first, rel=1e-3)
    assert values["vcca_deviation_load_on_mv"] == pytest.approx(24.0 * first, rel=1e-3)
    assert values["vcca_change_vcc_up_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["vcca_settle_vcc_up_us"] == pytest.approx(tau * np.log(18), rel=0.01)
    assert values["vcca_settle_load_on_us"] == pytest.approx(tau * np.log(24), rel=0.01)
    assert values["header_step_settle_us"] == pytest.approx(tau * np.log(6), rel=0.01)


@pytest.mark.parametrize("load", [0.5, 2.0])
def test_header_settling_takes_the_longest_step(tmp_path, load):
    # the load steps of 3 % or 12 % settle before or after the 5 % VCC step
    write_run(tmp_path, synthetic, lambda time: header_synthetic(time, load))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.splitlines())}
    expected = HEADER_TAU * 1e6 * np.log(max(5, 6 * load))
    assert values["header_step_settle_us"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("missing", [Q1, "vcca"])
def test_post_script_refuses_a_run_without_the_header_vectors(tmp_path, missing):
    time = np.linspace(0, 35e-6, 70001)
    q1, vcca = header_synthetic(time)
    vectors = {Q2B: -synthetic(time), Q1: q1, "vcca": vcca}
    del vectors[missing]
    write_named(tmp_path / "step.dat", time, vectors)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert missing in done.stderr


@pytest.mark.parametrize("garble", ["missing", "column", "text"])
def test_post_script_refuses_bad_runs(tmp_path, garble):
    if garble == "column":
        (tmp_path / "step.dat").write_text(" time v(xa.e2)\n 0 1\n 1e-6 1\n 2e-6 1\n")
    elif garble == "text":
        write_run(tmp_path, synthetic)
        text = (tmp_path / "step.dat").read_text().split("\n")
        text[500] = " 1.0e-7 abc"
        (tmp_path / "step.dat").write_text("\n".join(text))
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# ---- The step deck's own top level -----------------------------------------------

TOP_PORTS = {"vcc": "vcc", "gnd": "0", "in": "in", "out": "out", "iref": "iref", "pd": "pd"}


def deck_instances(text):
    """The X lines of a deck's top level, read as one subcircuit."""
    return subcircuit(read_subcircuits(f".subckt deck\n{text}\n.ends deck\n"), "deck").instances


def misplaced(text):
    """Names of the top level's blocks that the deck places otherwise, or
    not at all, and of blocks that the top level lacks."""
    top = subcircuit(read_subcircuits((ROOT / "circuits" / "sorfeed.sp").read_text()), "sorfeed")
    assert set(top.ports) == set(TOP_PORTS)
    placed = {instance.name: instance for instance in deck_instances(text)
              if instance.model.startswith("sorfeed")}
    wrong = [block.name for block in top.instances
             if block.name not in placed or placed[block.name].model != block.model
             or placed[block.name].pins != tuple(TOP_PORTS.get(pin, pin) for pin in block.pins)]
    return wrong + sorted(set(placed) - {block.name for block in top.instances})


STEP_DECK = (ROOT / "benches" / "step.sp").read_text()


def test_step_deck_places_the_blocks_as_the_top_level():
    assert misplaced(STEP_DECK) == []
    # the post reads the top's ports on the nets that the deck gives them
    assert step_post.COPY[1] == {port: TOP_PORTS[port] for port in step_post.COPY[1]}


@pytest.mark.parametrize("change, wrong", [
    (("xbias  vcc   vcca  0     vbias e2", "xbias  vcc   vcca  0     e2    vbias"), ["xbias"]),
    (("xamp   vcc", "xamp2  vcc"), ["xamp", "xamp2"]),
    (("n1s   sorfeed_amp", "n1    sorfeed_amp"), ["xamp"]),
])
def test_a_misplaced_block_is_seen(change, wrong):
    assert change[0] in STEP_DECK
    assert misplaced(STEP_DECK.replace(*change)) == wrong
