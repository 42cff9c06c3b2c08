# ============================================================================
# loopstudy.py    Common-mode loop study: attempts, corners and samples
# ============================================================================
"""Usage: python -m roadbed.sizing.loopstudy [--views] [BUILD]   (make loop)

Runs every attempt of the common-mode loop at the study's five corners and
codes 0 and 63, then the chosen loop's current steps and mismatch samples,
and writes doc/cmloop.rst from the results. Runs and results.json stay in
BUILD (build/loop). --views writes doc/cmloop.rst again from the
results.json of an earlier run, which keeps that run's commit.
"""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..measure import cmloop
from . import loop, spice, study
from .spice import SpiceError

CODES = (0, 63)
SAMPLE_CORNERS = ("tt", "ff_hot")
SAMPLES = 40
CM_LIMIT_MV = 20.0             # cm_error, locked
START_LIMIT_US = 2.0           # cm_start, locked
SUPPLY_LIMIT_UA = 50.0         # supply, locked
MARGIN_GOAL_DEG = 45.0         # phase margin, the study's goal
STARTS = (("low", False), ("high", False), ("low", True), ("high", True))
START_TAGS = tuple(f"start_{start}" + ("_discharged" if discharged else "") for start, discharged in STARTS)
HD3_CODES = {"e14p": 14, "f61r6": 35}   # the probe's gmc code at tt

FILTER = {"filter": loop.FILTER}
SPLIT = {"split_fast": True}
MIRROR = {"slow": {"mirror": ("pfet_01v8_lvt", 4, 4, 1)}}
WIDE = {"fast": {"tail": 20, "sink": 4}}
RANGE = {"fast": {"tail": 18, "sink": 5}}
LOOP = {**FILTER, **SPLIT, **MIRROR, **RANGE}
SCALED = {"kind": "scaled"}
PRESET = {"scaled": {"preset_units": 8}}

# ----------------------------------------------------------------------------
# Attempts
# ----------------------------------------------------------------------------
# Each is measured on the study's decks, each adding its change to the one
# above; the last of a candidate that meets every row is chosen. The chosen
# attempt, or a candidate's last where none meets every row, also runs its
# steps, hd3 and mismatch samples. The probe's earlier loops are cited in
# the view.

ATTEMPTS = (
    {"name": "round5", "candidate": "e14p", "split": "inductor", "changes": {},
     "change": "round 5's loop as the probe built it"},
    {"name": "filtered", "candidate": "e14p", "split": "inductor", "changes": {**FILTER, **SPLIT},
     "change": "vcm filter for the sense gates, shorted at enable; a fast tail a side"},
    {"name": "mirror", "candidate": "e14p", "split": "inductor", "changes": {**FILTER, **SPLIT, **MIRROR},
     "change": "slow mirror 4/4, for the vcm-side input's margin at ss_cold"},
    {"name": "wide", "candidate": "e14p", "split": "inductor", "changes": {**FILTER, **SPLIT, **MIRROR, **WIDE},
     "change": "fast tail 2.0 uA and sink 0.4 uA, a range of 1.43 fingers a side"},
    {"name": "range", "candidate": "e14p", "split": "inductor", "changes": LOOP,
     "change": "fast tail 1.8 uA and sink 0.5 uA, a range of 1.29 fingers a side"},
    {"name": "damping", "candidate": "e14p", "split": "damping", "changes": LOOP,
     "change": "the range loop with the damping cell as the differential dc path"},
    {"name": "doublet_round5", "candidate": "f61r6", "split": "inductor", "changes": {},
     "change": "round 5's loop on the doublet, its currents fixed on vbase"},
    {"name": "doublet_scaled", "candidate": "f61r6", "split": "inductor", "changes": SCALED,
     "change": "every loop current a copy of the tail; a steering pair on vn in place of the trim sink; "
               "the amplifier's tails off and vn tied to vcm while enable presets"},
    {"name": "doublet_filtered", "candidate": "f61r6", "split": "inductor", "changes": {**SCALED, **FILTER},
     "change": "vcm filter for the sense gates, shorted at enable"},
    {"name": "doublet_damping", "candidate": "f61r6", "split": "damping", "changes": {**SCALED, **FILTER},
     "change": "the filtered loop with the damping cell as the differential dc path"},
    {"name": "doublet_preset", "candidate": "f61r6", "split": "damping", "changes": {**SCALED, **FILTER, **PRESET},
     "change": "vn and the filter's capacitor preset from eight switched DAC units into a diode, in place of vcm, "
               "whose replica carries 0.27 uA at code 0 and is pulled towards 0 V by the discharged capacitors"},
)


def chosen(attempts):
    """The last attempt of each candidate that meets every row, by candidate."""
    found = {}
    for attempt in attempts:
        if not attempt["misses"]:
            found[attempt["candidate"]] = attempt["name"]
    return found


