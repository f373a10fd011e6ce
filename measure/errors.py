# ---------------------------------------------------------------------------
# errors.py  measurement input faults
# ---------------------------------------------------------------------------


class MeasureError(Exception):
    """An input that the measurement can't use: missing, empty, garbled or out of range."""
