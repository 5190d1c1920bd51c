# ----------------------------------------------------------------------------
# test_loop.py    Loop gain, margins and netlist breaks
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from sorfeed import MeasurementError
from sorfeed.loop import (
    check_feedback_sign,
    crossings,
    gain_margin_db,
    insert_lines,
    loop_gain,
    margins,
    min_return_difference,
    phase_margin,
    value_at,
)
from sorfeed.netlist import cut_pin, find_device, read_subcircuits, subcircuit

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


def test_no_crossing_gives_no_margin():
    assert phase_margin(FREQ, two_pole(0.5, 1e6, 1e8)) is None
    found = margins(FREQ, two_pole(0.5, 1e6, 1e8))
    assert found.crossing_hz is None and found.phase_margin_deg is None


# ---- Loops that have no phase margin ---------------------------------------

def latching():
    # positive feedback: T = -100 at low frequency, and 1 + T = 0 has a root
    # in the right half plane, so the loop latches
    return -two_pole(100, 1e6, 1e8)


def open_loop_rhp_pole():
    # T = -K/(1 - s/p) / (1 + s/q) is closed-loop stable (one counter-clockwise
    # encirclement of -1 for its one right-half-plane pole), yet it starts
    # at -180 degrees, where a margin read at the crossing means nothing
    s = 1j * FREQ
    return -2000 / (1 - s / 5e4) / (1 + s / 4e8)


@pytest.mark.parametrize("loop", [latching, open_loop_rhp_pole])
def test_loop_without_margin_raises(loop):
    gain = loop()
    assert crossings(FREQ, gain)
    with pytest.raises(MeasurementError, match="not a negative-feedback loop"):
        check_feedback_sign(FREQ, gain)
    with pytest.raises(MeasurementError, match="not a negative-feedback loop"):
        phase_margin(FREQ, gain)
    with pytest.raises(MeasurementError, match="not a negative-feedback loop"):
        margins(FREQ, gain)


def test_small_loop_of_any_phase_passes_the_sign_check():
    # |T| below 1 at 1 kHz: its phase there is no verdict
    check_feedback_sign(FREQ, np.full(FREQ.size, -0.5 + 0j))
    check_feedback_sign(FREQ, -two_pole(0.9, 1e6, 1e8))


def test_sign_check_at_the_edge_of_90_degrees():
    s = 1j * FREQ
    # an integrator's -90 degrees passes, a lag of 100 degrees at 1 kHz fails
    check_feedback_sign(FREQ, 1e6 / s)
    with pytest.raises(MeasurementError):
        check_feedback_sign(FREQ, 1e6 / s * np.exp(-1j * np.radians(10)))


# ---- Known answers for the new figures ----------------------------------------

def three_pole(gain, pole=1e7):
    return gain / (1 + 1j * FREQ / pole) ** 3


@pytest.mark.parametrize("gain, expected", [(4, 6.0206), (2, 12.0412), (16, -6.0206)])
def test_three_pole_gain_margin(gain, expected):
    # phase -180 where each pole lags 60 degrees, f = sqrt(3) p, |T| = K/8
    assert gain_margin_db(FREQ, three_pole(gain)) == pytest.approx(expected, abs=0.02)


def test_three_pole_phase_margin():
    x = np.sqrt(4 ** (2 / 3) - 1)
    assert phase_margin(FREQ, three_pole(4)) == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.2)


def test_three_pole_return_difference_against_dense_grid():
    dense = np.geomspace(1e3, 1e11, 2_000_001)
    expected = np.min(np.abs(1 + 4 / (1 + 1j * dense / 1e7) ** 3))
    assert min_return_difference(FREQ, three_pole(4)) == pytest.approx(expected, abs=2e-3)
    assert min_return_difference(FREQ, three_pole(8)) < 0.05


@pytest.mark.parametrize("level, least, margin", [(0.5, 0.5, 6.0206), (0.25, 0.75, 12.0412)])
def test_delay_loop(level, least, margin):
    # T = K exp(-j f/f0) circles the origin at radius K, no unity crossing
    gain = level * np.exp(-1j * FREQ / 1e8)
    found = margins(FREQ, gain)
    assert found.min_return_difference == pytest.approx(least, abs=1e-3)
    assert found.gain_margin_db == pytest.approx(margin, abs=0.01)
    assert found.crossing_hz is None and found.phase_margin_deg is None


@pytest.mark.parametrize("level, least, margin", [(0.5, 1.5, None), (-0.5, 0.5, 6.0206)])
def test_constant_loop_sign(level, least, margin):
    gain = np.full(FREQ.size, level + 0j)
    assert min_return_difference(FREQ, gain) == pytest.approx(least, abs=1e-12)
    if margin is None:
        assert gain_margin_db(FREQ, gain) is None
    else:
        assert gain_margin_db(FREQ, gain) == pytest.approx(margin, abs=1e-3)


def test_figures_of_a_two_pole_loop():
    found = margins(FREQ, two_pole(100, 1e6, 1e8))
    assert found.gain_low == pytest.approx(100, rel=1e-3)
    assert found.phase_low_deg == pytest.approx(-np.degrees(np.arctan(1e-3)), abs=0.01)
    assert found.crossing_hz == pytest.approx(7.86e7, rel=0.02)
    # two poles never reach -180 degrees
    assert found.gain_margin_db is None


def test_value_at_outside_sweep():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        value_at(FREQ[10:], two_pole(100, 1e6, 1e8)[10:], 1e3)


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


# ---- Injection sources -----------------------------------------------------

NETLIST = """\
.subckt other a b
xrf1 a b gnd rppd w=2u l=1u
.ends other
.subckt sorfeed_amp vcca in out e2 n1 gnd
xq1 q1c in e1 gnd npn13G2 Nx=6
xrf1 in f1 gnd rppd w=2u l=1.2u
.ends sorfeed_amp
"""


def test_insert_lines_lands_inside_the_subcircuit():
    text = insert_lines(NETLIST, "sorfeed_amp", ["vloopinj in in_loopcut dc 0"])
    body = text.split(".subckt sorfeed_amp")[1].split(".ends sorfeed_amp")[0]
    assert "vloopinj in in_loopcut dc 0" in body


def test_insert_lines_refuses_a_missing_subcircuit():
    with pytest.raises(MeasurementError):
        insert_lines(NETLIST, "sorfeed_bias", ["vloopinj in in_loopcut dc 0"])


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
xlink p q gnd ohm
.ends link
.subckt ohm a b g
r1 a b 1e-3
.ends ohm
xloop x 0 loop
.control
ac dec 40 1k 10g
wrdata {data} v(xloop.{cut}) v.xloop.xret.vloopinj#branch
.endc
.end
"""


def test_known_loop_through_ngspice(tmp_path):
    from sorfeed.wrdata import read_wrdata

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # The loop is cut inside the link, at the pin that returns the signal.
    device = find_device(subcircuit(read_subcircuits(KNOWN), "link"), "ohm", ("q", "p"), ordered=False)
    netlist, cut = cut_pin(KNOWN, device, "q")
    node = "q"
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
