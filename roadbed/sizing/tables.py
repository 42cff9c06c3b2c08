# ============================================================================
# tables.py    Operating-point tables of the kit devices
# ============================================================================

import hashlib
import math
import os
import pickle
import re
from itertools import product
from pathlib import Path

import numpy as np
from pygmid import Lookup

from .. import tech
from . import spice
from .spice import SpiceError


def ramp(start, stop, step):
    """Evenly spaced values from start to stop inclusive, rounded to the uV."""
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Widths are of one finger, widths and lengths in um, voltages are magnitudes.
# VGS keeps a 10 mV step because linear interpolation of the subthreshold
# current at 20 mV is already 3 % off.

DEVICES = {
    "nfet_01v8_lvt": {"widths": (1, 2, 4, 8),        "lengths": (0.15, 0.5, 1, 2, 4)},
    "pfet_01v8_lvt": {"widths": (0.84, 1, 2, 4, 8),  "lengths": (0.35, 0.5, 1, 2, 4, 8, 12, 16)},
    "nfet_01v8":     {"widths": (1, 2, 4, 8, 16),    "lengths": (0.15, 0.5, 1, 2, 4, 8)},
}

VGS = ramp(0.0, 1.32, 0.01)
VDS = ramp(0.02, 1.30, 0.04)
VSB = (0.0, 0.2, 0.3, 0.4)

PROCESSES = ("tt", "ss", "ff")
TEMPS     = (-40, 27, 85)
CORNERS   = tuple(product(PROCESSES, TEMPS))

