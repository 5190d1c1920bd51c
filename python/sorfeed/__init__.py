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
    mu_least,
    mu_min,
    s21_db_at,
    worst_case,
)
from .pulse import (
    PulseFigures,
    flatness_db,
    largest_db,
    low_magnitude,
    magnitude_at,
    peaking_db,
    pulse_figures,
)
from .channel import (
    EchoFigures,
    baseline,
    compression_point,
    echo_figures,
    pulse_peak,
    recovery_time,
    swing,
    tail_pct,
    tone_amplitude,
)
from .wrdata import read_complex, read_waveform, read_wrdata

__all__ = [
    "EchoFigures",
    "MeasurementError",
    "PulseFigures",
    "bandwidth_3db",
    "baseline",
    "check_orientation",
    "compression_point",
    "db_at",
    "echo_figures",
    "flatness_db",
    "group_delay",
    "group_delay_variation",
    "largest_db",
    "low_magnitude",
    "magnitude_at",
    "max_db",
    "mu",
    "mu_least",
    "mu_min",
    "peaking_db",
    "pulse_figures",
    "pulse_peak",
    "read_complex",
    "read_network",
    "read_waveform",
    "read_wrdata",
    "recovery_time",
    "s21_db_at",
    "swing",
    "tail_pct",
    "tone_amplitude",
    "worst_case",
]
