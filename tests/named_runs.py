# ----------------------------------------------------------------------------
# named_runs.py    Named wrdata runs for the post script tests
# ----------------------------------------------------------------------------

import numpy as np


def column(name):
    """The column that 'wrdata all' writes for a saved vector."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def flat_run(names, time, level=0.5, current=-1e-3):
    """{column: waveform} of saved vectors, nodes at level and currents at current."""
    return {column(name): np.full(time.size, current if name.startswith("@") else level) for name in names}


def write_named(path, time, vectors):
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale set."""
    names = ["time", *vectors]
    rows = zip(time, *vectors.values())
    lines = [" " + " ".join(f"{name:<24}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
