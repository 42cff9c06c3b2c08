# ============================================================================
# test_readme.py    The README's Python example runs as written
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def example_section():
    """The text of the README's section 5, up to the next heading."""
    text = (ROOT / "README.md").read_text()
    found = re.search(r"^## 5\. Python example\n(.*?)^## ", text, re.S | re.M)
    assert found, "README.md has no section '## 5. Python example'"
    return found.group(1)


def indented_blocks(section):
    """The four-space indented blocks of a section, each as a list of lines."""
    blocks, block = [], []
    for line in section.splitlines():
        if line.startswith("    "):
            block.append(line[4:])
        elif block:
            blocks.append(block)
            block = []
    return blocks + ([block] if block else [])


def run(arguments, folder):
    environ = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(arguments, cwd=folder, env=environ, capture_output=True, text=True)


def test_readme_example(tmp_path):
    section = example_section()
    code = re.search(r"```python\n(.*?)```", section, re.S)
    assert code, "section 5 of README.md has no python block"
    printed, checks = indented_blocks(section[code.end():])

    done = run([sys.executable, "-c", code.group(1)], tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == printed
    for name in ("example_pair", "example_load"):
        for suffix in (".gds", ".spice", ".stress.json"):
            assert (tmp_path / "out" / f"{name}{suffix}").is_file()
    assert (tmp_path / "out" / "example_pair.ring.json").is_file()

    for line in checks:
        words = line.split()
        assert words[:2] == ["python", "-m"], line
        done = run([sys.executable, *words[1:]], tmp_path)
        assert done.returncode == 0, done.stdout + done.stderr
        assert re.search(r"check: (\d+) of \1 \w[\w ]* passed", done.stdout.splitlines()[-1]), done.stdout
