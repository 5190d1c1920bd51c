# ----------------------------------------------------------------------------
# test_poles.py    Pole, zero and gain equations against hand answers
# ----------------------------------------------------------------------------
# Equation numbers are those of the National Taiwan University report on HBT
# IF integrated circuits, year 1, sections 3 and 4.

import functools
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError, worst_case
from sorfeed.poles import (
    amplifier_from,
    bandwidth,
    closed_loop_poles,
    denominator,
    dominant_pair,
    effective_transconductance,
    fit_poles,
    matching_pair,
    node_capacitances,
    open_loop,
    predict,
    read_amplifier,
    two_pole_form,
)

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_poles_cases  # noqa: E402

GHZ = 2 * math.pi * 1e9    # rad/s in one GHz

RELATIVE = 1e-6


def case_table(name):
    """A case file's amplifier table without its comment."""
    data = json.loads((CASES / name).read_text())
    del data["comment"]
    return data


@pytest.fixture(scope="module")
def table():
    return case_table("poles_amplifier.json")


@pytest.fixture(scope="module")
def amp(table):
    return amplifier_from(table)


@functools.lru_cache(maxsize=None)
def predicted(amp, R_s, R_L):
    return predict(amp, R_s, R_L)


def par(*resistances):
    return 1 / sum(1 / r for r in resistances)


def pair_of(omega0, zeta):
    imag = omega0 * math.sqrt(1 - zeta ** 2)
    return complex(-zeta * omega0, imag), complex(-zeta * omega0, -imag)


def drop_frequency(real_poles=(), pairs=(), real_zeros=(), zero_pairs=(), reference=1e9, drop_db=3.0):
    """First frequency above reference where |H| is drop_db below |H(reference)|.

    |H|^2 is written as a ratio of polynomials in u = (omega / GHZ)^2 and the
    level is solved for exactly. Real roots are given by their magnitude in
    rad/s, pairs as (omega0 in rad/s, zeta).
    """
    def pair_factor(omega0, zeta):
        w = omega0 / GHZ
        return [1 / w ** 4, (4 * zeta ** 2 - 2) / w ** 2, 1]

    den, num = np.array([1.0]), np.array([1.0])
    for a in real_poles:
        den = np.polymul(den, [(GHZ / a) ** 2, 1])
    for omega0, zeta in pairs:
        den = np.polymul(den, pair_factor(omega0, zeta))
    for b in real_zeros:
        num = np.polymul(num, [(GHZ / b) ** 2, 1])
    for omega0, zeta in zero_pairs:
        num = np.polymul(num, pair_factor(omega0, zeta))

    u_ref = (reference / 1e9) ** 2
    level = np.polysub(np.polyval(den, u_ref) * 10 ** (drop_db / 10) * num, np.polyval(num, u_ref) * den)
    found = [r.real for r in np.roots(level) if abs(r.imag) <= 1e-9 * abs(r) and r.real > u_ref]
    return math.sqrt(min(found)) * 1e9


def relative(new, old):
    return abs(new - old) / abs(old)


# ---- Closed-loop poles, equation (11) --------------------------------------

# (omega_p1, omega_p2, T, P1 and P2 solved by hand in units of GHZ)
CLOSED_LOOP = [
    (10, 40, 3.0, [complex(-25, math.sqrt(975)), complex(-25, -math.sqrt(975))]),
    (10, 40, 0.5, [-20, -30]),
    (10, 40, 0.0, [-10, -40]),
]


@pytest.mark.parametrize("first, second, loop_gain, expected", CLOSED_LOOP)
def test_closed_loop_poles(first, second, loop_gain, expected):
    found = closed_loop_poles(first * GHZ, second * GHZ, loop_gain)
    found = sorted((p / GHZ for p in found), key=lambda p: (p.real, p.imag))
    expected = sorted((complex(p) for p in expected), key=lambda p: (p.real, p.imag))
    for p, q in zip(found, expected):
        assert abs(p - q) <= RELATIVE * abs(q)

    # Sum and product of the roots of s^2 + (wp1 + wp2) s + (1 + T) wp1 wp2
    assert sum(found) == pytest.approx(-(first + second), rel=RELATIVE)
    assert found[0] * found[1] == pytest.approx((1 + loop_gain) * first * second, rel=RELATIVE)


