# ============================================================================
# loop.py    Two-path common-mode loop decks on the slice outputs
# ============================================================================

import math
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import tech
from ..measure import cmloop
from ..measure.posts import reading
from . import candidates, dac, scaledloop, spice, study
from .candidates import place
from .slice import CM, supply_branch
from .slice import gmc as slice_gmc
from .spice import SpiceError

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Parts are (model, w, l, fingers). A string is STRING_SERIES mirror units in
# series on vbase, 0.1 uA each.

STRING_SERIES = 5

# fast path
FAST = {
    "sense":      ("nfet_01v8_lvt", 1, 2, 1),
    "sa_diode":   ("pfet_01v8_lvt", 4, 1, 1),
    "sb_diode":   ("pfet_01v8_lvt", 8, 1, 1),
    "tail":       14,
    "sink":       7,
    "controlled": 2,
}

# slow path
SLOW = {
    "pair":      ("nfet_01v8_lvt", 4,     2, 1),
    "mirror":    ("pfet_01v8_lvt", 2,     4, 1),
    "capacitor": ("nfet_01v8_lvt", 5,     5, 4),
    "vbl_diode": ("pfet_01v8_lvt", 4,     1, 1),
    "trim":      ("nfet_01v8",     1,     4, 1),
    "tail":      1,
    "sink":      4,
}

# preset at enable
PRESET = {
    "units":   8,
    "switch":  (1, 2, 1),
    "replica": ("nfet_01v8",     1, 4,   4),
    "gate_n":  ("nfet_01v8",     1, 0.5, 1),
    "gate_p":  ("pfet_01v8_lvt", 1, 0.5, 1),
    "time":    0.5e-6,
}

# vcm filter: a pfet in its linear region from vcm and a MOS capacitor, so
# that the sense gates couple no signal into vcm. A transmission gate
# shorts the pfet while enable presets the slow path.
FILTER = {
    "resistor":  ("pfet_01v8_lvt", 0.84, 4,   1),
    "capacitor": ("nfet_01v8",     5,    5,   4),
    "switch_n":  ("nfet_01v8",     1,    0.5, 1),
    "switch_p":  ("pfet_01v8_lvt", 1,    0.5, 1),
}

# Round 5's loop as the probe built it; a design is this dict with changes.
# Kind scaled is scaledloop's code-scaled loop on its own parts, which
# shares the filter and the benches.
KINDS  = ("round5", "scaled")
ROUND5 = {"kind": "round5", "fast": FAST, "slow": SLOW, "preset": PRESET, "filter": None, "split_fast": False,
          "scaled": scaledloop.SCALED}


def design_of(changes=None):
    """ROUND5 with changes, each either a whole value or a dict merged into that part."""
    design = {key: dict(value) if isinstance(value, dict) else value for key, value in ROUND5.items()}
    for key, value in (changes or {}).items():
        if key not in design:
            raise SpiceError(f"loop design has no part {key!r}")
        if isinstance(design[key], dict) and isinstance(value, dict):
            unknown = set(value) - set(design[key])
            if unknown:
                raise SpiceError(f"loop part {key} has no {', '.join(sorted(unknown))}")
            design[key].update(value)
        else:
            design[key] = value
    if design["kind"] not in KINDS:
        raise SpiceError(f"loop kind {design['kind']!r} is not one of {', '.join(KINDS)}")
    return design


def whole(design):
    """A design as design_of returns it, from None, a changes dict or a whole design."""
    if isinstance(design, dict) and set(design) == set(ROUND5):
        return design
    return design_of(design)


# ----------------------------------------------------------------------------
# Benches and figures
# ----------------------------------------------------------------------------

SPLIT_INDUCTANCE = 1e3         # differential dc path, open at the loop frequencies
HOLD_INDUCTANCE  = 1e9         # trim gate fed its dc with the slow path held
HOLD_CAPACITANCE = 1.0
SPLITS           = ("inductor", "damping", "hold")
AC_POINTS        = 20          # a decade
AC_START         = {"fast": 1e2, "slow": 1e0}
AC_STOP          = 1e10
START_STEP       = 5e-9
START_STOP       = 6e-6
START_OBSERVE    = 1e-6        # run kept after the last exit from the band
STEP_AT          = 0.5e-6
STEP_STOP        = 5e-6
STEP_CURRENT     = 5e-8
REFERENCE_STEP   = 2e-3
SIGNAL_PEAK      = 0.05        # each input; 0.2 Vpp differential
HD_FREQUENCY     = 2e6
HD_POINTS        = 2000        # a period
HD_SETTLE        = 3           # periods before the DFT
HD_PERIODS       = 8
BAND             = 0.02
BRANCH_MATCH     = 1e-4
LOOP_BRANCHES    = ("loop", "slow")

