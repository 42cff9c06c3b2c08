# ============================================================================
# prims.py    Primitive cells signed off in the prims configuration
# ============================================================================
"""Writes build/CELL.gds and build/CELL.spice for every primitive cell.

Usage: python3 blocks/prims.py [BUILD]   (default build/)
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from roadbed import Cell, guard_ring, mirror, mos, pair, via_stack  # noqa: E402

STACK_GAP = 0.30       # m3.2 and m4.2 between stacks on neighbouring rails


def mirror_n():
    """The tail mirror's shape: 1:1 nfet_01v8, four fingers a side."""
    return mirror("nfet_01v8", w=2, l=2, ratio=(1, 1), fingers=4, dummies=True, name="mirror_n")


def mirror_p():
    """A 1:2 pfet_01v8_lvt mirror with every port brought up to met4."""
    widths = {"d_ref": 0.8, "d_out1": 1.6, "s": 0.8}
    reach = sum(widths.values()) + STACK_GAP * (len(widths) + 1)
    core = mirror("pfet_01v8_lvt", w=1, l=4, ratio=(1, 2), fingers=2, dummies=True,
                  name="mirror_p_core", rail_height=0.4, reach=reach)
    top = Cell("mirror_p")
    placed = top.place(core, 0, 0)

    # Drain and source rails, one stack each at the rail's far end
    x = placed.box(core.bbox).right - reach + STACK_GAP
    for net, width in widths.items():
        _, rail = placed.port(net)
        stack = via_stack("met2", "met4", width, rail.height())
        top.place(stack, round(x, 3), rail.bottom)
        top.port(net, "met4", db.DBox(x, rail.bottom, x + width, rail.top))
        x += width + STACK_GAP

    # Bulk: a stack from li beside the tap row, bridged on li and met1
    _, pad = placed.port("b")
    size = 0.8
    sx, sy = round(pad.left - 0.06 - 0.30 - size, 3), round(pad.center().y - size / 2, 3)
    top.place(via_stack("li", "met4", size, size), sx, sy)
    top.rect("li", sx + size - 0.1, round(pad.center().y - 0.085, 3), pad.center().x, round(pad.center().y + 0.085, 3))
    top.rect("met1", sx + size - 0.1, pad.bottom, pad.left + 0.1, pad.top)
    top.port("b", "met4", db.DBox(sx, sy, sx + size, sy + size))
    return top


def mirror_multi():
    """Two outputs at the smallest lvt size, two dummies at each end."""
    return mirror("nfet_01v8_lvt", w=0.42, l=0.35, ratio=(2, 1, 3), fingers=2, dummies=2, name="mirror_multi")


def pair_n():
    """The transconductor's input pair in one row, inside a substrate ring."""
    cell = pair("nfet_01v8_lvt", w=4, l=1, fingers=4, pattern="ABBA", dummies=True, name="pair_n")
    return guard_ring(cell, "psub_tap")


def pair_nr():
    """A smaller pair in two rows, ABBA over BAAB."""
    return pair("nfet_01v8_lvt", w=2, l=0.5, fingers=8, pattern="ABBA/BAAB", dummies=True, name="pair_nr")


def mirror_pr():
    """A 1:1 pfet_01v8_lvt mirror inside an n-well ring."""
    cell = mirror("pfet_01v8_lvt", w=1, l=1, ratio=(1, 1), fingers=4, dummies=True, name="mirror_pr")
    return guard_ring(cell, "nwell_tap")


def devices():
    """Single transistors of the three allowed kinds, each with its tap row."""
    return [mos("nfet_01v8_lvt", w=4, l=1, fingers=2, name="mos_nlvt"),
            mos("pfet_01v8_lvt", w=1, l=0.35, fingers=3, name="mos_plvt"),
            mos("nfet_01v8", w=0.42, l=0.15, fingers=1, name="mos_n")]


def main(build):
    build = Path(build)
    cells = [mirror_n(), mirror_p(), mirror_multi(), mirror_pr(), pair_n(), pair_nr()] + devices()
    written, ringed = [], []
    for cell in cells:
        gds = cell.write(build / f"{cell.name}.gds")
        written.append(cell.netlist(build / f"{cell.name}.spice"))
        if cell.rings:
            ringed.append(gds)
    (build / "prims.list").write_text("".join(f"{path}\n" for path in written))
    (build / "prims.rings").write_text("".join(f"{path}\n" for path in ringed))
    for cell in cells:
        box = cell.bbox
        print(f"{cell.name:12s} {box.width():7.2f} x {box.height():5.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
