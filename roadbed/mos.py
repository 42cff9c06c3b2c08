# ============================================================================
# mos.py    Finger rows, gate lines, taps and source/drain rails
# ============================================================================
"""Drawing of one row of MOS fingers.

The row lies with its diffusion from y = 0 to w, starting at x = 0. Gates
run vertically, and each source/drain region carries a contact column from
licon up to a met1 strip. The gate lines sit above the diffusion; the dummy
gate pads, the met2 rails and, lowest, the tap row with its met1 strap lie
below it.

A region given as a pair of nets (left, right) is a break in the diffusion:
the left island ends with a column on the first net, and the next island
starts, one diffusion space later, with a column on the second.
"""

import math

import klayout.db as db

from . import tech
from .cell import Cell
from .cuts import column, spread
from .devices import check_count, check_device
from .errors import RoadbedError

SD = 0.29              # source/drain region: licon.11 + licon.1 + licon.11, and poly.7
STRIP = 0.26           # met1 strip on a region, wide enough for a via (via.4a)
LICON_EDGE = 0.06      # licon to diffusion edge along the finger (licon.5c)
BAR_GAP = 0.34         # diffusion to gate line: poly.8 + poly.2 past the dummy gates below it
BAR = 0.27             # poly of the gate line: licon.1 + 2 licon.8
PAD_GAP = 0.25         # diffusion to a dummy gate pad
PAD_H = 0.33           # licon.1 + 2 licon.8a
RAIL_TOP = -0.70       # first rail, below the dummy gate pads
RAIL_H = 0.30          # met2 rail: via.1a + 2 m2.4 with room
VIA_END = 0.085        # via.5a and m2.5
TAP_H = 0.33           # licon.1 + 2 li.5 in the row
TAP_MARGIN = 0.60      # tap row past the diffusion ends
STRAP_ENC = 0.03       # met1 strap over its mcons (m1.4)
MCON_PITCH = 0.36      # mcon along every tap strap: ct.1 + ct.2


# ----------------------------------------------------------------------------
# Unit islands
# ----------------------------------------------------------------------------

def islands(units, ends, source="s", dummy_gate="b"):
    """Diffusion and gate nets of units that each stand on a diffusion island of their own.

    units lists (gate, drain, fingers), fingers even, so a unit is sources
    outside and shared drains inside. Every island carries `ends` dummy
    gates at each end on the source, so every finger of every unit sees
    the same diffusion lengths whatever its place in the row. Returns the
    diffusion nets, gate nets, dummy finger indices and each unit's fingers.
    """
    diff, gates, members = [], [], []
    for index, (gate, drain, fingers) in enumerate(units):
        if fingers < 2 or fingers % 2:
            raise RoadbedError(f"unit {index} has {fingers} fingers; a unit needs an even count to share its drains")
        island = [source] * (ends + 1)
        gate_nets = [dummy_gate] * ends
        first = len(gates) + ends
        for finger in range(fingers):
            island.append(drain if finger % 2 == 0 else source)
            gate_nets.append(gate)
        island += [source] * ends
        gate_nets += [dummy_gate] * ends
        if diff:
            diff[-1] = (diff[-1], island[0])
            island = island[1:]
        diff += island
        gates += gate_nets
        members.append(list(range(first, first + fingers)))
    dummies = [i for i, net in enumerate(gates) if net == dummy_gate]
    return diff, gates, dummies, members


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

