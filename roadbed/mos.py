# ============================================================================
# mos.py    Finger rows, gate lines, taps and source/drain rails
# ============================================================================
"""Drawing of one row of MOS fingers on a shared diffusion.

The row lies with its diffusion from (0, 0) to (length, w). Gates run
vertically, and each source/drain region carries a contact column from
licon up to a met1 strip. The shared gate line sits above the diffusion, the
dummy gate pads, the tap row and the met2 rails below it.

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
BAR_GAP = 0.25         # diffusion to gate line: licon.9 and m1.2 to the strips
BAR = 0.27             # poly of the gate line: licon.1 + 2 licon.8
PAD_GAP = 0.25         # diffusion to a dummy gate pad
PAD_H = 0.33           # licon.1 + 2 licon.8a
TAP_GAP = 0.75         # diffusion to the tap row, licon.9 from a dummy pad
TAP_H = 0.33           # licon.1 + 2 li.5 in the row
TAP_MARGIN = 0.60      # tap row past the diffusion ends, room for the tap pads
RAIL_GAP = 0.10        # tap row to the first rail
RAIL_H = 0.30          # met2 rail: via.1a + 2 m2.4 with room
VIA_END = 0.085        # via.5a and m2.5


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
        self.rails = {}
        self.heads = []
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
            cell.device(self.device, right, gate, left, self.bulk, self.w, self.l)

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

    # Dummy gates and tap ----------------------------------------------------

    def dummy_pads(self, tap_li):
        """Carries each dummy gate down to a poly pad and ties it on li to the tap row."""
        cell = self.cell
        top = tech.snap(-PAD_GAP)
        for finger in sorted(self.dummies):
            x = self.gate_x(finger) + self.l / 2
            half = tech.snap(max(self.l, tech.LICON + 2 * tech.LICON_POLY_ENC) / 2)
            cell.rect("poly", self.gate_x(finger), top, self.gate_x(finger) + self.l, -tech.POLY_PAST_DIFF)
            cell.rect("poly", tech.snap(x - half), top - PAD_H, tech.snap(x + half), top)
            cy = tech.snap(top - PAD_H + tech.LICON_POLY_ENC_END)
            cx = tech.snap(x - tech.LICON / 2)
            cell.rect("licon", cx, cy, cx + tech.LICON, cy + tech.LICON)
            cell.rect("npc", cx - tech.NPC_LICON_ENC, cy - tech.NPC_LICON_ENC,
                      cx + tech.LICON + tech.NPC_LICON_ENC, cy + tech.LICON + tech.NPC_LICON_ENC)
            cell.rect("li", cx, tap_li.bottom, cx + tech.LICON, top)

    def tap(self):
        """The tap row under the fingers, with a met1 pad at each end: (tap, li, pads)."""
        kind = "p" if self.kind == "n" else "n"
        y1 = tech.snap(-TAP_GAP)
        return draw_tap(self.cell, kind, -TAP_MARGIN, y1 - TAP_H, self.length + TAP_MARGIN, y1)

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

    def draw_rails(self, nets, top, height=RAIL_H, reach=0.0, tied=()):
        """met2 rails below the row, one per net in order from the top.

        Every column's met1 strip runs down to the lowest rail, so the wiring
        of each net is alike, and a via joins it to its own rail. reach
        extends every rail to the right, for via stacks at its end. Columns
        on a net in tied get no strip here; the caller ties them.
        """
        cell = self.cell
        size = tech.CUT_SIZE["via"]
        x0 = tech.snap(self.centre(0) - STRIP / 2 - 0.1)
        x1 = tech.snap(self.centre(len(self.columns) - 1) + STRIP / 2 + 0.1)
        for index, net in enumerate(nets):
            y1 = tech.snap(top - index * (height + tech.MET_SPACE["met2"]))
            self.rails[net] = cell.rect("met2", x0, y1 - height, tech.snap(x1 + reach), y1)
        lowest = min(box.bottom for box in self.rails.values())
        via_y = {net: tech.snap(box.center().y - size / 2) for net, box in self.rails.items()}
        bottom = tech.snap(min(lowest, min(via_y.values()) - VIA_END))
        for index, (x, net) in enumerate(self.columns):
            if net in tied:
                continue
            if net not in self.rails:
                raise RoadbedError(f"net {net} of column {index} has no rail")
            self.strip(index, y0=bottom)
            x = tech.snap(x - size / 2)
            cell.rect("via", x, via_y[net], x + size, via_y[net] + size)
        return self.rails


def draw_tap(cell, kind, x0, y0, x1, y1):
    """A horizontal tap row: tap, implant, licons and li, and a met1 pad at each end.

    kind "p" is a p-tap to the substrate, "n" an n-tap (the caller draws the
    n-well). Returns the tap box, the li box and the two met1 pads.
    """
    tap = cell.rect("tap", x0, y0, x1, y1)
    enc = tech.IMPLANT_DIFF_ENC
    cell.rect("psdm" if kind == "p" else "nsdm", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
    cy = tech.snap((y0 + y1 - tech.LICON) / 2)
    xs = spread(x0 + tech.LICON_TAP_ENC_END, x1 - tech.LICON_TAP_ENC_END, tech.LICON, tech.LICON_SPACE)
    for x in xs:
        cell.rect("licon", x, cy, x + tech.LICON, cy + tech.LICON)
    li = cell.rect("li", xs[0] - tech.LI_LICON_ENC_END, cy, xs[-1] + tech.LICON + tech.LI_LICON_ENC_END, cy + tech.LICON)
    pads = []
    size = tech.CUT_SIZE["mcon"]
    for mx in (xs[0], xs[-1]):
        cell.rect("mcon", mx, cy, mx + size, cy + size)
        pads.append(cell.rect("met1", mx - 0.06, cy - 0.1, mx + size + 0.06, cy + size + 0.1))
    return tap, li, pads


# ----------------------------------------------------------------------------
# A single transistor
# ----------------------------------------------------------------------------

def mos(device, w, l, fingers=1, name=None):
    """One transistor of `fingers` fingers with its own tap row.

    Ports d, g, s on met1 and met2, b on the tap pad.
    """
    check_device(device, w, l)
    check_count("fingers", fingers)
    name = name or f"{device}_w{tech.nm(w)}_l{tech.nm(l)}_f{fingers}"
    cell = Cell(name)
    diff = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    row = Row(cell, device, w, l, diff, ["g"] * fingers, "b").draw()
    gate = row.gate_line(list(range(fingers)), "g")
    tap, _, pads = row.tap()
    row.well([db.DBox(0, 0, row.length, row.w), tap])
    rails = row.draw_rails(["d", "s"], top=tech.snap(tap.bottom - RAIL_GAP))
    cell.port("d", "met2", rails["d"])
    cell.port("g", "met1", gate)
    cell.port("s", "met2", rails["s"])
    cell.port("b", "met1", pads[0])
    return cell