def finals(attempts):
    """The chosen attempt of each candidate, or its last where none meets every row."""
    found = {attempt["candidate"]: attempt["name"] for attempt in attempts}
    found.update(chosen(attempts))
    return found


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------

def point(attempt, corner, code, folder, seed=None, starts=True):
    """Operating point, both loop gains and, unless left out, the four start-up runs of one point."""
    candidate, split, design = attempt["candidate"], attempt["split"], attempt["changes"]
    folder = Path(folder)
    row = loop.measure(candidate, corner, code, folder, seed=seed, split=split, design=design)
    found = {"corner": corner, "code": code, "seed": seed,
             "cm_error_mv": row["cm_error"] * 1e3, "offset_mv": row["offset"] * 1e3,
             "supply_ua": row["i_slice"] * 1e6, "loop_ua": row["i_paths"] * 1e6, "trim_ua": row["i_trim"] * 1e6,
             "worst_device": row["worst_device"], "worst_margin_mv": row["worst_margin"] * 1e3,
             "fast": row["fast"], "slow": row["slow"]}
    if starts:
        found["starts"] = {}
        for (start, discharged), tag in zip(STARTS, START_TAGS):
            spice.run(loop.start_deck(candidate, corner, code, seed=seed, start=start, discharged=discharged,
                                      split=split, design=design), Path(folder) / tag)
            figures = loop.start_figures(Path(folder) / tag)
            found["starts"][tag] = {"settle_us": figures["settle"] * 1e6, "final_mv": figures["final_error"] * 1e3}
    return found


def sample(attempt, corner, code, folder, seed):
    """One mismatch sample without start-up runs; a run that fails is kept as a failed sample."""
    try:
        return point(attempt, corner, code, folder, seed, starts=False)
    except SpiceError as fault:
        return {"corner": corner, "code": code, "seed": seed, "error": str(fault)}


def attempt_point(attempt, corner, code, folder):
    """One point of an attempt; a run that fails is kept, and the attempt misses it."""
    try:
        return point(attempt, corner, code, folder)
    except SpiceError as fault:
        return {"corner": corner, "code": code, "seed": None, "error": str(fault)}


def misses(rows):
    """Every row of the specification or goal that a set of points misses, with its worst figure."""
    found = [f"no figures at {where(row)}: {row['error']}" for row in rows if "error" in row]
    rows = [row for row in rows if "error" not in row]
    if found and not rows:
        return found
    count, worst, index = cmloop.count_within([row["cm_error_mv"] for row in rows], CM_LIMIT_MV)
    if count < len(rows):
        found.append(f"cm_error {worst:+.1f} mV at {where(rows[index])}")
    settles = [(start["settle_us"], row) for row in rows for start in row.get("starts", {}).values()]
    if settles:
        count, worst, index = cmloop.count_within([value for value, _ in settles], START_LIMIT_US)
        if count < len(settles):
            found.append(f"cm_start {worst:.2f} us at {where(settles[index][1])}")
    count, worst, index = cmloop.count_within([row["supply_ua"] for row in rows], SUPPLY_LIMIT_UA)
    if count < len(rows):
        found.append(f"supply {worst:.2f} uA at {where(rows[index])}")
    for path in ("fast", "slow"):
        broken = [row for row in rows if "error" in row[path]]
        if broken:
            found.append(f"{path} path at {where(broken[0])}: {broken[0][path]['error']}")
            continue
        least = min(rows, key=lambda row: row[path]["phase_margin_deg"])
        if least[path]["phase_margin_deg"] < MARGIN_GOAL_DEG:
            found.append(f"{path} phase margin {least[path]['phase_margin_deg']:.1f} deg at {where(least)}")
    least = min(rows, key=lambda row: row["worst_margin_mv"])
    if least["worst_margin_mv"] < 0:
        found.append(f"device margin {least['worst_margin_mv']:+.1f} mV ({least['worst_device']}) at {where(least)}")
    return found


def where(row):
    seed = f" seed {row['seed']}" if row.get("seed") is not None else ""
    return f"{row['corner']} code {row['code']}{seed}"


# ----------------------------------------------------------------------------
# Fast path alone and the current step
# ----------------------------------------------------------------------------
# With the trim gate held, a step of the fast path's reference reaches the
# outputs through T/(1 + T). Its final value and overshoot are set beside
# those of a two-pole loop with Tian's dc gain, unity frequency and margin,
# and Tian's dc gain beside loop.fast_gain_by_hand on the same bench's
# operating point.

