# ============================================================================
# prims.py    Primitive cells signed off in the prims configuration
# ============================================================================
"""Writes build/CELL.gds and build/CELL.spice for every primitive cell.

The lists build/prims.list, prims.rings and prims.stress name the netlists,
the ringed layouts and the layouts with matched groups.

Usage: python3 blocks/prims.py [BUILD]   (default build/)
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dac6 import read_sizes  # noqa: E402
from roadbed import Cell, guard_ring, mirror, mos, pair, place_stack, source_array, via_stack  # noqa: E402

STACK_GAP = 0.30       # m3.2 and m4.2 between stacks on neighbouring rails
GROUP_GAP = 4.0        # between the lines and columns of the abutment cell
PIECE     = 16         # neighbour pairs a line or column of the abutment cell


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
        place_stack(top, stack, round(x, 3), rail.bottom)
        top.port(net, "met4", db.DBox(x, rail.bottom, x + width, rail.top))
        x += width + STACK_GAP

    # Bulk: a stack from li beside the tap strap's left end, bridged on li and met1
    _, strap = placed.port("b")
    size = 0.8
    sx, sy = round(strap.left - 0.30 - size, 3), round(strap.center().y - size / 2, 3)
    place_stack(top, via_stack("li", "met4", size, size), sx, sy)
    top.rect("li", sx + size - 0.1, round(strap.center().y - 0.085, 3), strap.left + 0.2, round(strap.center().y + 0.085, 3))
    top.rect("met1", sx + size - 0.1, strap.bottom, strap.left + 0.1, strap.top)
    top.port("b", "met4", db.DBox(sx, sy, sx + size, sy + size))
    return top


def mirror_multi():
    """Two outputs at the smallest lvt size, two dummies at each end."""
    return mirror("nfet_01v8_lvt", w=0.42, l=0.35, ratio=(2, 1, 3), fingers=4, dummies=2, name="mirror_multi")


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


def array_p():
    """The DAC's unit sources at the unit of blocks/sizing.toml, 3 unary and 3 binary bits, inside an n-well ring."""
    model, w, l, _ = read_sizes()["source"]
    cell = source_array(model, w=w, l=l, bits=(3, 3), centroid=True, name="array_p")
    return guard_ring(cell, "nwell_tap")


def array_s():
    """A small array of 2 unary and 1 binary bit at the DAC's smallest unit width, inside an n-well ring."""
    cell = source_array("pfet_01v8_lvt", w=0.84, l=1, bits=(2, 1), centroid=True, name="array_s")
    return guard_ring(cell, "nwell_tap")


def devices():
    """Single transistors of the three allowed kinds, each with its tap row."""
    return [mos("nfet_01v8_lvt", w=4, l=1, fingers=2, name="mos_nlvt"),
            mos("pfet_01v8_lvt", w=1, l=0.35, fingers=3, name="mos_plvt"),
            mos("nfet_01v8", w=0.42, l=0.15, fingers=1, name="mos_n")]


# ----------------------------------------------------------------------------
# Abutment
# ----------------------------------------------------------------------------

def tiles():
    """One small cell of each primitive kind, by short name; the n-type ones sit on the substrate."""
    ringed_n = guard_ring(mos("nfet_01v8", w=0.42, l=0.15, fingers=1, name="tile_rn"), "psub_tap")
    ringed_p = guard_ring(mos("pfet_01v8_lvt", w=0.42, l=0.35, fingers=1, name="tile_rp"), "nwell_tap")
    return {
        "mn":  (mirror("nfet_01v8_lvt", w=0.42, l=0.35, ratio=(1, 1), fingers=4, name="tile_mn"), True),
        "mp":  (mirror("pfet_01v8_lvt", w=0.42, l=0.35, ratio=(1, 1), fingers=4, name="tile_mp"), False),
        "pn":  (pair("nfet_01v8_lvt", w=0.42, l=0.35, fingers=4, pattern="ABBA", name="tile_pn"), True),
        "pr":  (pair("pfet_01v8_lvt", w=0.42, l=0.35, fingers=4, pattern="AB/BA", name="tile_pr"), False),
        "tn":  (mos("nfet_01v8", w=0.42, l=0.15, fingers=1, name="tile_tn"), True),
        "tp":  (mos("pfet_01v8_lvt", w=0.42, l=0.35, fingers=2, name="tile_tp"), False),
        "rn":  (ringed_n, True),
        "rp":  (ringed_p, False),
        "via": (via_stack("li", "met4", 1.0, 1.0, name="tile_via"), None),
    }


def circuit(kinds):
    """A walk through every ordered pair of kinds once, each kind also followed by itself."""
    left = {kind: list(kinds) for kind in kinds}
    stack, walk = [kinds[0]], []
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def abut():
    """Every kind abutted at its boundary beside and above every kind, and beside its own mirror image."""
    shapes = tiles()
    walk = circuit(list(shapes))
    top = Cell("abut")
    count = 0

    def put(kind, x, y, mirrored=False):
        nonlocal count
        count += 1
        cell, substrate = shapes[kind]
        nets = {port: "vsub" if port == "b" and substrate else f"t{count}_{port}" for port in cell.subckt.ports}
        spot = top.place(cell, x, y, mirror=mirrored, nets=nets)
        return spot, cell.boundary

    # Pieces of the walk that share their end kinds, so no neighbour pair is lost at a break
    pieces = [walk[start:start + PIECE + 1] for start in range(0, len(walk) - 1, PIECE)]

    # Beside: one line a piece, along x
    y, wide, ground = 0.0, 0.0, None
    for piece in pieces:
        x, tall = 0.0, 0.0
        for kind in piece:
            spot, box = put(kind, x, y)
            if ground is None and shapes[kind][1]:
                ground = spot
            x, tall = round(x + box.width(), 3), max(tall, box.height())
        y, wide = round(y + tall + GROUP_GAP, 3), max(wide, x)
    height = y

    # Above: one column a piece, along y, right of the lines
    x = round(wide + GROUP_GAP, 3)
    for piece in pieces:
        y, broad = 0.0, 0.0
        for kind in piece:
            _, box = put(kind, x, y)
            y, broad = round(y + box.height(), 3), max(broad, box.width())
        x, height = round(x + broad + GROUP_GAP, 3), max(height, round(y + GROUP_GAP, 3))

    # Beside its own mirror image, in a line above the rest
    x, y = 0.0, height
    for kind in shapes:
        box = shapes[kind][0].boundary
        put(kind, x, y)
        put(kind, round(x + box.width(), 3), y, mirrored=True)
        x = round(x + 2 * box.width() + GROUP_GAP, 3)

    top.port("vsub", "met1", ground.port("b")[1])
    return top


def main(build):
    build = Path(build)
    cells = [mirror_n(), mirror_p(), mirror_multi(), mirror_pr(), pair_n(), pair_nr(), array_p(), array_s()]
    cells += devices() + [abut()]
    written, ringed, matched = [], [], []
    for cell in cells:
        gds = cell.write(build / f"{cell.name}.gds")
        written.append(cell.netlist(build / f"{cell.name}.spice"))
        if cell.rings:
            ringed.append(gds)
        if cell.stress:
            matched.append(gds)
    for suffix, paths in (("list", written), ("rings", ringed), ("stress", matched)):
        (build / f"prims.{suffix}").write_text("".join(f"{path}\n" for path in paths))
    for cell in cells:
        box = cell.boundary
        print(f"{cell.name:12s} {box.width():7.2f} x {box.height():5.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
