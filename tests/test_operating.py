# ----------------------------------------------------------------------------
# test_operating.py    HBT figures from named transient data
# ----------------------------------------------------------------------------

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
)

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