def fast_alone(attempt, corner, code, folder):
    candidate, split, design = attempt["candidate"], attempt["split"], attempt["changes"]
    folder = Path(folder)
    spice.run(loop.tian_deck(candidate, corner, code, split=split, slow="held", design=design), folder / "tian_fast")
    alone = loop.stability(folder / "tian_fast", "fast")
    stdout = spice.run(loop.small_signal_deck(candidate, corner, code, split=split, design=design),
                       folder / "small_signal")
    hand = loop.hand_gain(stdout, candidate, code, split, design=design, where=str(folder / "small_signal"))
    spice.run(loop.step_deck(candidate, corner, code, split=split, design=design), folder / "step")
    step = loop.step_figures(folder / "step")
    spice.run(loop.reference_deck(candidate, corner, code, split=split, design=design), folder / "reference")
    times, columns = loop.read_tran(folder / "reference" / "step.txt", ("common",))
    common = columns["common"]
    before = common[times <= loop.STEP_AT]
    if not len(before):
        raise SpiceError(f"{folder / 'reference'}: no sample before the step")
    gain = 10 ** (alone["dc_gain_db"] / 20)
    try:
        percent = cmloop.overshoot(times, common, loop.STEP_AT)
        estimate = cmloop.two_pole_overshoot(alone["dc_gain_db"], alone["ugf_hz"], alone["phase_margin_deg"])
    except cmloop.LoopError as fault:
        raise SpiceError(f"{folder / 'reference'}: {fault}") from None
    return {"corner": corner, "code": code, "alone": alone, "hand_gain_db": hand["gain_db"], "peak_mv": step["peak"] * 1e3,
            "recovery_us": step["recovery"] * 1e6, "overshoot_pct": percent, "two_pole_overshoot_pct": estimate,
            "follow": float((common[-1] - before[-1]) / loop.REFERENCE_STEP), "two_pole_follow": gain / (1 + gain)}


def recorded(function, *args):
    """A measurement's figures, or the fault that kept it from giving any, so one broken run ends no study."""
    try:
        return function(*args)
    except SpiceError as fault:
        return {"error": str(fault)}


def distortion(attempt, folder):
    """HD2 and HD3 at tt and the candidate's gmc code, the outputs held."""
    candidate = attempt["candidate"]
    code = HD3_CODES[candidate]
    spice.run(loop.hd3_deck(candidate, "tt", code, design=attempt["changes"]), folder)
    return {"corner": "tt", "code": code, **loop.hd3_figures(folder)}


# ----------------------------------------------------------------------------
# Whole study
# ----------------------------------------------------------------------------

def run(build, workers=None):
    build = Path(build)
    workers = workers or max(1, (os.cpu_count() or 2) - 1)
    stamp = {"commit": study.commit(), "ngspice": spice.version()}
    corner_set = study.corners()
    points = [(corner, code) for corner in corner_set for code in CODES]

    def many(jobs):
        with ThreadPoolExecutor(workers) as pool:
            return list(pool.map(lambda job: job[0](*job[1:]), jobs))

    attempts = []
    for attempt in ATTEMPTS:
        folder = build / "runs" / attempt["name"]
        rows = many([(attempt_point, attempt, corner, code, folder / f"{corner}_{code}") for corner, code in points])
        attempts.append({**attempt, "points": rows, "misses": misses(rows)})

    picked, final = chosen(attempts), finals(attempts)
    steps, samples, hd3 = {}, {}, {}
    for candidate, name in final.items():
        attempt = next(a for a in attempts if a["name"] == name)
        folder = build / "runs" / name
        jobs = [(recorded, distortion, attempt, folder / "hd3")]
        jobs += [(recorded, fast_alone, attempt, corner, code, folder / f"{corner}_{code}")
                 for corner, code in points]
        found = many(jobs)
        hd3[candidate], steps[candidate] = found[0], found[1:]
        jobs = [(sample, attempt, corner, code, folder / f"{corner}_{code}_seed{seed}", seed)
                for corner in SAMPLE_CORNERS for code in CODES for seed in range(1, SAMPLES + 1)]
        samples[candidate] = many(jobs)
    return {"run": stamp, "corners": corner_set, "attempts": attempts, "chosen": picked, "final": final,
            "steps": steps, "samples": samples, "hd3": hd3}


def main(argv):
    from . import loopviews
    views_only = "--views" in argv
    argv = [word for word in argv if word != "--views"]
    build = Path(argv[0]) if argv else study.ROOT / "build" / "loop"
    if views_only:
        path = build / "results.json"
        if not path.is_file():
            print(f"loop: {path} is missing; run make loop first", file=sys.stderr)
            return 1
        result = json.loads(path.read_text())
    else:
        build.mkdir(parents=True, exist_ok=True)
        result = run(build)
        (build / "results.json").write_text(json.dumps(result, indent=1, default=str))
    (study.ROOT / "doc" / "cmloop.rst").write_text(loopviews.datasheet(result))
    for attempt in result["attempts"]:
        for miss in attempt["misses"]:
            print(f"loop miss: {attempt['name']}: {miss}")
    print(f"loop: chosen {', '.join(f'{c} {n}' for c, n in result['chosen'].items()) or 'none'}; wrote doc/cmloop.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
