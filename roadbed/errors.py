# ============================================================================
# errors.py    The error raised for a bad call or netlist
# ============================================================================


class RoadbedError(ValueError):
    """A value that the library refuses; the message names the value."""
