# ----------------------------------------------------------------------------
# test_operating.py    HBT figures from named transient data
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorfeed import MeasurementError
from sorfeed.operating import (
    Hbt,
    average,
    base_collector,
    collector_emitter,
    emitter_current,
    read_named,
    window,
    worst,
    worst_of_runs,
)

ROOT = Path(__file__).resolve().parent.parent
TIME = np.linspace(0, 1e-6, 101)

FIRST  = Hbt("q1", "v(c1)", "v(b1)", "v(e1)", "@q.x1[ie]", 6)
SECOND = Hbt("q2", "v(c2)", "v(b2)", "v(e2)", "@q.x2[ie]", 1)


def table(swap=False):
    values = {
        "time": TIME,
        "v(c1)": np.full(TIME.size, 1.2), "v(b1)": np.full(TIME.size, 0.9), "v(e1)": np.full(TIME.size, 0.1),
        "v(c2)": np.full(TIME.size, 1.6), "v(b2)": np.full(TIME.size, 1.0), "v(e2)": np.full(TIME.size, 0.3),
        "@q.x1[ie]": np.full(TIME.size, -12e-3), "@q.x2[ie]": np.full(TIME.size, -1.5e-3),
    }
    if swap:
        values["v(c1)"], values["v(c2)"] = values["v(c2)"] - 0.2, values["v(c1)"] + 0.2
    return values


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_device_figures():
    data = table()
    assert collector_emitter(data, FIRST)[0] == pytest.approx(1.1)
    assert base_collector(data, SECOND)[0] == pytest.approx(-0.6)
    # 12 mA over six emitters, not the whole device current
    assert emitter_current(data, FIRST)[0] == pytest.approx(2e-3)
    assert emitter_current(data, SECOND)[0] == pytest.approx(1.5e-3)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worst_in_both_orders(order):
    mask = window(table(), 0, 1e-6)
    assert worst(table(), order, collector_emitter, mask) == ("q2", pytest.approx(1.3))
    assert worst(table(swap=True), order, collector_emitter, mask) == ("q1", pytest.approx(1.3))
    assert worst(table(), order, emitter_current, mask) == ("q1", pytest.approx(2e-3))


def test_collector_current_vector():
    assert FIRST.collector_current == "@q.x1[ic]"
    with pytest.raises(MeasurementError, match="no emitter current"):
        Hbt("q3", "v(c3)", "v(b3)", "v(e3)", "@q.x3[ic]", 1).collector_current


def peaked(vce_first, vce_second):
    """A run in which each device's Vce peaks once at the given value."""
    data = table()
    data["v(c1)"] = data["v(e1)"] + np.where(TIME == TIME[40], vce_first, 0.9)
    data["v(c2)"] = data["v(e2)"] + np.where(TIME == TIME[70], vce_second, 0.9)
    return data


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worst_of_runs_in_both_orders(order):
    runs = {"short": peaked(1.30, 1.10), "long": peaked(1.20, 1.45)}
    assert worst_of_runs(runs, order, collector_emitter) == ("q2", "long", pytest.approx(1.45))
    runs = {"long": peaked(1.20, 1.45), "short": peaked(1.52, 1.10)}
    assert worst_of_runs(runs, order, collector_emitter) == ("q1", "short", pytest.approx(1.52))


def test_worst_of_runs_takes_every_sample():
    # a peak in the last sample counts like one in the middle
    data = peaked(0.9, 0.9)
    data["v(c2)"][-1] += 0.7
    assert worst_of_runs({"run": data}, [FIRST, SECOND], collector_emitter) == ("q2", "run", pytest.approx(1.6))


def test_worst_of_runs_refuses_a_missing_run_or_vector():
    with pytest.raises(MeasurementError, match="no run"):
        worst_of_runs({}, [FIRST], collector_emitter)
    data = table()
    del data["v(e2)"]
    with pytest.raises(MeasurementError, match="v\\(e2\\) was not saved"):
        worst_of_runs({"good": table(), "bad": data}, [FIRST, SECOND], collector_emitter)


def test_window_average_and_peak():
    data = table()
    data["v(c1)"] = np.where(TIME > 0.5e-6, 1.4, 1.2)
    late = window(data, 0.6e-6, 1e-6)
    assert average(data, "v(c1)", late) == pytest.approx(1.4)
    assert worst(data, [FIRST], collector_emitter, window(data, 0, 0.4e-6))[1] == pytest.approx(1.1)


def test_missing_vector_fails():
    data = table()
    del data["@q.x2[ie]"]
    with pytest.raises(MeasurementError):
        worst(data, [FIRST, SECOND], emitter_current, window(data, 0, 1e-6))


def test_empty_window_fails():
    with pytest.raises(MeasurementError):
        window(table(), 2e-6, 3e-6)


