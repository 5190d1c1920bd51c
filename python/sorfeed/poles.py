# ----------------------------------------------------------------------------
# poles.py    Closed-loop poles and zeros of the dual-feedback amplifier
# ----------------------------------------------------------------------------
# Equations (1) to (14) and (17) are those of section 3 and 4 of the National
# Taiwan University report on HBT IF integrated circuits, year 1, with the
# report's symbols. Where the report keeps only Cpi, the pole expressions add
# Cmu with its Miller factor, Ccs, the pads and the wiring, Rc1 in the load of
# Q1 and the Darlington's follower, and every g_m is a terminal value, so it
# carries the emitter resistance re.
#
# The report's global loop returns from Q2b's emitter. Here Rf1 is
# DC-coupled from b2, the base of Q2b, which the follower Q2a drives. For
# Q2b's collector current b2 sits R_e2 + 1/g_m2b above ground, so that sum
# takes the place of R_e2 in the feedback factor and in R_K2, and Rf1 loads
# b2 against the follower's 1/g_m2a as well as IN.

import json
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .errors import MeasurementError

# Frequency grid on which a predicted response is searched for its -3 dB point
SEARCH_STOP  = 500e9

# Band over which the two-pole S11 and S22 follow the full order
MATCH_BAND   = (0.1e9, 10e9)


# ---- Inputs ----------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    """Terminal small-signal values of one npn13G2 at its operating point."""

    g_m: float      # S, includes re
    g_pi: float     # S
    C_pi: float     # F
    C_mu: float     # F
    C_cs: float     # F
    r_b: float      # ohm


@dataclass(frozen=True)
class Amplifier:
    """Devices, resistors and node capacitances of the amplifier core.

    Node capacitances hold the pad where there is one and the wiring of
    the extraction: C_n1 covers n1 and Q1's collector, which follows n1
    through the diode Q1d.
    """

    Q1: Transistor
    Q2a: Transistor
    Q2b: Transistor
    R_e1: float
    R_e2: float
    R_c1: float
    R_f1: float
    R_f2: float
    R_cc: float
    R_B: float
    R_2a: float
    C_pk: float
    C_in: float
    C_n1: float
    C_b2: float
    C_out: float


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{where} is {value}, not finite")
    return value


def _record(kind, data, where, positive):
    if not isinstance(data, dict):
        raise MeasurementError(f"{where} is not a table of values")
    names = [field.name for field in fields(kind)]
    missing = [name for name in names if name not in data]
    extra = sorted(set(data) - set(names))
    if missing:
        raise MeasurementError(f"{where} has no {', '.join(missing)}")
    if extra:
        raise MeasurementError(f"{where} has unknown entries {', '.join(extra)}")
    values = {}
    for name in names:
        if name in ("Q1", "Q2a", "Q2b"):
            values[name] = _record(Transistor, data[name], f"{where}.{name}", positive)
            continue
        value = _number(data[name], f"{where}.{name}")
        if name in positive and not value > 0:
            raise MeasurementError(f"{where}.{name} is {value:g}, must be positive")
        if value < 0:
            raise MeasurementError(f"{where}.{name} is {value:g}, must not be negative")
        values[name] = value
    return kind(**values)


# Capacitances may be zero (a schematic has no wiring); nothing else may.
POSITIVE = {"g_m", "g_pi", "r_b", "R_e1", "R_e2", "R_c1", "R_f1", "R_f2", "R_cc", "R_B", "R_2a"}


def amplifier_from(data, where="amplifier"):
    return _record(Amplifier, data, where, POSITIVE)