class Row:
    """A row of fingers and everything drawn around it.

    A finger's source is the side whose net is in sources; the other side is
    its drain.
    """

    def __init__(self, cell, device, w, l, diff_nets, gate_nets, bulk, dummies=(), sources=("s",)):
        check_device(device, w, l)
        if len(diff_nets) != len(gate_nets) + 1 or not gate_nets:
            raise RoadbedError(f"a row of {len(gate_nets)} fingers needs {len(gate_nets) + 1} diffusion nets")
        self.cell, self.device = cell, device
        self.w, self.l = tech.snap(w), tech.snap(l)
        self.diff_nets, self.gate_nets, self.bulk = list(diff_nets), list(gate_nets), bulk
        self.dummies = set(dummies)
        self.sources = set(sources)
        self.kind = tech.DEVICES[device]["type"]
        self.strip_y = [0.0, self.w]
        self.rails = []
        self.heads = []
        self.pads = []
        self._place()

    def _place(self):
        """x of every contact column, gate and diffusion island, left to right."""
        self.columns, self.gate_xs, self.islands = [], [], []
        self.sides = []            # (left column, right column) of each finger
        x, start = 0.0, 0.0
        for region, nets in enumerate(self.diff_nets):
            if isinstance(nets, tuple):
                if len(nets) != 2 or region in (0, len(self.gate_nets)):
                    raise RoadbedError(f"region {region}: a break needs two nets and a finger on each side")
                self.columns.append((tech.snap(x + SD / 2), nets[0]))
                self.islands.append((start, tech.snap(x + SD)))
                x = start = tech.snap(x + SD + tech.DIFF_SPACE)
                nets = nets[1]
            self.columns.append((tech.snap(x + SD / 2), nets))
            x = tech.snap(x + SD)
            if region < len(self.gate_nets):
                self.gate_xs.append(x)
                self.sides.append((len(self.columns) - 1, len(self.columns)))
                x = tech.snap(x + self.l)
        self.islands.append((start, x))
        self.length = x

    # Positions --------------------------------------------------------------

    def centre(self, column):
        return self.columns[column][0]

    def gate_x(self, finger):
        return self.gate_xs[finger]

    def regions(self, net):
        """Contact columns on a net."""
        return [i for i, (_, name) in enumerate(self.columns) if name == net]

    def gate_box(self, finger):
        x = self.gate_x(finger)
        return db.DBox(x, 0, tech.snap(x + self.l), self.w)

    def diffusion_lengths(self, finger):
        """sa and sb of a finger: its gate edges to the ends of its island."""
        x0 = self.gate_x(finger)
        x1 = tech.snap(x0 + self.l)
        for left, right in self.islands:
            if left <= x0 and x1 <= right:
                return tech.snap(x0 - left), tech.snap(right - x1)
        raise RoadbedError(f"finger {finger} lies on no diffusion island")

    # Fingers ----------------------------------------------------------------

    def draw(self):
        cell, w = self.cell, self.w
        for x0, x1 in self.islands:
            cell.rect("diff", x0, 0, x1, w)
        implant = "nsdm" if self.kind == "n" else "psdm"
        enc = tech.IMPLANT_DIFF_ENC
        cell.rect(implant, -enc, -enc, self.length + enc, w + enc)
        if tech.DEVICES[self.device]["lvt"]:
            enc = tech.LVTN_GATE_ENC
            cell.rect("lvtn", -enc, -enc, self.length + enc, w + enc)

        for finger, gate in enumerate(self.gate_nets):
            x = self.gate_x(finger)
            cell.rect("poly", x, -tech.POLY_PAST_DIFF, x + self.l, w + tech.POLY_PAST_DIFF)
            left, right = (self.columns[side][1] for side in self.sides[finger])
            if right in self.sources and left not in self.sources:
                left, right = right, left
            sa, sb = self.diffusion_lengths(finger)
            cell.device(self.device, right, gate, left, self.bulk, self.w, self.l, sa=sa, sb=sb)

        contacts = column(0, w, tech.LICON, tech.LICON_SPACE, LICON_EDGE)
        if not contacts:
            raise RoadbedError(f"w={w} leaves no room for a source/drain contact")
        li_y0 = min(contacts[0] - tech.LI_LICON_ENC_END, 0.0)
        li_y1 = max(contacts[-1] + tech.LICON + tech.LI_LICON_ENC_END, w)
        mcons = column(li_y0, li_y1, tech.CUT_SIZE["mcon"], tech.CUT_SPACE["mcon"], 0.0)
        m1_enc = tech.CUT_ABOVE["mcon"][1]
        self.strip_y = [min(li_y0, mcons[0] - m1_enc), max(li_y1, mcons[-1] + tech.CUT_SIZE["mcon"] + m1_enc)]
        for index in range(len(self.columns)):
            x = self.centre(index)
            half = tech.LICON / 2
            for y in contacts:
                cell.rect("licon", x - half, y, x + half, y + tech.LICON)
            cell.rect("li", x - tech.LI_WIDTH / 2, li_y0, x + tech.LI_WIDTH / 2, li_y1)
            for y in mcons:
                cell.rect("mcon", x - half, y, x + half, y + tech.CUT_SIZE["mcon"])
        return self

    def strip(self, index, y0=None, y1=None):
        """The met1 strip of a contact column, stretched to cover y0 and y1."""
        x = self.centre(index)
        bottom = min(self.strip_y[0], y0 if y0 is not None else self.strip_y[0])
        top = max(self.strip_y[1], y1 if y1 is not None else self.strip_y[1])
        return self.cell.rect("met1", x - STRIP / 2, bottom, x + STRIP / 2, top)

    # Gate line --------------------------------------------------------------

    def gate_line(self, fingers, net, tie=()):
        """A poly line above the row joining the fingers, with contacts up to met1.

        Regions listed in tie get their met1 strip carried up into the line,
        as the diode connection of a mirror. Returns the met1 box of the line.
        """
        cell, w = self.cell, self.w
        for finger in fingers:
            if self.gate_nets[finger] != net:
                raise RoadbedError(f"finger {finger} has gate {self.gate_nets[finger]}, not {net}")
        y0 = tech.snap(w + BAR_GAP)
        x0 = self.gate_x(min(fingers))
        x1 = self.gate_x(max(fingers)) + self.l
        least = tech.LICON + 2 * tech.LICON_POLY_ENC_END
        if x1 - x0 < least:
            grow = tech.snap(math.ceil((least - (x1 - x0)) / 2 / tech.GRID) * tech.GRID)
            x0, x1 = tech.snap(x0 - grow), tech.snap(x1 + grow)
        for finger in fingers:
            x = self.gate_x(finger)
            cell.rect("poly", x, w + tech.POLY_PAST_DIFF, x + self.l, y0 + BAR)
        cell.rect("poly", x0, y0, x1, y0 + BAR)

        cy = tech.snap(y0 + tech.LICON_POLY_ENC)
        xs = column(x0, x1, tech.LICON, tech.LICON_SPACE, tech.LICON_POLY_ENC_END)
        for x in xs:
            cell.rect("licon", x, cy, x + tech.LICON, cy + tech.LICON)
        npc = cell.rect("npc", xs[0] - tech.NPC_LICON_ENC, cy - tech.NPC_LICON_ENC,
                        xs[-1] + tech.LICON + tech.NPC_LICON_ENC, cy + tech.LICON + tech.NPC_LICON_ENC)
        li_x0, li_x1 = xs[0] - tech.LI_LICON_ENC_END, xs[-1] + tech.LICON + tech.LI_LICON_ENC_END
        cell.rect("li", li_x0, cy, li_x1, cy + tech.LICON)
        mcons = column(li_x0, li_x1, tech.CUT_SIZE["mcon"], tech.CUT_SPACE["mcon"], 0.0)
        for x in mcons:
            cell.rect("mcon", x, cy, x + tech.CUT_SIZE["mcon"], cy + tech.CUT_SIZE["mcon"])
        side, end = tech.CUT_ABOVE["mcon"]
        m1_x0 = min(mcons[0] - end, x0)
        m1_x1 = max(mcons[-1] + tech.CUT_SIZE["mcon"] + end, x1)
        height = tech.LICON + 2 * side
        short = tech.MET_AREA["met1"] / height - (m1_x1 - m1_x0)
        if short > 0:
            grow = tech.snap(math.ceil(short / 2 / tech.GRID) * tech.GRID + tech.GRID)
            m1_x0, m1_x1 = tech.snap(m1_x0 - grow), tech.snap(m1_x1 + grow)
        m1 = cell.rect("met1", m1_x0, cy - side, m1_x1, cy + tech.LICON + side)
        for index in tie:
            self.strip(index, y1=m1.top)
        self.heads.append((net, m1, npc))
        return m1

    # Dummy gates ------------------------------------------------------------

    def dummy_pads(self):
        """Carries each dummy gate down to a poly pad with a licon; the tap row ties the pads to the bulk."""
        cell = self.cell
        top = tech.snap(-PAD_GAP)
        licons = []
        for finger in sorted(self.dummies):
            x = self.gate_x(finger) + self.l / 2
            half = tech.snap(max(self.l, tech.LICON + 2 * tech.LICON_POLY_ENC) / 2)
            cell.rect("poly", self.gate_x(finger), top, self.gate_x(finger) + self.l, -tech.POLY_PAST_DIFF)
            cell.rect("poly", tech.snap(x - half), top - PAD_H, tech.snap(x + half), top)
            cy = tech.snap(top - PAD_H + tech.LICON_POLY_ENC_END)
            cx = tech.snap(x - tech.LICON / 2)
            cell.rect("licon", cx, cy, cx + tech.LICON, cy + tech.LICON)
            licons.append(db.DBox(cx, cy, cx + tech.LICON, cy + tech.LICON))
            self.pads.append(db.DBox(cx, cy, cx + tech.LICON, top))
        if licons:
            # One npc over every pad of the row, so no two npc shapes come closer than npc.2
            enc = tech.NPC_LICON_ENC
            cell.rect("npc", licons[0].left - enc, licons[0].bottom - enc, licons[-1].right + enc, licons[0].top + enc)
        return self.pads

    # Tap --------------------------------------------------------------------

    def tap(self):
        """The tap row below the rails, strapped in met1 along its length: (tap, strap).

        Every dummy gate pad is tied to the tap on li. The strap's top keeps
        m1.2 from the lowest end of the column strips.
        """
        kind = "p" if self.kind == "n" else "n"
        strips = self.strip_bottom if self.rails else self.strip_y[0]
        centre = tech.snap(strips - tech.MET_SPACE["met1"] - STRAP_ENC - tech.CUT_SIZE["mcon"] / 2)
        y0 = tech.snap(centre - TAP_H / 2)
        tap, li, strap = draw_tap(self.cell, kind, -TAP_MARGIN, y0, tech.snap(self.length + TAP_MARGIN), y0 + TAP_H)
        for pad in self.pads:
            self.cell.rect("li", pad.left, li.top, pad.right, pad.top)
        return tap, strap

    def well(self, boxes):
        """One n-well over the p-type row and its n-tap row."""
        if self.kind != "p":
            return None
        region = db.DBox()
        for box in boxes:
            region += box
        enc = max(tech.NWELL_PDIFF_ENC, tech.NWELL_NTAP_ENC)
        return self.cell.rect("nwell", region.left - enc, region.bottom - enc, region.right + enc, region.top + enc)

    # Rails ------------------------------------------------------------------

    def draw_rails(self, nets, top=RAIL_TOP, height=RAIL_H, reach=0.0):
        """met2 rails below the row, one per entry of nets from the top; a net may have several.

        Every column's met1 strip runs down to the lowest rail, so the wiring
        of each net is alike, and a via joins it to each rail of its net.
        reach extends every rail to the right, for via stacks at its end.
        """
        cell = self.cell
        size = tech.CUT_SIZE["via"]
        x0 = tech.snap(self.centre(0) - STRIP / 2 - 0.1)
        x1 = tech.snap(self.centre(len(self.columns) - 1) + STRIP / 2 + 0.1)
        for index, net in enumerate(nets):
            y1 = tech.snap(top - index * (height + tech.MET_SPACE["met2"]))
            self.rails.append((net, cell.rect("met2", x0, y1 - height, tech.snap(x1 + reach), y1)))
        lowest = min(box.bottom for _, box in self.rails)
        vias = [(net, tech.snap(box.center().y - size / 2)) for net, box in self.rails]
        self.strip_bottom = tech.snap(min(lowest, min(y for _, y in vias) - VIA_END))
        railed = {name for name, _ in self.rails}
        for index, (x, net) in enumerate(self.columns):
            if net not in railed:
                raise RoadbedError(f"net {net} of column {index} has no rail")
            self.strip(index, y0=self.strip_bottom)
            x = tech.snap(x - size / 2)
            for name, y in vias:
                if name == net:
                    cell.rect("via", x, y, x + size, y + size)
        return self.rails

    def rail(self, net):
        """The first rail of a net."""
        for name, box in self.rails:
            if name == net:
                return box
        raise RoadbedError(f"net {net} has no rail")


