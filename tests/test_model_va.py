# ----------------------------------------------------------------------------
# test_model_va.py    Verilog-A two-pole model against its analytic form
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sorfeed import bandwidth_3db, read_network, read_wrdata

ROOT   = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "sorfeed.va"
Z0     = 50.0

# ---- Parameter sets --------------------------------------------------------
# Roots in Hz, as the model takes them

CASES = {
    "complex_poles": {
        "s21": 6.7,
        "p1r": -9e9,   "p1i": 11e9,   "p2r": -9e9,   "p2i": -11e9,
        "rin": 42.0,
        "z1r": 14e9,   "z1i": 20e9,   "z2r": 14e9,   "z2i": -20e9,
        "rout": 58.0,
        "z3r": -25e9,  "z3i": 0.0,    "z4r": -60e9,  "z4i": 0.0,
    },
    "real_poles": {
        "s21": -3.2,
        "p1r": -6e9,   "p1i": 0.0,    "p2r": -21e9,  "p2i": 0.0,
        "rin": 65.0,
        "z1r": -4e9,   "z1i": 0.0,    "z2r": 18e9,   "z2i": 0.0,
        "rout": 35.0,
        "z3r": -12e9,  "z3i": 0.0,    "z4r": -40e9,  "z4i": 0.0,
    },
}

FMIN, FMAX = 10e6, 50e9

# Step into port 1: source amplitude, start and rise, so the incident wave is 1 V
STEP_SOURCE = 2.0       # V
STEP_START  = 20e-12
STEP_RISE   = 1e-12
STEP_STOP   = 1e-9


# ---- Analytic two-pole form -------------------------------------------------

def roots(parameters):
    def pair(first, second):
        return np.array([complex(parameters[first + "r"], parameters[first + "i"]),
                         complex(parameters[second + "r"], parameters[second + "i"])])
    return pair("p1", "p2"), pair("z1", "z2"), pair("z3", "z4")


def reflection(resistance):
    return (resistance - Z0) / (resistance + Z0)


def factor(s, pair):
    return (1 - s / pair[0]) * (1 - s / pair[1])


def analytic(parameters, freq):
    poles, zeros_in, zeros_out = roots(parameters)
    s = 1j * freq
    denominator = factor(s, poles)
    s11 = reflection(parameters["rin"]) * factor(s, zeros_in) / denominator
    s21 = parameters["s21"] / denominator
    s22 = reflection(parameters["rout"]) * factor(s, zeros_out) / denominator
    return s11, s21, s22


def analytic_bandwidth(parameters, reference=1e9):
    # |D(jf)|^2 = A^2 x^2 + (B - 2A) x + 1 with x = f^2, A = 1/(P1 P2) and
    # B = (1/P1 + 1/P2)^2, so the 3 dB point above the reference is the
    # larger root of a quadratic in x
    poles, _, _ = roots(parameters)
    inverse_product = (1 / (poles[0] * poles[1])).real
    inverse_sum = (1 / poles[0] + 1 / poles[1]).real
    target = 10 ** 0.3 * abs(factor(1j * reference, poles)) ** 2
    a, b, c = inverse_product ** 2, inverse_sum ** 2 - 2 * inverse_product, 1 - target
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(x)


def ramp_step(poles, zeros, t, start, rise):
    """Response of N/D to a unit step that rises linearly over rise.

    Roots are in Hz. The ramp response is H(0) t + H'(0) plus the residues
    of H(s) exp(st) / s^2 at the two poles, with H(0) = 1.
    """
    poles = 2 * math.pi * np.asarray(poles, dtype=complex)
    zeros = 2 * math.pi * np.asarray(zeros, dtype=complex)
    assert poles[0] != poles[1], "the residues below need two distinct poles"

    def numerator(s):
        return np.prod(1 - s / zeros)

    slope_offset = np.sum(1 / poles) - np.sum(1 / zeros)
    pairs = ((poles[0], poles[1]), (poles[1], poles[0]))
    residues = [-numerator(p) / (p * (1 - p / q)) for p, q in pairs]

    def ramp(age):
        age = np.clip(age, 0, None)
        value = age + slope_offset + sum(r * np.exp(p * age) for r, p in zip(residues, poles))
        return np.where(age > 0, value.real, 0.0)

    return (ramp(t - start) - ramp(t - start - rise)) / rise