def test_open_loop_poles_come_back_without_loop_gain():
    found = sorted(p.real for p in closed_loop_poles(10 * GHZ, 40 * GHZ, 0.0))
    assert found == pytest.approx([-40 * GHZ, -10 * GHZ], rel=RELATIVE)


# ---- Bandwidth of a second-order low-pass ----------------------------------
# The closed poles at T = 3 above: omega0 = sqrt(4 * 10 * 40) = 40 GHZ and
# zeta = 50 / (2 * 40) = 0.625.

OMEGA0 = 40 * GHZ
ZETA   = 0.625


def half_power(f0, zeta):
    x = 1 - 2 * zeta ** 2
    return f0 * math.sqrt(x + math.sqrt(x ** 2 + 1))


@pytest.mark.xfail(strict=True, reason=(
    "bandwidth() takes the point 3.000 dB down, as measure.bandwidth_3db does, "
    "while this closed form is the half-power point (3.0103 dB): 44.5851 GHz "
    "against 44.5435 GHz found, -0.093 %"))
def test_bandwidth_half_power_closed_form():
    found = bandwidth(closed_loop_poles(10 * GHZ, 40 * GHZ, 3.0), reference=1e6)
    assert found == pytest.approx(half_power(OMEGA0 / (2 * math.pi), ZETA), rel=RELATIVE)


def test_bandwidth_of_second_order_from_dc():
    # the same closed form for a drop of exactly 3 dB
    x = 1 - 2 * ZETA ** 2
    expected = OMEGA0 / (2 * math.pi) * math.sqrt(x + math.sqrt(x ** 2 + 10 ** 0.3 - 1))
    found = bandwidth(closed_loop_poles(10 * GHZ, 40 * GHZ, 3.0), reference=1e6)
    assert found == pytest.approx(expected, rel=RELATIVE)


@pytest.mark.parametrize("omega0, zeta", [(OMEGA0, ZETA), (2 * math.pi * 15e9, 0.5), (2 * math.pi * 9e9, 0.95)])
def test_bandwidth_above_one_ghz(omega0, zeta):
    expected = drop_frequency(pairs=[(omega0, zeta)])
    assert bandwidth(pair_of(omega0, zeta)) == pytest.approx(expected, rel=RELATIVE)


# ---- Resistive part of the open loop, equations (1) to (8) and (17) --------

@pytest.fixture(scope="module")
def hand(amp):
    """Gains and resistances worked out again from the table at Rs = RL = 50 ohm."""
    R_s, R_L = 50.0, 50.0
    Q1, Q2a, Q2b = amp.Q1, amp.Q2a, amp.Q2b

    G_m1 = Q1.g_m / (1 + Q1.g_m * amp.R_e1)
    shunt = 1 / (1 / amp.R_2a + Q2b.g_pi)
    g_meff = (Q2a.g_m + Q2a.g_m * Q2b.g_m * shunt) / (1 + Q2a.g_m * shunt)

    # b2 by Millman: the follower's 1/g_m2a against Rf1 returned to ground
    follow = Q2a.g_m / (Q2a.g_m + 1 / amp.R_f1)
    G_m2 = g_meff / (1 + g_meff * amp.R_e2) * follow

    R_load = par(amp.R_cc, R_L)
    R_in2 = (amp.R_f2 + R_load) / (1 + G_m2 * R_load)
    R_K1 = par(amp.R_c1, R_in2)
    R_i = par(amp.R_f1, amp.R_B, (1 + Q1.g_m * amp.R_e1) / Q1.g_pi)

    # v(b2) = v(e2) + v_be2b per ampere of Q2b's collector current, through Rf1
    v_b2 = amp.R_e2 + 1 / Q2b.g_m
    A_I = R_i * G_m1 * R_K1 * G_m2
    beta_I = v_b2 / amp.R_f1
    R_in = R_i / (1 + A_I * beta_I)
    T = A_I * beta_I / (1 + (1 + A_I * beta_I) * R_in / R_s)

    # Equation (1) leaves out the currents that Rf2 carries forward to OUT
    # and Rf1 carries forward to b2
    A_V = (G_m1 * R_K1 * (G_m2 - 1 / amp.R_f2) - (1 - follow) / v_b2) * par(amp.R_f2, amp.R_cc, R_L)
    A_VFS = R_in / (R_in + R_s) * A_V

    R_source = par(R_s, amp.R_B, (1 + Q1.g_m * amp.R_e1) / Q1.g_pi)
    R_K2 = (R_source + amp.R_f1) / (R_source * G_m1 * G_m2 * v_b2)
    R_K = par(amp.R_c1, R_K2)
    R_out = par((amp.R_f2 + R_K) / (1 + G_m2 * R_K), amp.R_cc)

    return {
        "g_meff": g_meff, "G_m1": G_m1, "G_m2": G_m2, "R_in2": R_in2, "R_K1": R_K1,
        "A_I": A_I, "beta_I": beta_I, "R_in": R_in, "T": T, "A_V": A_V, "A_VFS": A_VFS, "R_out": R_out,
    }


