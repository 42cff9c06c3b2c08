# ============================================================================
# dac.py    Decks of the DAC unit and its bias
# ============================================================================

from .. import tech
from . import spice

LSB = 250e-9
COMPLIANCE_STEP = 0.01
IREF = 1e-6
REPLICA_UNITS = 4


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def device(name, d, g, s, b, model, size):
    """One instance line a finger; size is (w, l, fingers)."""
    w, l, fingers = size
    return [f"x{name}f{k} {d} {g} {s} {b} {tech.PREFIX}{model} w={w:g} l={l:g}" for k in range(fingers)]


def unit(name, out, sizes, vbp="vbp", vcasc="vcasc", on="0", off="vdd", dump="0", supply="vdd"):
    """Source, cascode and switch pair of one unit; the switch gates sit at fixed levels."""
    lines = device(f"{name}s", f"{name}a", vbp, supply, supply, "pfet_01v8_lvt", sizes["source"])
    lines += device(f"{name}c", f"{name}b", vcasc, f"{name}a", supply, "pfet_01v8_lvt", sizes["cascode"])
    lines += device(f"{name}w", out, on, f"{name}b", supply, "pfet_01v8_lvt", sizes["switch"])
    lines += device(f"{name}d", dump, off, f"{name}b", supply, "pfet_01v8_lvt", sizes["switch"])
    return lines


def bias(sizes, prefix="", supply="vdd"):
    """iref into an nfet_01v8 diode, mirrored into the vbp replica and the vcasc diode."""
    vbp, vcasc, vbn = f"{prefix}vbp", f"{prefix}vcasc", f"{prefix}vbn"
    fingers = REPLICA_UNITS
    lines = [f"i{prefix}ref {supply} {vbn} {IREF:g}"]
    lines += device(f"{prefix}nd", vbn, vbn, "0", "0", "nfet_01v8", sizes["reference"][:2] + (fingers,))
    lines += device(f"{prefix}nr", vbp, vbn, "0", "0", "nfet_01v8", sizes["reference"][:2] + (fingers,))
    lines += device(f"{prefix}nc", vcasc, vbn, "0", "0", "nfet_01v8", sizes["reference"][:2] + (1,))
    for k in range(REPLICA_UNITS):
        lines += unit(f"{prefix}r{k}", vbp, sizes, vbp=vbp, vcasc=vcasc, supply=supply)
    lines += device(f"{prefix}cd", vcasc, vcasc, supply, supply, "pfet_01v8_lvt", sizes["vcasc_diode"])
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def unit_on_bias(sizes, title, process, temp, vdd, supply):
    """One unit at vdd/2 on its transistor bias, up to an operating point kept in variables."""
    return [
        title,
        spice.library(process),
        f".temp {temp}",
        f"vdd vdd 0 {supply}",
        f"vout out 0 {vdd / 2:g}",
        "vsense out o 0",
        *bias(sizes),
        *unit("u", "o", sizes),
        ".control",
        "op",
        "set vbp_op = $&v(vbp)",
        "set vcasc_op = $&v(vcasc)",
        "let unit_op = abs(i(vsense))",
        "set unit_op = $&unit_op",
    ]

def compliance_deck(sizes, process, temp, vdd, step=COMPLIANCE_STEP):
    """One unit on the transistor bias; its current against iout from 0.3 V to vdd - 0.3 V."""
    low, high = 0.3, round(vdd - 0.3, 6)
    points = round((high - low) / step)
    middle = round((vdd / 2 - low) / step)
    margins = []
    for part, instance in (("source", "us"), ("cascode", "uc"), ("switch", "uw")):
        tag = f"{instance}f0"
        margins.append(f"let m_{part} = abs({spice.vector('pfet_01v8_lvt', tag, 'vds')}) - "
                       f"abs({spice.vector('pfet_01v8_lvt', tag, 'vdsat')})")
    lines = [
        *unit_on_bias(sizes, "* DAC unit compliance on its transistor bias", process, temp, vdd, f"{vdd:g}"),
        f"dc vout {low:g} {high:g} {step:g}",
        "let unit = abs(i(vsense))",
        "wrdata curve.txt unit",
        f"let worst = vecmax(abs(unit / unit[{middle}] - 1)) * 100",
        "set worst = $&worst",
        "let points = length(unit)",
        "set points = $&points",
        f"alter vout dc = {low:g}",
        "op",
        *margins,
        "echo RESULT $vbp_op $vcasc_op $unit_op $worst $points $&m_source $&m_cascode $&m_switch",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COMPLIANCE_FIGURES = ("vbp", "vcasc", "unit", "dev_pct", "points", "margin_source", "margin_cascode", "margin_switch")


def mismatch_deck(sizes, samples, seed, vdd=1.08, temp=27):
    """samples copies of the bias, each with two units at vdd/2, on the kit's mismatch models."""
    lines = [
        "* DAC unit mismatch, one bias and two units a sample",
        spice.library("tt", mismatch=True),
        f".temp {temp}",
        f".option seed={seed}",
        f"vdd vdd 0 {vdd:g}",
        f"vout out 0 {vdd / 2:g}",
    ]
    prints = []
    for k in range(samples):
        prefix = f"k{k}"
        lines += bias(sizes, prefix=prefix)
        for side in (1, 2):
            lines.append(f"v{prefix}i{side} out {prefix}o{side} 0")
            lines += unit(f"{prefix}u{side}", f"{prefix}o{side}", sizes, vbp=f"{prefix}vbp",
                          vcasc=f"{prefix}vcasc")
        prints.append(f"echo RESULT $&v({prefix}vbp) $&v({prefix}vcasc) $&i(v{prefix}i1) $&i(v{prefix}i2)")
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MISMATCH_FIGURES = ("vbp", "vcasc", "unit1", "unit2")


def ramp_deck(sizes, process, temp, vdd, rise=10e-6, hold=40e-6):
    """The bias and one unit with vdd ramped from 0 V; the ramp's end, to hold against the operating point."""
    lines = [
        *unit_on_bias(sizes, "* DAC bias on a supply ramp from 0 V", process, temp, vdd,
                      f"pwl(0 0 {rise:g} {vdd:g})"),
        "option method=gear",
        f"tran {rise / 100:g} {rise + hold:g}",
        "let last = length(v(vbp)) - 1",
        "let vbp_end = v(vbp)[last]",
        "let vcasc_end = v(vcasc)[last]",
        "let unit_end = abs(i(vsense)[last])",
        "echo RESULT $vbp_op $vcasc_op $unit_op $&vbp_end $&vcasc_end $&unit_end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


RAMP_FIGURES = ("vbp_op", "vcasc_op", "unit_op", "vbp_end", "vcasc_end", "unit_end")
