# ============================================================================
# __init__.py    Bench posts and their shared command line
# ============================================================================

import os
import sys
from pathlib import Path

from . import compliance, settle, static
from .reading import PostError, environment

# Each bench's post takes its run folder and the environment, and gives its figures and faults
BENCHES = {"static": static.post, "compliance": compliance.post, "settle": settle.post}
USAGE   = f"usage: python3 -m roadbed.measure.posts {'|'.join(BENCHES)}"


def _figure(value):
    return f"{value:d}" if isinstance(value, int) else f"{value:.10g}"


def main(argv, environ=None):
    """Prints the figures of one bench and returns 0, or prints each fault on stderr and returns 1."""
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    mode = argv[0]
    try:
        folder = Path(environment(environ, "DIR"))
        if not folder.is_dir():
            raise PostError(f"run folder {folder} is missing")
        figures, faults = BENCHES[mode](folder, environ)
    except PostError as fault:
        figures, faults = [], [str(fault)]

    # Figures only from a clean run, because the yield summary reads them from post.log.
    # Faults keep the label benchpost, so that logs of new and earlier runs read alike.
    if faults:
        for fault in faults:
            print(f"benchpost {mode}: {fault}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_figure(value)}")
    return 0