def test_effective_transconductance(amp, hand):
    found = effective_transconductance(amp.Q2a, amp.Q2b, amp.R_2a)
    assert found == pytest.approx(hand["g_meff"], rel=1e-9)


@pytest.mark.parametrize("name", ["G_m1", "G_m2", "R_in2", "R_K1", "A_I", "beta_I", "R_in", "T", "A_V", "A_VFS", "R_out"])
def test_open_loop_by_hand(amp, hand, name):
    loop = open_loop(amp, 50.0, 50.0)
    assert getattr(loop, name) == pytest.approx(hand[name], rel=1e-9)


def test_gain_is_twice_the_voltage_gain(amp, hand):
    # equation (12) at DC
    assert predicted(amp, 50.0, 50.0).s21 == pytest.approx(2 * hand["A_VFS"], rel=1e-9)


# ---- Feedback from b2 ------------------------------------------------------

def test_feedback_factor_from_b2(table):
    # 7 ohm of R_e2 and 8 ohm of 1/g_m2b put 15 mV on b2 per mA of Q2b's
    # collector current, and 300 ohm of Rf1 returns 0.05 of it. The
    # report's R_e2 / (R_f1 + R_e2) gives 0.0228, R_e2 / R_f1 0.0233.
    data = json.loads(json.dumps(table))
    data["R_e2"], data["R_f1"], data["Q2b"]["g_m"] = 7.0, 300.0, 0.125
    assert open_loop(amplifier_from(data), 50.0, 50.0).beta_I == pytest.approx(0.05, rel=1e-9)


def nodal(amp, R_s, R_L, node):
    """Node voltages (IN, n1, b2, e2, OUT) of the small-signal circuit at low
    frequency for 1 A into node, with Cpk open and every g_m a terminal
    value; R_s or R_L of None leaves that port open."""
    Q1, Q2a, Q2b = amp.Q1, amp.Q2a, amp.Q2b
    G_m1 = Q1.g_m / (1 + Q1.g_m * amp.R_e1)
    g_in1 = Q1.g_pi / (1 + Q1.g_m * amp.R_e1)
    G_s = 0.0 if R_s is None else 1 / R_s
    G_L = 1 / amp.R_cc + (0.0 if R_L is None else 1 / R_L)
    g_e2a = Q2a.g_m + Q2a.g_pi
    g_e2b = Q2b.g_m + Q2b.g_pi
    G_f1, G_f2, G_2a = 1 / amp.R_f1, 1 / amp.R_f2, 1 / amp.R_2a

    IN, N1, B2, E2, OUT = range(5)
    Y = np.zeros((5, 5))
    Y[IN, [IN, B2]] = [G_s + 1 / amp.R_B + g_in1 + G_f1, -G_f1]
    Y[N1, [IN, N1, B2, OUT]] = [G_m1, 1 / amp.R_c1 + G_f2 + Q2a.g_pi, -Q2a.g_pi, -G_f2]
    Y[B2, [IN, N1, B2, E2]] = [-G_f1, -g_e2a, g_e2a + G_2a + Q2b.g_pi + G_f1, -G_2a - Q2b.g_pi]
    Y[E2, [B2, E2]] = [-g_e2b - G_2a, 1 / amp.R_e2 + g_e2b + G_2a]
    Y[OUT, [N1, B2, E2, OUT]] = [-G_f2, Q2b.g_m, -Q2b.g_m, G_L + G_f2]
    current = np.zeros(5)
    current[node] = 1.0
    return np.linalg.solve(Y, current)


