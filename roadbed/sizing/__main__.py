# ============================================================================
# __main__.py    make sizing: run the study, write its views
# ============================================================================

import sys
from pathlib import Path

from . import study, views


def main(argv):
    build = Path(argv[0]) if argv else study.ROOT / "build" / "sizing"
    result = study.run(build)
    (study.ROOT / "blocks" / "sizing.toml").write_text(views.sizes_toml(result))
    (study.ROOT / "doc" / "sizing.rst").write_text(views.datasheet(result))
    views.plots(result, build, study.ROOT / "doc")
    for row in views.missed(result):
        print("sizing miss:", " ".join(str(cell) for cell in row))
    print("sizing: wrote blocks/sizing.toml, doc/sizing.rst, doc/sizing_gmid.png, doc/sizing_compliance.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
