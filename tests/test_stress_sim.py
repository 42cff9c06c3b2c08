# ============================================================================
# test_stress_sim.py    Stress equations against an ngspice operating point
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from roadbed import tech
from roadbed.checks.stress import card, finger_change, lod_shift

TOLERANCE     = 0.10          # of the simulated change of current
VTH_TOLERANCE = 0.005         # of the simulated change of |Vth|
SA, SB        = 0.29, 2.87    # um
VDS           = 0.9
VDD           = 1.8

# Each drive puts the reference finger near gm/Id 17 /V. The pfet_01v8_lvt
# card has a large negative ua, so a shift of |Vth| moves its vertical-field
# mobility the other way. Its current then falls about 7 % short of gm * dVth
# here and over 15 % short in strong inversion.
DEVICES = [
    # model            w  l  |vgs|
    ("nfet_01v8",      2, 2, 0.65),
    ("nfet_01v8_lvt",  4, 1, 0.55),
    ("pfet_01v8_lvt",  1, 4, 0.35),
]


def instance(model, role):
    """Device inside the kit subcircuit; short names keep show's model column whole."""
    index = [device[0] for device in DEVICES].index(model)
    return f"m.x{role}{index}.m{tech.PREFIX}{model}"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Id, gm and |Vth| of every stressed and reference finger, and the card bound to each, at tt 27 C."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.is_file(), f"kit model library {kit} is missing"

    deck = ["stress of one finger against its reference", f".lib {kit} tt", ".temp 27",
            ".options num_threads=1", f"vdd vdd 0 {VDD}", f"vdn dn 0 {VDS}", f"vdp dp 0 {VDD - VDS}"]
    control = ["op"]
    for index, (model, w, l, vgs) in enumerate(DEVICES):
        if tech.DEVICES[model]["type"] == "n":
            deck.append(f"vg{index} g{index} 0 {vgs}")
            pins = f"dn g{index} 0 0"
        else:
            deck.append(f"vg{index} g{index} 0 {VDD - vgs:.3f}")
            pins = f"dp g{index} vdd vdd"
        deck.append(f"xs{index} {pins} {tech.PREFIX}{model} w={w} l={l} sa={SA} sb={SB}")
        deck.append(f"xr{index} {pins} {tech.PREFIX}{model} w={w} l={l}")
        for role in ("s", "r"):
            name = instance(model, role)
            control.append(f"print @{name}[id] @{name}[gm] @{name}[vth]")
            control.append(f"show {name} : model")
    deck += [".control", *control, "quit", ".endc", ".end"]

    run = tmp_path_factory.mktemp("stress_sim")
    (run / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    values = {(name, key): float(value) for name, key, value
              in re.findall(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)", done.stdout, re.M)}
    models = dict(re.findall(r"^\s*model\s+(\w+):(\S+)", done.stdout, re.M))
    assert len(values) == 6 * len(DEVICES) and len(models) == 2 * len(DEVICES), done.stdout[-2000:]
    return values, models


@pytest.mark.parametrize("model, w, l, vgs", DEVICES)
def test_bin(simulated, model, w, l, vgs):
    _, models = simulated
    found = {models[name.split(".")[1]] for name in (instance(model, "s"), instance(model, "r"))}
    assert found == {card(model, w, l).name}


@pytest.mark.parametrize("model, w, l, vgs", DEVICES)
def test_threshold_shift(simulated, model, w, l, vgs):
    values, _ = simulated
    shift = abs(values[instance(model, "s"), "vth"]) - abs(values[instance(model, "r"), "vth"])
    _, dvth = lod_shift(model, w, l, SA, SB)
    assert dvth == pytest.approx(shift, rel=VTH_TOLERANCE)


@pytest.mark.parametrize("model, w, l, vgs", DEVICES)
def test_current_change(simulated, model, w, l, vgs):
    """Simulated dI/I against finger_change at the reference's own gm/Id.

    ngspice 45 drops the u0 factor of these cards, so the figure compared is
    the one without it.
    """
    values, _ = simulated
    stressed, reference = values[instance(model, "s"), "id"], values[instance(model, "r"), "id"]
    gm_id = values[instance(model, "r"), "gm"] / abs(reference)
    change = stressed / reference - 1
    predicted = finger_change(model, w, l, SA, SB, gm_id, mobility=False)
    print(f"{model} w={w} l={l} |vgs|={vgs}: gm/Id {gm_id:.2f} /V, simulated {change * 100:+.3f} %, "
          f"finger_change {predicted * 100:+.3f} % without u0 and "
          f"{finger_change(model, w, l, SA, SB, gm_id) * 100:+.3f} % with it")
    assert abs(predicted - change) <= TOLERANCE * abs(change)
