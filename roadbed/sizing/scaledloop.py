# ============================================================================
# scaledloop.py    Code-scaled two-path common-mode loop on the slice tails
# ============================================================================

from . import candidates, dac, spice
from .candidates import place
from .spice import SpiceError

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Parts are (model, w, l, fingers). A share is a copy of one slice tail made
# of strings of the candidate's mirror unit on iout and on vbase, so that it
# follows the code as the tails do.

SCALED = {
    # fast path
    "sense":          ("nfet_01v8_lvt", 1, 2,   1),
    "sa_diode":       ("pfet_01v8_lvt", 4, 1,   1),
    "sb_diode":       ("pfet_01v8_lvt", 8, 1,   1),
    "sense_tail":     0.2,
    "sb_sink":        0.1,
    "controlled":     2,

    # slow path amplifier, tails in strings of five on vbase
    "pair":           ("nfet_01v8_lvt", 4, 2,   1),
    "mirror":         ("pfet_01v8_lvt", 8, 2,   1),
    "capacitor":      ("nfet_01v8_lvt", 5, 5,   8),
    "tail_switch":    ("nfet_01v8",     1, 0.5, 1),
    "amplifier_tail": 1,

    # steering pair and vbl
    "steer":          ("nfet_01v8_lvt", 2, 2,   1),
    "steer_tail":     0.3,
    "vbl_diode":      ("pfet_01v8_lvt", 8, 1,   1),
    "vbl_sink":       0.1,

    # preset at enable, from vcm, or from switched units of the DAC into a
    # diode when preset_units is not 0
    "preset_units":   0,
    "gate_n":         ("nfet_01v8",     1, 0.5, 1),
    "gate_p":         ("pfet_01v8_lvt", 1, 0.5, 1),
    "time":           0.5e-6,
}

# Units in series a string, the fewest that give whole strings. A share of
# the doublet's single vbase finger needs ten.
SERIES = {"iout": (5,), "vbase": (5, 10)}

NODES = ("outa", "outb", "vcm", "sa", "sb", "vbl", "vn", "od", "cs", "co", "cob", "ks", "vbase")

# amplifier tail switches, left out of the worst margin
SWITCHES = ("utw", "uuw")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# loop imports this module for its parts, so the functions below import loop
# when they are called.

def copy(name, drain, candidate, share, gates=("iout", "vbase")):
    """A share of one slice tail from drain to ground, strings of mirror units on each tail gate."""
    from . import loop

    part = candidates.candidate_of(candidate)
    unit = candidates.mirror_unit(candidate)
    fingers = {"vbase": part["tail_base"][3], "iout": 0}
    if "tail_dac" in part:
        if tuple(part["tail_dac"][1:3]) != unit:
            raise SpiceError(f"candidate {candidate}: the iout tail is not built of the {unit[0]:g}/{unit[1]:g} unit")
        fingers["iout"] = part["tail_dac"][3]
    if not share > 0:
        raise SpiceError(f"{name}: a share of {share!r} is no current")

    lines = []
    for gate in gates:
        if not fingers[gate]:
            continue
        for series in SERIES[gate]:
            count = fingers[gate] * share * series
            if round(count) >= 1 and abs(count - round(count)) < 1e-6:
                break
        else:
            raise SpiceError(f"{name}: a share of {share:g} of {fingers[gate]} {gate} fingers is no whole number "
                             f"of strings of {' or '.join(str(series) for series in SERIES[gate])} units")
        lines += loop.strings(f"{name}{gate[0]}", drain, gate, unit, round(count), series)
    return lines


def lines(sizes, candidate, design, fast_reference=None):
    """The loop's own devices: fast path, slow path, steering pair, preset and vcm filter, kit MOS devices only.

    design is a whole loop design of kind scaled. fast_reference puts the
    fast path's vcm-side gates on another node, for a step of the reference.
    """
    from . import loop

    parts = design["scaled"]
    if design["split_fast"]:
        raise SpiceError("the scaled loop has one fast tail, split_fast does not apply")
    unit = candidates.mirror_unit(candidate)
    reference = "vcmf" if design["filter"] else "vcm"
    sensed = fast_reference or reference

    # fast path
    found = loop.sense_pairs(parts["sense"], sensed)
    found += copy("st", "cs", candidate, parts["sense_tail"])
    found += loop.sense_diodes(parts["sa_diode"], parts["sb_diode"])
    found += copy("xs", "sb", candidate, parts["sb_sink"])

    # slow path amplifier
    found += loop.amplifier(parts["pair"], parts["mirror"], reference)

    # The amplifier is switched off while vn is preset, because it would
    # otherwise pull vcm through the preset gate.
    for name, node in (("ut", "co"), ("uu", "cob")):
        found += place(f"{name}w", node, "enb", f"{node}t", "0", parts["tail_switch"])
        found += loop.strings(name, f"{node}t", "vbase", unit, parts["amplifier_tail"])
    found += place("cn", "0", "vn", "0", "0", parts["capacitor"])

    # The vbl sink copies the iout part alone, so that the steering pair
    # sits near balance at both ends of the code.
    found += place("bl", "vbl", "vbl", "vdd_slow", "vdd_slow", parts["vbl_diode"])
    found += copy("bs", "vbl", candidate, parts["vbl_sink"], gates=("iout",))

    # steering pair, vn against the reference
    found += place("ka", "vbl", "vtg", "ks", "0", parts["steer"])
    found += place("kd", "vdd_slow", reference, "ks", "0", parts["steer"])
    found += copy("kt", "ks", candidate, parts["steer_tail"])

    # preset, vn tied to vcm so the steering pair starts balanced; or, so
    # that the capacitors draw no charge from vcm, to a diode fed by
    # switched units of the DAC while enable is high (the round-5 preset)
    source = "vcm"
    if parts["preset_units"]:
        source = "vpre"
        gated = dict(sizes["dac"], switch=design["preset"]["switch"])
        for k in range(parts["preset_units"]):
            found += dac.unit(f"pu{k}", source, gated, on="enb", off="vdd", supply="vdd_slow")
        found += place("pz", source, source, "0", "0", design["preset"]["replica"])
    found += place("wn", "vn", "en", source, "0", parts["gate_n"])
    found += place("wp", "vn", "enb", source, "vdd_slow", parts["gate_p"])
    return found + loop.filter_lines(design, preset=source)


def currents(design):
    """(name, expression) of the steering pair's two drain currents."""
    model, _, _, fingers = design["scaled"]["steer"]
    return [(f"i_{name}", f"abs({spice.vector(model, device + 'f0', 'id')}) * {fingers}")
            for name, device in (("trim", "ka"), ("dump", "kd"))]
