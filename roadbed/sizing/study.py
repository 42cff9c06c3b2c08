# ============================================================================
# study.py    Sizing study of the bias DAC and the slice
# ============================================================================

import math
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import dac, rules, spice, tables
from . import slice as slice_deck
from .spice import SpiceError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/dac6.toml")
LSB = dac.LSB
FULL_CODE = 63

# ----------------------------------------------------------------------------
# DAC unit
# ----------------------------------------------------------------------------
# The cascode, switch and bias devices are those of the unit probe. Source
# candidates are tried from the smallest gate area up.

UNIT_PARTS = {"cascode": (8, 1, 1), "switch": (1, 0.35, 1), "reference": (1, 4, 4), "vcasc_diode": (0.84, 8, 1)}
SOURCE_CANDIDATES = ((4, 8), (3, 12), (4, 12), (3, 16), (5, 10), (4, 16), (6, 12), (5, 16), (7, 14), (8, 16))
MC_SAMPLES = 40
MC_SEED = 7
MC_VDD = 1.08
ARRAY_SITES = 100
PFET_LVT_AVT = 10.89e-3        # V um, the kit's threshold mismatch of pfet_01v8_lvt
RAMP_MATCH_V = 1e-3
RAMP_MATCH_PCT = 0.1

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
# Every nfet_01v8 of the mirror (DAC diode, base diode, tails and replica
# copies) is one unit finger of length NMOS_UNIT_L. Each side of the pair
# has as many tail fingers of each kind as input fingers, so one finger of
# each kind feeds the replica, whose single input finger then runs at the
# pair's current density.

