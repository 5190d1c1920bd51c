# ----------------------------------------------------------------------------
# errors.py    Exception raised when a figure cannot be measured
# ----------------------------------------------------------------------------


class MeasurementError(ValueError):
    """Input data that cannot give a trustworthy figure."""
