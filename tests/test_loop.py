# ----------------------------------------------------------------------------
# test_loop.py    Loop gain, margins and netlist breaks
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from sorfeed import MeasurementError
from sorfeed.loop import break_pin, crossings, dc_phase, insert_lines, loop_gain, phase_margin

FREQ = np.geomspace(1e3, 1e11, 1601)


def two_pole(gain, first, second):
    s = 1j * FREQ
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain, first, second):
    # |T| = 1 solved on the two-pole magnitude, then 180 less the lag there
    grid = np.geomspace(1, 1e12, 200001)
    magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
    at = grid[np.argmin(abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(at / first) + np.arctan(at / second))


# ---- Margins ---------------------------------------------------------------

@pytest.mark.parametrize("gain, first, second", [(100, 1e6, 1e8), (1000, 1e5, 2e7), (30, 1e7, 1e9)])
def test_two_pole_margin(gain, first, second):
    expected = analytic_margin(gain, first, second)
    assert phase_margin(FREQ, two_pole(gain, first, second)) == pytest.approx(expected, abs=0.5)


def test_margin_tells_well_from_badly_damped():
    # a factor of 2 in the second pole moves the margin by more than 10 degrees
    wide = phase_margin(FREQ, two_pole(100, 1e6, 2e8))
    narrow = phase_margin(FREQ, two_pole(100, 1e6, 1e8))
    assert wide - narrow > 10


def test_least_margin_of_several_crossings():
    # a resonant peak makes three crossings, and the worst one must be taken
    s = 1j * FREQ
    resonant = (2e9) ** 2 / (s ** 2 + 2 * 0.05 * 2e9 * s + (2e9) ** 2)
    gain = 0.4 * resonant / (1 + s / 1e10)
    assert len(crossings(FREQ, gain)) >= 2
    margin = phase_margin(FREQ, gain)
    assert margin < 30


def test_no_crossing_gives_180():
    assert phase_margin(FREQ, two_pole(0.5, 1e6, 1e8)) == 180.0


def test_open_loop_rhp_pole_margin_is_nyquist_distance():
    # T = -K/(1 - s/p) / (1 + s/q): starts at -180, crosses near K p at a lag
    # of about 90 + atan(f/q), so the distance from -1 is 90 - atan(f/q)
    s = 1j * FREQ
    gain = -2000 / (1 - s / 5e4) / (1 + s / 4e8)
    at = crossings(FREQ, gain)[0]
    expected = 90 - np.degrees(np.arctan(at / 4e8))
    assert phase_margin(FREQ, gain) == pytest.approx(expected, abs=1.0)
    # at 1 kHz the right-half-plane pole adds atan(1e3/5e4) to -180
    assert dc_phase(FREQ, gain) == pytest.approx(-180 + np.degrees(np.arctan(1e3 / 5e4)), abs=0.05)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_bad_input_refused(bad):
    freq, gain = FREQ.copy(), two_pole(100, 1e6, 1e8)
    if bad == "nan":
        gain[10] = np.nan
    elif bad == "short":
        freq, gain = freq[:2], gain[:2]
    else:
        freq = freq[::-1]
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain)


# ---- Double injection ------------------------------------------------------

def test_double_injection_recovers_loaded_loop():
    # forward side Zx, return side a source -A*v behind Zy; T = A*Zx/(Zx+Zy)
    s = 1j * FREQ
    zx = 1000 / (1 + s * 1000 * 1e-12)
    zy = 200 + 0 * s
    a = 100 / (1 + s / 1e8)
    voltage_ratio = a + zy / zx
    current_ratio = (1 + a) * zx / zy
    expected = a * zx / (zx + zy)
    assert np.allclose(loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)


def test_double_injection_length_mismatch():
    with pytest.raises(MeasurementError):
        loop_gain(np.ones(3), np.ones(4))


# ---- Netlist break ---------------------------------------------------------

NETLIST = """\
.subckt other a b
xrf1 a b gnd rppd w=2u l=1u
.ends other
.subckt sorfeed_amp vcca in out e2 n1 gnd
xq1 q1c in e1 gnd npn13G2 Nx=6
xrf1 in f1 gnd rppd w=2u l=1.2u
.ends sorfeed_amp
"""


def test_break_pin_cuts_only_the_named_subcircuit():
    text, node, cut = break_pin(NETLIST, "sorfeed_amp", "xrf1", 1)
    assert (node, cut) == ("in", "in_loopcut")
    assert "xrf1 in_loopcut f1 gnd rppd w=2u l=1.2u" in text
    assert "xrf1 a b gnd rppd w=2u l=1u" in text
    assert "xq1 q1c in e1 gnd npn13G2 Nx=6" in text


@pytest.mark.parametrize("subckt, instance, pin", [("sorfeed_amp", "xrf9", 1), ("nothing", "xrf1", 1), ("sorfeed_amp", "xrf1", 4)])
def test_break_pin_refuses_what_is_not_there(subckt, instance, pin):
    with pytest.raises(MeasurementError):
        break_pin(NETLIST, subckt, instance, pin)


def test_insert_lines_lands_inside_the_subcircuit():
    text = insert_lines(NETLIST, "sorfeed_amp", ["vloopinj in in_loopcut dc 0"])
    body = text.split(".subckt sorfeed_amp")[1].split(".ends sorfeed_amp")[0]
    assert "vloopinj in in_loopcut dc 0" in body


# ---- Known loop in ngspice ---------------------------------------------------

KNOWN = """\
* known loop
.subckt loop x gnd
* forward: gm into R1 C1, then a second pole, then a source behind 200 ohm
rx    x     gnd   1k
g1    gnd   b     x    gnd  10m
r1    b     gnd   10k
c1    b     gnd   15.9p
e2    c     gnd   b    gnd  -1
r2    c     d     1k
c2    d     gnd   0.159p
e3    y     gnd   d    gnd  1
ry    y     yout  200
xret  yout  x     gnd  link
.ends loop
.subckt link p q gnd
rlink p q 1e-3
.ends link
xloop x 0 loop
.control
ac dec 40 1k 10g
wrdata {data} v(xloop.{cut}) v.xloop.xret.vloopinj#branch
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_known_loop_through_ngspice(tmp_path):
    from sorfeed.wrdata import read_wrdata

    # The loop is cut inside the link, at the pin that returns the signal.
    netlist, node, cut = break_pin(KNOWN, "link", "rlink", 2)
    results = {}
    for run, (voltage, current) in {"voltage": (1, 0), "current": (0, 1)}.items():
        text = insert_lines(netlist, "link", [f"vloopinj {node} {cut} dc 0 ac {voltage}", f"iloopinj 0 {node} dc 0 ac {current}"])
        text = text.replace("v(xloop.{cut})", f"v(xloop.xret.{cut})").replace("{data}", f"{run}.dat")
        (tmp_path / f"{run}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout[-2000:]
        table = read_wrdata(tmp_path / f"{run}.dat")
        results[run] = (table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5])

    freq, returned, _ = results["voltage"]
    _, _, into_return = results["current"]
    gain = loop_gain(-returned / (returned + 1), into_return / (1 - into_return))

    # gm R1 = 100, poles at 1 MHz and 1 GHz, and rx/(rx + ry) = 1/1.2 loading
    s = 2j * np.pi * freq
    expected = 100 / 1.2 / ((1 + s / (1 / (10e3 * 15.9e-12))) * (1 + s / (1 / (1e3 * 0.159e-12))))
    assert np.allclose(abs(gain), abs(expected), rtol=0.02)
    assert phase_margin(freq, gain) == pytest.approx(phase_margin(freq, expected), abs=1.0)
