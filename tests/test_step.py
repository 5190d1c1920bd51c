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
from sorfeed.step import step_figures

ROOT = Path(__file__).resolve().parent.parent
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


def write_run(folder, current):
    time = np.linspace(0, 20e-6, 40001)
    lines = [" time @q.xa.xamp.xq2b.qnpn13g2[ie]"]
    lines += [f" {t:.10e} {-value:.10e}" for t, value in zip(time, current(time))]
    (folder / "step.dat").write_text("\n".join(lines) + "\n")


def synthetic(time):
    # +10 % at 5 us, back at 10 us, both second order with 25.4 % overshoot;
    # a 3 % spike at 15 us that leaves the level alone
    def response(at, damping=0.4, natural=2 * np.pi * 5e6):
        t = np.clip(time - at, 0, None)
        damped = natural * np.sqrt(1 - damping ** 2)
        envelope = np.exp(-damping * natural * t)
        return 1 - envelope * (np.cos(damped * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * t))
    spike = 0.36e-3 * np.exp(-np.clip(time - 15e-6, 0, None) / 50e-9) * (time > 15e-6)
    return 12e-3 + 1.2e-3 * (response(5e-6) - response(10e-6)) + spike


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
