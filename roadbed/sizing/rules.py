# ============================================================================
# rules.py    Sizing rules of the study and their limits
# ============================================================================

import math

from ..errors import RoadbedError

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SIGMA_U_MAX_PCT = 1.5          # unit-to-unit current mismatch
COMPLIANCE_MAX_PCT = 1.5       # one unit, 0.3 V to vdd - 0.3 V
COMPLIANCE_LOW_V = 0.3         # lowest iout, and distance of the highest from vdd
DIODE_HEADROOM_V = 0.35        # DAC diode at full code, below vdd
GM_LOW_MAX = 0.7               # Gm over gmc at code 0
GM_HIGH_MIN = 1.3              # Gm over gmc at code 63
SATURATION_MARGIN_V = 0.05     # Vds above Vdsat of tail and load
SUPPLY_MAX_UA = 50.0           # current into vdd at full code
VCM_SHIFT_MAX_V = 0.02         # vcm for a 5 % step of the replica current
LSB_NOMINAL = 250e-9
LSB_TOLERANCE = 0.2            # false operating point when the LSB is further off
SWITCH_L_UM = 0.35
FINGER_W_MIN_UM = 0.84


class RuleError(RoadbedError):
    """A figure that a rule cannot judge: missing, not a number or not finite."""


def value(figure, name="figure"):
    """A finite number, or RuleError naming it."""
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise RuleError(f"{name} must be a finite number, not {figure!r}")
    return float(figure)


# ----------------------------------------------------------------------------
# Rules, each true when the figure meets its limit
# ----------------------------------------------------------------------------

def sigma_ok(sigma_pct):
    return value(sigma_pct, "sigma_u") <= SIGMA_U_MAX_PCT


def compliance_ok(deviation_pct):
    return value(deviation_pct, "compliance") <= COMPLIANCE_MAX_PCT


def diode_margin(iout_v, vdd):
    """Headroom of the DAC diode at full code: vdd - 0.35 V minus its gate voltage."""
    return value(vdd, "vdd") - DIODE_HEADROOM_V - value(iout_v, "iout")


def saturation_margin(vds, vdsat):
    """Vds above Vdsat plus 50 mV; magnitudes, so both device types read alike."""
    return abs(value(vds, "vds")) - (abs(value(vdsat, "vdsat")) + SATURATION_MARGIN_V)


def margin_ok(margin_v):
    return value(margin_v, "margin") >= 0


def gm_low_ok(ratio):
    return value(ratio, "gm_low_ratio") <= GM_LOW_MAX


def gm_high_ok(ratio):
    return value(ratio, "gm_high_ratio") >= GM_HIGH_MIN


def supply_ok(current_ua):
    return value(current_ua, "supply") <= SUPPLY_MAX_UA


def vcm_shift_ok(shift_v):
    return abs(value(shift_v, "vcm shift")) <= VCM_SHIFT_MAX_V


def bias_ok(vbp, vcasc, lsb, vdd):
    """False when the bias sits on a false operating point."""
    vdd = value(vdd, "vdd")
    inside = all(0 < value(level, name) < vdd for level, name in ((vbp, "vbp"), (vcasc, "vcasc")))
    return inside and abs(value(lsb, "lsb") / LSB_NOMINAL - 1) <= LSB_TOLERANCE


def unit_sizes_ok(sizes):
    """The unit's switch length and every finger width of the unit."""
    widths = [sizes[part][0] for part in ("source", "cascode", "switch")]
    return sizes["switch"][1] == SWITCH_L_UM and min(widths) >= FINGER_W_MIN_UM


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

def worst(figures, sense):
    """(corner, value) of the highest figure for sense 'max', the lowest for 'min'."""
    if sense not in ("max", "min"):
        raise RuleError(f"sense must be max or min, not {sense!r}")
    if not figures:
        raise RuleError("no corner to pick the worst from")
    checked = {corner: value(figure, f"figure at {corner}") for corner, figure in figures.items()}
    pick = max if sense == "max" else min
    corner = pick(checked, key=lambda name: checked[name])
    return corner, checked[corner]