def test_read_named_drops_repeated_scale(tmp_path):
    path = tmp_path / "op.dat"
    write(path, ["time", "v(a)", "time", "v(b)"], [[0, 1.0, 0, 2.0], [1e-9, 1.1, 1e-9, 2.1]])
    assert list(read_named(path)) == ["time", "v(a)", "v(b)"]


def test_read_named(tmp_path):
    path = tmp_path / "op.dat"
    write(path, ["time", "v(c1)", "@q.x1[ie]"], [[0, 1.2, -1e-3], [1e-9, 1.3, -2e-3]])
    data = read_named(path)
    assert list(data) == ["time", "v(c1)", "@q.x1[ie]"]
    assert data["v(c1)"][1] == pytest.approx(1.3)


@pytest.mark.parametrize("garble", ["missing", "short", "text", "columns", "backwards", "repeated"])
def test_read_named_refuses_garbled(tmp_path, garble):
    path = tmp_path / "op.dat"
    names, rows = ["time", "v(a)"], [[0, 1.0], [1e-9, 1.1], [2e-9, 1.2]]
    if garble == "short":
        rows = rows[:1]
    elif garble == "text":
        rows[1][1] = "abc"
    elif garble == "columns":
        rows[2] = [2e-9]
    elif garble == "backwards":
        rows[2][0] = 0.5e-9
    elif garble == "repeated":
        names = ["time", "v(a)", "v(a)"]
        rows = [row + [row[1] + 1] for row in rows]
    if garble != "missing":
        lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_named(path)


# ---- op_post.py ----------------------------------------------------------------

sys.path.insert(0, str(ROOT / "benches"))

import op_post  # noqa: E402
from named_runs import flat_run, write_named  # noqa: E402


def write_op_run(folder, drop=None):
    """Every HBT node at 0.5 V and current at 1 mA but those that the new
    figures read: Q1 at 3.45 mA, OUT 1.27 V over a Vbe of 0.88 V, VCCA
    2.12 V under a 2.5 V supply, which draws 17 mA and half of 0.4 mA."""
    time = np.linspace(0, 6e-6, 601)
    vectors = flat_run(op_post.hbt_vectors(), time)
    dark = op_post.hbts(*op_post.DARK)
    q2b = op_post.device(dark, "q2b")
    vectors[op_post.device(dark, "q1").collector_current] = np.full(time.size, 3.45e-3)
    vectors[q2b.current] = np.full(time.size, -12e-3)
    vectors[op_post.device(op_post.hbts(*op_post.LIT), "q2b").current] = np.full(time.size, -12.3e-3)
    vectors[q2b.collector] = np.full(time.size, 1.27)
    vectors[q2b.base] = np.full(time.size, 0.95)
    vectors[q2b.emitter] = np.full(time.size, 0.07)
    vectors[op_post.SUPPLY] = np.full(time.size, 2.5)
    vectors[op_post.VCCA] = np.full(time.size, 2.12)
    vectors[f"{op_post.SUPPLY}#branch"] = np.where(time < 4.5e-6, -17e-3, -2e-9)
    vectors["vref#branch"] = np.full(time.size, -0.4e-3)
    if drop:
        del vectors[drop]
    write_named(folder / "op.dat", time, vectors)


def run_op(folder):
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "PYTHONPATH")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="2.5")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_op_post_figures(tmp_path):
    write_op_run(tmp_path)
    done = run_op(tmp_path)
    assert done.returncode == 0, done.stderr
    values = {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert values["q1_ma"] == pytest.approx(3.45)
    # OUT less Vbe, where OUT plus Vbe would read 2.15 V
    assert values["out_level_v"] == pytest.approx(0.39)
    assert values["vcca_v"] == pytest.approx(2.12)
    assert values["header_drop_v"] == pytest.approx(0.38)
    assert values["power_mw"] == pytest.approx((17e-3 + 0.2e-3) * 2.5e3)
    assert values["i_q2b_ma"] == pytest.approx(12.0)
    assert values["ipd_shift_pct"] == pytest.approx(2.5)
    assert values["vce_max_v"] == pytest.approx(1.2)
    assert values["pd_current_ua"] == pytest.approx(0.002)


@pytest.mark.parametrize("drop", [op_post.VCCA, op_post.SUPPLY, "@q.xa.xamp.xq1.qnpn13g2[ic]"])
def test_op_post_refuses_a_missing_vector(tmp_path, drop):
    write_op_run(tmp_path, drop)
    done = run_op(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert drop in done.stderr


def test_op_post_refuses_q1_without_current(tmp_path):
    write_op_run(tmp_path)
    text = (tmp_path / "op.dat").read_text().split("\n")
    column = text[0].split().index("@q.xa.xamp.xq1.qnpn13g2[ic]")
    rows = [line.split() for line in text[1:] if line.strip()]
    for row in rows:
        row[column] = "0.0"
    (tmp_path / "op.dat").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    done = run_op(tmp_path)
    assert done.returncode == 1
    assert "Q1 carries" in done.stderr
