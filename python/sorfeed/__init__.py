# ----------------------------------------------------------------------------
# __init__.py    Measurement package for the sorfeed post-amplifier
# ----------------------------------------------------------------------------

from .errors import MeasurementError
from .touchstone import check_orientation, read_network
from .measure import (
    bandwidth_3db,
    db_at,
    group_delay,
    group_delay_variation,
    max_db,
    mu,
    mu_min,
    s21_db_at,
    worst_case,
)
from .pulse import PulseFigures, low_magnitude, magnitude_at, peaking_db, pulse_figures
from .wrdata import read_complex, read_waveform, read_wrdata

__all__ = [
    "MeasurementError",
    "PulseFigures",
    "bandwidth_3db",
    "check_orientation",
    "db_at",
    "group_delay",
    "group_delay_variation",
    "low_magnitude",
    "magnitude_at",
    "max_db",
    "mu",
    "mu_min",
    "peaking_db",
    "pulse_figures",
    "read_complex",
    "read_network",
    "read_waveform",
    "read_wrdata",
    "s21_db_at",
    "worst_case",
]
