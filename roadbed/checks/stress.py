# ============================================================================
# stress.py    Diffusion stress of matched devices from the GDS
# ============================================================================

import functools
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech
from ..cell import read_gds
from ..errors import RoadbedError
from . import command

FORMAT = "roadbed stress rules 1"
KINDS  = ("mirror", "pair", "array")
MODELS = tuple(tech.DEVICES)
USAGE  = "usage: python -m roadbed.checks.stress GDS [GDS ...]  or  python -m roadbed.checks.stress --list FILE"

MIRROR_LIMIT_PCT = 0.1           # spread of dI/I between devices, mirror and array
PAIR_LIMIT_UV    = 20.0          # input offset, pair
GM_ID_RANGE      = (5.0, 25.0)   # 1/V, strong to weak inversion
TEMPERATURE_C    = 27.0
MATCH_UM         = 0.001         # gate found against its rule box

KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
SCALE      = 1e-6                # the kit's .option scale=1.0u, instance lengths in um
BIN_SLACK  = 1e-9                # m, ngspice's equality test on bin limits
DELTA      = 1e-9                # BSIM4 smoothing constant of the geometry factors
CELSIUS    = 273.15

# BSIM4 4.5 defaults (b4v5set.c) of the card values read here. A card without
# tnom takes the simulator's nominal 27 C.
LOD_DEFAULTS = {
    "saref":   1e-6,  "sbref":   1e-6,  "wlod":    0.0,
    "ku0":     0.0,   "kvsat":   0.0,   "kvth0":   0.0,   "tku0":    0.0,
    "lku0":    0.0,   "wku0":    0.0,   "pku0":    0.0,
    "llodku0": 0.0,   "wlodku0": 0.0,
    "lkvth0":  0.0,   "wkvth0":  0.0,   "pkvth0":  0.0,
    "llodvth": 0.0,   "wlodvth": 0.0,
    "stk2":    0.0,   "lodk2":   1.0,   "steta0":  0.0,   "lodeta0": 1.0,
    "xl":      0.0,   "xw":      0.0,   "tnom":    27.0,
}
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")


class StressCheckError(RoadbedError):
    """A stress check that cannot run; the message names the file and the fault."""


@dataclass
class Rule:
    name: str
    cell: str
    kind: str
    model: str
    w: float
    l: float
    layers: dict
    devices: dict


@dataclass
class Card:
    name: str
    type: str
    values: dict
    defaulted: tuple


@dataclass
class Result:
    name: str
    kind: str
    ok: bool
    figure: float
    unit: str
    gm_id: float
    changes: dict
    fingers: dict
    message: str


# ----------------------------------------------------------------------------
# Rule file
# ----------------------------------------------------------------------------

_number = command.number


def _text(where, record, field):
    return command.text(where, record, field, StressCheckError)


def _unique(pairs):
    keys = [key for key, _ in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise ValueError(f"key {key!r} given twice")
    return dict(pairs)


def _layers(where, layers):
    if not isinstance(layers, dict) or set(layers) != {"diff", "poly"}:
        raise StressCheckError(f"{where}: layers must name exactly diff and poly, not {layers!r}")
    pairs = {}
    for layer, pair in layers.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v <= 65535 for v in pair)):
            raise StressCheckError(f"{where}: layer {layer} must be two integers [layer, datatype], not {pair!r}")
        if tuple(pair) != tech.LAYERS[layer]:
            raise StressCheckError(f"{where}: layer {layer} is {tuple(tech.LAYERS[layer])} in tech.py, not {tuple(pair)}")
        pairs[layer] = tuple(pair)
    return pairs