def read_amplifier(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return amplifier_from(data, path.name)


# ---- Node capacitances from a netlist --------------------------------------
# Every capacitor of the subcircuit that touches a node counts fully, with
# its other end taken as AC ground, except a capacitor between two nodes of
# the same group, whose ends move together.

CAPACITOR = re.compile(r"^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _farads(token, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", token.lower())
    if not match:
        raise MeasurementError(f"{where}: capacitance '{token}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def node_capacitances(text, cell, groups):
    """{group: farads} of the C elements inside subcircuit cell."""
    inside, found, seen = False, {name: 0.0 for name in groups}, False
    member = {net.lower(): name for name, nets in groups.items() for net in nets}
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, seen = True, True
            continue
        if words[0] == ".ends" and inside:
            inside = False
            continue
        if not inside or not words[0].startswith("c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasurementError(f"line {number}: capacitor '{line}' is not 'C a b value'")
        a, b = match.group(1).lower(), match.group(2).lower()
        value = _farads(match.group(3), f"line {number}")
        if value < 0:
            raise MeasurementError(f"line {number}: negative capacitance in '{line}'")
        if member.get(a) is not None and member.get(a) == member.get(b):
            continue
        for net in (a, b):
            if net in member:
                found[member[net]] += value
    if not seen:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return found


# ---- Helpers ---------------------------------------------------------------

def parallel(*resistances):
    """The parallel combination; a negative resistance (-Rs) is allowed."""
    return 1 / sum(1 / r for r in resistances)


def transconductance(g_m, R_e):
    """G_m = g_m / (1 + g_m R_e), section 3.1."""
    return g_m / (1 + g_m * R_e)


def effective_transconductance(Q2a, Q2b, R):
    """g_meff of the resistive Darlington, equation (17)."""
    r_pi2b = 1 / Q2b.g_pi
    shunt = parallel(R, r_pi2b)
    return (Q2a.g_m + Q2a.g_m * Q2b.g_m * shunt) / (1 + Q2a.g_m * shunt)


def closed_loop_poles(omega_p1, omega_p2, T):
    """P1, P2 of equation (11), as roots (negative real parts)."""
    total = omega_p1 + omega_p2
    root = np.sqrt(complex(total ** 2 - 4 * (1 + T) * omega_p1 * omega_p2))
    return (-total + root) / 2, (-total - root) / 2


# ---- Open loop -------------------------------------------------------------

@dataclass(frozen=True)
class OpenLoop:
    G_m1: float
    G_m2: float
    R_in2: float
    R_K1: float
    A_I: float
    beta_I: float
    R_in: float
    T: float
    A_V: float
    A_VFS: float
    R_out: float
    omega_p1: float
    omega_a: float
    omega_q: float
    omega_b2: float
    omega_k: float
    lift_k: float
    T_2: float
    local_poles: tuple


def open_loop(amp, R_s, R_L):
    Q1, Q2a, Q2b = amp.Q1, amp.Q2a, amp.Q2b

    # ---- Feedback tap at b2
    # b2 follows Q2b's collector current i_c as v(b2) = i_c (R_e2 + 1/g_m2b),
    # because v_be2b = i_c/g_m2b in the band. Its source is the follower's
    # 1/g_m2a, which Rf1, returned to ground in the open loop, divides by tap.
    R_e2b = amp.R_e2 + 1 / Q2b.g_m
    R_b2 = 1 / Q2a.g_m
    tap = amp.R_f1 / (amp.R_f1 + R_b2)

    # ---- Gains and resistances, equations (1) to (8)
    G_m1 = transconductance(Q1.g_m, amp.R_e1)
    G_m2 = transconductance(effective_transconductance(Q2a, Q2b, amp.R_2a), amp.R_e2) * tap
    R_L_ = parallel(amp.R_cc, R_L)
    R_in2 = (amp.R_f2 + R_L_) / (1 + G_m2 * R_L_)
    R_K1 = parallel(amp.R_c1, R_in2)
    r_in1 = (1 + Q1.g_m * amp.R_e1) / Q1.g_pi
    R_i = parallel(amp.R_f1, amp.R_B, r_in1)

    # b2 holds R_e2b per ampere of i_c whatever Rf1 draws, so Rf1 alone
    # loads IN and a virtual-ground input takes back R_e2b / R_f1 of i_c.
    # The report's emitter tap shares i_c between R_e2 and R_f1 instead.
    A_I = R_i * G_m1 * R_K1 * G_m2
    beta_I = R_e2b / amp.R_f1
    R_in = R_i / (1 + A_I * beta_I)
    T = A_I * beta_I / (1 + (1 + A_I * beta_I) * R_in / R_s)

    # Equation (1) with the current that Rf1 carries forward from IN into
    # b2, beside the one that Rf2 carries from n1 to OUT
    A_V = (G_m1 * R_K1 * (G_m2 - 1 / amp.R_f2) - (1 - tap) / R_e2b) * parallel(amp.R_f2, R_L_)
    A_VFS = R_in / (R_in + R_s) * A_V

    R_s_ = parallel(R_s, amp.R_B, r_in1)
    R_K2 = (R_s_ + amp.R_f1) / (R_s_ * G_m1 * G_m2 * R_e2b)
    R_K = parallel(amp.R_c1, R_K2)
    R_out = parallel((amp.R_f2 + R_K) / (1 + G_m2 * R_K), amp.R_cc)

    # ---- Input pole, equation (9) with the Miller Cmu, pad and wiring.
    # Q1's collector follows n1 through Q1d, whose resistance is 1/g_m1.
    R_1 = parallel(R_s, R_i)
    miller_1 = 1 + G_m1 * (R_K1 + 1 / Q1.g_m)
    tau_1 = (Q1.C_pi / (1 + Q1.g_m * amp.R_e1) * (R_1 + Q1.r_b)
             + (amp.C_in + Q1.C_mu * miller_1) * R_1)
    omega_p1 = 1 / tau_1

    # ---- Output stage, equation (10) split at the local loop: the node n1
    # with Rf2 returned to ground, and the path through the Darlington to
    # OUT, closed by the local loop gain T_2 with equation (11).
    G_a = 1 / amp.R_c1 + 1 / amp.R_f2
    C_a = amp.C_n1 + 2 * Q1.C_cs + Q1.C_mu + Q2a.C_mu
    omega_a = G_a / C_a

    # Rf1 is left out of b2's time constant. In the open-loop run at
    # slow_cold on the schematic, halving Rf1 moved the -3 dB frequency of
    # v(b2)/v(n1) from 43.0 to 44.9 GHz, where R_b2 // R_f1 would raise
    # omega_b2 from 55 to 64 GHz.
    R_o = parallel(R_L_, amp.R_f2)
    tau_b2 = ((Q2b.C_pi / (1 + Q2b.g_m * amp.R_e2) + amp.C_b2) * (R_b2 + Q2b.r_b)
              + Q2b.C_mu * R_b2 * (1 + G_m2 * R_o))
    tau_out = (amp.C_out + Q2b.C_cs + Q2b.C_mu) * R_o
    omega_q = 1 / (tau_b2 + tau_out)
    omega_b2 = 1 / tau_b2

    T_2 = (1 / R_in2 - 1 / amp.R_f2) / G_a
    local_poles = closed_loop_poles(omega_a, omega_q, T_2)

    # ---- Emitter peaking: Cpk lifts G_m1 by (1 + g_m1 R_e1) between the
    # zero omega_k and the pole lift_k omega_k
    omega_k = 1 / (amp.R_e1 * amp.C_pk) if amp.C_pk > 0 else math.inf
    lift_k = 1 + Q1.g_m * amp.R_e1

    return OpenLoop(G_m1, G_m2, R_in2, R_K1, A_I, beta_I, R_in, T, A_V, A_VFS, R_out,
                    omega_p1, omega_a, omega_q, omega_b2, omega_k, lift_k, T_2, local_poles)


# ---- Closed loop -----------------------------------------------------------
# Equation (11) closes one input pole and one output pole with a loop gain
# of the same shape. Here the output stage brings the local loop's pair
# L(s) = (1 - s/P_L1)(1 - s/P_L2), Cpk lifts G_m1 by K(s), and the loop
# returns from b2, which carries its own pole but not OUT's, so
#   A(s) = A_V K(s) / ((1 + s/omega_p1) L(s))
#   T(s) = T K(s) (1 + s/omega_q) / ((1 + s/omega_b2)(1 + s/omega_p1) L(s))
# and S21 = A / (1 + T) has the denominator
#   D(s) = (1 + s/omega_b2)(1 + s/omega_p1) L(s) (1 + s/(lift_k omega_k))
#          + T (1 + s/omega_q)(1 + s/omega_k)
# over the zeros (1 + s/omega_b2)(1 + s/omega_k). With one local pole, no
# Cpk and omega_b2 = omega_q this is equation (11) again.

def denominator(loop):
    """Coefficients of D(s)/D(0), highest power first, s in rad/s."""
    P_L1, P_L2 = loop.local_poles
    local = np.real(np.poly([P_L1, P_L2]) / (P_L1 * P_L2))

    def factor(omega):
        return np.array([1 / omega, 1.0])

    D = np.polymul(np.polymul(factor(loop.omega_b2), factor(loop.omega_p1)),
                   np.polymul(local, factor(loop.omega_k * loop.lift_k)))
    D = np.polyadd(D, loop.T * np.polymul(factor(loop.omega_q), factor(loop.omega_k)))
    return D / D[-1]


def _pairs(roots):
    """Every real or conjugate pair that can be drawn from the roots."""
    roots = list(np.asarray(roots, dtype=complex))
    real = [r for r in roots if abs(r.imag) <= 1e-9 * abs(r)]
    upper = [r for r in roots if r.imag > 1e-9 * abs(r)]
    found = [(r, r.conjugate()) for r in upper]
    found += [(complex(a.real), complex(b.real)) for k, a in enumerate(real) for b in real[k + 1:]]
    return found


def dominant_pair(roots):
    """The real or conjugate pair whose farther root lies nearest 0."""
    candidates = _pairs(roots)
    if not candidates:
        raise MeasurementError(f"no real or conjugate pair among the roots {roots}")
    return min(candidates, key=lambda pair: max(abs(pair[0]), abs(pair[1])))


def matching_pair(zeros, poles, full_zeros, full_poles, band):
    """The pair of zeros that, over the poles of the two-pole form, comes
    closest in dB to the full-order response across band (Hz)."""
    grid = np.geomspace(*band, 200)
    target = 20 * np.log10(np.abs(response(full_poles, full_zeros, grid)))
    candidates = _pairs(zeros)
    if not candidates:
        raise MeasurementError(f"no real or conjugate pair among the zeros {zeros}")

    def error(pair):
        return np.max(np.abs(20 * np.log10(np.abs(response(poles, pair, grid))) - target))

    return min(candidates, key=error)


def response(poles, zeros, freq):
    """prod(1 - s/z) / prod(1 - s/p) at freq in Hz; roots in rad/s."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    value = np.ones_like(s)
    for z in zeros:
        value = value * (1 - s / z)
    for p in poles:
        value = value / (1 - s / p)
    return value


def bandwidth(poles, zeros=(), reference=1e9):
    """First frequency above reference where the response is 3 dB below it."""
    grid = np.geomspace(reference, SEARCH_STOP, 2001)
    gain = 20 * np.log10(np.abs(response(poles, zeros, grid)))
    below = np.flatnonzero(gain <= gain[0] - 3)
    if below.size == 0:
        raise MeasurementError(f"the response stays within 3 dB up to {SEARCH_STOP / 1e9:g} GHz")
    k = below[0]
    low, high = grid[k - 1], grid[k]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if 20 * np.log10(abs(response(poles, zeros, [middle])[0])) <= gain[0] - 3:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def _scaled_bandwidth(pair, scale):
    try:
        return bandwidth([scale * p for p in pair])
    except MeasurementError:
        return math.inf


def _moved(pair, target):
    """pair scaled radially to the -3 dB frequency target, or None."""
    low, high = 0.05, 20.0
    if not _scaled_bandwidth(pair, low) < target < _scaled_bandwidth(pair, high):
        return None
    for _ in range(80):
        middle = math.sqrt(low * high)
        if _scaled_bandwidth(pair, middle) < target:
            low = middle
        else:
            high = middle
    scale = math.sqrt(low * high)
    return tuple(scale * p for p in pair)


def two_pole_form(D, zeros=()):
    """The pair of D's roots that, moved radially to the -3 dB frequency of
    the whole response, follows it best in dB up to twice that frequency.
    A root that a zero nearly cancels then loses to the pair that shapes
    the roll-off."""
    roots = np.roots(D)
    if len(roots) == 2:
        return dominant_pair(roots)
    target = bandwidth(roots, zeros)
    grid = np.geomspace(1e9, 2 * target, 200)
    whole = 20 * np.log10(np.abs(response(roots, zeros, grid)))
    best, error = None, math.inf
    for pair in _pairs(roots):
        moved = _moved(pair, target)
        if moved is None:
            continue
        miss = np.max(np.abs(20 * np.log10(np.abs(response(moved, (), grid))) - whole))
        if miss < error:
            best, error = moved, miss
    if best is None:
        raise MeasurementError(f"no pair of the roots reaches the {target / 1e9:.4g} GHz bandwidth")
    return best


# ---- Prediction ------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    """Equations (12) to (14) in two-pole form; roots in rad/s."""

    s21: float
    poles: tuple
    R_in: float
    zeros_in: tuple
    R_out: float
    zeros_out: tuple
    R_s: float
    R_L: float
    loop: OpenLoop
    full_poles: tuple

    def S21(self, freq):
        return self.s21 * response(self.poles, (), freq)

    def S11(self, freq):
        gamma = (self.R_in - self.R_s) / (self.R_in + self.R_s)
        return gamma * response(self.poles, self.zeros_in, freq)

    def S22(self, freq):
        gamma = (self.R_out - self.R_L) / (self.R_out + self.R_L)
        return gamma * response(self.poles, self.zeros_out, freq)

    @property
    def bandwidth(self):
        return bandwidth(self.poles)

    @property
    def full_zeros(self):
        """The zeros of S21 before the two-pole form."""
        return (-self.loop.omega_b2, -self.loop.omega_k)

    @property
    def full_bandwidth(self):
        """Bandwidth of D(s) and its zeros before the two-pole form."""
        return bandwidth(self.full_poles, self.full_zeros)

    @property
    def open_loop_poles(self):
        """omega_p1 and the local loop's pair, as roots."""
        return (-self.loop.omega_p1, *self.loop.local_poles)

    @property
    def open_loop_bandwidth(self):
        """Bandwidth of A(s)."""
        loop = self.loop
        return bandwidth((*self.open_loop_poles, -loop.lift_k * loop.omega_k), (-loop.omega_k,))


def natural(pair):
    """(natural frequency in rad/s, Q) of a real or conjugate pair of roots."""
    p1, p2 = pair
    product, total = (p1 * p2).real, (p1 + p2).real
    if not (product > 0 and total < 0):
        raise MeasurementError(f"roots {p1:.4g} and {p2:.4g} are not a stable pair")
    omega = math.sqrt(product)
    return omega, omega / -total


def predict(amp, R_s=50.0, R_L=50.0):
    """Gain, poles, and the zeros of S11 and S22 by -Rs and -RL."""
    if not (R_s > 0 and R_L > 0):
        raise MeasurementError(f"terminations Rs = {R_s:g} and RL = {R_L:g} must be positive")
    loop = open_loop(amp, R_s, R_L)
    D = denominator(loop)
    full_poles = tuple(np.roots(D))
    poles = two_pole_form(D, (-loop.omega_b2, -loop.omega_k))

    # S11 and S22 share D; their zeros are the roots of D with -Rs and with
    # -RL, of which the two-pole form keeps the pair that best follows the
    # full order over the match band
    zeros = []
    for R_s_, R_L_ in ((-R_s, R_L), (R_s, -R_L)):
        roots = tuple(np.roots(denominator(open_loop(amp, R_s_, R_L_))))
        zeros.append(matching_pair(roots, poles, roots, full_poles, MATCH_BAND))
    return Prediction(2 * loop.A_VFS, poles, loop.R_in, zeros[0], loop.R_out, zeros[1],
                      R_s, R_L, loop, full_poles)


# ---- Poles of a simulated response -----------------------------------------

def fit_poles(freq, values, fmin, fmax, count):
    """(poles in rad/s, gain, worst relative error) of K / (1 + a1 s + ...
    + a_count s^count) fitted to values between fmin and fmax, by linear
    least squares on values (1 + a1 s + ...) = K weighted by 1/|values|."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if count < 1:
        raise MeasurementError(f"{count} poles asked for, need at least 1")
    band = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(band) < 2 * (count + 1):
        raise MeasurementError(f"too few points from {fmin / 1e9:g} to {fmax / 1e9:g} GHz for {count} poles")
    if not np.all(np.isfinite(values[band])) or np.any(values[band] == 0):
        raise MeasurementError("the response holds zero or non-finite values in the band")

    # s is scaled to the band's centre to keep the columns of one order
    omega = 2 * np.pi * math.sqrt(fmin * fmax)
    s = 2j * np.pi * freq[band] / omega
    h = values[band]
    matrix = np.column_stack([-h * s ** k for k in range(1, count + 1)] + [np.ones_like(s)]) / np.abs(h)[:, None]
    target = h / np.abs(h)
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    a, gain = solution[:count], solution[count]
    denominator = np.concatenate([a[::-1], [1.0]])
    poles = tuple(omega * r for r in np.roots(denominator))
    fitted = gain / np.polyval(denominator, s)
    return poles, float(gain), float(np.max(np.abs(fitted / h - 1)))
