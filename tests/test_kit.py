# ============================================================================
# test_kit.py    The test session stops without the kit
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

from conftest import KIT_FILES, kit_missing

ROOT = Path(__file__).resolve().parent.parent


def test_kit_found():
    assert kit_missing(os.environ) is None


def test_kit_missing(tmp_path):
    assert "PDK_ROOT is not set" in kit_missing({})
    assert "PDK_ROOT is not set" in kit_missing({"PDK_ROOT": ""})
    assert f"{KIT_FILES[0]} is missing under PDK_ROOT={tmp_path}" in kit_missing({"PDK_ROOT": str(tmp_path)})

    library = tmp_path / KIT_FILES[0]
    library.parent.mkdir(parents=True)
    library.write_text("* model library\n")
    assert f"{KIT_FILES[1]} is missing" in kit_missing({"PDK_ROOT": str(tmp_path)})

    cards = tmp_path / KIT_FILES[1]
    cards.parent.mkdir(parents=True, exist_ok=True)
    cards.write_text("* cards\n")
    assert kit_missing({"PDK_ROOT": str(tmp_path)}) is None


def test_session_stops_at_once(tmp_path):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_via.py"],
                          cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 3
    assert "PDK_ROOT is not set" in done.stdout + done.stderr
    assert " passed" not in done.stdout and " failed" not in done.stdout
