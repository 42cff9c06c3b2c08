# ============================================================================
# bias.py    Bias check shared by the bench posts
# ============================================================================

from ..linearity import LinearityError, check_bias


def faults(vbp, vcasc, vdd, lsb):
    """The bias check's fault as one line in a list, or an empty list."""
    try:
        check_bias(vbp, vcasc, vdd, lsb)
    except LinearityError as fault:
        return [f"bias check: {fault}"]
    return []
