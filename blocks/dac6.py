# ============================================================================
# dac6.py    Six-bit segmented current-steering bias DAC
# ============================================================================
"""Writes build/dac6.gds, build/dac6.spice and the lists of the dac6 block.

The sizes come from blocks/sizing.toml. The netlist is written from the
same calls that draw the cells: the source array, a cascode and a switch
pair per segment, one inverter per input line, and the bias. In this
release the cells are placed but not wired to each other, so the layout
is not signed off (signoff/dac6.toml has no layout) and only the netlist
is simulated.

Usage: python3 blocks/dac6.py [BUILD]   (default build/)
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roadbed import Cell, RoadbedError, array, guard_ring, mirror, mos, source_array  # noqa: E402

SIZES = ROOT / "blocks" / "sizing.toml"
BITS  = (3, 3)
PORTS = ["vdd", "vss", "iref"] + [f"t{k}" for k in range(1, 8)] + ["b0", "b1", "b2", "iout"]
GAP   = 2.0        # between placed cells, um

# The study does not size the drivers. Each drives at most eight 1/0.35
# switch gates (about 25 fF), so minimum-length inverters are used.
DRIVER_P = ("pfet_01v8_lvt", 1.0, 0.35)
DRIVER_N = ("nfet_01v8", 0.42, 0.15)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def read_sizes(path=SIZES):
    """The [dac] table of blocks/sizing.toml, each device as (model, w, l, fingers)."""
    path = Path(path)
    if not path.is_file():
        raise RoadbedError(f"{path} is missing; run make sizing")
    try:
        table = tomllib.loads(path.read_text())["dac"]
        devices = {name: (table[name]["model"], table[name]["w"], table[name]["l"], table[name]["fingers"])
                   for name in ("source", "cascode", "switch", "reference", "vcasc_diode")}
        return dict(devices, replica_units=table["replica_units"], lsb_na=table["lsb_na"], iref_ua=table["iref_ua"])
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as fault:
        raise RoadbedError(f"{path} has no usable [dac] table: {fault}") from None


def segments(bits=BITS):
    """(segment, units, line) of every segment of the array, unary first; u<k> is driven by t<k>."""
    return [(name, units, "t" + name[1:] if name.startswith("u") else name)
            for name, units in array.segments(*bits)]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def device(size, fingers=None):
    model, w, l, count = size
    return mos(model, w, l, fingers=fingers or count)


def inverter():
    """A minimum inverter from two transistor cells; ports a, y, vdd, vss."""
    cell = Cell("dac6_inv")
    p = mos(*DRIVER_P, fingers=1, name="dac6_inv_p")
    n = mos(*DRIVER_N, fingers=1, name="dac6_inv_n")
    cell.place(p, 0, 0, nets={"d": "y", "g": "a", "s": "vdd", "b": "vdd"})
    cell.place(n, p.boundary.width(), 0, nets={"d": "y", "g": "a", "s": "vss", "b": "vss"})
    for name in ("a", "y", "vdd", "vss"):
        cell.subckt.ports.append(name)
    return cell


class Shelf:
    """Places cells left to right in rows from the top down, at their boundaries."""

    def __init__(self, top):
        self.top, self.x, self.y, self.tall = top, 0.0, 0.0, 0.0

    def put(self, child, nets):
        box = child.boundary
        placed = self.top.place(child, round(self.x, 3), round(self.y - box.height(), 3), nets=nets)
        self.x += box.width() + GAP
        self.tall = max(self.tall, box.height())
        return placed

    def next_row(self):
        self.x, self.y, self.tall = 0.0, round(self.y - self.tall - GAP, 3), 0.0


def dac6(sizes):
    top = Cell("dac6")
    shelf = Shelf(top)
    source, cascode, switch = sizes["source"], sizes["cascode"], sizes["switch"]

    # Unit sources inside their n-well ring
    model, w, l, _ = source
    array = guard_ring(source_array(model, w, l, bits=BITS, centroid=True, name="dac6_array"), "nwell_tap")
    nets = {name: f"a_{name}" for name, _, _ in segments()}
    shelf.put(array, dict(nets, g="vbp", s="vdd", b="vdd"))
    shelf.next_row()

    # Per segment: cascode, a switch to iout on the complement and one to the dump node on the line
    for name, units, line in segments():
        shelf.put(device(cascode, units), {"d": f"c_{name}", "g": "vcasc", "s": f"a_{name}", "b": "vdd"})
        shelf.put(device(switch, units), {"d": "iout", "g": f"{line}_n", "s": f"c_{name}", "b": "vdd"})
        shelf.put(device(switch, units), {"d": "vss", "g": line, "s": f"c_{name}", "b": "vdd"})
    shelf.next_row()
    driver = inverter()
    for _, _, line in segments():
        shelf.put(driver, {"a": line, "y": f"{line}_n", "vdd": "vdd", "vss": "vss"})
    shelf.next_row()

    # Bias: iref diode mirrored into the vbp replica, a quarter copy into the vcasc diode
    model, w, l, fingers = sizes["reference"]
    if fingers % 2:
        raise RoadbedError(f"reference fingers={fingers} must be even for the mirror's two-finger units")
    shelf.put(mirror(model, w, l, ratio=(1, 1), fingers=fingers, dummies=True, name="dac6_ref"),
              {"d_ref": "iref", "d_out1": "vbp", "s": "vss", "b": "vss"})
    shelf.put(device(sizes["reference"], 1), {"d": "vcasc", "g": "iref", "s": "vss", "b": "vss"})
    replica = sizes["replica_units"]
    for _ in range(replica):
        shelf.put(device(source, 1), {"d": "ra", "g": "vbp", "s": "vdd", "b": "vdd"})
    shelf.put(device(cascode, replica), {"d": "rb", "g": "vcasc", "s": "ra", "b": "vdd"})
    shelf.put(device(switch, replica), {"d": "vbp", "g": "vss", "s": "rb", "b": "vdd"})
    shelf.put(device(switch, replica), {"d": "vss", "g": "vdd", "s": "rb", "b": "vdd"})
    shelf.put(device(sizes["vcasc_diode"]), {"d": "vcasc", "g": "vcasc", "s": "vdd", "b": "vdd"})

    top.subckt.ports.extend(PORTS)
    return top


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def main(build):
    build = Path(build)
    cell = dac6(read_sizes())
    gds = cell.write(build / "dac6.gds")
    spice = cell.netlist(build / "dac6.spice")
    (build / "dac6.list").write_text(f"{spice}\n")
    (build / "dac6.rings").write_text(f"{gds}\n" if cell.rings else "")
    (build / "dac6.stress").write_text(f"{gds}\n" if cell.stress else "")
    box = cell.boundary
    print(f"dac6         {box.width():7.2f} x {box.height():6.2f} um (cells placed, not wired)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