def _devices(where, kind, devices):
    if not isinstance(devices, dict) or not devices:
        raise StressCheckError(f"{where}: devices must be a non-empty table, not {devices!r}")
    if kind == "pair" and len(devices) != 2:
        raise StressCheckError(f"{where}: a pair has exactly two devices, not {len(devices)}")
    if len(devices) < 2:
        raise StressCheckError(f"{where}: a matched group needs at least two devices, not {len(devices)}")

    boxes = {}
    seen = set()
    for device, fingers in devices.items():
        if not isinstance(fingers, list) or not fingers:
            raise StressCheckError(f"{where}: device {device} has no fingers")
        boxes[device] = []
        for box in fingers:
            if not isinstance(box, list) or len(box) != 4 or not all(_number(v) for v in box):
                raise StressCheckError(f"{where}: device {device}: box must be four finite numbers [x0, y0, x1, y1], not {box!r}")
            x0, y0, x1, y1 = box
            if not (x0 < x1 and y0 < y1):
                raise StressCheckError(f"{where}: device {device}: box {box} is empty or inverted")
            if tuple(box) in seen:
                raise StressCheckError(f"{where}: device {device}: box {box} is given twice in the group")
            seen.add(tuple(box))
            boxes[device].append(tuple(box))
    return boxes


def _rule(path, index, group):
    where = f"{path}: group {index}"
    if not isinstance(group, dict):
        raise StressCheckError(f"{where} is not an object")
    for field in ("name", "cell", "kind", "model", "w", "l", "layers", "devices"):
        if field not in group:
            raise StressCheckError(f"{where} has no field {field!r}")
    name = _text(where, group, "name")
    where = f"{path}: group {name}"

    kind = _text(where, group, "kind")
    if kind not in KINDS:
        raise StressCheckError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")
    model = _text(where, group, "model")
    if model not in MODELS:
        raise StressCheckError(f"{where}: model {model!r} is not one of {', '.join(MODELS)}")
    for field in ("w", "l"):
        if not _number(group[field]) or group[field] <= 0:
            raise StressCheckError(f"{where}: {field} must be a positive finite number of um, not {group[field]!r}")

    return Rule(name, _text(where, group, "cell"), kind, model, float(group["w"]), float(group["l"]),
                _layers(where, group["layers"]), _devices(where, kind, group["devices"]))


def read_rules(path):
    """Top cell name and matched groups of one rule file."""
    path = Path(path)
    if not path.is_file():
        raise StressCheckError(f"rule file {path} is missing")
    try:
        data = json.loads(path.read_text(), object_pairs_hook=_unique)
    except (ValueError, UnicodeDecodeError) as fault:
        raise StressCheckError(f"rule file {path} is not JSON: {fault}") from None
    if not isinstance(data, dict):
        raise StressCheckError(f"rule file {path} does not hold an object")
    for field in ("format", "top", "groups"):
        if field not in data:
            raise StressCheckError(f"rule file {path} has no field {field!r}")
    if data["format"] != FORMAT:
        raise StressCheckError(f"rule file {path} has format {data['format']!r}, not {FORMAT!r}")
    top = data["top"]
    if not isinstance(top, str) or not top:
        raise StressCheckError(f"rule file {path}: top must be a non-empty string, not {top!r}")
    groups = data["groups"]
    if not isinstance(groups, list) or not groups:
        raise StressCheckError(f"rule file {path} has no groups")
    rules = [_rule(path, index, group) for index, group in enumerate(groups, 1)]
    names = [rule.name for rule in rules]
    for name in names:
        if names.count(name) > 1:
            raise StressCheckError(f"rule file {path}: group name {name} is used twice")
    return top, rules


# ----------------------------------------------------------------------------
# Geometry, in database units
# ----------------------------------------------------------------------------

def _read_gds(path):
    return read_gds(path, StressCheckError)


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _gate(gates, box, slack):
    """The gate polygon equal to the box within the slack, or None."""
    for polygon in gates.interacting(db.Region(box)).each():
        bound = polygon.bbox()
        if (polygon.is_box()
                and abs(bound.left - box.left) <= slack and abs(bound.right - box.right) <= slack
                and abs(bound.bottom - box.bottom) <= slack and abs(bound.top - box.top) <= slack):
            return bound
    return None