# ---- Tools and decks --------------------------------------------------------

def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "sorfeed.osdi"
    done = subprocess.run([need("openvaf"), str(SOURCE), "-o", str(target)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed ({done.returncode}):\n{done.stdout}\n{done.stderr}")
    return target


def model_card(parameters):
    values = [f"{name}={value!r}" for name, value in parameters.items()]
    lines = [" ".join(values[k:k + 5]) for k in range(0, len(values), 5)]
    return ".model sorfeed_model_card sorfeed2p (\n" + "\n".join(f"+ {line}" for line in lines) + ")"


def simulate(folder, osdi, title, parameters, circuit, control):
    # ngspice lower-cases the file names written from a control block, so
    # every name here is lower case already
    deck = folder / "model.sp"
    deck.write_text("\n".join([
        title,
        "N1 in out 0 sorfeed_model_card",
        model_card(parameters),
        *circuit,
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        *control,
        ".endc",
        ".end",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done, done.stdout + done.stderr


def run_sparameters(folder, osdi, parameters):
    done, log = simulate(folder, osdi, "* sorfeed2p S-parameters", parameters,
                         ["v1 in  0 dc 0 ac 1 portnum 1 z0 50",
                          "v2 out 0 dc 0 portnum 2 z0 50"],
                         ["sp dec 100 10meg 51g", "let Rbase = 50", "wrs2p model.s2p"])
    if done.returncode != 0:
        pytest.fail(f"ngspice failed ({done.returncode}):\n{log}")
    return read_network(folder / "model.s2p")


def run_step(folder, osdi, parameters):
    end = STEP_START + STEP_RISE
    done, log = simulate(folder, osdi, "* sorfeed2p step", parameters,
                         [f"vs src 0 pwl(0 0 {STEP_START!r} 0 {end!r} {STEP_SOURCE!r})",
                          f"rs src in {Z0!r}",
                          f"rl out 0  {Z0!r}"],
                         [f"tran 0.1p {STEP_STOP!r} 0 0.1p",
                          "set wr_singlescale", "set wr_vecnames",
                          "wrdata model_step.dat v(in) v(out)"])
    if done.returncode != 0:
        pytest.fail(f"ngspice failed ({done.returncode}):\n{log}")
    data = read_wrdata(folder / "model_step.dat")
    assert data.shape[1] == 3
    assert data[-1, 0] == pytest.approx(STEP_STOP, rel=1e-6)
    return data[:, 0], data[:, 1], data[:, 2]


# ---- S-parameters ------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_sparameters_follow_the_two_pole_form(case, osdi, tmp_path):
    parameters = CASES[case]
    network = run_sparameters(tmp_path, osdi, parameters)
    freq = network.f
    assert freq[0] == pytest.approx(FMIN) and freq[-1] >= FMAX

    s11, s21, s22 = analytic(parameters, freq)
    for name, expected, found in (("S11", s11, network.s[:, 0, 0]),
                                  ("S21", s21, network.s[:, 1, 0]),
                                  ("S22", s22, network.s[:, 1, 1])):
        error = np.abs(found - expected) / np.abs(expected)
        worst = int(np.argmax(error))
        assert error[worst] < 1e-3, f"{name} off by {error[worst]:.2e} at {freq[worst] / 1e9:.3g} GHz"

    with np.errstate(divide="ignore"):
        reverse = 20 * np.log10(np.abs(network.s[:, 0, 1]))
    assert np.max(reverse) < -100


@pytest.mark.parametrize("case", CASES)
def test_bandwidth_matches_the_two_pole_form(case, osdi, tmp_path):
    network = run_sparameters(tmp_path, osdi, CASES[case])
    expected = analytic_bandwidth(CASES[case])
    assert bandwidth_3db(network) == pytest.approx(expected, rel=5e-3)


def test_analytic_bandwidth_of_one_pole_pair():
    # two equal real poles at f0, referred to DC: (1 + x)^2 = 10^0.3 with x = (f/f0)^2
    pair = {"p1r": -10e9, "p1i": 0.0, "p2r": -10e9, "p2i": 0.0,
            "z1r": 1.0, "z1i": 0.0, "z2r": 1.0, "z2i": 0.0,
            "z3r": 1.0, "z3i": 0.0, "z4r": 1.0, "z4i": 0.0}
    assert analytic_bandwidth(pair, reference=1.0) == pytest.approx(10e9 * math.sqrt(10 ** 0.15 - 1), rel=1e-9)


# ---- Step response -----------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_step_follows_the_two_pole_form(case, osdi, tmp_path):
    parameters = CASES[case]
    poles, zeros_in, _ = roots(parameters)
    time, v_in, v_out = run_step(tmp_path, osdi, parameters)

    # the source sees z0, so the incident wave is half the source step
    wave = STEP_SOURCE / 2
    incident = wave * np.clip((time - STEP_START) / STEP_RISE, 0, 1)
    expected_out = parameters["s21"] * wave * ramp_step(poles, (), time, STEP_START, STEP_RISE)
    expected_in = incident + reflection(parameters["rin"]) * wave * ramp_step(
        poles, zeros_in, time, STEP_START, STEP_RISE)

    for name, expected, found in (("output", expected_out, v_out), ("input", expected_in, v_in)):
        final = expected[-1]
        worst = int(np.argmax(np.abs(found - expected)))
        assert abs(found[worst] - expected[worst]) < 0.01 * abs(final), (
            f"{name} off by {abs(found[worst] - expected[worst]) / abs(final):.2%} of its final value "
            f"at {time[worst] * 1e12:.1f} ps")


def test_ramp_step_of_one_real_pole_pair():
    # 1/((1 + s/a)(1 + s/b)) to an ideal step: 1 - (b e^-at - a e^-bt)/(b - a)
    a, b = 2 * math.pi * 5e9, 2 * math.pi * 15e9
    t = np.linspace(0, 500e-12, 501)
    found = ramp_step([-5e9, -15e9], (), t, 0.0, 1e-18)
    expected = 1 - (b * np.exp(-a * t) - a * np.exp(-b * t)) / (b - a)
    assert np.allclose(found[1:], expected[1:], atol=1e-6)


# ---- Refused parameters ------------------------------------------------------

REFUSED = {
    "poles_apart":          ({"p2i": -10e9},                 "poles -9e+09+1.1e+10j and -9e+09-1e+10j Hz are neither"),
    "poles_shifted":        ({"p2r": -12e9},                 "are neither real nor a conjugate pair"),
    "pole_half_real":       ({"p2i": 0.0},                   "are neither real nor a conjugate pair"),
    "s11_zeros":            ({"z2i": 20e9},                  "S11 zeros"),
    "s22_zeros":            ({"z4i": 5e9},                   "S22 zeros"),
    "zero_at_origin":       ({"z3r": 0.0},                   "lies at 0 Hz"),
    "pole_at_origin":       ({"p1r": 0.0, "p2r": 0.0},       "Parameter p1r is out of bounds"),
    "pole_right_half":      ({"p1r": 9e9, "p2r": 9e9},       "Parameter p1r is out of bounds"),
    "short_at_infinity":    ({"p1r": -6e9, "p1i": 8e9, "p2r": -6e9, "p2i": -8e9, "rin": 30.0,
                              "z1r": -5e9, "z1i": 0.0, "z2r": -5e9, "z2i": 0.0},
                             "S11 tends to -1"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_model_refuses(case, osdi, tmp_path):
    change, message = REFUSED[case]
    parameters = {**CASES["complex_poles"], **change}
    done, log = simulate(tmp_path, osdi, "* sorfeed2p refusal", parameters,
                         ["v1 in  0 dc 0 ac 1 portnum 1 z0 50",
                          "v2 out 0 dc 0 portnum 2 z0 50"],
                         ["sp dec 10 10meg 51g", "let Rbase = 50", "wrs2p model.s2p"])
    assert done.returncode != 0, log
    assert message in log
    assert not (tmp_path / "model.s2p").exists()