@pytest.mark.parametrize("R_L", [50.0, 75.0])
def test_resistive_figures_against_nodal_analysis(amp, R_L):
    # Equations (1), (6) and (7) simplify the follower and the Darlington,
    # so they follow a full nodal solution to a few per cent. A feedback
    # factor of R_e2 alone or twice too large misses R_in by over 20 %.
    loop = open_loop(amp, 50.0, R_L)
    driven = nodal(amp, None, R_L, 0)
    assert loop.R_in == pytest.approx(driven[0], rel=0.03)
    assert loop.A_V == pytest.approx(driven[4] / driven[0], rel=0.01)
    assert loop.R_out == pytest.approx(nodal(amp, 50.0, None, 4)[4], rel=0.01)


# ---- A factor of 2 in any input moves a figure -----------------------------

def figures(amplifier):
    prediction = predicted(amplifier, 50.0, 50.0)
    loop = prediction.loop
    return {
        "bandwidth": prediction.bandwidth,
        "s21":       prediction.s21,
        "T":         loop.T,
        "R_in":      loop.R_in,
        "R_out":     loop.R_out,
        "omega_p1":  loop.omega_p1,
    }


TRANSISTOR_FIELDS = ["g_m", "g_pi", "C_pi", "C_mu", "C_cs", "r_b"]
PLAIN_FIELDS = ["R_e1", "R_e2", "R_c1", "R_f1", "R_f2", "R_cc", "R_B", "R_2a",
                "C_pk", "C_in", "C_n1", "C_b2", "C_out"]

# Doubled inputs that move no figure by 1 %, with the largest change measured
# on poles_amplifier.json
SMALL = {
    "Q2a.g_pi": "every figure moves by 0 %, poles.py does not read Q2a's g_pi",
    "Q2a.C_pi": "every figure moves by 0 %, poles.py does not read Q2a's C_pi",
    "Q2a.C_cs": "every figure moves by 0 %, poles.py does not read Q2a's C_cs",
    "Q2a.r_b":  "every figure moves by 0 %, poles.py does not read Q2a's r_b",
    "Q2a.C_mu": "largest change is bandwidth -0.931 %, 3.8 fF beside about 72 fF at n1",
    "Q2b.g_pi": "largest change is T -0.432 %, r_pi2b of 2.7 kohm beside R_2a of 681 ohm in equation (17)",
    "R_2a":     "largest change is T +0.860 %, g_meff stays near g_m2b as equation (17) says",
    "C_b2":     "largest change is bandwidth -0.516 %, 5.8 fF of wiring at b2",
    "Q1.g_pi":  "largest change is R_in -0.871 %, r_in1 of 4.8 kohm beside Rf1 of 229 ohm and RB of 2 kohm",
    "Q2b.r_b":  "largest change is bandwidth -0.696 %, 11.9 ohm beside 1/g_m2a of 38.5 ohm at b2",
}


def doubled_inputs():
    names = [f"{device}.{field}" for device in ("Q1", "Q2a", "Q2b") for field in TRANSISTOR_FIELDS] + PLAIN_FIELDS
    cases = []
    for name in names:
        marks = [pytest.mark.xfail(strict=True, reason=SMALL[name])] if name in SMALL else []
        cases.append(pytest.param(name, id=name, marks=marks))
    return cases


@pytest.fixture(scope="module")
def baseline(amp):
    return figures(amp)


@pytest.mark.parametrize("name", doubled_inputs())
def test_doubled_input_moves_a_figure(table, baseline, name):
    data = json.loads(json.dumps(table))
    record, _, field = name.rpartition(".")
    (data[record] if record else data)[field] *= 2

    changed = figures(amplifier_from(data))
    moves = {figure: relative(changed[figure], baseline[figure]) for figure in baseline}
    assert max(moves.values()) > 0.01, ", ".join(f"{k} {100 * v:.3g} %" for k, v in moves.items())


# ---- Zeros of S11 and S22, equations (13) and (14) -------------------------

def nearest(root, roots):
    return min(abs(root - r) for r in roots) / abs(root)


@pytest.mark.parametrize("R_s, R_L", [(50.0, 50.0), (50.0, 75.0)])
def test_zeros_come_from_the_negated_termination(amp, R_s, R_L):
    prediction = predicted(amp, R_s, R_L)
    negated_source = np.roots(denominator(open_loop(amp, -R_s, R_L)))
    negated_load = np.roots(denominator(open_loop(amp, R_s, -R_L)))

    for z1, z2 in (prediction.zeros_in, prediction.zeros_out):
        assert abs((z1 * z2).imag) <= 1e-9 * abs(z1 * z2)
        assert abs((z1 + z2).imag) <= 1e-9 * abs(z1) + 1e-9 * abs(z2)

    for zero in prediction.zeros_in:
        assert nearest(zero, negated_source) < 1e-9
        assert nearest(zero, negated_load) > 1e-3
    for zero in prediction.zeros_out:
        assert nearest(zero, negated_load) < 1e-9
        assert nearest(zero, negated_source) > 1e-3