def _diffusion_run(diff, gate, axis):
    """(start, end) of the diffusion under the gate along the channel, on its centreline."""
    centre = gate.center()
    island = [polygon for polygon in diff.interacting(db.Region(gate)).each() if polygon.inside(centre)]
    if len(island) != 1:
        return None
    far = island[0].bbox()
    if axis == "x":
        line = db.Box(far.left, (gate.bottom + gate.top) // 2, far.right, (gate.bottom + gate.top) // 2 + 1)
        low, high = gate.left, gate.right
    else:
        line = db.Box((gate.left + gate.right) // 2, far.bottom, (gate.left + gate.right) // 2 + 1, far.top)
        low, high = gate.bottom, gate.top
    for piece in (db.Region(island[0]) & db.Region(line)).merged().each():
        bound = piece.bbox()
        start, end = (bound.left, bound.right) if axis == "x" else (bound.bottom, bound.top)
        if start <= low and end >= high:
            return start, end
    return None


def _axis(rule, width, height, dbu, diff, gate):
    """Direction of the channel: along the box side that equals l."""
    def near(size, value):
        return abs(size * dbu - value) <= MATCH_UM + 1e-9

    along_x = near(width, rule.l) and near(height, rule.w)
    along_y = near(height, rule.l) and near(width, rule.w)
    if along_x and along_y:
        # Square gate: the channel runs the way the diffusion continues past both edges
        run = _diffusion_run(diff, gate, "x")
        return "x" if run and run[0] < gate.left and run[1] > gate.right else "y"
    if along_x:
        return "x"
    if along_y:
        return "y"
    return None


def measure(gds, rule):
    """(sa, sb) in um of every finger of every device of one group, by device name.

    gds is a GDS path or a klayout Layout. sa runs from the low gate edge
    (left, or bottom for a gate turned by 90 degrees) to the end of its diffusion.
    """
    layout = gds if isinstance(gds, db.Layout) else _read_gds(gds)
    cell = layout.cell(rule.cell)
    if cell is None:
        raise StressCheckError(f"GDS has no cell {rule.cell!r}, named by group {rule.name}")
    dbu = layout.dbu
    diff = _region(layout, cell, rule.layers["diff"])
    poly = _region(layout, cell, rule.layers["poly"])
    gates = (diff & poly).merged()
    slack = int(round(MATCH_UM / dbu))

    fingers = {}
    for device, boxes in rule.devices.items():
        fingers[device] = []
        for box in boxes:
            x0, y0, x1, y1 = (int(round(value / dbu)) for value in box)
            gate = _gate(gates, db.Box(x0, y0, x1, y1), slack)
            if gate is None:
                raise StressCheckError(f"group {rule.name}: no gate of poly over diff equals box {list(box)} "
                                       f"of device {device} in cell {rule.cell}")
            axis = _axis(rule, gate.width(), gate.height(), dbu, diff, gate)
            if axis is None:
                raise StressCheckError(f"group {rule.name}: gate at {list(box)} of device {device} is "
                                       f"{gate.width() * dbu:.3f} by {gate.height() * dbu:.3f} um, "
                                       f"not w {rule.w:g} by l {rule.l:g}")
            run = _diffusion_run(diff, gate, axis)
            if run is None:
                raise StressCheckError(f"group {rule.name}: no diffusion runs through the gate at {list(box)} "
                                       f"of device {device}")
            low, high = (gate.left, gate.right) if axis == "x" else (gate.bottom, gate.top)
            fingers[device].append((round((low - run[0]) * dbu, 3), round((run[1] - high) * dbu, 3)))
    return fingers


# ----------------------------------------------------------------------------
# Kit model cards
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
PAIR   = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")


def _spice_number(text):
    found = NUMBER.match(text)
    if not found:
        return None
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * SUFFIXES.get(suffix, 1.0)


def models_path():
    """The kit's models_fet.spice under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StressCheckError("PDK_ROOT is not set, so the kit's models_fet.spice cannot be found")
    return Path(root) / KIT_MODELS


@functools.lru_cache(maxsize=4)
def _logical_lines(path, stamp):
    """Lines of a SPICE file with continuations joined and comment lines dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise StressCheckError(f"{path}: continuation line before any statement")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return tuple(lines)


def _stamp(path):
    path = Path(path)
    if not path.is_file():
        raise StressCheckError(f"kit model file {path} is missing")
    stat = path.stat()
    return str(path), (stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=16)
def _cards(path, stamp, model):
    """Name on the subcircuit's transistor line and its cards (name, line), in file order."""
    lines = _logical_lines(path, stamp)
    name = tech.PREFIX + model
    start = next((n for n, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise StressCheckError(f"{path} has no subcircuit {name}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")), None)
    if end is None:
        raise StressCheckError(f"{path}: subcircuit {name} has no .ends")
    body = lines[start + 1:end]

    devices = [line.split() for line in body if line[0] in "mM"]
    if len(devices) != 1 or len(devices[0]) < 6:
        raise StressCheckError(f"{path}: subcircuit {name} does not hold exactly one transistor line")
    base = devices[0][5]
    pattern = re.compile(rf"\.model\s+({re.escape(base)}\.\d+)\s", re.I)
    cards = tuple((found.group(1), line) for line in body if (found := pattern.match(line)))
    if not cards:
        raise StressCheckError(f"{path}: subcircuit {name} has no card {base}.N")
    return base, cards


def _value(path, name, given, key):
    number = _spice_number(given[key])
    if number is None:
        raise StressCheckError(f"{path}: card {name} gives {key} = {given[key]}, not a number")
    return number


def _card(path, name, line):
    """One .model line read into a Card, or a StressCheckError naming the value."""
    words = line.split(None, 3)
    if len(words) < 3 or words[2].lower() not in ("nmos", "pmos"):
        raise StressCheckError(f"{path}: card {name} is not an nmos or pmos card")
    rest = words[3] if len(words) > 3 else ""
    given = {}
    position = 0
    for found in PAIR.finditer(rest):
        if found.start() != position:
            break
        given[found.group(1).lower()] = found.group(2)
        position = found.end()
    if rest[position:].strip():
        raise StressCheckError(f"{path}: card {name} has an unparsed part {rest[position:position + 40].strip()!r}")

    for key in ("level", "version") + BIN_LIMITS:
        if key not in given:
            raise StressCheckError(f"{path}: card {name} has no {key}")
    if _value(path, name, given, "level") != 54 or _value(path, name, given, "version") != 4.5:
        raise StressCheckError(f"{path}: card {name} is level {given['level']} version {given['version']}, "
                               "not the BSIM4 4.5 whose stress equations are used here")
    values = {key: _value(path, name, given, key) for key in BIN_LIMITS}
    values.update({key: _value(path, name, given, key) if key in given else default
                   for key, default in LOD_DEFAULTS.items()})
    for key in ("stk2", "steta0"):
        if values[key] != 0:
            raise StressCheckError(f"{path}: card {name} has {key} = {values[key]:g}, "
                                   "a stress term of k2 or eta0 that the check does not model")
    defaulted = tuple(key for key in LOD_DEFAULTS if key not in given)
    return Card(name, words[2].lower()[0], values, defaulted)


def _inside(value, low, high):
    return low - BIN_SLACK < value < high + BIN_SLACK


@functools.lru_cache(maxsize=256)
def _select(path, stamp, model, w, l):
    base, cards = _cards(path, stamp, model)
    length, width = l * SCALE, w * SCALE
    chosen = None
    for name, line in cards:
        found = _card(path, name, line)
        lmin, lmax, wmin, wmax = (found.values[key] for key in BIN_LIMITS)
        if _inside(length, lmin, lmax) and _inside(width, wmin, wmax):
            chosen = found
    if chosen is None:
        raise StressCheckError(f"{path}: no card of {base} holds w {w:g} um and l {l:g} um")
    if chosen.type != tech.DEVICES[model]["type"]:
        raise StressCheckError(f"{path}: card {chosen.name} is {chosen.type}mos, "
                               f"but {model} is {tech.DEVICES[model]['type']}mos in tech.py")
    return chosen


def card(model, w, l):
    """The kit's card that ngspice takes for one finger of w by l um.

    ngspice 45 binds to the last card, in file order, whose closed ranges
    hold both lengths. The kit lists its bins from the largest down, so a
    length on a bin edge takes the lower bin (l = 1 um of nfet_01v8_lvt
    4 um wide binds to nlowvt_model.21, l 0.5 to 1 um).
    """
    if model not in MODELS:
        raise StressCheckError(f"model {model!r} is not one of {', '.join(MODELS)}")
    return _select(*_stamp(models_path()), model, float(w), float(l))


# ----------------------------------------------------------------------------
# Stress equations of BSIM4 4.5, one finger (nf = 1)
# ----------------------------------------------------------------------------
# Read from ngspice's src/spicelib/devices/bsim4v5/b4v5temp.c, block "stress
# effect", with the defaults of b4v5set.c. Left out are the vsat factor through
# kvsat (2e-4 of current for nfet_01v8_lvt 4/1 at sa 0.29 um in ngspice) and
# the k2 and eta0 terms through stk2 and steta0, which are refused when non-zero.

def lod_shift(model, w, l, sa, sb):
    """(mobility factor, change of |Vth| in V) of one finger against its reference."""
    found = card(model, w, l)
    values = found.values
    length, width = l * SCALE, w * SCALE
    lnew = length + values["xl"]
    wtmp = width + values["xw"] + max(values["wlod"], 0.0)

    # Geometry factors, lengths in m
    lu, wu = lnew ** values["llodku0"], wtmp ** values["wlodku0"]
    ku0_geometry = 1.0 + values["lku0"] / lu + values["wku0"] / wu + values["pku0"] / (lu * wu)
    lv, wv = lnew ** values["llodvth"], wtmp ** values["wlodvth"]
    kvth0_geometry = 1.0 + values["lkvth0"] / lv + values["wkvth0"] / wv + values["pkvth0"] / (lv * wv)
    kvth0_geometry = math.sqrt(kvth0_geometry ** 2 + DELTA)

    # The temperature enters only through tku0, which is 0 in the kit's cards
    ratio = (TEMPERATURE_C + CELSIUS) / (values["tnom"] + CELSIUS)
    ku0_temp = ku0_geometry * (1.0 + values["tku0"] * (ratio - 1.0)) + DELTA

    inverse_ref = 1.0 / (values["saref"] + length / 2) + 1.0 / (values["sbref"] + length / 2)
    rho_ref = values["ku0"] / ku0_temp * inverse_ref

    # sa or sb at 0 switches the effect off and leaves the reference values
    if sa <= 0 or sb <= 0:
        return 1.0, 0.0
    inverse = 1.0 / (sa * SCALE + length / 2) + 1.0 / (sb * SCALE + length / 2)
    rho = values["ku0"] / ku0_temp * inverse
    mobility = (1.0 + rho) / (1.0 + rho_ref)
    dvth0 = values["kvth0"] / kvth0_geometry * (inverse - inverse_ref)

    # dvth0 adds to vth0, which is negative for a PMOS, so |Vth| falls
    return mobility, dvth0 if found.type == "n" else -dvth0


def finger_change(model, w, l, sa, sb, gm_id, mobility=True):
    """dI/I of one finger at a gm/Id in 1/V, to first order in the shifts.

    The check keeps the u0 factor that the cards define. ngspice 45 loses it
    for these version 4.5 cards, because b4v5temp.c sets u0temp again from
    mulu0 after the stress block, so a simulation shows only the Vth part.
    mobility=False gives that reduced figure for comparison.
    """
    factor, dvth = lod_shift(model, w, l, sa, sb)
    return ((factor - 1.0) if mobility else 0.0) - gm_id * dvth


# ----------------------------------------------------------------------------
# Verdict of one group
# ----------------------------------------------------------------------------

def _device_changes(rule, fingers, gm_id):
    return {device: sum(finger_change(rule.model, rule.w, rule.l, sa, sb, gm_id) for sa, sb in sets) / len(sets)
            for device, sets in fingers.items()}


def _figure(rule, changes, gm_id):
    """Spread in % (mirror, array) or |offset| in uV (pair) at one gm/Id."""
    if rule.kind == "pair":
        first, second = changes.values()
        return abs(first - second) / gm_id * 1e6
    return (max(changes.values()) - min(changes.values())) * 100.0


def judge(rule, fingers):
    """Result of one group from its measured fingers."""
    unit, limit = ("uV", PAIR_LIMIT_UV) if rule.kind == "pair" else ("%", MIRROR_LIMIT_PCT)
    worst = None
    for gm_id in GM_ID_RANGE:
        changes = _device_changes(rule, fingers, gm_id)
        figure = _figure(rule, changes, gm_id)
        if worst is None or figure > worst[0]:
            worst = (figure, gm_id, changes)
    figure, gm_id, changes = worst
    ok = figure <= limit

    name = "offset" if rule.kind == "pair" else "spread"
    digits = 2 if rule.kind == "pair" else 4
    parts = []
    for device, sets in fingers.items():
        pairs = " ".join(f"{sa:.3f}/{sb:.3f}" for sa, sb in sets)
        parts.append(f"{device} {changes[device] * 100:+.4f} % (sa/sb {pairs})")
    message = (f"stress {rule.name} ({rule.kind}, {rule.model} w={rule.w:g} l={rule.l:g}, cell {rule.cell}): "
               f"{'OK' if ok else 'FAIL'}, {name} {figure:.{digits}f} {unit} at gm/Id {gm_id:g} /V "
               f"(limit {limit:g} {unit}); {', '.join(parts)}")
    return Result(rule.name, rule.kind, ok, figure, unit, gm_id, changes, fingers, message)


# ----------------------------------------------------------------------------
# One GDS and its rule file
# ----------------------------------------------------------------------------

def check(gds_path, rules_path=None):
    """One result per matched group of a GDS; raises StressCheckError if it cannot run."""
    gds = Path(gds_path)
    if rules_path is None:
        if gds.suffix != ".gds":
            raise StressCheckError(f"GDS {gds} does not end in .gds, so it has no rule file beside it")
        rules_path = gds.with_suffix(".stress.json")
    layout = _read_gds(gds)
    top_name, rules = read_rules(rules_path)

    tops = {cell.name: cell for cell in layout.top_cells()}
    if top_name not in tops:
        raise StressCheckError(f"top cell {top_name!r} of {rules_path} is not a top cell of GDS {gds}")
    top = tops[top_name]
    for rule in rules:
        cell = layout.cell(rule.cell)
        if cell is None:
            raise StressCheckError(f"GDS {gds} has no cell {rule.cell!r}, named by group {rule.name} in {rules_path}")
        if cell.cell_index() != top.cell_index() and cell.cell_index() not in top.called_cells():
            raise StressCheckError(f"cell {rule.cell!r} of group {rule.name} in {rules_path} "
                                   f"is not under top cell {top_name} of {gds}")

    # Every card is read and every group measured before any verdict is given
    for rule in rules:
        card(rule.model, rule.w, rule.l)
    measured = [measure(layout, rule) for rule in rules]
    return [judge(rule, fingers) for rule, fingers in zip(rules, measured)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    return command.main(argv, "stress check", check, StressCheckError, USAGE, "matched groups")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
