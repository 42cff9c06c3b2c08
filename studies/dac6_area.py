# ============================================================================
# dac6_area.py    dac6 area by part, and for each source unit
# ============================================================================
"""Usage: python studies/dac6_area.py

Builds dac6 from blocks/sizing.toml and prints what takes its area, then
builds it again with each source unit of the sizing study's table of
attempts, all other sizes kept, and prints the block's area for each. A
unit for which the generator cannot place the block is printed with the
generator's message. Nothing is written to disk.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks"))

import dac6 as block  # noqa: E402
from roadbed import RoadbedError, source_array  # noqa: E402

# Source W/L of the table of attempts in the sizing datasheet, section 3
ATTEMPTS = ((4, 8), (3, 12), (4, 12), (3, 16), (5, 10), (4, 16), (6, 12), (5, 16), (7, 14), (8, 16))


def area(box):
    return box.width() * box.height()


def parts(sizes):
    """(part, um2) of the block built from sizes, the parts adding up to its boundary."""
    cell = block.dac6(sizes)
    edge = cell.boundary
    spot = [inst for inst in cell.top.each_inst() if inst.cell.name == "dac6_array"][0]
    ringed = spot.dbbox()

    # The array without its ring, and its grid of sites left of the drain buses
    model, w, l, _ = sizes["source"]
    bare = source_array(model, w, l, bits=block.BITS, centroid=True, name="bare")
    inner = bare.boundary
    buses = [box for name, (_, box) in bare.ports.items() if name not in ("g", "s", "b")]
    grid = inner.width() - (inner.right - min(box.left for box in buses))
    sites = grid * inner.height()
    below = (ringed.bottom - edge.bottom) * edge.width()
    above = (edge.top - ringed.top) * edge.width()
    beside = (edge.width() - ringed.width()) * ringed.height()
    found = [
        ("unit sites, 64 of the 10 by 10 grid", sites * 64 / 100),
        ("dummy sites, 36 of the grid", sites * 36 / 100),
        ("drain and source buses of the array", area(inner) - sites),
        ("nwell_tap ring of the array", area(ringed) - area(inner)),
        ("segment columns below the array: drivers, inverters, switches, cascodes, drain channel", below),
        ("bias above the array: replica, vcasc diode, iref mirror in its ring, bias lines", above),
        ("spines at the left and margin at the right of the array", beside),
    ]
    return edge, found


def main():
    sizes = block.read_sizes()
    edge, found = parts(sizes)
    model, w, l, _ = sizes["source"]
    print(f"dac6 with the {w:g}/{l:g} unit: {edge.width():.2f} x {edge.height():.2f} um, {area(edge):.0f} um2")
    for name, value in found:
        print(f"  {value:9.0f} um2  {100 * value / area(edge):5.1f} %  {name}")
    print(f"  {sum(value for _, value in found):9.0f} um2  in all")
    print("dac6 with each unit of the table of attempts:")
    for unit_w, unit_l in ATTEMPTS:
        trial = dict(sizes, source=(model, unit_w, unit_l, 1))
        try:
            box = block.dac6(trial).boundary
        except RoadbedError as fault:
            print(f"  {unit_w}/{unit_l}: not placed: {fault}")
            continue
        print(f"  {unit_w}/{unit_l}: {box.width():.2f} x {box.height():.2f} um, {area(box):.0f} um2")


if __name__ == "__main__":
    main()
