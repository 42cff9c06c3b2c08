# ============================================================================
# spice.py    ngspice batch runs of the sizing study
# ============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import tech
from ..errors import RoadbedError

# ----------------------------------------------------------------------------
# Kit and simulator
# ----------------------------------------------------------------------------

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(RoadbedError):
    """An ngspice run that failed or printed no usable figure."""


def vector(model, instance, quantity):
    """The internal vector of a kit device instance x<instance>, for example its vdsat."""
    return f"@m.x{instance}.m{tech.PREFIX}{model}[{quantity}]"


def library(process, mismatch=False):
    """The .lib line of the kit's combined model library for one process section."""
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / LIBRARY
    if not root or not path.is_file():
        raise SpiceError(f"kit model library {path} is missing (PDK_ROOT={root!r})")
    return f".lib {path} {process}{'_mm' if mismatch else ''}"


def version():
    """The simulator's own version word, such as ngspice-45."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as fault:
        raise SpiceError(f"ngspice cannot be started: {fault}") from fault
    found = re.search(r"\bngspice-[\w.+-]+", done.stdout)
    if not found:
        raise SpiceError(f"ngspice -v printed no version: {done.stdout[:200]!r}")
    return found.group(0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder):
    """One ngspice batch run of deck in its own folder; its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"ngspice ended with {done.returncode} in {folder}:\n{done.stderr[-1500:]}")
    return done.stdout


def run_all(decks, root, workers=None):
    """Runs {name: deck} in folders root/name, one thread of ngspice each; {name: stdout}."""
    workers = workers or max(1, min(len(decks), os.cpu_count() or 1))
    names = sorted(decks)
    with ThreadPoolExecutor(workers) as pool:
        outputs = list(pool.map(lambda name: run(decks[name], Path(root) / name), names))
    return dict(zip(names, outputs))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(stdout, names, where="run", tag="RESULT"):
    """The lines of a run that start with tag, as a list of {name: value}; every value finite."""
    rows = []
    for line in re.findall(rf"^{tag}[ \t]+(.*)$", stdout, re.M):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{where}: RESULT line has {len(fields)} fields, expected {len(names)}: {line!r}")
        row = {}
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise SpiceError(f"{where}: {name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: {name} is not finite: {field!r}")
            row[name] = value
        rows.append(row)
    if not rows:
        raise SpiceError(f"{where}: no {tag} line in the ngspice output")
    return rows


def figure_row(stdout, names, where="run", tag="RESULT"):
    """The one line of a run that starts with tag."""
    rows = figures(stdout, names, where, tag)
    if len(rows) != 1:
        raise SpiceError(f"{where}: {len(rows)} {tag} lines, expected one")
    return rows[0]