def draw_tap(cell, kind, x0, y0, x1, y1):
    """A horizontal tap row: tap, implant, licons and li, and a met1 strap with mcon at MCON_PITCH.

    kind "p" is a p-tap to the substrate, "n" an n-tap (the caller draws the
    n-well). Returns the tap, li and strap boxes.
    """
    tap = cell.rect("tap", x0, y0, x1, y1)
    enc = tech.IMPLANT_DIFF_ENC
    cell.rect("psdm" if kind == "p" else "nsdm", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
    cy = tech.snap((y0 + y1 - tech.LICON) / 2)
    xs = spread(x0 + tech.LICON_TAP_ENC_END, x1 - tech.LICON_TAP_ENC_END, tech.LICON, tech.LICON_SPACE)
    for x in xs:
        cell.rect("licon", x, cy, x + tech.LICON, cy + tech.LICON)
    li = cell.rect("li", xs[0] - tech.LI_LICON_ENC_END, cy, xs[-1] + tech.LICON + tech.LI_LICON_ENC_END, cy + tech.LICON)

    size, end = tech.CUT_SIZE["mcon"], tech.CUT_ABOVE["mcon"][1]
    room = li.width() - 2 * end
    count = int((room - size) / MCON_PITCH + 1e-6) + 1
    first = tech.snap(li.left + end + math.floor((room - size - (count - 1) * MCON_PITCH) / 2 / tech.GRID) * tech.GRID)
    for index in range(count):
        x = tech.snap(first + index * MCON_PITCH)
        cell.rect("mcon", x, cy, x + size, cy + size)
    strap = cell.rect("met1", li.left, tech.snap(cy - STRAP_ENC), li.right, tech.snap(cy + size + STRAP_ENC))
    return tap, li, strap


# ----------------------------------------------------------------------------
# A single transistor
# ----------------------------------------------------------------------------

def mos(device, w, l, fingers=1, name=None, rail_height=RAIL_H):
    """One transistor of `fingers` fingers with its own tap row.

    Ports d, g, s on met1 and met2, b on the tap strap. A rail_height of
    0.40 um or more leaves room for a via2 pad on the d and s rails.
    """
    check_device(device, w, l)
    check_count("fingers", fingers)
    name = name or f"{device}_w{tech.nm(w)}_l{tech.nm(l)}_f{fingers}"
    cell = Cell(name)
    diff = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    row = Row(cell, device, w, l, diff, ["g"] * fingers, "b").draw()
    gate = row.gate_line(list(range(fingers)), "g")
    row.draw_rails(["d", "s"], height=rail_height)
    tap, strap = row.tap()
    row.well([db.DBox(0, 0, row.length, row.w), tap])
    cell.port("d", "met2", row.rail("d"))
    cell.port("g", "met1", gate)
    cell.port("s", "met2", row.rail("s"))
    cell.port("b", "met1", strap)
    return cell
