# ----------------------------------------------------------------------------
# test_post.py    Bench post scripts, wrdata reader and test cases
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import (
    MeasurementError,
    bandwidth_3db,
    db_at,
    group_delay_variation,
    max_db,
    mu_min,
    read_complex,
    read_network,
    read_waveform,
    read_wrdata,
)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

import pulse_post  # noqa: E402
from named_runs import flat_run, write_named  # noqa: E402

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")

SPARAM_NAMES = ["s21_1ghz_db", "bw_3db_ghz", "s11_max_db", "s22_max_db",
                "mu_min", "gd_var_ps", "s11_100mhz_db"]
PULSE_NAMES  = ["overshoot_pct", "rise_ps", "zt_peaking_db", "zt_1ghz_ohm",
                "zt_flatness_db", "tail_pct", "vce_pulse_v"]


def run(script, folder=None, **extra):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "PULSE_START", "PULSE_STOP", "PYTHONPATH")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(extra)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"bad line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


# ---- Test cases stay in step with their generator --------------------------

def test_cases_match_generator(tmp_path):
    for fresh in make_cases.write_cases(tmp_path):
        committed = CASES / fresh.name
        assert committed.read_text() == fresh.read_text(), f"{fresh.name} is stale"


def test_cases_carry_generator_stamp():
    names = {**make_cases.good_cases(), **make_cases.garbled_cases()}
    for name in names:
        assert (CASES / name).read_text().splitlines()[0] == make_cases.STAMP


# ---- sparam_post.py --------------------------------------------------------