def report_form(gamma, zeros, poles, freq):
    """Equations (13) and (14): omega_Z = -z and P = -p for roots z and p."""
    s = 2j * math.pi * freq
    (w_z1, w_z2), (w_p1, w_p2) = [-z for z in zeros], [-p for p in poles]
    return gamma * (1 + s / w_z1) * (1 + s / w_z2) / ((1 + s / w_p1) * (1 + s / w_p2))


@pytest.mark.parametrize("freq", [1e9, 6e9])
def test_s11_and_s22_in_report_form(amp, freq):
    prediction = predicted(amp, 50.0, 75.0)
    gamma_in = (prediction.R_in - 50.0) / (prediction.R_in + 50.0)
    gamma_out = (prediction.R_out - 75.0) / (prediction.R_out + 75.0)

    expected_in = report_form(gamma_in, prediction.zeros_in, prediction.poles, freq)
    expected_out = report_form(gamma_out, prediction.zeros_out, prediction.poles, freq)
    assert abs(prediction.S11([freq])[0] - expected_in) <= RELATIVE * abs(expected_in)
    assert abs(prediction.S22([freq])[0] - expected_out) <= RELATIVE * abs(expected_out)


# ---- Unequal terminations --------------------------------------------------

def test_swapped_terminations_differ(amp):
    forward, backward = predicted(amp, 50.0, 75.0), predicted(amp, 75.0, 50.0)
    assert relative(forward.R_in, backward.R_in) > 1e-3
    assert relative(forward.R_out, backward.R_out) > 1e-3
    for zero in forward.zeros_in:
        assert nearest(zero, backward.zeros_in) > 1e-3
    for zero in forward.zeros_out:
        assert nearest(zero, backward.zeros_out) > 1e-3


def test_reflections_use_their_own_termination(amp):
    R_s, R_L = 50.0, 75.0
    prediction = predicted(amp, R_s, R_L)

    # R_in of equation (6) with RL = 75 ohm in R_in2, R_out of (7) with Rs = 50 ohm in R_K2
    Q1, Q2a, Q2b = amp.Q1, amp.Q2a, amp.Q2b
    G_m1 = Q1.g_m / (1 + Q1.g_m * amp.R_e1)
    shunt = par(amp.R_2a, 1 / Q2b.g_pi)
    g_meff = (Q2a.g_m + Q2a.g_m * Q2b.g_m * shunt) / (1 + Q2a.g_m * shunt)
    G_m2 = g_meff / (1 + g_meff * amp.R_e2) * amp.R_f1 / (amp.R_f1 + 1 / Q2a.g_m)
    v_b2 = amp.R_e2 + 1 / Q2b.g_m
    r_in1 = (1 + Q1.g_m * amp.R_e1) / Q1.g_pi
    R_in2 = (amp.R_f2 + par(amp.R_cc, R_L)) / (1 + G_m2 * par(amp.R_cc, R_L))
    R_i = par(amp.R_f1, amp.R_B, r_in1)
    A_I = R_i * G_m1 * par(amp.R_c1, R_in2) * G_m2
    R_in = R_i / (1 + A_I * v_b2 / amp.R_f1)
    R_source = par(R_s, amp.R_B, r_in1)
    R_K = par(amp.R_c1, (R_source + amp.R_f1) / (R_source * G_m1 * G_m2 * v_b2))
    R_out = par((amp.R_f2 + R_K) / (1 + G_m2 * R_K), amp.R_cc)

    assert prediction.R_in == pytest.approx(R_in, rel=1e-9)
    assert prediction.R_out == pytest.approx(R_out, rel=1e-9)

    s11, s22 = prediction.S11([1.0])[0], prediction.S22([1.0])[0]
    assert s11 == pytest.approx((R_in - 50) / (R_in + 50), rel=RELATIVE)
    assert s22 == pytest.approx((R_out - 75) / (R_out + 75), rel=RELATIVE)
    assert s11 != pytest.approx((R_in - 75) / (R_in + 75), rel=0.01)
    assert s22 != pytest.approx((R_out - 50) / (R_out + 50), rel=0.01)