# Tian breaks: return, gate, source
BREAKS = {"fast": ("v(sb)", "v(vcmfb)", "i(vprobe)"),
          "slow": ("v(vn)", "v(vtg)", "i(vrprobe)")}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def strings(name, drain, gate, unit, count, series=STRING_SERIES):
    """count strings of series mirror units from drain to ground; a string acts as one unit series times as long."""
    w, l = unit
    lines = []
    for k in range(count):
        nodes = [drain] + [f"{name}s{k}n{j}" for j in range(1, series)] + ["0"]
        for j in range(series):
            lines.append(f"x{name}f{k}s{j} {nodes[j]} {gate} {nodes[j + 1]} 0 {tech.PREFIX}nfet_01v8 w={w:g} l={l:g}")
    return lines


def load_gates(candidate, design=None):
    """The controlled load fingers take their gate from vcmfb (sb through the fast break), the rest from vbl."""
    design = whole(design)
    controlled = design["scaled" if design["kind"] == "scaled" else "fast"]["controlled"]
    fingers = candidates.candidate_of(candidate)["load"][3]
    return ["vcmfb"] * controlled + ["vbl"] * (fingers - controlled)


def filter_lines(design, preset="vcm"):
    """The vcm filter of a design, none without one; enable ties its output to preset."""
    parts = design["filter"]
    if not parts:
        return []
    lines = place("vfr", "vcmf", "0", "vcm", "vdd_loop", parts["resistor"])
    lines += place("vfc", "0", "vcmf", "0", "0", parts["capacitor"])
    lines += place("vfn", "vcmf", "en", preset, "0", parts["switch_n"])
    lines += place("vfp", "vcmf", "enb", preset, "vdd_loop", parts["switch_p"])
    return lines


def sense_pairs(sense, sensed, tail="cs"):
    """Fast sense devices on one tail: the outputs into sa, the reference into sb."""
    lines = place("sna", "sa", "outa", tail, "0", sense)
    lines += place("snb", "sa", "outb", tail, "0", sense)
    lines += place("sra", "sb", sensed, tail, "0", sense)
    return lines + place("srb", "sb", sensed, tail, "0", sense)


def sense_diodes(sa_diode, sb_diode):
    lines = place("pa", "sa", "sa", "vdd_loop", "vdd_loop", sa_diode)
    return lines + place("pb", "sb", "sb", "vdd_loop", "vdd_loop", sb_diode)


def amplifier(pair, mirror, reference):
    """Slow path pairs, each output against the reference on a tail of its own, into a pfet mirror."""
    lines = place("ua", "vn", "outa", "co", "0", pair)
    lines += place("ub", "vn", "outb", "cob", "0", pair)
    lines += place("uc", "od", reference, "co", "0", pair)
    lines += place("ud", "od", reference, "cob", "0", pair)
    lines += place("um", "od", "od", "vdd_slow", "vdd_slow", mirror)
    return lines + place("un", "vn", "od", "vdd_slow", "vdd_slow", mirror)


