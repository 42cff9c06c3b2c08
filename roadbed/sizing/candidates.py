# ============================================================================
# candidates.py    Sizes and slice netlists of the loop candidates
# ============================================================================

import tomllib
from pathlib import Path

from .. import tech
from ..errors import RoadbedError
from . import dac
from .slice import dac_and_base, supply_branch

SIZES = Path(__file__).resolve().parents[2] / "blocks" / "sizing.toml"
DAC_PARTS = ("source", "cascode", "switch", "reference", "vcasc_diode")
SLICE_BRANCHES = ("ref", "dac", "base", "load", "replica")

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Each part is (model, w, l, fingers), w and l of one finger in um. The DAC,
# its diode and the base diode are the study's, from blocks/sizing.toml.
# Tails and copies are fingers of the study's nfet_01v8 mirror unit.

CANDIDATES = {
    # fixed tails, DAC-tuned degeneration
    "e14p": {
        "kind":              "pair",
        "base_units":        2,
        "tail_base":         ("nfet_01v8",     4,    2,   14),
        "input":             ("nfet_01v8_lvt", 8,    0.5, 4),
        "load":              ("pfet_01v8_lvt", 8,    1,   5),
        "degeneration":      ("nfet_01v8_lvt", 4.5,  2,   1),
        "follower":          ("nfet_01v8_lvt", 4.57, 0.5, 1),
        "follower_sink":     ("nfet_01v8",     4,    2,   2),
        "tune_sink":         ("nfet_01v8",     4,    2,   2),
        "tune_copy":         ("nfet_01v8",     4,    2,   2),
        "tune_mirror":       ("pfet_01v8_lvt", 8,    1,   3),
        "tune_diode":        ("nfet_01v8_lvt", 1,    2,   1),
        "replica_tail_base": ("nfet_01v8",     14,   2,   1),
        "replica_mirror":    ("pfet_01v8_lvt", 14,   1,   1),
        "replica_input":     ("nfet_01v8_lvt", 8,    0.5, 1),
        "replica_lower":     ("nfet_01v8",     1.75, 1.5, 1),
    },
    # multi-tanh doublet
    "f61r6": {
        "kind":              "doublet",
        "base_units":        2,
        "tail_dac":          ("nfet_01v8",     4,    2,   6),
        "tail_base":         ("nfet_01v8",     4,    2,   1),
        "big":               ("nfet_01v8_lvt", 4,    0.5, 6),
        "small":             ("nfet_01v8_lvt", 4,    0.5, 1),
        "load":              ("pfet_01v8_lvt", 8,    1,   5),
        "replica_tail_dac":  ("nfet_01v8",     6,    2,   1),
        "replica_tail_base": ("nfet_01v8",     1,    2,   1),
        "replica_mirror":    ("pfet_01v8_lvt", 7,    1,   1),
        "replica_input":     ("nfet_01v8_lvt", 7,    0.5, 1),
        "replica_lower":     ("nfet_01v8",     0.88, 1.5, 1),
    },
}


def candidate_of(label):
    """The parts of one candidate by its label."""
    if label not in CANDIDATES:
        raise RoadbedError(f"candidate {label!r} is not one of {', '.join(CANDIDATES)}")
    return CANDIDATES[label]


def study_sizes(path=SIZES):
    """blocks/sizing.toml in the study's form, {part: (w, l, fingers)}."""
    path = Path(path)
    if not path.is_file():
        raise RoadbedError(f"{path} is missing; run make sizing")
    try:
        data = tomllib.loads(path.read_text())
        size = lambda block: (block["w"], block["l"], block["fingers"])
        sizes = {"dac": {part: size(data["dac"][part]) for part in DAC_PARTS},
                 "base_units": data["slice"]["base_units"]}
        sizes.update({part: size(block) for part, block in data["slice"].items() if isinstance(block, dict)})
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as fault:
        raise RoadbedError(f"{path} has no usable [dac] and [slice] tables: {fault}") from None
    return sizes


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def place(name, drain, gate, source, bulk, part):
    """One instance line a finger of a (model, w, l, fingers) part."""
    model, w, l, fingers = part
    return dac.device(name, drain, gate, source, bulk, model, (w, l, fingers))


def mirror_unit(candidate):
    """(w, l) of the nfet_01v8 unit of the candidate's tails and copies."""
    _, w, l, _ = candidate_of(candidate)["tail_base"]
    return w, l


def branches(candidate):
    """Supply branches of the slice, each a 0 V source from vdd."""
    return SLICE_BRANCHES + (("tune",) if "follower" in candidate_of(candidate) else ())


def tails(candidate):
    return ("t1", "t2") if candidate_of(candidate)["kind"] == "doublet" else ("taila", "tailb")