# ---- Worst corner ----------------------------------------------------------

@pytest.mark.parametrize("values", [{"tt": 3.8, "fast_hot": 6.1}, {"fast_hot": 6.1, "tt": 3.8}])
def test_worst_bandwidth_error_in_either_order(values):
    assert worst_case(values, "max") == ("fast_hot", 6.1)
    assert worst_case(values, "min") == ("tt", 3.8)


# ---- Refused amplifier tables ----------------------------------------------

def test_cases_match_generator(tmp_path):
    for fresh in make_poles_cases.write_cases(tmp_path):
        committed = CASES / fresh.name
        assert committed.read_text() == fresh.read_text(), f"{fresh.name} is stale"


def test_case_comment_is_refused_as_an_entry():
    # a table straight from a case file still holds its comment
    with pytest.raises(MeasurementError, match="unknown entries comment"):
        amplifier_from(json.loads((CASES / "poles_amplifier.json").read_text()))


def test_read_amplifier_of_a_good_table(tmp_path, table, amp):
    path = tmp_path / "amplifier.json"
    path.write_text(json.dumps(table))
    assert read_amplifier(path) == amp


def test_read_amplifier_of_no_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_amplifier(tmp_path / "amplifier.json")


def test_read_amplifier_of_a_cut_file():
    with pytest.raises(MeasurementError, match=r"poles_not_json.json: .* line \d+ column"):
        read_amplifier(CASES / "poles_not_json.json")


def test_read_amplifier_of_a_missing_field():
    with pytest.raises(MeasurementError, match="has no R_B"):
        read_amplifier(CASES / "poles_missing.json")
    with pytest.raises(MeasurementError, match="has no R_B"):
        amplifier_from(case_table("poles_missing.json"))


GARBLED = [
    ("poles_garbled.json",          r"R_c1 is '79.4 ohm', not a number"),
    ("poles_garbled_nan.json",      r"Q2b.g_m is 'NaN', not a number"),
    ("poles_garbled_nan_bare.json", r"Q1.C_pi is nan, not finite"),
    ("poles_garbled_negative.json", r"R_f1 is -228.837, must be positive"),
]


@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_value(tmp_path, name, message):
    with pytest.raises(MeasurementError, match=message):
        amplifier_from(case_table(name))

    # the same table as a bench writes it, without the comment
    path = tmp_path / "amplifier.json"
    path.write_text(json.dumps(case_table(name)))
    with pytest.raises(MeasurementError, match=message):
        read_amplifier(path)


@pytest.mark.parametrize("path, value, message", [
    (["C_pad"],       30e-15,  "unknown entries C_pad"),
    (["Q1", "beta"],  435.0,   r"Q1 has unknown entries beta"),
    (["Q2b", "g_m"],  0.0,     r"Q2b.g_m is 0, must be positive"),
    (["R_cc"],        0.0,     r"R_cc is 0, must be positive"),
    (["C_out"],       -1e-15,  r"C_out is -1e-15, must not be negative"),
    (["R_e2"],        True,    r"R_e2 is True, not a number"),
    (["Q2a"],         0.026,   r"Q2a is not a table"),
])
def test_amplifier_from_refuses(table, path, value, message):
    data = json.loads(json.dumps(table))
    record = data
    for name in path[:-1]:
        record = record[name]
    record[path[-1]] = value
    with pytest.raises(MeasurementError, match=message):
        amplifier_from(data)


# ---- Node capacitances -----------------------------------------------------

GROUPS = {"C_in": ["in", "pad_in"], "C_n1": ["n1"], "C_out": ["out"]}


def test_node_capacitances_known_sums():
    found = node_capacitances((CASES / "poles_caps.spice").read_text(), "sorfeed_amp", GROUPS)

    # C0 + C2, and not C1, whose ends are both in C_in
    assert found["C_in"] == pytest.approx(13.0e-15, rel=1e-12, abs=0)
    # C3 + C4, and not the MIM X1, which the model bench probes as a device
    assert found["C_n1"] == pytest.approx(24.0e-15, rel=1e-12, abs=0)
    # C4 + c5
    assert found["C_out"] == pytest.approx(11.25e-15, rel=1e-12, abs=0)
    assert set(found) == set(GROUPS)


