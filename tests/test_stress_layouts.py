# ============================================================================
# test_stress_layouts.py    Stress check on drawn rows against the benches
# ============================================================================

import pytest

from roadbed import Cell
from roadbed.checks import stress
from roadbed.mos import Row, islands

from test_stress_bench import prims, run

AGREEMENT = 0.10     # share of the simulated figure within which the check must land


def drawn(tmp_path, name, device, w, l, diff, gates, groups, ports):
    """A row drawn from its nets, with matched groups of finger indices and a port order for the benches."""
    cell = Cell(name)
    row = Row(cell, device, w, l, diff, gates, "b", dummies=[i for i, g in enumerate(gates) if g == "b"]).draw()
    kind = "pair" if set(groups) == {"A", "B"} else "mirror"
    cell.match(kind, device, row.w, row.l,
               {device_name: [row.gate_box(finger) for finger in fingers] for device_name, fingers in groups.items()})
    cell.subckt.ports = list(ports)
    return cell, cell.write(tmp_path / f"{name}.gds")


def threshold_part(gds, gm_id):
    """Each device's current change from the check's equations, the mobility factor left out as ngspice does."""
    _, (rule,) = stress.read_rules(gds.with_suffix(".stress.json"))
    fingers = stress.measure(gds, rule)
    return {device: sum(stress.finger_change(rule.model, rule.w, rule.l, sa, sb, gm_id, mobility=False)
                        for sa, sb in sets) / len(sets)
            for device, sets in fingers.items()}


def gm_over_id(tmp_path, bench, netlist, finger, model):
    """gm/Id of one finger of the device under test at the bench's operating point."""
    path = f"@m.xdut.xm{finger}.msky130_fd_pr__{model}"
    return run(tmp_path, bench, netlist, "gmid", f"gmid{finger}",
               extra=[f"let gmid = {path}[gm] / {path}[id]", "print gmid"])


# ----------------------------------------------------------------------------
# Layouts of the review
# ----------------------------------------------------------------------------

def old_mirror_n():
    """mirror_n as first drawn: one shared diffusion, a dummy at each end, units d_ref d_out1 d_out1 d_ref."""
    diff, gates = ["s", "s"], ["b"]
    for drain in ("d_ref", "d_out1", "d_out1", "d_ref"):
        diff += [drain, "s"]
        gates += ["d_ref", "d_ref"]
    return diff + ["s"], gates + ["b"], {"d_ref": [1, 2, 7, 8], "d_out1": [3, 4, 5, 6]}


def shared_pair():
    """The one-row D A B B A D pair of nfet_01v8_lvt 4/1 on one shared diffusion, two fingers a unit."""
    diff = ["s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]
    gates = ["b", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "b"]
    return diff, gates, {"A": [1, 2, 7, 8], "B": [3, 4, 5, 6]}


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_prims_groups_pass(tmp_path):
    """Every matched group of the prims build passes."""
    prims().main(tmp_path)
    listed = (tmp_path / "prims.stress").read_text().split()
    assert len(listed) == 9
    results = [result for path in listed for result in stress.check(path)]
    assert len(results) == 12 and all(result.ok for result in results), [r.message for r in results if not r.ok]


def test_dummy_dropped_fails(tmp_path):
    """The repaired mirror_n with the right-hand dummy of its last island removed fails."""
    units = [("d_ref", drain, 2) for drain in ("d_ref", "d_out1", "d_out1", "d_ref")]
    diff, gates, _, members = islands(units, 1)
    assert gates[-1] == "b"
    groups = {"d_ref": members[0] + members[3], "d_out1": members[1] + members[2]}
    _, whole = drawn(tmp_path, "mirror_whole", "nfet_01v8", 2, 2, diff, gates, groups, ["d_ref", "d_out1", "s", "b"])
    _, dropped = drawn(tmp_path, "mirror_dropped", "nfet_01v8", 2, 2, diff[:-1], gates[:-1], groups,
                       ["d_ref", "d_out1", "s", "b"])
    assert [result.ok for result in stress.check(whole)] == [True]
    (result,) = stress.check(dropped)
    assert not result.ok and result.figure > stress.MIRROR_LIMIT_PCT


def test_shared_pair_fails(tmp_path):
    """The one-row pair on a shared diffusion fails; the same units on islands of their own pass."""
    diff, gates, groups = shared_pair()
    _, gds = drawn(tmp_path, "pair_shared", "nfet_01v8_lvt", 4, 1, diff, gates, groups,
                   ["da", "db", "ga", "gb", "s", "b"])
    (result,) = stress.check(gds)
    assert not result.ok and result.figure > stress.PAIR_LIMIT_UV

    diff, gates, _, members = islands([("ga", "da", 2), ("gb", "db", 2), ("gb", "db", 2), ("ga", "da", 2)], 1)
    _, gds = drawn(tmp_path, "pair_islands", "nfet_01v8_lvt", 4, 1, diff, gates,
                   {"A": members[0] + members[3], "B": members[1] + members[2]}, ["da", "db", "ga", "gb", "s", "b"])
    (result,) = stress.check(gds)
    assert result.ok and result.figure == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# The check's equations against the benches
# ----------------------------------------------------------------------------

def test_old_mirror_against_bench(tmp_path):
    """First mirror_n layout: the bench's copy error with sa and sb is the check's threshold part."""
    diff, gates, groups = old_mirror_n()
    cell, gds = drawn(tmp_path, "mirror_n", "nfet_01v8", 2, 2, diff, gates, groups, ["d_ref", "d_out1", "s", "b"])
    (result,) = stress.check(gds)
    assert not result.ok
    netlist = cell.netlist(tmp_path / "mirror_n.spice").read_text()
    simulated = run(tmp_path, "mirror.sp", netlist, "copy_dev_pct", "bench")
    gm_id = gm_over_id(tmp_path, "mirror.sp", netlist, 2, "nfet_01v8")

    change = threshold_part(gds, gm_id)
    computed = ((1 + change["d_out1"]) / (1 + change["d_ref"]) - 1) * 100
    assert simulated == pytest.approx(1.49, abs=0.01)
    assert computed == pytest.approx(simulated, rel=AGREEMENT)


def test_shared_pair_against_bench(tmp_path):
    """One-row shared-diffusion pair: the bench's offset with sa and sb is the check's threshold part."""
    diff, gates, groups = shared_pair()
    cell, gds = drawn(tmp_path, "pair_n", "nfet_01v8_lvt", 4, 1, diff, gates, groups,
                      ["da", "db", "ga", "gb", "s", "b"])
    netlist = cell.netlist(tmp_path / "pair_n.spice").read_text()
    simulated = run(tmp_path, "pair.sp", netlist, "vos_dev_uv", "bench")
    gm_id = gm_over_id(tmp_path, "pair.sp", netlist, 2, "nfet_01v8_lvt")

    # The bench reports ga minus gb at balance, so more current in A gives a negative offset
    change = threshold_part(gds, gm_id)
    computed = (change["B"] - change["A"]) / gm_id * 1e6
    assert computed == pytest.approx(simulated, rel=AGREEMENT)
