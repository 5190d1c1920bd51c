# ----------------------------------------------------------------------------
# test_supply.py    Band peak, tone amplitude and the supply post script
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError, largest_db, tone_amplitude

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.geomspace(100e3, 10e9, 801)
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")


def bump(freq, centre, level_db):
    return 10 ** (level_db / 20) * np.exp(-np.log10(freq / centre) ** 2 / 0.02)


def floor(freq):
    # -100 dB, far under every bump
    return np.full(np.shape(freq), 1e-5)


# ---- Largest value in a band -----------------------------------------------

def test_largest_of_a_known_bump():
    found = largest_db(FREQ, floor(FREQ) + bump(FREQ, 30e6, -22.0), 1e6, 1e9)
    assert found[0] == pytest.approx(30e6, rel=0.02)
    assert found[1] == pytest.approx(-22.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-18.0, -24.0), (-24.0, -18.0)])
def test_largest_takes_the_higher_bump(first, second):
    h = floor(FREQ) + bump(FREQ, 5e6, first) + bump(FREQ, 200e6, second)
    where, level = largest_db(FREQ, h, 1e6, 1e9)
    assert where == pytest.approx(5e6 if first > second else 200e6, rel=0.02)
    assert level == pytest.approx(-18.0, abs=0.01)


def test_largest_at_the_band_edge_between_grid_points():
    # a response rising as f, so the top edge wins, off the grid
    h = 1e-3 * FREQ / 1e6
    where, level = largest_db(FREQ, h, 1e6, 0.77e9)
    assert where == 0.77e9
    assert level == pytest.approx(20 * math.log10(0.77), abs=1e-3)


def test_largest_ignores_peaks_outside_the_band():
    h = floor(FREQ) + bump(FREQ, 3e9, 6.0) + bump(FREQ, 100e6, -30.0)
    assert largest_db(FREQ, h, 1e6, 1e9)[1] < -20


@pytest.mark.parametrize("garble", ["short_sweep", "nan", "backwards", "empty_band", "zero"])
def test_largest_refuses_bad_input(garble):
    freq, h, low, high = FREQ.copy(), floor(FREQ) + bump(FREQ, 30e6, -22.0), 1e6, 1e9
    if garble == "short_sweep":
        freq, h = freq[freq >= 10e6], h[freq >= 10e6]
    elif garble == "nan":
        h[300] = np.nan
    elif garble == "backwards":
        freq[300], freq[301] = freq[301], freq[300]
    elif garble == "empty_band":
        low, high = 1e9, 1e6
    else:
        h[300] = 0
    with pytest.raises(MeasurementError):
        largest_db(freq, h, low, high)


# ---- Tone amplitude --------------------------------------------------------

TONE = 1e6


def tone_trace(amplitude, offset=2.5, phase=0.7, drift=0.0):
    rng = np.random.default_rng(3)
    t = np.unique(np.concatenate([[0.0, 8e-6], rng.uniform(0, 8e-6, 3000)]))
    return t, offset + drift * t + amplitude * np.sin(2 * math.pi * TONE * t + phase)


@pytest.mark.parametrize("amplitude", [10e-3, 0.4e-3])
def test_tone_of_a_sine_on_uneven_steps(amplitude):
    t, v = tone_trace(amplitude)
    assert tone_amplitude(t, v, TONE, 4e-6, 8e-6) == pytest.approx(amplitude, rel=2e-3)


def test_tone_ignores_its_offset_and_other_harmonics():
    t, v = tone_trace(1e-3, offset=-0.3)
    v = v + 5e-3 * np.sin(2 * math.pi * 3 * TONE * t)
    assert tone_amplitude(t, v, TONE, 4e-6, 8e-6) == pytest.approx(1e-3, rel=5e-3)


@pytest.mark.parametrize("garble", ["part_cycle", "outside", "zero_frequency", "nan", "backwards"])
def test_tone_refuses_bad_input(garble):
    t, v = tone_trace(1e-3)
    freq, start, stop = TONE, 4e-6, 8e-6
    if garble == "part_cycle":
        stop = 7.5e-6
    elif garble == "outside":
        start, stop = 6e-6, 10e-6
    elif garble == "zero_frequency":
        freq = 0.0
    elif garble == "nan":
        v[500] = np.nan
    else:
        t[500], t[501] = t[501], t[500]
    with pytest.raises(MeasurementError):
        tone_amplitude(t, v, freq, start, stop)


# ---- supply_post.py --------------------------------------------------------

def write_sweep(path, freq, h):
    rows = np.column_stack([freq, h.real, h.imag])
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_tones(path, out_photodiode, out_source, stimulus=10e-3):
    t = np.linspace(0, 8e-6, 1601)
    tone = np.sin(2 * math.pi * TONE * t)
    columns = [t, 0.4 + out_photodiode * tone, 2.5 + stimulus * tone, 0.4 + out_source * tone, 2.5 + stimulus * tone]
    lines = ["time v(loadp) v(vccp) v(loads) v(vccs)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def run_folder(folder):
    write_sweep(folder / "supply_photodiode.dat", FREQ, (floor(FREQ) + bump(FREQ, 50e6, -22.0)).astype(complex))
    write_sweep(folder / "supply_source.dat", FREQ, (floor(FREQ) + bump(FREQ, 40e6, -8.0)).astype(complex))
    write_tones(folder / "supply_tone.dat", 10e-3 * 10 ** (-21 / 20), 10e-3 * 10 ** (-5 / 20))
    return folder


def test_supply_post_known_answers(tmp_path):
    done = run_post(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    values = {match[1]: float(match[2]) for match in map(LINE.match, done.stdout.splitlines())}
    assert values["supply_rejection_db"] == pytest.approx(-22.0, abs=0.01)
    assert values["supply_rejection_peak_mhz"] == pytest.approx(50.0, rel=0.02)
    low = floor(1e6) + bump(1e6, 50e6, -22.0)
    assert values["supply_rejection_1mhz_db"] == pytest.approx(20 * math.log10(low), abs=0.01)
    assert values["supply_rejection_1mhz_tran_db"] == pytest.approx(-21.0, abs=0.01)
    assert values["supply_rejection_50ohm_db"] == pytest.approx(-8.0, abs=0.01)
    assert values["supply_rejection_50ohm_peak_mhz"] == pytest.approx(40.0, rel=0.02)
    assert values["supply_rejection_50ohm_1mhz_tran_db"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("garble", ["missing_sweep", "garbled_sweep", "missing_tone", "no_stimulus", "silent_output"])
def test_supply_post_failure_prints_no_figure(tmp_path, garble):
    run_folder(tmp_path)
    if garble == "missing_sweep":
        (tmp_path / "supply_source.dat").unlink()
    elif garble == "garbled_sweep":
        (tmp_path / "supply_photodiode.dat").write_text("1e6 0.1\n2e6 0.1 0.0\n")
    elif garble == "missing_tone":
        (tmp_path / "supply_tone.dat").unlink()
    elif garble == "no_stimulus":
        write_tones(tmp_path / "supply_tone.dat", 1e-3, 1e-3, stimulus=0.0)
    else:
        write_tones(tmp_path / "supply_tone.dat", 0.0, 1e-3)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "supply_post:" in done.stderr
