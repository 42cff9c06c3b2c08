# ============================================================================
# test_devices.py    Device check of calls, netlists and the CLI
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import block

from roadbed import RoadbedError, mirror, mos
from roadbed.devices import check_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def refused(path, value):
    with pytest.raises(RoadbedError, match=re.escape(value)):
        check_netlist(path)


# ----------------------------------------------------------------------------
# Bad calls
# ----------------------------------------------------------------------------

def mirror_call(device, w, l, fingers=2, ratio=(1, 1)):
    return mirror(device, w, l, ratio=ratio, fingers=fingers)


@pytest.mark.parametrize("build", [mos, mirror_call])
@pytest.mark.parametrize("args, value", [
    (("nokit", 1.0, 0.5), "nokit"),
    (("nfet_01v8_lvt", 1.0, 0.345), "0.345"),
    (("pfet_01v8_lvt", 1.0, 0.345), "0.345"),
    (("nfet_01v8", 1.0, 0.5, 0), "fingers=0"),
    (("nfet_01v8", 0.415, 0.5), "0.415"),
    (("nfet_01v8", float("inf"), 0.5), "inf"),
    (("nfet_01v8", float("nan"), 0.5), "nan"),
])
def test_bad_call(build, args, value):
    with pytest.raises(RoadbedError, match=re.escape(value)):
        build(*args)


@pytest.mark.parametrize("ratio, fingers, value", [
    ((1, 1.5), 2, "1.5"),
    ((1, 2), 3, "fingers=3"),
])
def test_bad_mirror(ratio, fingers, value):
    with pytest.raises(RoadbedError, match=re.escape(value)):
        mirror("nfet_01v8_lvt", 1.0, 0.5, ratio=ratio, fingers=fingers)


# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

def test_lvt_floor_passes():
    check_netlist(CASES / "lvt_floor.spice")


def test_lvt_short():
    refused(CASES / "lvt_short.spice", "l=0.345")


def test_own_subckt_m():
    refused(CASES / "own_m2.spice", "m=2")


@pytest.mark.parametrize("letter", list("RCLVIEFGHB"))
def test_ideal_element(letter, tmp_path):
    path = tmp_path / f"ideal_{letter}.spice"
    path.write_text((CASES / "ideal_element.spice").read_text().replace("{letter}", letter))
    refused(path, f"{letter}1")


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.spice", "absent.spice")


@pytest.mark.parametrize("case, value", [
    ("subckt_no_name", ".subckt"),
    ("width_empty", "'w='"),
    ("width_unit", "w=0.5u"),
    ("width_infinite", "1e999"),
])
def test_garbled(case, value):
    refused(CASES / f"{case}.spice", value)


def test_garbled_encoding(tmp_path):
    path = tmp_path / "width_micro.spice"
    path.write_bytes((CASES / "width_unit.spice").read_text().replace("0.5u", "0.5\u00b5").encode("latin-1"))
    refused(path, "UTF-8")


def test_kit_nf():
    refused(CASES / "kit_nf.spice", "nf=2")


def test_kit_nokit():
    refused(CASES / "kit_nokit.spice", "nokit")


@pytest.mark.parametrize("case, status", [("lvt_short", 1), ("lvt_floor", 0)])
def test_cli(case, status):
    result = subprocess.run([sys.executable, "-m", "roadbed.checks.netlists", str(CASES / f"{case}.spice")],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == status, result.stderr


# ----------------------------------------------------------------------------
# Primitive cells
# ----------------------------------------------------------------------------

def test_prims_netlists(tmp_path):
    block("prims").main(tmp_path)

    netlists = (tmp_path / "prims.list").read_text().split()
    assert netlists
    for netlist in netlists:
        check_netlist(netlist)