def inputs(candidate):
    """(instance, drain, gate, source, part) of every input device."""
    part = candidate_of(candidate)
    if part["kind"] == "doublet":
        big, small = part["big"], part["small"]
        return [("qa1", "outa", "ga", "t1", big), ("qb1", "outb", "gb", "t1", small),
                ("qa2", "outa", "ga", "t2", small), ("qb2", "outb", "gb", "t2", big)]
    return [("ina", "outa", "ga", "taila", part["input"]), ("inb", "outb", "gb", "tailb", part["input"])]


def load_gates(candidate, gates=None):
    """Gate node of each load finger, all on vcmfb unless given."""
    fingers = candidate_of(candidate)["load"][3]
    gates = list(gates) if gates is not None else ["vcmfb"] * fingers
    if len(gates) != fingers:
        raise RoadbedError(f"{len(gates)} load gates given, candidate {candidate} has {fingers} load fingers a side")
    return gates


def core_lines(candidate, prefix="", rename=None, gates=None, loads=True, supply="vdd_load"):
    """Tails, inputs, loads and degeneration; prefix and rename make a copy on other nodes."""
    part = candidate_of(candidate)
    node = lambda name: (rename or {}).get(name, name)
    lines = []

    # tails, pair and loads
    for k, tail in enumerate(tails(candidate)):
        if "tail_dac" in part:
            lines += place(f"{prefix}td{k}", node(tail), "iout", "0", "0", part["tail_dac"])
        lines += place(f"{prefix}tb{k}", node(tail), "vbase", "0", "0", part["tail_base"])
    for name, drain, gate, source, size in inputs(candidate):
        lines += place(prefix + name, node(drain), node(gate), node(source), "0", size)
    if loads:
        model, w, l, _ = part["load"]
        for side in ("a", "b"):
            for k, gate in enumerate(load_gates(candidate, gates)):
                lines.append(f"x{prefix}ld{side}f{k} {node('out' + side)} {gate} {supply} {supply} "
                             f"{tech.PREFIX}{model} w={w:g} l={l:g}")

    # degeneration between the tails
    if "degeneration" in part:
        lines += place(f"{prefix}dg", node("taila"), "vgate", node("tailb"), "0", part["degeneration"])
    return lines


def slice_lines(sizes, code, candidate, gates=None, signal=None):
    """The slice at one code: bias, DAC, tails, inputs, loads, tune branch and vcm replica.

    gates names the gate of each load finger (vcmfb for all by default).
    signal sets the inputs against vcm: None for dc, "ac" for a differential
    ac volt, or (amplitude, frequency) for antiphase sines on the two gates.
    """
    part = candidate_of(candidate)
    unit = mirror_unit(candidate)
    for name in ("dac_diode", "base_diode"):
        if tuple(sizes[name][:2]) != unit:
            raise RoadbedError(f"candidate {candidate} is sized on a {unit[0]:g}/{unit[1]:g} mirror unit, "
                               f"the study's {name} is {sizes[name][0]:g}/{sizes[name][1]:g}")
    lines = [supply_branch(name) for name in branches(candidate)]
    lines += dac_and_base(sizes, code, part["base_units"])

    lines += core_lines(candidate, gates=gates)

    # tune branch
    if "follower" in part:
        lines += place("fr", "vdd_tune", "vcm", "rtail", "0", part["follower"])
        lines += place("fs", "rtail", "vbase", "0", "0", part["follower_sink"])
        lines += place("ks", "rtail", "iout", "0", "0", part["tune_sink"])
        lines += place("kp", "pg", "iout", "0", "0", part["tune_copy"])
        lines += place("pd", "pg", "pg", "vdd_tune", "vdd_tune", part["tune_mirror"])
        lines += place("ps", "vgate", "pg", "vdd_tune", "vdd_tune", part["tune_mirror"])
        lines += place("gd", "vgate", "vgate", "rtail", "0", part["tune_diode"])

    # vcm replica
    if "replica_tail_dac" in part:
        lines += place("rtd", "rp", "iout", "0", "0", part["replica_tail_dac"])
    lines += place("rtb", "rp", "vbase", "0", "0", part["replica_tail_base"])
    lines += place("rpd", "rp", "rp", "vdd_replica", "vdd_replica", part["replica_mirror"])
    lines += place("rps", "vcm", "rp", "vdd_replica", "vdd_replica", part["replica_mirror"])
    lines += place("rin", "vcm", "vcm", "rs", "0", part["replica_input"])
    lines += place("rup", "rs", "vcm", "rm", "0", part["replica_lower"])
    lines += place("rlo", "rm", "vcm", "0", "0", part["replica_lower"])

    # inputs at vcm
    if signal is None:
        lines += ["vina ga vcm dc 0", "vinb gb vcm dc 0"]
    elif signal == "ac":
        lines += ["vina ga vcm dc 0 ac 0.5", "vinb gb vcm dc 0 ac -0.5"]
    else:
        amplitude, frequency = signal
        lines += [f"vina ga vcm dc 0 sin(0 {amplitude:g} {frequency:g})",
                  f"vinb gb vcm dc 0 sin(0 {-amplitude:g} {frequency:g})"]
    return lines
