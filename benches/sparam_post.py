#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparam_post.py    Sign-off figures from the S-parameter run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

# The package beside this script goes ahead of any installed copy, so the
# figures always come from the checked-out code.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sorfeed import (  # noqa: E402
    bandwidth_3db,
    db_at,
    group_delay_variation,
    max_db,
    mu_min,
    read_network,
    s21_db_at,
)
from sorfeed.post import report, run_folder  # noqa: E402

# ---- Bands -----------------------------------------------------------------

GAIN_FREQ   = 1e9
MATCH_BAND  = (0.1e9, 6e9)
MU_BAND     = (10e6, 50e9)
DELAY_BAND  = (0.5e9, 8e9)
LOW_FREQ    = 100e6


def figures():
    network = read_network(run_folder() / "sparam.s2p")
    return [
        ("s21_1ghz_db",   s21_db_at(network, GAIN_FREQ)),
        ("bw_3db_ghz",    bandwidth_3db(network, GAIN_FREQ) / 1e9),
        ("s11_max_db",    max_db(network, 1, 1, *MATCH_BAND)),
        ("s22_max_db",    max_db(network, 2, 2, *MATCH_BAND)),
        ("mu_min",        mu_min(network, *MU_BAND)),
        ("gd_var_ps",     group_delay_variation(network, *DELAY_BAND) / 1e-12),
        ("s11_100mhz_db", db_at(network, 1, 1, LOW_FREQ)),
    ]


if __name__ == "__main__":
    sys.exit(report("sparam_post", figures))
