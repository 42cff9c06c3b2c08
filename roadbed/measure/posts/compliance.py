# ============================================================================
# compliance.py    Post of the dac6 compliance bench
# ============================================================================

from . import bias
from .reading import FULL_CODE, PostError, environment_number, read_table, rising

EDGE_V     = 0.3       # compliance sweep starts here and ends this far below vdd
VOLT_SLACK = 1e-6      # V, sweep end points and vdd/2


def post(folder, environ):
    """Figures and faults of the compliance bench."""
    vdd = environment_number(environ, "VDD")
    path = folder / "compliance.dat"
    table = read_table(path, "v-sweep", ("iout", "vbp", "vcasc"))
    volts, iout = table["v-sweep"], table["iout"]

    rising(path, volts, "sweep", "V")
    low, high = EDGE_V, vdd - EDGE_V
    if abs(volts[0] - low) > VOLT_SLACK or abs(volts[-1] - high) > VOLT_SLACK:
        raise PostError(f"{path}: sweep runs from {volts[0]!r} V to {volts[-1]!r} V, "
                        f"not from {low:g} V to vdd - {EDGE_V:g} V = {high:g} V")
    middle = min(range(len(volts)), key=lambda row: abs(volts[row] - vdd / 2))
    if abs(volts[middle] - vdd / 2) > VOLT_SLACK:
        raise PostError(f"{path}: no point at vdd/2 = {vdd / 2:g} V, the nearest is {volts[middle]!r} V")
    reference = iout[middle]
    if not reference > 0:
        raise PostError(f"{path}: iout at vdd/2 is {reference!r} A, not positive")

    faults = bias.faults(table["vbp"], table["vcasc"], vdd, reference / FULL_CODE)
    deviation = 100 * max(abs(current / reference - 1) for current in iout)
    return [("iout_dev_pct", deviation)], faults