def test_node_capacitances_garbled_value():
    with pytest.raises(MeasurementError, match="line 4: capacitance '2,0e-14' is not a number"):
        node_capacitances((CASES / "poles_garbled_cap.spice").read_text(), "sorfeed_amp", GROUPS)


@pytest.mark.parametrize("line", ["C3 n1 gnd 2f m=2", "C3 n1 gnd"])
def test_node_capacitances_line_not_understood(line):
    text = "\n".join([".subckt sorfeed_amp in out n1 gnd", "C0 in gnd 1f", line, ".ends"])
    with pytest.raises(MeasurementError, match="line 3: capacitor"):
        node_capacitances(text, "sorfeed_amp", GROUPS)


def test_node_capacitances_negative_value():
    text = "\n".join([".subckt sorfeed_amp in out n1 gnd", "C0 in gnd 1f", "C1 n1 gnd -1f", ".ends"])
    with pytest.raises(MeasurementError, match="line 3: negative capacitance"):
        node_capacitances(text, "sorfeed_amp", GROUPS)


def test_node_capacitances_without_the_cell():
    with pytest.raises(MeasurementError, match="no subcircuit sorfeed in the netlist"):
        node_capacitances((CASES / "poles_caps.spice").read_text(), "sorfeed", GROUPS)


# ---- Poles fitted to a response --------------------------------------------

FIT_REAL  = -2 * math.pi * 16e9
FIT_PAIR  = pair_of(2 * math.pi * 26e9, 1 / (2 * 0.75))
FIT_GAIN  = 7.5
FIT_FREQ  = np.geomspace(1e9, 25e9, 201)


def three_pole(freq):
    s = 2j * np.pi * np.asarray(freq)
    value = FIT_GAIN / (1 - s / FIT_REAL)
    for p in FIT_PAIR:
        value = value / (1 - s / p)
    return value


def test_fit_poles_known_answer():
    poles, gain, error = fit_poles(FIT_FREQ, three_pole(FIT_FREQ), 1e9, 25e9, 3)
    assert len(poles) == 3
    for expected in (FIT_REAL, *FIT_PAIR):
        assert nearest(complex(expected), poles) < RELATIVE
    assert gain == pytest.approx(FIT_GAIN, rel=RELATIVE)
    assert error < 1e-9


def test_fit_poles_too_few_points():
    freq = np.geomspace(1e9, 25e9, 7)
    with pytest.raises(MeasurementError, match="too few points"):
        fit_poles(freq, three_pole(freq), 1e9, 25e9, 3)


@pytest.mark.parametrize("bad", [0.0, complex("nan")])
def test_fit_poles_zero_or_nan_in_band(bad):
    values = three_pole(FIT_FREQ)
    values[100] = bad
    with pytest.raises(MeasurementError, match="zero or non-finite"):
        fit_poles(FIT_FREQ, values, 1e9, 25e9, 3)


def test_fit_poles_no_poles_asked():
    with pytest.raises(MeasurementError, match="need at least 1"):
        fit_poles(FIT_FREQ, three_pole(FIT_FREQ), 1e9, 25e9, 0)


# ---- Two-pole form ---------------------------------------------------------

def normalized(roots):
    D = np.real(np.poly(roots))
    return D / D[-1]


def pair_frequency(pair, **others):
    """drop_frequency() of a real or conjugate pair."""
    p, q = pair
    if abs(p.imag) > 0:
        return drop_frequency(pairs=[(abs(p), -p.real / abs(p))], **others)
    return drop_frequency(real_poles=[abs(p), abs(q)], **others)


def quality(pair):
    p, q = pair
    return math.sqrt((p * q).real) / -(p + q).real


DOMINANT = (2 * math.pi * 12e9, 0.6)
FAR_REAL = 2 * math.pi * 60e9


def test_dominant_pair_is_the_nearest_whole_pair():
    far = pair_of(5 * GHZ, 0.6)
    assert dominant_pair([-1 * GHZ, -2 * GHZ, *far, -10 * GHZ]) == (-1 * GHZ, -2 * GHZ)
    assert set(dominant_pair([*far, -6 * GHZ, -20 * GHZ])) == set(far)

    # a real root nearer 0 than the pair, whose only partner lies farther
    assert set(dominant_pair([-1 * GHZ, -8 * GHZ, *far])) == set(far)
    with pytest.raises(MeasurementError, match="no real or conjugate pair"):
        dominant_pair([-1 * GHZ])