INPUT_CANDIDATES = tuple((w, l, n) for w in (2, 4, 8) for l in (0.5, 1, 2) for n in (1, 2))
GM_MARGIN = 0.05               # kept from both Gm limits for mirror mismatch and extraction
PAIR_VDS = 0.5
PAIR_VSB = {"low": 0.2, "high": 0.3}   # tail node at codes 0 and 63
NMOS_UNIT_L = 2
DIODE_TABLE_MARGIN = 0.03      # V, kept from the tables' diode headroom for the slice runs
BASE_UNITS_MAX = 8
BASE_DIODE_MAX = 4
DAC_DIODE_MAX = 32
LOAD_CANDIDATES = tuple((w, l, n) for w in (2, 4, 8) for l in (1, 2, 4) for n in (1, 2, 4))
LOAD_VDS = 0.25
LOAD_VDSAT_MAX = 0.15          # leaves vcm up to 0.83 V at 1.08 V
LOWER_CANDIDATES = ((1, 0.5), (1, 0.75), (1, 1), (1, 1.25), (1, 1.5), (1, 2))   # each device of the pair
CMFB_COPY = 0.25               # tail of each CMFB sense pair, share of the main tail
BRANCH_MATCH = 1e-4            # branch currents against the vdd source, at six printed digits


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corners(config=None):
    """{name: (process, temp, vdd)} of the DAC's sign-off configuration, in its order."""
    path = ROOT / (config or CONFIG)
    found = {}
    seen = set()

    def read(file):
        if file in seen:
            raise SpiceError(f"configuration {file} includes itself")
        seen.add(file)
        if not file.is_file():
            raise SpiceError(f"configuration {file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as fault:
            raise SpiceError(f"configuration {file} is garbled: {fault}") from None
        if "include" in data:
            read(ROOT / data["include"])
        for corner in data.get("corner", []):
            try:
                temp = corner["temp"]
                if isinstance(temp, bool) or not isinstance(temp, int):
                    raise ValueError(f"temp {temp!r} is not a whole number")
                found[corner["name"]] = (corner["process"], temp, float(corner["vdd"]))
            except (KeyError, TypeError, ValueError) as fault:
                raise SpiceError(f"{file}: corner {corner!r} is incomplete ({fault})") from None

    read(path)
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


# ----------------------------------------------------------------------------
# DAC unit
# ----------------------------------------------------------------------------

def unit_sizes(source):
    return dict(UNIT_PARTS, source=(source[0], source[1], 1))


def sigma_pct(first, second):
    """Unit-to-unit sigma of two units a sample, and the sigma of one unit with its bias, in %."""
    first, second = np.abs(np.asarray(first)), np.abs(np.asarray(second))
    if len(first) < 2 or len(first) != len(second):
        raise SpiceError(f"{len(first)} and {len(second)} samples cannot give a sigma")
    mean = first.mean()
    return (100 * np.std(first - second, ddof=1) / math.sqrt(2) / mean, 100 * np.std(first, ddof=1) / mean)


def read_curve(path):
    """iout and unit current columns of a compliance sweep written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"compliance curve {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as fault:
        raise SpiceError(f"compliance curve {path} is garbled: {fault}") from None
    if data.shape[1] != 2 or len(data) < 3 or not np.isfinite(data).all():
        raise SpiceError(f"compliance curve {path} has shape {data.shape}")
    return data[:, 0], data[:, 1]


def unit_study(work, corner_set):
    """Compliance at every corner and mismatch of every source candidate; the attempts, smallest first."""
    decks = {}
    for w, l in SOURCE_CANDIDATES:
        sizes = unit_sizes((w, l))
        for name, (process, temp, vdd) in corner_set.items():
            decks[f"unit_{w:g}x{l:g}_{name}"] = dac.compliance_deck(sizes, process, temp, vdd)
        decks[f"unit_{w:g}x{l:g}_mc"] = dac.mismatch_deck(sizes, MC_SAMPLES, MC_SEED, vdd=MC_VDD)
    outputs = spice.run_all(decks, work)

    attempts = []
    for w, l in sorted(SOURCE_CANDIDATES, key=lambda size: (size[0] * size[1], size[1])):
        tag = f"unit_{w:g}x{l:g}"
        compliance = {}
        for name, (process, temp, vdd) in corner_set.items():
            row = spice.figure_row(outputs[f"{tag}_{name}"], dac.COMPLIANCE_FIGURES, f"{tag}_{name}")
            expected = round((vdd - 2 * rules.COMPLIANCE_LOW_V) / dac.COMPLIANCE_STEP) + 1
            if row["points"] != expected:
                raise SpiceError(f"{tag}_{name}: compliance sweep has {row['points']:g} points, expected {expected}")
            row["curve"] = read_curve(Path(work) / f"{tag}_{name}" / "curve.txt")
            compliance[name] = row
        samples = spice.figures(outputs[f"{tag}_mc"], dac.MISMATCH_FIGURES, f"{tag}_mc")
        if len(samples) != MC_SAMPLES:
            raise SpiceError(f"{tag}_mc: {len(samples)} samples, expected {MC_SAMPLES}")
        sane = all(rules.bias_ok(s["vbp"], s["vcasc"], abs(s[unit]), MC_VDD)
                   for s in samples for unit in ("unit1", "unit2"))
        sigma_u, sigma_one = sigma_pct([s["unit1"] for s in samples], [s["unit2"] for s in samples])
        worst_corner, worst = rules.worst({name: row["dev_pct"] for name, row in compliance.items()}, "max")

        misses = []
        if not rules.sigma_ok(sigma_u):
            misses.append(f"sigma_u {sigma_u:.2f} % above {rules.SIGMA_U_MAX_PCT} %")
        if not rules.compliance_ok(worst):
            misses.append(f"compliance {worst:.2f} % at {worst_corner} above {rules.COMPLIANCE_MAX_PCT} %")
        if not sane:
            misses.append("a mismatch sample sits on a false operating point")
        if not rules.unit_sizes_ok(unit_sizes((w, l))):
            misses.append("a finger is narrower than 0.84 um or the switch is not 0.35 um long")
        attempts.append({"source": (w, l), "sizes": unit_sizes((w, l)), "compliance": compliance,
                         "worst": worst, "worst_corner": worst_corner, "sigma_u": sigma_u,
                         "sigma_one": sigma_one, "samples_sane": sane, "misses": misses})
    return attempts


def pelgrom_pct(table, source, vds):
    """Unit-to-unit sigma from the kit's threshold mismatch and the source's gm/ID at one LSB."""
    w, l, _ = source
    point = tables.operating_point(table, l, LSB, vds, 0.0, w=w)
    return 100 * point["gm_id"] * PFET_LVT_AVT / math.sqrt(w * l), point


def bias_study(work, corner_set, sizes, compliance):
    """Supply ramp from 0 V at every corner against the operating point found without start aids."""
    decks = {f"ramp_{name}": dac.ramp_deck(sizes, process, temp, vdd)
             for name, (process, temp, vdd) in corner_set.items()}
    outputs = spice.run_all(decks, work)
    found = {}
    for name, (process, temp, vdd) in corner_set.items():
        ramp = spice.figure_row(outputs[f"ramp_{name}"], dac.RAMP_FIGURES, f"ramp_{name}")
        point = compliance[name]
        shift_v = max(abs(ramp["vbp_end"] - point["vbp"]), abs(ramp["vcasc_end"] - point["vcasc"]))
        shift_pct = 100 * abs(ramp["unit_end"] / point["unit"] - 1)
        found[name] = {"vbp": point["vbp"], "vcasc": point["vcasc"], "lsb": point["unit"],
                       "sane": rules.bias_ok(point["vbp"], point["vcasc"], point["unit"], vdd),
                       "ramp_vbp": ramp["vbp_end"], "ramp_vcasc": ramp["vcasc_end"], "ramp_lsb": ramp["unit_end"],
                       "ramp_same": shift_v <= RAMP_MATCH_V and shift_pct <= RAMP_MATCH_PCT,
                       "ramp_shift_v": shift_v, "ramp_shift_pct": shift_pct}
    return found


# ----------------------------------------------------------------------------
# Transconductor from the tables
# ----------------------------------------------------------------------------

def pair_gm(table, size, tail, vsb):
    """Gm of the pair, the current of one output per differential volt, at a tail current."""
    w, l, fingers = size
    point = tables.operating_point(table, l, tail / (2 * fingers), PAIR_VDS, vsb)
    return fingers * point["gm"] / 2


def tail_for(gm_of, target, low=0.2e-6, high=40e-6, steps=60):
    """The tail current at which a rising Gm(tail) reaches target, by bisection on a log scale."""
    if gm_of(low) > target or gm_of(high) < target:
        return None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gm_of(middle) < target else (low, middle)
    return math.sqrt(low * high)


def ratios(fingers, low_target, high_target):
    """Integer base and DAC mirror ratios: the largest code-0 tail under its target, then the least full-code tail."""
    best = None
    for diode in range(1, BASE_DIODE_MAX + 1):
        for units in range(1, BASE_UNITS_MAX + 1):
            low = 2 * fingers * units * LSB / diode
            if low > low_target or high_target <= low:
                continue
            dac_diode = math.floor(2 * fingers * FULL_CODE * LSB / (high_target - low))
            if dac_diode < 1:
                continue
            dac_diode = min(dac_diode, DAC_DIODE_MAX)
            high = low + 2 * fingers / dac_diode * FULL_CODE * LSB
            if high < high_target:
                continue
            key = (-round(low, 12), round(high, 12))
            if best is None or key < best[0]:
                best = (key, {"base_units": units, "base_diode": diode, "dac_diode": dac_diode,
                              "tail_low": low, "tail_high": high})
    return None if best is None else best[1]


def pair_study(root, corner_set):
    """Every input candidate: tails that meet both Gm limits with margin at every corner, from the tables."""
    target_low = rules.GM_LOW_MAX * (1 - GM_MARGIN) * slice_deck.gmc()
    target_high = rules.GM_HIGH_MIN * (1 + GM_MARGIN) * slice_deck.gmc()
    found = []
    for size in INPUT_CANDIDATES:
        w, l, fingers = size
        looks = {name: tables.lookup(root, "nfet_01v8_lvt", process, temp, w)
                 for name, (process, temp, vdd) in corner_set.items()}

        def highest(tail):
            return max(pair_gm(table, size, tail, PAIR_VSB["low"]) for table in looks.values())

        def lowest(tail):
            return min(pair_gm(table, size, tail, PAIR_VSB["high"]) for table in looks.values())

        try:
            low = tail_for(highest, target_low)
            high = tail_for(lowest, target_high)
        except SpiceError:
            low = high = None
        entry = {"input": size, "tail_low_max": low, "tail_high_min": high, "ratios": None}
        if low is not None and high is not None:
            entry["ratios"] = ratios(fingers, low, high)
        found.append(entry)
    return found


def pick_pair(found):
    """The candidate with the least full-code tail, then the smallest gate area."""
    usable = [entry for entry in found if entry["ratios"]]
    if not usable:
        raise SpiceError("no input candidate meets both Gm limits with margin at every corner")
    return min(usable, key=lambda e: (round(e["ratios"]["tail_high"], 12), e["input"][0] * e["input"][1] * e["input"][2]))


def corner_spread(root, corner_set, pair):
    """Highest over lowest Gm of the corners at the code-0 and code-63 tails, with the corners that give them."""
    size = pair["input"]
    looks = {name: tables.lookup(root, "nfet_01v8_lvt", process, temp, size[0])
             for name, (process, temp, vdd) in corner_set.items()}
    found = {}
    for code, tail, vsb in ((0, pair["ratios"]["tail_low"], PAIR_VSB["low"]),
                            (FULL_CODE, pair["ratios"]["tail_high"], PAIR_VSB["high"])):
        gms = {name: pair_gm(table, size, tail, vsb) for name, table in looks.items()}
        high, low = rules.worst(gms, "max"), rules.worst(gms, "min")
        found[code] = {"highest": high[0], "lowest": low[0], "spread": high[1] / low[1]}
    return found


def diode_vgs(table, current, l, steps=6):
    """Gate voltage of a diode-connected finger, VDS = VGS found by repetition."""
    vds = 0.7
    for _ in range(steps):
        vds = tables.operating_point(table, l, current, vds)["vgs"]
    return vds


def diode_study(root, corner_set, dac_diode):
    """The narrowest unit finger whose DAC diode stays 0.35 V below vdd at full code at every corner."""
    rows = []
    for w in tables.DEVICES["nfet_01v8"]["widths"]:
        vgs = {}
        for name, (process, temp, vdd) in corner_set.items():
            table = tables.lookup(root, "nfet_01v8", process, temp, w)
            vgs[name] = diode_vgs(table, FULL_CODE * LSB / dac_diode, NMOS_UNIT_L)
        margins = {name: rules.diode_margin(vgs[name], corner_set[name][2]) for name in vgs}
        rows.append({"w": w, "vgs": vgs, "margin": min(margins.values())})
    usable = [row for row in rows if rules.margin_ok(row["margin"] - DIODE_TABLE_MARGIN)]
    if not usable:
        raise SpiceError("no DAC diode finger keeps its gate 0.35 V below vdd at every corner")
    return usable[0], rows


def load_study(root, corner_set, tail_high):
    """The smallest load whose Vdsat at the full-code side current stays under LOAD_VDSAT_MAX."""
    rows = []
    for size in sorted(LOAD_CANDIDATES, key=lambda s: (s[0] * s[1] * s[2], s[1], s[2])):
        w, l, fingers = size
        vdsat = {}
        for name, (process, temp, vdd) in corner_set.items():
            table = tables.lookup(root, "pfet_01v8_lvt", process, temp, w)
            try:
                vdsat[name] = tables.operating_point(table, l, tail_high / 2 / fingers, LOAD_VDS)["vdsat"]
            except SpiceError:
                vdsat[name] = math.inf
        rows.append({"load": size, "vdsat": max(vdsat.values())})
        if max(vdsat.values()) <= LOAD_VDSAT_MAX:
            return rows[-1], rows
    raise SpiceError("no load candidate keeps its Vdsat under the limit")


# ----------------------------------------------------------------------------
# Slice operating points
# ----------------------------------------------------------------------------

def slice_sizes(unit, pair, ratio, diode_w, load, lower):
    w, l, fingers = pair
    nmos = (diode_w, NMOS_UNIT_L)
    return {
        "dac": unit,
        "base_units": ratio["base_units"],
        "dac_diode": nmos + (ratio["dac_diode"],),
        "base_diode": nmos + (ratio["base_diode"],),
        "tail_dac": nmos + (fingers,),
        "tail_base": nmos + (fingers,),
        "input": pair,
        "load": load,
        "replica_tail_dac": nmos + (1,),
        "replica_tail_base": nmos + (1,),
        "replica_mirror": (load[0], load[1], 1),
        "replica_input": (w, l, 1),
        "replica_lower": (lower[0], lower[1], 1),
    }


def slice_points(work, corner_set, sizes):
    """{corner: {code: figures}} of the slice."""
    decks = {f"slice_{name}_{code}": slice_deck.deck(sizes, process, temp, vdd, code)
             for name, (process, temp, vdd) in corner_set.items() for code in slice_deck.CODES}
    outputs = spice.run_all(decks, work)
    points = {}
    for name, (process, temp, vdd) in corner_set.items():
        for code in slice_deck.CODES:
            tag = f"slice_{name}_{code}"
            row = spice.figure_row(outputs[tag], slice_deck.FIGURES, tag)
            row.update(spice.figure_row(outputs[tag], slice_deck.AC_FIGURES, tag, "GMAC"))
            row.update(spice.figure_row(outputs[tag], slice_deck.REPLICA_FIGURES, tag, "REPLICA"))
            row["margin_tail_dac"] = rules.saturation_margin(row["tail"], row["vdsat_tail_dac"])
            row["margin_tail_base"] = rules.saturation_margin(row["tail"], row["vdsat_tail_base"])
            row["margin_load"] = rules.saturation_margin(vdd - row["outa"], row["vdsat_load"])
            row["margin_input"] = rules.saturation_margin(row["outa"] - row["tail"], row["vdsat_input"])
            row["vcm_shift"] = max(abs(row["vcm_less"] - row["vcm"]), abs(row["vcm_more"] - row["vcm"]))
            row["gm_ratio"] = row["gm_ac"] / slice_deck.gmc()
            row["gm_half_ratio"] = row["gm"] / 2 / slice_deck.gmc()
            row["tail_current"] = 2 * row["id_input"]
            row["margin_diode"] = rules.diode_margin(row["iout"], vdd)
            row["cmfb"] = 2 * CMFB_COPY * row["tail_current"]
            branches = ("i_ref", "i_dac", "i_base", "i_load", "i_replica")
            row["branches"] = sum(abs(row[branch]) for branch in branches)
            if abs(row["branches"] / abs(row["i_vdd"]) - 1) > BRANCH_MATCH:
                raise SpiceError(f"{tag}: branch currents add to {row['branches']:.4g} A, vdd carries "
                                 f"{abs(row['i_vdd']):.4g} A")
            row["supply"] = abs(row["i_vdd"]) + row["cmfb"]
            row["sane"] = rules.bias_ok(row["vbp"], row["vcasc"], row["lsb"], vdd)
            points.setdefault(name, {})[code] = row
    return points


def lower_study(work, corner_set, base):
    """Each replica lower device in the slice: the one with the largest of the smaller headroom margins."""
    rows = []
    for lower in LOWER_CANDIDATES:
        sizes = dict(base, replica_lower=(lower[0], lower[1], 1))
        points = slice_points(Path(work) / f"lower_{lower[0]:g}x{lower[1]:g}", corner_set, sizes)
        tail = min(min(p["margin_tail_dac"], p["margin_tail_base"]) for c in points.values() for p in c.values())
        load = min(p["margin_load"] for c in points.values() for p in c.values())
        rows.append({"lower": lower, "tail": tail, "load": load, "points": points})
    usable = [row for row in rows if rules.margin_ok(row["tail"]) and rules.margin_ok(row["load"])]
    pool = usable or rows
    return max(pool, key=lambda row: min(row["tail"], row["load"])), rows


# ----------------------------------------------------------------------------
# Whole study
# ----------------------------------------------------------------------------

def commit():
    """The checkout's short commit, marked when the tree holds uncommitted changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    try:
        head = git("rev-parse", "--short=7", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except OSError:
        return "unknown (git cannot be started)"
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    name = head.stdout.strip()
    return f"{name} with uncommitted changes" if changed.stdout.strip() else name


def run(build=None, workers=None):
    """Tables, unit, bias and slice; every figure that the views print."""
    build = Path(build or ROOT / "build" / "sizing")
    stamp = {"commit": commit(), "ngspice": spice.version()}
    corner_set = corners()
    tables.sweep(build, workers)

    attempts = unit_study(build / "runs" / "unit", corner_set)
    chosen = next((a for a in attempts if not a["misses"]), None)
    if chosen is None:
        chosen = min(attempts, key=lambda a: max(a["sigma_u"] / rules.SIGMA_U_MAX_PCT,
                                                 a["worst"] / rules.COMPLIANCE_MAX_PCT))
    unit = chosen["sizes"]
    bias = bias_study(build / "runs" / "bias", corner_set, unit, chosen["compliance"])
    source_table = tables.lookup(build, "pfet_01v8_lvt", "tt", 27, unit["source"][0])
    pelgrom, source_point = pelgrom_pct(source_table, unit["source"], 0.3)

    candidates = pair_study(build, corner_set)
    pair = pick_pair(candidates)
    ratio = pair["ratios"]
    spread = corner_spread(build, corner_set, pair)
    diode, diode_rows = diode_study(build, corner_set, ratio["dac_diode"])
    load, load_rows = load_study(build, corner_set, ratio["tail_high"])
    base = slice_sizes(unit, pair["input"], ratio, diode["w"], load["load"], LOWER_CANDIDATES[0])
    lower, lower_rows = lower_study(build / "runs" / "slice", corner_set, base)
    sizes = dict(base, replica_lower=(lower["lower"][0], lower["lower"][1], 1))

    return {"run": stamp, "corners": corner_set, "attempts": attempts, "chosen": chosen, "bias": bias,
            "pelgrom": pelgrom, "source_point": source_point, "pair_candidates": candidates,
            "pair": pair, "spread": spread, "diode": diode, "diode_rows": diode_rows, "load": load, "load_rows": load_rows,
            "lower_rows": lower_rows, "sizes": sizes, "points": lower["points"]}
