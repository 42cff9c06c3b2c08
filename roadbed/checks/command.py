# ============================================================================
# command.py    Command line shared by the own layout checks
# ============================================================================

import math
import sys
from pathlib import Path


def number(value):
    """A finite int or float of a rule file, never a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def text(where, record, field, error):
    """A non-empty string field of a rule file record."""
    value = record.get(field)
    if not isinstance(value, str) or not value:
        raise error(f"{where}: {field} must be a non-empty string, not {value!r}")
    return value


def gds_paths(argv, error):
    """GDS paths named on the command line or, after --list, one a line in a file."""
    paths = []
    args = iter(argv)
    for arg in args:
        if arg == "--list":
            name = next(args, None)
            if name is None:
                raise error("--list needs a file")
            listing = Path(name)
            if not listing.is_file():
                raise error(f"list file {listing} is missing")
            named = [line.strip() for line in listing.read_text().splitlines()]
            named = [line for line in named if line and not line.startswith("#")]
            if not named:
                raise error(f"list file {listing} names no GDS")
            paths.extend(named)
        elif arg.startswith("-"):
            raise error(f"unknown option {arg}")
        else:
            paths.append(arg)
    return paths


def main(argv, title, check, error, usage, noun):
    """Runs check on every GDS, prints its lines and a count: exit 0 all pass, 1 one fails, 2 cannot run."""
    try:
        paths = gds_paths(argv, error)
    except error as fault:
        print(f"{title}: {fault}\n{usage}", file=sys.stderr)
        return 2
    if not paths:
        print(usage, file=sys.stderr)
        return 2

    status = 0
    passed = judged = unread = 0
    for path in paths:
        try:
            results = check(path)
        except error as fault:
            print(f"{title}: error: {fault}", file=sys.stderr)
            status = 2
            unread += 1
            continue
        for result in results:
            print(result.message)
        ok = sum(result.ok for result in results)
        judged += len(results)
        passed += ok
        if ok < len(results):
            status = max(status, 1)

    summary = f"{title}: {passed} of {judged} {noun} passed in {len(paths) - unread} of {len(paths)} GDS"
    print(summary + (f"; {unread} could not be checked" if unread else ""))
    return status