QUANTITIES = {"ID": "id", "GM": "gm", "GDS": "gds", "VT": "vth", "VDSAT": "vdsat"}
RAW        = "table.raw"
MATCH      = 1e-6                # V or um, a value taken as on the grid
WRAPPED    = re.compile(r"^[vi]\((@.+)\)$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def polarity(device):
    """+1 for an nfet, -1 for a pfet; the device must be in the grid."""
    if device not in DEVICES or device not in tech.DEVICES:
        raise SpiceError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return 1 if tech.DEVICES[device]["type"] == "n" else -1


def fingers(device):
    """(instance index, W, L) of every finger of a device's deck, W outer."""
    grid = DEVICES[device]
    pairs = product(grid["widths"], grid["lengths"])
    return [(index, float(w), float(l)) for index, (w, l) in enumerate(pairs)]


def dc_range(values, name):
    """start, stop and step of an evenly spaced sweep."""
    values = np.asarray(values, dtype=float)
    steps = np.diff(values)
    if len(values) < 2 or steps.min() <= 0 or steps.max() - steps.min() > MATCH:
        raise SpiceError(f"{name} sweep {tuple(values)} is not evenly spaced and rising")
    return values[0], values[-1], float(np.mean(steps))


def number(value):
    return f"{value + 0.0:.6g}"


def deck(device, process, temp, vsb):
    """ngspice deck of every finger of a device at one corner and body bias."""
    sign = polarity(device)
    lines = [f"operating-point table of {device} at {process} {temp} C, vsb {number(vsb)} V",
             spice.library(process),
             f".temp {temp}",
             "vg g 0 0",
             "vd d 0 0",
             f"vb b 0 {number(-sign * vsb)}"]

    for index, w, l in fingers(device):
        lines.append(f"x{index} d g 0 b {tech.PREFIX}{device} w={number(w)} l={number(l)}")

    # pfet voltages are negated so that the same magnitudes are swept
    gate = [sign * value for value in dc_range(VGS, "VGS")]
    drain = [sign * value for value in dc_range(VDS, "VDS")]
    lines += [".control", "save v(g) v(d) v(b)"]
    for index, _, _ in fingers(device):
        lines.append("save " + " ".join(spice.vector(device, index, name) for name in QUANTITIES.values()))
    lines += ["dc vg " + " ".join(map(number, gate)) + " vd " + " ".join(map(number, drain)),
              "set filetype=ascii",
              f"write {RAW}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

HEADERS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


def read_raw(path):
    """{vector name: values} of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file is missing")
    lines = path.read_text(errors="replace").splitlines()

    # header
    header = {}
    for row, key in enumerate(HEADERS):
        if row >= len(lines) or not lines[row].startswith(key + ":"):
            raise SpiceError(f"{path}: line {row + 1} should be the {key!r} header")
        header[key] = lines[row][len(key) + 1:].strip()
    if header["Flags"] != "real":
        raise SpiceError(f"{path}: flags {header['Flags']!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise SpiceError(f"{path}: variable or point count is not a whole number") from None
    if count < 1 or points < 1:
        raise SpiceError(f"{path}: {count} variables and {points} points")

    # variables
    row = len(HEADERS)
    if row >= len(lines) or lines[row].strip() != "Variables:":
        raise SpiceError(f"{path}: line {row + 1} should be the 'Variables:' header")
    names = []
    for offset in range(count):
        row += 1
        fields = lines[row].split() if row < len(lines) else []
        if len(fields) != 3 or fields[0] != str(offset):
            raise SpiceError(f"{path}: line {row + 1} should list variable {offset} of {count}")
        names.append(fields[1])
    if len(set(names)) != count:
        raise SpiceError(f"{path}: a variable name is listed twice")
    row += 1
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise SpiceError(f"{path}: line {row + 1} should be the 'Values:' header after {count} variables")

    # values, each point an index and one number a variable
    tokens = "\n".join(lines[row + 1:]).split()
    width = count + 1
    if len(tokens) != points * width:
        whole = len(tokens) // width
        raise SpiceError(f"{path}: Values section holds {len(tokens)} fields, expected {points * width} "
                         f"({whole} whole points of {points})")
    table = np.array(tokens, dtype=object).reshape(points, width)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        bad = next(index for index in range(points) if table[index, 0] != str(index))
        raise SpiceError(f"{path}: point {bad} is numbered {table[bad, 0]!r}")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        bad = next(field for field in table[:, 1:].ravel() if not is_number(field))
        raise SpiceError(f"{path}: value {bad!r} is not a number") from None
    if not np.isfinite(values).all():
        point, column = np.argwhere(~np.isfinite(values))[0]
        raise SpiceError(f"{path}: {names[column]} is not finite at point {point}")
    return {name: values[:, column] for column, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def signature(texts):
    return hashlib.sha256("".join(texts).encode()).hexdigest()


def table_name(device, process, temp, w):
    return f"{device}_{process}_{temp}_w{w:g}.pkl"


def run_name(device, process, temp, vsb):
    return f"{device}_{process}_{temp}_vsb{vsb:g}"


def check_sweep(vectors, name, sign, expected, where):
    """Checks one swept node voltage, as magnitudes, against the grid."""
    found = sign * vectors[name]
    if not np.allclose(found, expected, rtol=0, atol=MATCH):
        worst = int(np.argmax(np.abs(found - expected)))
        raise SpiceError(f"{where}: {name} is {found[worst]:g} at point {worst}, expected {expected[worst]:g}")


def assemble(device, process, temp, raws, texts=()):
    """pygmid dicts {W: table} of one device and corner from {vsb: vectors}."""
    sign = polarity(device)
    grid = DEVICES[device]
    lengths = [float(l) for l in grid["lengths"]]
    gate, drain, bias = (np.array(values, dtype=float) for values in (VGS, VDS, VSB))
    if sorted(raws) != sorted(float(vsb) for vsb in VSB):
        raise SpiceError(f"{device} {process} {temp}: runs at vsb {sorted(raws)}, expected {list(VSB)}")
    shape = (len(lengths), len(gate), len(drain), len(bias))
    tables = {float(w): {key: np.empty(shape) for key in QUANTITIES} for w in grid["widths"]}

    for column, vsb in enumerate(bias):
        where = f"{device} {process} {temp} C vsb {vsb:g}"
        vectors = {unwrap(name): values for name, values in raws[float(vsb)].items()}

        # counts and grid
        instances = fingers(device)
        expected = 4 + len(QUANTITIES) * len(instances)
        if len(vectors) != expected:
            raise SpiceError(f"{where}: {len(vectors)} vectors, expected {expected}")
        points = len(gate) * len(drain)
        for name, values in vectors.items():
            if len(values) != points:
                raise SpiceError(f"{where}: {name} has {len(values)} points, expected {points}")
        for name in ("v(g)", "v(d)", "v(b)"):
            if name not in vectors:
                raise SpiceError(f"{where}: vector {name} is missing")
        check_sweep(vectors, "v(g)", sign, np.tile(gate, len(drain)), where)
        check_sweep(vectors, "v(d)", sign, np.repeat(drain, len(gate)), where)
        check_sweep(vectors, "v(b)", -sign, np.full(points, vsb), where)

        # Quantities, VGS fastest in the run. ngspice reports a pfet's id, vth
        # and vdsat as positive too, so ID keeps its sign for the check below.
        for index, w, l in instances:
            row = lengths.index(l)
            for key, quantity in QUANTITIES.items():
                name = spice.vector(device, index, quantity)
                if name not in vectors:
                    raise SpiceError(f"{where}: vector {name} is missing")
                values = vectors[name].reshape(len(drain), len(gate)).T
                tables[w][key][row, :, :, column] = values if key == "ID" else np.abs(values)

    # checks and pygmid layout
    info = {"DEVICE": device, "PROCESS": process, "TEMP": temp, "SIGNATURE": signature(texts)}
    for w, table in tables.items():
        for key in QUANTITIES:
            if not np.isfinite(table[key]).all():
                raise SpiceError(f"{device} {process} {temp} W={w:g}: {key} is not finite")
        if table["ID"].min() < 0:
            raise SpiceError(f"{device} {process} {temp} W={w:g}: ID is negative ({table['ID'].min():.3g} A)")
        table.update({"L": np.array(lengths), "VGS": gate, "VDS": drain, "VSB": bias, "W": w, "INFO": info})
    return tables


def unwrap(name):
    """ngspice writes device vectors as i(@...) or v(@...); the bare name."""
    found = WRAPPED.match(name)
    return found.group(1) if found else name


def cached(path, stamp):
    """True when a table exists with the given signature."""
    try:
        with open(path, "rb") as handle:
            return pickle.load(handle)["INFO"]["SIGNATURE"] == stamp
    except (OSError, pickle.UnpicklingError, EOFError, KeyError, TypeError):
        return False


def sweep(root, workers=None):
    """Runs every stale deck in root/runs and writes its tables to root/tables; the table paths."""
    root = Path(root)
    folder = root / "tables"
    folder.mkdir(parents=True, exist_ok=True)

    # decks of every device and corner
    groups = {}
    for device in DEVICES:
        for process, temp in CORNERS:
            decks = {run_name(device, process, temp, vsb): deck(device, process, temp, vsb) for vsb in VSB}
            groups[device, process, temp] = decks

    # stale groups
    pending = {}
    for (device, process, temp), decks in groups.items():
        stamp = signature(decks.values())
        paths = [folder / table_name(device, process, temp, w) for w in DEVICES[device]["widths"]]
        if not all(cached(path, stamp) for path in paths):
            pending[device, process, temp] = decks

    # runs, with old raw files removed so that a failed write cannot pass
    decks = {name: text for group in pending.values() for name, text in group.items()}
    for name in decks:
        (root / "runs" / name / RAW).unlink(missing_ok=True)
    if decks:
        spice.run_all(decks, root / "runs", workers)

    # tables
    for (device, process, temp), group in pending.items():
        raws = {float(vsb): read_raw(root / "runs" / run_name(device, process, temp, vsb) / RAW) for vsb in VSB}
        tables = assemble(device, process, temp, raws, group.values())
        for w, table in tables.items():
            path = folder / table_name(device, process, temp, w)
            partial = path.with_suffix(".part")
            with open(partial, "wb") as handle:
                pickle.dump(table, handle)
            os.replace(partial, path)

        # the raw files take three times the room of the tables
        for vsb in VSB:
            (root / "runs" / run_name(device, process, temp, vsb) / RAW).unlink()

    return [folder / table_name(device, process, temp, w)
            for device, process, temp in groups for w in DEVICES[device]["widths"]]


def lookup(root, device, process, temp, w):
    """pygmid Lookup of one table written by sweep."""
    path = Path(root) / "tables" / table_name(device, process, temp, w)
    if not path.is_file():
        raise SpiceError(f"table {path} is missing")
    return Lookup(str(path))


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def checked_bias(table, l, vds, vsb):
    """The length must be a tabulated one, VDS and VSB inside the grid."""
    lengths = table["L"]
    if not np.any(np.abs(lengths - l) < MATCH):
        raise SpiceError(f"L={l:g} um is not one of the table's lengths {tuple(float(x) for x in lengths)}")
    for name, value in (("VDS", vds), ("VSB", vsb)):
        grid = table[name]
        if not grid.min() - MATCH <= value <= grid.max() + MATCH:
            raise SpiceError(f"{name}={value:g} V is outside the table's {grid.min():g} to {grid.max():g} V")


def operating_point(table, l, current, vds, vsb=0.0, w=None):
    """VGS, gm, gds, vth, vdsat and gm/ID of one finger of width w at a drain current."""
    checked_bias(table, l, vds, vsb)
    width = float(table["W"])
    w = width if w is None else float(w)
    if not w > 0 or not current > 0:
        raise SpiceError(f"W={w:g} um and ID={current:g} A must both be positive")

    # Currents and conductances scale with w/W, which ignores narrow-width
    # effects. Keep w near the table's W, or sweep a table at that width.
    scale = w / width
    gate = table["VGS"]
    drain = table.look_up("ID", VGS=gate, L=l, VDS=vds, VSB=vsb) * scale

    # rising tail of ID(VGS), clear of leakage at low VGS
    falls = np.flatnonzero((np.diff(drain) <= 0) | (drain[1:] <= 0))
    start = falls[-1] + 1 if len(falls) else 0
    tail, rising = drain[start:], gate[start:]
    if len(tail) < 2 or not np.isfinite(tail).all():
        raise SpiceError(f"ID at L={l:g} um, VDS={vds:g} V, VSB={vsb:g} V does not rise with VGS")
    if current > tail[-1]:
        raise SpiceError(f"ID={current:g} A is above the table's {tail[-1]:.4g} A at VGS={rising[-1]:g} V")
    if current < tail[0]:
        raise SpiceError(f"ID={current:g} A is below the table's {tail[0]:.4g} A at VGS={rising[0]:g} V")

    # log(ID) is close to linear in VGS between 10 mV points
    vgs = float(np.interp(math.log(current), np.log(tail), rising))
    found = {key: float(table.look_up(key, VGS=vgs, L=l, VDS=vds, VSB=vsb)) for key in ("GM", "GDS", "VT", "VDSAT")}
    if not all(math.isfinite(value) for value in found.values()):
        raise SpiceError(f"table gives no finite value at VGS={vgs:.4f} V, L={l:g} um")
    gm, gds = found["GM"] * scale, found["GDS"] * scale
    return {"vgs": vgs, "gm": gm, "gds": gds, "vth": found["VT"], "vdsat": found["VDSAT"],
            "gm_id": gm / current, "id": current}


def gm_id_curve(table, l, vds, vsb=0.0):
    """gm/ID (1/V) against ID/W (A/um) over the table's VGS, where ID is positive."""
    checked_bias(table, l, vds, vsb)
    gate = table["VGS"]
    drain = table.look_up("ID", VGS=gate, L=l, VDS=vds, VSB=vsb)
    gm = table.look_up("GM", VGS=gate, L=l, VDS=vds, VSB=vsb)
    conducting = drain > 0
    return gm[conducting] / drain[conducting], drain[conducting] / float(table["W"])
