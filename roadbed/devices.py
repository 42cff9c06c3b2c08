# ============================================================================
# devices.py    Device check on calls and on block netlists
# ============================================================================
"""Kit devices from the allowed list only, and no ideal element."""

import math
import re
from pathlib import Path

from . import tech
from .errors import RoadbedError

IDEAL = set("RCLVIEFGHB")
KIT_PARAMS = {"w", "l", "sa", "sb", "ad", "as", "pd", "ps", "nrd", "nrs"}
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# ----------------------------------------------------------------------------
# Call arguments
# ----------------------------------------------------------------------------

def check_device(model, w, l):
    """Refuses a device that is not allowed or has no model at this size."""
    if model not in tech.DEVICES:
        raise RoadbedError(f"device {model!r} is not allowed; use one of {', '.join(tech.DEVICES)}")
    limits = tech.DEVICES[model]
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RoadbedError(f"{model} {name}={value!r} is not a finite number")
        if not tech.on_grid(value):
            raise RoadbedError(f"{model} {name}={value} is off the 5 nm grid")
    if w < limits["w_min"] - 1e-9 or w > limits["w_max"] + 1e-9:
        raise RoadbedError(f"{model} w={w} is outside the model's {limits['w_min']} to {limits['w_max']} um")
    if l < limits["l_min"] - 1e-9 or l > limits["l_max"] + 1e-9:
        floor = "the lvt floor" if limits["lvt"] else "the model's range"
        raise RoadbedError(f"{model} l={l} is outside {floor}, {limits['l_min']} to {limits['l_max']} um")


def check_count(name, value, least=1):
    """Refuses a count that is not a whole number of at least `least`."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise RoadbedError(f"{name}={value!r} must be a whole number of at least {least}")
    return value


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _cards(text):
    """(line number, tokens) of each card, continuation lines joined."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise RoadbedError(f"line {number}: continuation with nothing to continue")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def _params(number, words):
    params = {}
    for word in words:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise RoadbedError(f"line {number}: {word!r} is not a parameter")
        params[key.lower()] = value
    return params


def check_netlist(path):
    """Checks a block netlist; raises RoadbedError naming the first fault."""
    path = Path(path)
    if not path.is_file():
        raise RoadbedError(f"netlist {path} is missing")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as fault:
        raise RoadbedError(f"netlist {path} is not UTF-8 text (byte {fault.start})") from None
    cards = _cards(text)
    if not cards:
        raise RoadbedError(f"netlist {path} holds no card")

    # Subcircuit definitions
    defined, current = {}, None
    for number, words in cards:
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2 or "=" in "".join(words):
                raise RoadbedError(f"line {number}: bad .subckt card {' '.join(words)!r}")
            current = words[1]
            defined[current] = len(words) - 2
        elif head == ".ends":
            if not current or (len(words) > 1 and words[1] != current):
                raise RoadbedError(f"line {number}: .ends with no open subcircuit")
            current = None
    if current:
        raise RoadbedError(f"subcircuit {current} has no .ends")

    # Elements
    inside = False
    for number, words in cards:
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head == ".end":
            continue
        if head.startswith("."):
            raise RoadbedError(f"line {number}: directive {words[0]} has no place in a block netlist")
        letter = words[0][0].upper()
        if not inside:
            raise RoadbedError(f"line {number}: {words[0]} stands outside any subcircuit")
        if letter in IDEAL:
            raise RoadbedError(f"line {number}: {words[0]} is an ideal element")
        if letter != "X":
            raise RoadbedError(f"line {number}: {words[0]} is not a kit device or own subcircuit")
        _check_instance(number, words, defined)


def _check_instance(number, words, defined):
    names = [word for word in words[1:] if "=" not in word]
    first_param = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first_param < len(words) and any("=" not in word for word in words[first_param:]):
        raise RoadbedError(f"line {number}: {' '.join(words)!r} mixes nodes and parameters")
    if len(names) < 2:
        raise RoadbedError(f"line {number}: {words[0]} names no subcircuit")
    target, nodes = names[-1], names[:-1]
    params = _params(number, words[first_param:])

    if target.lower().startswith(tech.PREFIX):
        model = target[len(tech.PREFIX):].lower()
        if model not in tech.DEVICES:
            raise RoadbedError(f"line {number}: device {model!r} is not allowed")
        if len(nodes) != 4:
            raise RoadbedError(f"line {number}: {words[0]} has {len(nodes)} nodes, a MOS has 4")
        for key in ("nf", "m", "mult"):
            if key in params:
                raise RoadbedError(f"line {number}: {words[0]} carries {key}={params[key]}; write one line per finger")
        extra = set(params) - KIT_PARAMS
        if extra:
            raise RoadbedError(f"line {number}: {words[0]} has unknown parameter {sorted(extra)[0]}")
        for key in ("w", "l"):
            if key not in params:
                raise RoadbedError(f"line {number}: {words[0]} has no {key}=")
        for key in ("w", "l", "sa", "sb"):
            if key in params and (not NUMBER.match(params[key]) or not math.isfinite(float(params[key]))
                                  or float(params[key]) < 0):
                raise RoadbedError(f"line {number}: {key}={params[key]} is not a plain finite length in um")
        try:
            check_device(model, float(params["w"]), float(params["l"]))
        except RoadbedError as fault:
            raise RoadbedError(f"line {number}: {fault}") from None
        return

    if target not in defined:
        raise RoadbedError(f"line {number}: subcircuit {target} is neither a kit device nor defined here")
    if "m" in params:
        raise RoadbedError(f"line {number}: {words[0]} has m={params['m']} on own subcircuit {target}; repeat the instance")
    if params:
        raise RoadbedError(f"line {number}: {words[0]} passes parameters to own subcircuit {target}")
    if len(nodes) != defined[target]:
        raise RoadbedError(f"line {number}: {words[0]} has {len(nodes)} nodes, {target} has {defined[target]} ports")
