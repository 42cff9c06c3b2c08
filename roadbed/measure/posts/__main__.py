# ============================================================================
# __main__.py    python -m roadbed.measure.posts BENCH
# ============================================================================

import sys

from . import main

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