def test_two_pole_form_dominant_pair_and_far_pole():
    pair = two_pole_form(normalized([*pair_of(*DOMINANT), -FAR_REAL]))
    expected = drop_frequency(real_poles=[FAR_REAL], pairs=[DOMINANT])

    assert pair[0] == pytest.approx(pair[1].conjugate(), rel=1e-12)
    assert pair_frequency(pair) == pytest.approx(expected, rel=RELATIVE)
    assert quality(pair) == pytest.approx(1 / (2 * DOMINANT[1]), rel=RELATIVE)


def test_two_pole_form_with_zeros():
    # the zeros that predict() passes: omega_b2 and the peaking zero
    zeros = (-2 * math.pi * 45e9, -2 * math.pi * 30e9)
    roots = [*pair_of(*DOMINANT), -FAR_REAL, -2 * math.pi * 35e9]
    pair = two_pole_form(normalized(roots), zeros)
    expected = drop_frequency(real_poles=[FAR_REAL, 2 * math.pi * 35e9], pairs=[DOMINANT],
                              real_zeros=[-z for z in zeros])

    assert pair_frequency(pair) == pytest.approx(expected, rel=RELATIVE)
    assert quality(pair) == pytest.approx(1 / (2 * DOMINANT[1]), rel=RELATIVE)


def test_two_pole_form_far_pair_over_real_poles():
    # two real poles at 5 and 8 GHz lie under a pair at 100 GHz
    real = [2 * math.pi * 5e9, 2 * math.pi * 8e9]
    far = (2 * math.pi * 100e9, 0.3)
    pair = two_pole_form(normalized([-real[0], -real[1], *pair_of(*far)]))
    expected = drop_frequency(real_poles=real, pairs=[far])

    assert all(p.imag == 0 for p in pair)
    assert pair_frequency(pair) == pytest.approx(expected, rel=RELATIVE)
    assert quality(pair) == pytest.approx(math.sqrt(real[0] * real[1]) / (real[0] + real[1]), rel=RELATIVE)


def test_two_pole_form_passes_over_a_cancelled_pair():
    # zeros nearly cancel the pair at 8 GHz, so the real poles set the roll-off
    cancelled, zeros = (2 * math.pi * 8e9, 0.5), (2 * math.pi * 8.1e9, 0.5)
    real = [2 * math.pi * 20e9, 2 * math.pi * 30e9]
    pair = two_pole_form(normalized([*pair_of(*cancelled), -real[0], -real[1]]), pair_of(*zeros))
    expected = drop_frequency(real_poles=real, pairs=[cancelled], zero_pairs=[zeros])

    assert all(p.imag == 0 for p in pair)
    assert pair_frequency(pair) == pytest.approx(expected, rel=RELATIVE)
    assert quality(pair) == pytest.approx(math.sqrt(real[0] * real[1]) / (real[0] + real[1]), rel=RELATIVE)


def test_two_pole_form_out_of_reach():
    # zeros just above both real poles leave the far pole to set the bandwidth
    poles = [2 * math.pi * 5e9, 2 * math.pi * 8e9, 2 * math.pi * 200e9]
    zeros = [2 * math.pi * 5.01e9, 2 * math.pi * 8.01e9]
    whole = drop_frequency(real_poles=poles, real_zeros=zeros)
    with pytest.raises(MeasurementError, match=f"{whole / 1e9:.4g} GHz"):
        two_pole_form(normalized([-p for p in poles]), [-z for z in zeros])


def test_matching_pair_finds_the_exact_pair():
    poles = pair_of(2 * math.pi * 20e9, 0.7)
    zeros = (-2 * math.pi * 3e9, 2 * math.pi * 40e9, -2 * math.pi * 90e9)
    found = matching_pair(zeros, poles, zeros[:2], poles, (0.1e9, 10e9))
    assert set(found) == {complex(zeros[0]), complex(zeros[1])}


# ---- Refused terminations --------------------------------------------------

@pytest.mark.parametrize("R_s, R_L", [(0.0, 50.0), (-50.0, 50.0), (50.0, 0.0), (50.0, -50.0)])
def test_predict_refuses_termination(amp, R_s, R_L):
    with pytest.raises(MeasurementError, match="must be positive"):
        predict(amp, R_s, R_L)
