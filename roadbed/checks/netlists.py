# ============================================================================
# netlists.py    Device check of block netlists from the shell
# ============================================================================
"""Usage: python -m roadbed.checks.netlists NETLIST ...   (exit 1 if any fails)"""

import sys

from ..devices import check_netlist
from ..errors import RoadbedError


def main(argv):
    if not argv:
        print("usage: python -m roadbed.checks.netlists NETLIST ...", file=sys.stderr)
        return 2
    status = 0
    for name in argv:
        try:
            check_netlist(name)
            print(f"device check: {name} ok")
        except RoadbedError as fault:
            print(f"device check: {name}: {fault}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