def loop_lines(sizes, candidate, design=None, fast_reference=None):
    """The loop's own devices: fast path, slow path, preset and vcm filter, kit MOS devices only.

    fast_reference puts the fast path's vcm-side gates on another node, for a
    step of the reference.
    """
    design = whole(design)
    if design["kind"] == "scaled":
        return scaledloop.lines(sizes, candidate, design, fast_reference)
    fast, slow, preset = design["fast"], design["slow"], design["preset"]
    unit = candidates.mirror_unit(candidate)
    reference = "vcmf" if design["filter"] else "vcm"
    sensed = fast_reference or reference

    # fast path, on one tail or a tail a side
    if design["split_fast"]:
        if fast["tail"] % 2:
            raise SpiceError(f"a split fast tail needs an even string count, not {fast['tail']}")
        lines = place("sna", "sa", "outa", "csa", "0", fast["sense"])
        lines += place("sra", "sb", sensed, "csa", "0", fast["sense"])
        lines += place("snb", "sa", "outb", "csb", "0", fast["sense"])
        lines += place("srb", "sb", sensed, "csb", "0", fast["sense"])
        lines += strings("st", "csa", "vbase", unit, fast["tail"] // 2)
        lines += strings("sv", "csb", "vbase", unit, fast["tail"] // 2)
    else:
        lines = sense_pairs(fast["sense"], sensed)
        lines += strings("st", "cs", "vbase", unit, fast["tail"])
    lines += sense_diodes(fast["sa_diode"], fast["sb_diode"])
    lines += strings("xs", "sb", "vbase", unit, fast["sink"])

    # slow path amplifier
    lines += amplifier(slow["pair"], slow["mirror"], reference)
    lines += strings("ut", "co", "vbase", unit, slow["tail"])
    lines += strings("uu", "cob", "vbase", unit, slow["tail"])
    lines += place("cn", "0", "vn", "0", "0", slow["capacitor"])

    # vbl diode and sinks
    lines += place("bl", "vbl", "vbl", "vdd_slow", "vdd_slow", slow["vbl_diode"])
    lines += strings("bs", "vbl", "vbase", unit, slow["sink"])
    lines += place("ka", "vbl", "vtg", "0", "0", slow["trim"])

    # preset at enable
    gated = dict(sizes["dac"], switch=preset["switch"])
    for k in range(preset["units"]):
        lines += dac.unit(f"pu{k}", "vpre", gated, on="enb", off="vdd", supply="vdd_slow")
    lines += place("pz", "vpre", "vpre", "0", "0", preset["replica"])
    lines += place("wn", "vn", "en", "vpre", "0", preset["gate_n"])
    lines += place("wp", "vn", "enb", "vpre", "vdd_slow", preset["gate_p"])

    # vcm filter for the sense gates
    return lines + filter_lines(design)


def bench_lines(candidate, split="inductor", design=None):
    """Filter load on the outputs: floating Cm, a following slice and the differential dc path.

    hold instead ties each output for ac to a copy of vcm through 1 F, for
    the output current of the hd3 deck.
    """
    if split not in SPLITS:
        raise SpiceError(f"split {split!r} is not one of {', '.join(SPLITS)}")
    if split == "hold":
        return ["evhold vhold 0 vcm 0 1", "vca outa ca 0", "cca ca vhold 1", "vcb outb cb 0", "ccb cb vhold 1"]

    # floating Cm, following slice
    lines = [f"cfilter outa outb {CM:g}"]
    following = {tail: "n" + tail for tail in candidates.tails(candidate)}
    following.update(outa="vnext", outb="vnext", ga="outa", gb="outb")
    lines += candidates.core_lines(candidate, prefix="n", rename=following, loads=False)
    lines.append("evnext vnext 0 vcm 0 1")

    # differential dc path
    if split == "inductor":
        lines.append(f"lsplit outa outb {SPLIT_INDUCTANCE:g}")
    else:
        damping = {tail: "d" + tail for tail in candidates.tails(candidate)}
        damping.update(ga="outa", gb="outb")
        lines.append(supply_branch("damping"))
        lines += candidates.core_lines(candidate, prefix="d", rename=damping, gates=load_gates(candidate, design),
                                       supply="vdd_damping")
    return lines


def break_lines(bench):
    """0 V sources at the two breaks; tian drives them, fast holds the trim gate for ac."""
    if bench == "dc":
        return ["vprobe vcmfb sb dc 0", "vrprobe vtg vn dc 0"]
    fast = ["vprobe vcmfb sb dc 0 ac 1", "iprobe 0 sb dc 0 ac 0"]
    if bench == "tian":
        return fast + ["vrprobe vtg vn dc 0 ac 0", "irprobe 0 vn dc 0 ac 0"]
    if bench == "fast":
        return fast + [f"lopen vtg vn {HOLD_INDUCTANCE:g}", f"copen vtg 0 {HOLD_CAPACITANCE:g}"]
    raise SpiceError(f"bench {bench!r} is not dc, tian or fast")


def netlist(sizes, candidate, code, bench="dc", split="inductor", design=None, fast_reference=None, signal=None):
    """Slice with its load fingers split between the paths, the loop, the filter load and the breaks."""
    lines = candidates.slice_lines(sizes, code, candidate, gates=load_gates(candidate, design), signal=signal)
    lines += [supply_branch(name) for name in LOOP_BRANCHES]
    lines += loop_lines(sizes, candidate, design, fast_reference)
    lines += bench_lines(candidate, split, design)
    lines += break_lines(bench)
    return lines


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def corner(name):
    """(process, temp, vdd) of one of the study's corners."""
    corner_set = study.corners()
    if name not in corner_set:
        raise SpiceError(f"corner {name!r} is not one of {', '.join(corner_set)}")
    return corner_set[name]


def header(title, candidate, corner_name, code, seed):
    """Title, models (the mismatch section with a seed), temperature and vdd."""
    process, temp, vdd = corner(corner_name)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SpiceError(f"seed {seed!r} is not a whole number from 1")
    lines = [f"* {title}, {candidate} {corner_name} code {code}" + (f" seed {seed}" if seed is not None else ""),
             spice.library(process, mismatch=seed is not None), f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines + [f"vdd vdd 0 {vdd:g}"]


def enable(vdd, preset_time=None):
    """en high for preset_time from t = 0 and low after, or low throughout."""
    if preset_time is None:
        return ["ven en 0 0", f"venb enb 0 {vdd:g}"]
    end, off = preset_time, preset_time + 1e-9
    return [f"ven en 0 pwl(0 {vdd:g} {end:g} {vdd:g} {off:g} 0)",
            f"venb enb 0 pwl(0 0 {end:g} 0 {off:g} {vdd:g})"]


def deck_text(lines):
    return "\n".join(lines) + "\n"


def sizes_or_study(sizes):
    return sizes if sizes is not None else candidates.study_sizes()


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def terminals(lines):
    """{instance: (model, drain, gate, source)} of each kit MOS line, instance without its x."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("x") and len(fields) > 5 and fields[5].startswith(tech.PREFIX):
            found[fields[0][1:]] = (fields[5][len(tech.PREFIX):], *fields[1:4])
    return found


def devices(lines):
    """(instance, model, drain, gate) of each kit MOS line, instance without its x."""
    return [(name, model, drain, gate) for name, (model, drain, gate, _) in terminals(lines).items()]


def watched(candidate):
    """Slice devices driven by the loop or next to it: a load finger of each path, an input and a tail."""
    part = candidates.candidate_of(candidate)
    first_input = candidates.inputs(candidate)[0]
    tail = "td0f0" if "tail_dac" in part else "tb0f0"
    return [("ldaf0", part["load"][0]), (f"ldaf{part['load'][3] - 1}", part["load"][0]),
            (f"{first_input[0]}f0", first_input[4][0]), (tail, part["tail_base"][0])]


def op_values(sizes, candidate, design=None, split="inductor"):
    """(name, expression) of every figure the op deck prints."""
    design = whole(design)
    scaled = design["kind"] == "scaled"
    tails = ["csa", "csb"] if design["split_fast"] else ["cs"]
    nodes = list(scaledloop.NODES) if scaled else ["outa", "outb", "vcm", "sa", "sb", "vbl", "vn", "od", *tails,
                                                    "co", "cob", "vbase"]
    if "follower" in candidates.candidate_of(candidate):
        nodes.append("vgate")
    values = [(node, f"v({node})") for node in nodes]
    values += [("cm_error", "0.5 * (v(outa) + v(outb)) - v(vcm)"), ("i_vdd", "abs(i(vdd))")]
    values += [(f"i_{name}", f"abs(i(vb{name}))") for name in candidates.branches(candidate) + LOOP_BRANCHES]
    if split == "damping":
        values.append(("i_damping", "abs(i(vbdamping))"))
    if scaled:
        values += scaledloop.currents(design)
    else:
        values.append(("i_trim", f"abs({spice.vector(design['slow']['trim'][0], 'kaf0', 'id')})"))
    own = [(name, model) for name, model, _, _ in devices(loop_lines(sizes, candidate, design))]
    for name, model in own + watched(candidate):
        values += [(f"vds_{name}", f"abs({spice.vector(model, name, 'vds')})"),
                   (f"vdsat_{name}", f"abs({spice.vector(model, name, 'vdsat')})")]
    return values


def op_deck(candidate, corner_name, code, seed=None, split="inductor", sizes=None, design=None):
    """Operating point with the loop closed; every figure on a VALUE line."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    lines = [*header("two-path common-mode loop operating point", candidate, corner_name, code, seed),
             *netlist(sizes, candidate, code, "dc", split, design), *enable(vdd), ".control", "op"]
    for name, expression in op_values(sizes, candidate, design, split):
        lines += [f"let {name} = {expression}", f"echo VALUE {name} $&{name}"]
    return deck_text(lines + ["quit", ".endc", ".end"])


def read_values(stdout, names, where="op"):
    """{name: value} of the VALUE lines; every name once, every value finite."""
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "VALUE":
            continue
        if len(fields) != 3:
            raise SpiceError(f"{where}: garbled VALUE line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SpiceError(f"{where}: {fields[1]} is not a number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {fields[1]} is not finite: {fields[2]!r}")
        if fields[1] in found:
            raise SpiceError(f"{where}: {fields[1]} printed twice")
        found[fields[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: {len(missing)} figures missing from the ngspice output, first {missing[0]}")
    return found


def op_figures(stdout, candidate, sizes=None, where="op", design=None, split="inductor"):
    """Figures of an op run: cm error, currents, and each device's Vds less Vdsat.

    i_slice is the current into vdd less the damping cell's, which belongs
    to the next slice of the biquad.
    """
    sizes = sizes_or_study(sizes)
    row = read_values(stdout, [name for name, _ in op_values(sizes, candidate, design, split)], where)
    branches = candidates.branches(candidate) + LOOP_BRANCHES + (("damping",) if split == "damping" else ())
    total = sum(row[f"i_{name}"] for name in branches)
    if abs(total / row["i_vdd"] - 1) > BRANCH_MATCH:
        raise SpiceError(f"{where}: branch currents add to {total:.6g} A, vdd carries {row['i_vdd']:.6g} A")
    row["i_slice"] = row["i_vdd"] - row.get("i_damping", 0.0)
    row["offset"] = row["outa"] - row["outb"]
    row["i_paths"] = row["i_loop"] + row["i_slow"]

    # strings by their top unit; diodes, capacitors, the preset and switches left out
    own = devices(loop_lines(sizes, candidate, design))
    row["margins"] = {name: row[f"vds_{name}"] - row[f"vdsat_{name}"] for name, *_ in own}
    row["margins"].update({name: row[f"vds_{name}"] - row[f"vdsat_{name}"] for name, _ in watched(candidate)})
    driven = [name for name, _, drain, gate in own
              if drain != gate and not name.startswith(("cn", "pu", "pz", "wn", "wp", "vf", *scaledloop.SWITCHES))
              and not re.search(r"f\d+s[1-9]\d*$", name)]
    driven += [name for name, _ in watched(candidate)]
    worst = min(driven, key=row["margins"].get)
    row["worst_device"], row["worst_margin"] = worst, row["margins"][worst] - SIGNAL_PEAK
    return row


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------
# Tian's two injections at each break, a series voltage and a shunt current
# into the return side, with the other path closed.

def ac_runs(path):
    """Voltage and current injection at one break, each written by wrdata."""
    source = {"fast": ("vprobe", "iprobe"), "slow": ("vrprobe", "irprobe")}[path]
    drive, gate, current = BREAKS[path]
    sweep = f"ac dec {AC_POINTS} {AC_START[path]:g} {AC_STOP:g}"
    return [f"alter {source[0]} acmag=1", sweep, f"wrdata {path}_voltage.txt {drive} {gate}",
            f"alter {source[0]} acmag=0", f"alter {source[1]} acmag=1", sweep,
            f"wrdata {path}_current.txt {current}", f"alter {source[1]} acmag=0"]


def tian_deck(candidate, corner_name, code, seed=None, split="inductor", slow="closed", sizes=None, design=None):
    """Both breaks with the other path closed; slow="held" takes the fast path alone, its trim gate held for ac."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    if slow not in ("closed", "held"):
        raise SpiceError(f"slow {slow!r} is not closed or held")
    bench, paths = ("tian", ("fast", "slow")) if slow == "closed" else ("fast", ("fast",))
    title = "two-path common-mode loop gains" if slow == "closed" else "fast path loop gain, slow path held"
    lines = [*header(title, candidate, corner_name, code, seed),
             *netlist(sizes, candidate, code, bench, split, design), *enable(vdd),
             ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for path in paths:
        lines += ac_runs(path)
    return deck_text(lines + ["quit", ".endc", ".end"])


def loop_gain(folder, path):
    """Frequency and return ratio of one path from the two wrdata files of a Tian run."""
    drive, gate, current = BREAKS[path]
    try:
        freq, voltage = cmloop.read_ac(Path(folder) / f"{path}_voltage.txt", [drive, gate])
        freq_current, injected = cmloop.read_ac(Path(folder) / f"{path}_current.txt", [current])
    except cmloop.LoopError as fault:
        raise SpiceError(f"{path} path: {fault}") from None
    if len(freq) != len(freq_current) or not np.allclose(freq, freq_current, rtol=1e-9):
        raise SpiceError(f"{folder}: the {path} voltage and current runs differ in frequency")
    if np.any(voltage[gate] == 0) or np.any(injected[current] == 0):
        raise SpiceError(f"{folder}: the {path} injection reads 0 at some frequency")
    a = -voltage[drive] / voltage[gate]
    b = -(1 + injected[current]) / injected[current]
    return freq, cmloop.tian(a, b)


def stability(folder, path):
    """dc_gain_db, ugf_hz, phase_margin_deg and peak_db of one path."""
    freq, gain = loop_gain(folder, path)
    try:
        return asdict(cmloop.loop_figures(freq, gain))
    except cmloop.LoopError as fault:
        raise SpiceError(f"{folder}, {path} path: {fault}") from None


# ----------------------------------------------------------------------------
# Fast path gain by hand
# ----------------------------------------------------------------------------
# With the slow path held, the fast path's dc return ratio from the output
# common mode round to itself is
#
#   T0 = Gs / Gsb * Gc / Go
#
# Gs   the sense pairs' transconductance into sb: on each tail of a device
#      from an output into sa or sb, the devices on the outputs (A) against
#      the rest on that tail (B),
#      gmA (gmB + gmbsB) / (gmA + gmbsA + gmB + gmbsB);
# Gsb  the conductance at sb: its diodes' gm + gds, every other drain's gds
#      (a string by its top unit's, an upper bound);
# Gc   the gm of every load finger on vcmfb, on both outputs;
# Go   both outputs' conductance to a common-mode volt: the gds of each
#      device from a supply, and for the devices stacked on a tail node
#      (sum of gm of gates on the outputs + gds) Gt / (sum of gm + gmbs +
#      gds + Gt), Gt the gds of that tail's devices to ground.

OUTPUTS = ("outa", "outb")
SMALL_SIGNAL = ("gm", "gds", "gmbs")


def small_signal_deck(candidate, corner_name, code, split="inductor", sizes=None, design=None):
    """Operating point of the fast path's held bench, with gm, gds and gmbs of every kit device."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    lines = [*header("fast path small-signal parameters, slow path held", candidate, corner_name, code, None),
             *netlist(sizes, candidate, code, "fast", split, design), *enable(vdd), ".control", "op"]
    for name, (model, *_) in terminals(netlist(sizes, candidate, code, "fast", split, design)).items():
        for quantity in SMALL_SIGNAL:
            lines += [f"let {quantity}_{name} = {spice.vector(model, name, quantity)}",
                      f"echo VALUE {quantity}_{name} $&{quantity}_{name}"]
    return deck_text(lines + ["quit", ".endc", ".end"])


def fast_gain_by_hand(nodes, values):
    """T0 of the fast path and its four terms from {instance: (drain, gate, source)} and {quantity_instance: value}."""
    value = lambda quantity, name: values[f"{quantity}_{name}"]
    tails = {source for drain, gate, source in nodes.values() if drain in ("sa", "sb") and gate in OUTPUTS}
    sense = {tail: {"A": [], "B": []} for tail in tails}
    for name, (drain, gate, source) in nodes.items():
        if drain in ("sa", "sb") and source in tails:
            sense[source]["A" if gate in OUTPUTS else "B"].append(name)
    gs = 0.0
    for tail, group in sense.items():
        if not group["A"] or not group["B"] or any(nodes[name][0] != "sb" for name in group["B"]):
            raise SpiceError(f"sense tail {tail} does not pair the outputs into sa against the reference into sb")
        gm_a = sum(value("gm", name) for name in group["A"])
        full_a = sum(value("gm", name) + value("gmbs", name) for name in group["A"])
        full_b = sum(value("gm", name) + value("gmbs", name) for name in group["B"])
        gs += gm_a * full_b / (full_a + full_b)
    gsb = sum(value("gds", name) + (value("gm", name) if gate == "sb" else 0)
              for name, (drain, gate, _) in nodes.items() if drain == "sb")
    gc = sum(value("gm", name) for name, (drain, gate, _) in nodes.items() if drain in OUTPUTS and gate == "vcmfb")
    if not gs or not gsb or not gc:
        raise SpiceError("the fast path has no sense pair, sb diode or load finger on vcmfb")

    go, stacks = 0.0, {}
    for name, (drain, gate, source) in nodes.items():
        if drain not in OUTPUTS:
            continue
        if source.startswith("vdd"):
            go += value("gds", name)
        else:
            stacks.setdefault(source, []).append(name)
    for tail, stacked in stacks.items():
        gt = sum(value("gds", name) for name, (drain, _, source) in nodes.items() if drain == tail and source == "0")
        through = sum(value("gds", name) + (value("gm", name) if nodes[name][1] in OUTPUTS else 0)
                      for name in stacked)
        whole_stack = sum(value("gm", name) + value("gmbs", name) + value("gds", name) for name in stacked)
        go += through * gt / (whole_stack + gt)
    gain = gs / gsb * gc / go
    return {"sense_s": gs, "sb_s": gsb, "controlled_s": gc, "output_s": go, "gain_db": 20 * math.log10(gain)}


def hand_gain(stdout, candidate, code, split="inductor", sizes=None, design=None, where="small-signal op"):
    """fast_gain_by_hand on the VALUE lines of small_signal_deck's run."""
    sizes = sizes_or_study(sizes)
    nodes = {name: (drain, gate, source) for name, (_, drain, gate, source)
             in terminals(netlist(sizes, candidate, code, "fast", split, design)).items()}
    values = read_values(stdout, [f"{quantity}_{name}" for name in nodes for quantity in SMALL_SIGNAL], where)
    return fast_gain_by_hand(nodes, values)


# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------

def read_tran(path, columns):
    """Time and the named real columns of a tran wrdata file, read by the bench posts' table reader."""
    try:
        table = reading.read_table(Path(path), "time", tuple(columns))
    except reading.PostError as fault:
        raise SpiceError(str(fault)) from None
    if len(table["time"]) < 2:
        raise SpiceError(f"{path}: one row, a transient needs at least two")
    return np.array(table["time"]), {name: np.array(table[name]) for name in columns}


def start_deck(candidate, corner_name, code, seed=None, start="low", preset=True, discharged=False,
               split="inductor", sizes=None, design=None):
    """Outputs held at a rail for the initial operating point and released at t = 0, when enable starts the preset."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    if start not in ("low", "high"):
        raise SpiceError(f"start {start!r} is not low or high")
    level = 0.0 if start == "low" else vdd
    design = whole(design)
    preset_time = design["scaled" if design["kind"] == "scaled" else "preset"]["time"]
    capacitors = ["vn", "vcmf"] if design["filter"] else ["vn"]
    held = [f"v(outa)={level:g}", f"v(outb)={level:g}"] + ([f"v({node})=0" for node in capacitors] if discharged else [])
    title = f"common-mode start-up from {start}" + (", preset" if preset else "") + (", vn discharged" if discharged else "")
    lines = [*header(title, candidate, corner_name, code, seed),
             *netlist(sizes, candidate, code, "dc", split, design),
             *enable(vdd, preset_time if preset else None),
             f".ic {' '.join(held)}", ".options method=gear reltol=1e-4",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran {START_STEP:g} {START_STOP:g}",
             "let error = 0.5 * (v(outa) + v(outb)) - v(vcm)", "let split = v(outa) - v(outb)",
             "wrdata start.txt error split", "quit", ".endc", ".end"]
    return deck_text(lines)


def start_figures(folder):
    """Last exit from the band around vcm, and the final error and split."""
    times, columns = read_tran(Path(folder) / "start.txt", ("error", "split"))
    try:
        settle = cmloop.start_time(times, columns["error"], BAND, START_OBSERVE)
    except cmloop.LoopError as fault:
        raise SpiceError(f"{folder}: {fault}") from None
    return {"settle": settle, "final_error": float(columns["error"][-1]), "final_split": float(columns["split"][-1]),
            "lowest_error": float(columns["error"].min()), "highest_error": float(columns["error"].max())}


def step_deck(candidate, corner_name, code, seed=None, current=STEP_CURRENT, split="inductor", sizes=None,
              design=None):
    """A common-mode current step into both outputs at STEP_AT."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    lines = [*header("common-mode current step", candidate, corner_name, code, seed),
             *netlist(sizes, candidate, code, "dc", split, design), *enable(vdd),
             f"istepa 0 outa dc 0 pulse(0 {current:g} {STEP_AT:g} 1n 1n 1 2)",
             f"istepb 0 outb dc 0 pulse(0 {current:g} {STEP_AT:g} 1n 1n 1 2)",
             ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {STEP_STOP:g} 0 1n",
             "let common = 0.5 * (v(outa) + v(outb))", "let error = common - v(vcm)",
             "wrdata step.txt common error", "quit", ".endc", ".end"]
    return deck_text(lines)


def reference_deck(candidate, corner_name, code, step=REFERENCE_STEP, split="inductor", sizes=None, design=None):
    """A step of the fast path's reference with the slow path held: the output common mode follows T/(1 + T)."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    reference = "vcmf" if whole(design)["filter"] else "vcm"
    lines = [*header("fast path reference step, slow path held", candidate, corner_name, code, None),
             *netlist(sizes, candidate, code, "fast", split, design, fast_reference="vcmr"), *enable(vdd),
             f"vrefstep vcmr {reference} dc 0 pulse(0 {step:g} {STEP_AT:g} 1n 1n 1 2)",
             ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.2n {STEP_STOP:g} 0 0.2n",
             "let common = 0.5 * (v(outa) + v(outb))", "wrdata step.txt common", "quit", ".endc", ".end"]
    return deck_text(lines)


def hd3_deck(candidate, corner_name, code, sizes=None, design=None):
    """Antiphase sines on the inputs with the outputs held for ac, the differential current written evenly."""
    sizes = sizes_or_study(sizes)
    vdd = corner(corner_name)[2]
    period = 1 / HD_FREQUENCY
    step, stop = period / HD_POINTS, (HD_SETTLE + HD_PERIODS) * period
    lines = [*header("slice hd3 with the loop, outputs held", candidate, corner_name, code, None),
             *netlist(sizes, candidate, code, "dc", "hold", design, signal=(SIGNAL_PEAK, HD_FREQUENCY)),
             *enable(vdd), ".options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18",
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:g} {stop:g} 0 {step:g}",
             "let idiff = i(vca) - i(vcb)", "linearize idiff", "wrdata idiff.txt idiff", "quit", ".endc", ".end"]
    return deck_text(lines)


def hd3_figures(folder):
    """HD2 and HD3 in dBc of the differential output current, and its large-signal Gm over gmc."""
    times, columns = read_tran(Path(folder) / "idiff.txt", ("idiff",))
    try:
        amplitudes = cmloop.harmonics(times, columns["idiff"], HD_FREQUENCY, HD_SETTLE / HD_FREQUENCY, HD_PERIODS)
    except cmloop.LoopError as fault:
        raise SpiceError(f"{folder}: {fault}") from None
    if not amplitudes[0] > 0:
        raise SpiceError(f"{folder}: no fundamental in the output current")
    db = lambda ratio: 20 * math.log10(ratio) if ratio > 0 else -math.inf
    return {"hd2_dbc": db(amplitudes[1] / amplitudes[0]), "hd3_dbc": db(amplitudes[2] / amplitudes[0]),
            "gm_ratio": amplitudes[0] / (2 * SIGNAL_PEAK) / 2 / slice_gmc()}


def step_figures(folder):
    """Peak excursion of the output common mode after the step, its final change, and the recovery.

    The slow path integrates the step away, so the recovery is the last exit
    from a tenth of the peak around the final level.
    """
    times, columns = read_tran(Path(folder) / "step.txt", ("common", "error"))
    common = columns["common"]
    after = times > STEP_AT
    if not after.any() or after.all():
        raise SpiceError(f"{folder}: the run does not span the step at {STEP_AT:g} s")
    before = common[~after][-1]
    excursion = common[after] - before
    peak = int(np.argmax(np.abs(excursion)))
    try:
        recovery = cmloop.start_time(times[after], common[after] - common[-1], 0.1 * abs(excursion[peak]), 0)
    except cmloop.LoopError as fault:
        raise SpiceError(f"{folder}: {fault}") from None
    return {"peak": float(excursion[peak]), "peak_time": float(times[after][peak] - STEP_AT),
            "change": float(common[-1] - before), "recovery": recovery - STEP_AT,
            "final_error": float(columns["error"][-1])}


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

def measure(candidate, corner_name, code, folder, seed=None, split="inductor", sizes=None, design=None):
    """Operating point and both loop gains of one point, run in folder/op and folder/tian.

    A path whose return ratio gives no figure (it never crosses unity) is
    kept as {"error": why}, so that the point still counts as a miss.
    """
    sizes = sizes_or_study(sizes)
    folder = Path(folder)
    stdout = spice.run(op_deck(candidate, corner_name, code, seed, split, sizes, design), folder / "op")
    row = op_figures(stdout, candidate, sizes, str(folder / "op"), design, split)
    spice.run(tian_deck(candidate, corner_name, code, seed, split, sizes=sizes, design=design), folder / "tian")
    for path in ("fast", "slow"):
        try:
            row[path] = stability(folder / "tian", path)
        except SpiceError as fault:
            row[path] = {"error": str(fault).split(": ", 1)[-1]}
    return row