def test_sparam_figures(tmp_path):
    shutil.copy(CASES / "amp.s2p", tmp_path / "sparam.s2p")
    values = figures(run("sparam_post.py", tmp_path))
    assert list(values) == SPARAM_NAMES

    network = read_network(CASES / "amp.s2p")
    expected = {
        "s21_1ghz_db":   db_at(network, 2, 1, 1e9),
        "bw_3db_ghz":    bandwidth_3db(network) / 1e9,
        "s11_max_db":    max_db(network, 1, 1, 0.1e9, 6e9),
        "s22_max_db":    max_db(network, 2, 2, 0.1e9, 6e9),
        "mu_min":        mu_min(network, 10e6, 50e9),
        "gd_var_ps":     group_delay_variation(network, 0.5e9, 8e9) / 1e-12,
        "s11_100mhz_db": db_at(network, 1, 1, 100e6),
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name


def test_sparam_known_answers(tmp_path):
    shutil.copy(CASES / "amp.s2p", tmp_path / "sparam.s2p")
    values = figures(run("sparam_post.py", tmp_path))
    assert values["s21_1ghz_db"] == pytest.approx(
        20 * math.log10(abs(make_cases.s21(1e9))), abs=0.01)
    assert values["s11_100mhz_db"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("case", [None, "bad_token.s2p", "amp_flipped.s2p",
                                  "truncated.s2p", "empty"])
def test_sparam_failure_prints_no_figure(tmp_path, case):
    if case == "empty":
        (tmp_path / "sparam.s2p").write_text("")
    elif case:
        shutil.copy(CASES / case, tmp_path / "sparam.s2p")
    result = run("sparam_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sparam_post:" in result.stderr


def test_sparam_without_run_folder():
    result = run("sparam_post.py")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_sparam_short_sweep_fails(tmp_path):
    # the mu band reaches 50 GHz, so a sweep stopping at 20 GHz cannot pass
    network = read_network(CASES / "amp.s2p")
    network[network.f <= 20e9].write_touchstone(str(tmp_path / "sparam"), form="ri")
    result = run("sparam_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "outside the grid" in result.stderr


# ---- pulse_post.py ---------------------------------------------------------

START = 100e-12
STOP  = 300e-12
EDGE  = 30e-12
TAIL  = -2e-3       # V, 10 ns after the pulse


def write_columns(path, columns, names=None):
    lines = []
    if names:
        lines.append(" " + " ".join(f"{name:<15}" for name in names))
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, start=START, zeta=0.5, names=False):
    t = np.arange(0, 500e-12, 0.1e-12)
    omega = 2 * math.pi * 30e9
    age = np.clip(t - start, 0, None)
    ring = np.exp(-zeta * omega * age) / math.sqrt(1 - zeta ** 2)
    vout = 0.35 + 0.12 * (1 - ring * np.sin(omega * math.sqrt(1 - zeta ** 2) * age
                                           + math.acos(zeta)))
    vin = np.where(t > start, 1e-3, 0.0)
    write_columns(folder / "pulse.dat", [t, vout, t, vin],
                  ["time", "v(out)", "time", "v(in)"] if names else None)

    freq = np.geomspace(1e6, 1e11, 2001)
    x = freq / 5e9
    z = 1200 / (1 - x ** 2 + 2j * 0.4 * x)
    write_columns(folder / "ztrans.dat", [freq, z.real, z.imag],
                  ["frequency", "z", "z"] if names else None)

    # the pulse and a dip 10 ns after its falling edge, in a coarser run
    t = np.arange(0, 51e-9, 10e-12)
    end = start + (STOP - START) + EDGE
    pulse = 0.12 * np.clip(1 - np.abs(t - start - 100e-12) / 100e-12, 0, None)
    dip = TAIL * np.clip(1 - np.abs(t - end - 10e-9) / 1e-9, 0, None)
    write_columns(folder / "tail.dat", [t, 0.35 + pulse + dip],
                  ["time", "v(load)"] if names else None)
    write_hbt_runs(folder)


VCE_REST = 1.13      # V, Q2b at rest


def write_hbt_runs(folder, pulse_peak=1.33, tail_peak=1.28):
    """Both runs' HBT voltages, every node at 0.5 V but Q2b's: OUT 1.2 V and
    e2 70 mV, with Vce rising to a peak at 160 ps in the 600 ps run and at
    1 ns in the tail run."""
    for name, stop, step, at, peak in (("pulse", 600e-12, 0.5e-12, 160e-12, pulse_peak),
                                       ("tail", 50.5e-9, 10e-12, 1e-9, tail_peak)):
        time = np.arange(0, stop, step)
        vectors = flat_run(pulse_post.hbt_vectors(), time)
        vectors["xdut.e2"] = np.full(time.size, 0.07)
        bump = np.clip(1 - np.abs(time - at) / 50e-12, 0, None)
        vectors["out"] = 0.07 + VCE_REST + (peak - VCE_REST) * bump
        write_named(folder / f"{name}_hbts.dat", time, vectors)


@pytest.mark.parametrize("names", [False, True])
def test_pulse_figures(tmp_path, names):
    write_run(tmp_path, start=150e-12, names=names)
    values = figures(run("pulse_post.py", tmp_path,
                         PULSE_START="150e-12", PULSE_STOP="350e-12"))
    assert list(values) == PULSE_NAMES
    assert values["overshoot_pct"] == pytest.approx(
        100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.5)
    at_1ghz = 1200 / abs(1 - 0.2 ** 2 + 2j * 0.4 * 0.2)
    assert values["zt_peaking_db"] == pytest.approx(
        20 * math.log10(1200 / (2 * 0.4 * math.sqrt(1 - 0.16)) / at_1ghz), abs=0.01)
    assert values["zt_1ghz_ohm"] == pytest.approx(at_1ghz, rel=1e-3)
    assert 5 < values["rise_ps"] < 30

    # ZT rises from 1 MHz to 1 GHz here; the tail is over the 600 ps run's peak
    assert values["zt_flatness_db"] == pytest.approx(0.0, abs=1e-9)
    peak = 0.12 * (1 + math.exp(-math.pi * 0.5 / math.sqrt(0.75)))
    assert values["tail_pct"] == pytest.approx(100 * abs(TAIL) / peak, rel=2e-3)
    assert values["vce_pulse_v"] == pytest.approx(1.33, abs=1e-6)


def test_pulse_flatness(tmp_path):
    write_run(tmp_path)
    freq = np.geomspace(1e5, 1e11, 2001)
    z = 1000 * (1 + 3 / (1 + 1j * freq / 10e6))
    write_columns(tmp_path / "ztrans.dat", [freq, z.real, z.imag])
    values = figures(run("pulse_post.py", tmp_path))
    expected = 20 * math.log10(abs(1 + 3 / (1 + 1e-1j)) / abs(1 + 3 / (1 + 100j)))
    assert values["zt_flatness_db"] == pytest.approx(expected, abs=0.01)


def test_pulse_short_tail_fails(tmp_path):
    write_run(tmp_path)
    data = read_wrdata(tmp_path / "tail.dat")
    write_columns(tmp_path / "tail.dat", [data[data[:, 0] < 40e-9, 0], data[data[:, 0] < 40e-9, 1]])
    result = run("pulse_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "tail window" in result.stderr


def test_pulse_default_window(tmp_path):
    write_run(tmp_path)
    values = figures(run("pulse_post.py", tmp_path))
    write_run(tmp_path, start=150e-12)
    shifted = figures(run("pulse_post.py", tmp_path,
                          PULSE_START="150e-12", PULSE_STOP="350e-12"))
    assert values["rise_ps"] == pytest.approx(shifted["rise_ps"], abs=0.01)
    assert values["overshoot_pct"] == pytest.approx(shifted["overshoot_pct"], abs=0.01)


def test_pulse_edge_before_window_fails(tmp_path):
    write_run(tmp_path, start=90e-12)
    result = run("pulse_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("pulse_peak, tail_peak", [(1.33, 1.28), (1.28, 1.41)])
def test_pulse_vce_of_either_run(tmp_path, pulse_peak, tail_peak):
    write_run(tmp_path)
    write_hbt_runs(tmp_path, pulse_peak, tail_peak)
    done = run("pulse_post.py", tmp_path)
    assert figures(done)["vce_pulse_v"] == pytest.approx(max(pulse_peak, tail_peak), abs=1e-4)
    assert "q2b in the " + ("pulse" if pulse_peak > tail_peak else "tail") + " run" in done.stderr


def test_pulse_vce_of_another_device(tmp_path):
    # Qref's collector 1.45 V above its emitter in one sample beats Q2b's 1.33 V
    write_run(tmp_path)
    text = (tmp_path / "tail_hbts.dat").read_text().split("\n")
    names = text[0].split()
    rc = names.index("xdut.xbias.rc")
    rows = [line.split() for line in text[1:] if line.strip()]
    rows[2000][rc] = f"{0.5 + 1.45:.10e}"
    write_named(tmp_path / "tail_hbts.dat", np.array([float(row[0]) for row in rows]),
                {name: np.array([float(row[k]) for row in rows]) for k, name in enumerate(names) if k})
    done = run("pulse_post.py", tmp_path)
    assert figures(done)["vce_pulse_v"] == pytest.approx(1.45, abs=1e-6)
    assert "qref in the tail run" in done.stderr


def test_pulse_without_an_hbt_vector_fails(tmp_path):
    write_run(tmp_path)
    time = np.arange(0, 600e-12, 0.5e-12)
    vectors = flat_run(pulse_post.hbt_vectors(), time)
    del vectors["xdut.xbias.sx"]
    write_named(tmp_path / "pulse_hbts.dat", time, vectors)
    result = run("pulse_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "xdut.xbias.sx" in result.stderr


@pytest.mark.parametrize("missing", ["pulse.dat", "ztrans.dat", "tail.dat", "pulse_hbts.dat", "tail_hbts.dat"])
def test_pulse_missing_file_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    result = run("pulse_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert missing in result.stderr


@pytest.mark.parametrize("variable, value", [("PULSE_START", "100ps"),
                                             ("PULSE_STOP", "nan")])
def test_pulse_bad_window_variable_fails(tmp_path, variable, value):
    write_run(tmp_path)
    result = run("pulse_post.py", tmp_path, **{variable: value})
    assert result.returncode == 1
    assert result.stdout == ""
    assert variable in result.stderr


def test_pulse_real_ztrans_fails(tmp_path):
    write_run(tmp_path)
    data = read_wrdata(tmp_path / "ztrans.dat")
    write_columns(tmp_path / "ztrans.dat", [data[:, 0], np.hypot(data[:, 1], data[:, 2])])
    result = run("pulse_post.py", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_pulse_without_run_folder():
    result = run("pulse_post.py")
    assert result.returncode == 1
    assert result.stdout == ""


# ---- wrdata reader ---------------------------------------------------------

def test_waveform_takes_first_pair(tmp_path):
    path = tmp_path / "pulse.dat"
    write_columns(path, [[0, 1e-12, 2e-12], [0.1, 0.2, 0.3], [0, 1e-12, 2e-12], [5, 6, 7]])
    t, v = read_waveform(path)
    assert np.allclose(t, [0, 1e-12, 2e-12])
    assert np.allclose(v, [0.1, 0.2, 0.3])


def test_complex_columns(tmp_path):
    path = tmp_path / "ztrans.dat"
    write_columns(path, [[1e6, 2e6], [3.0, 4.0], [-1.0, 0.5]])
    freq, h = read_complex(path)
    assert np.allclose(freq, [1e6, 2e6])
    assert np.allclose(h, [3 - 1j, 4 + 0.5j])


@pytest.mark.parametrize("text, message", [
    ("", "0 data lines"),
    ("1 2\n3 4 5\n", "columns"),
    ("1 2\n3 x\n", "non-numeric"),
    ("time v\nsecond header\n1 2\n", "non-numeric"),
    ("1 2\n3 nan\n", "non-finite"),
    ("1 2\n", "1 data lines"),
])
def test_garbled_wrdata_refused(tmp_path, text, message):
    path = tmp_path / "pulse.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_backwards_time_refused(tmp_path):
    path = tmp_path / "pulse.dat"
    write_columns(path, [[0, 2e-12, 1e-12], [0.1, 0.2, 0.3]])
    with pytest.raises(MeasurementError, match="backwards"):
        read_waveform(path)


def test_missing_wrdata_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "pulse.dat")
