# ============================================================================
# mirror.py    Interdigitated current mirror on a shared gate line
# ============================================================================

import numbers

import klayout.db as db
import numpy as np

from . import tech
from .cell import Cell
from .devices import check_count, check_device
from .errors import RoadbedError
from .mos import RAIL_H, Row, islands


SEARCH_UNITS = 24      # longest row searched for a centred order when two counts are odd
SEARCH_STEPS = 200000  # placements tried before the search gives up


def _centred(counts):
    """An order with every device's centroid at the centre, by search; None if there is none.

    Positions are taken from both ends inwards, so the order found spreads
    the devices as a symmetric one would.
    """
    total = sum(counts)
    if total > SEARCH_UNITS or (total % 2 == 0 and any(count % 2 for count in counts)):
        return None      # an odd count over an even row cannot sum to the centre
    doubled = [2 * slot - (total - 1) for slot in range(total)]      # twice the offset from the centre
    visit = sorted(range(total), key=lambda slot: (-abs(doubled[slot]), slot))
    order, left, sums, steps = [None] * total, list(counts), [0] * len(counts), [0]

    def place(step):
        if step == total:
            return all(value == 0 for value in sums)
        rest = sorted(doubled[slot] for slot in visit[step + 1:])
        below = [0]
        for value in rest:
            below.append(below[-1] + value)       # below[n]: sum of the n smallest places left
        for device in range(len(counts)):
            if not left[device]:
                continue
            steps[0] += 1
            if steps[0] > SEARCH_STEPS:
                return False
            left[device] -= 1
            sums[device] += doubled[visit[step]]
            order[visit[step]] = device
            reachable = all(below[left[k]] <= -sums[k] <= below[-1] - below[len(rest) - left[k]]
                            for k in range(len(counts)))
            if reachable and place(step + 1):
                return True
            left[device] += 1
            sums[device] -= doubled[visit[step]]
        return False

    return list(order) if place(0) else None


def interleave(counts):
    """Order of units for devices with the given unit counts, every centroid at the centre where one exists.

    Even counts are split into two mirrored halves, and a single odd count
    takes the middle. With two or more odd counts a centred order is
    searched for; when there is none, the plain spread returned is refused
    by the caller.
    """
    def spread(share):
        total, placed, order = sum(share), [0] * len(share), []
        for slot in range(total):
            want = [share[i] * (slot + 1) / total - placed[i] for i in range(len(share))]
            pick = max(range(len(share)), key=lambda i: (want[i], -i))
            placed[pick] += 1
            order.append(pick)
        return order

    odd = [i for i, count in enumerate(counts) if count % 2]
    if not odd:
        half = spread([count // 2 for count in counts])
        return half + half[::-1]
    if len(odd) == 1:
        half = spread([count // 2 for count in counts])
        return half + odd + half[::-1]
    return _centred(list(counts)) or spread(list(counts))


def centroids(order, devices):
    """Centroid of each device's units along the row, in unit pitches from the centre."""
    order = np.asarray(order)
    place = np.arange(len(order)) - (len(order) - 1) / 2
    return [float(place[order == device].mean()) for device in range(devices)]


def check_ratio(ratio):
    if not isinstance(ratio, (tuple, list)) or len(ratio) < 2:
        raise RoadbedError(f"ratio={ratio!r} must list the reference and at least one output, as (1, k)")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or value != int(value) or value < 1:
            raise RoadbedError(f"ratio value {value!r} is not a whole number of at least 1")
    return [int(value) for value in ratio]


def rail_order(outputs):
    """Rails from the top: the gate-tied reference, then every output between two source rails."""
    nets = ["d_ref"]
    for index in range(1, outputs + 1):
        nets += ["s", f"d_out{index}"]
    return nets + ["s"]


def mirror(device, w, l, ratio=(1, 1), fingers=4, dummies=True, name=None, rail_height=RAIL_H, reach=0.0):
    """A current mirror: reference and outputs interdigitated on one gate line.

    The reference has fingers * ratio[0] fingers and output k has
    fingers * ratio[k]. A unit is two fingers sharing a drain on a
    diffusion island of its own, and the units are ordered so that every
    device has its centroid at the centre of the row; an order that cannot
    do so is refused. dummies is True for one dummy gate at each end of
    every island, or a count per end; dummy gates are tied to the bulk.
    Ports d_ref, d_out1..., s on met2 rails and b on the tap strap.
    """
    check_device(device, w, l)
    ratio = check_ratio(ratio)
    check_count("fingers", fingers)
    ends = int(dummies) if isinstance(dummies, bool) else check_count("dummies", dummies, least=0)
    counts = [fingers * value for value in ratio]
    for index, count in enumerate(counts):
        if count % 2:
            raise RoadbedError(f"fingers={fingers} gives {'the reference' if index == 0 else f'output {index}'} "
                               f"{count} fingers; each device needs an even count to share its drains")

    units = [count // 2 for count in counts]
    order = interleave(units)
    places = centroids(order, len(ratio))
    if max(places) - min(places) > 1e-9:
        shown = ", ".join(f"{place:+.2f}" for place in places)
        listed = ", ".join(map(str, units[:-1])) + f" and {units[-1]}"
        raise RoadbedError(f"ratio={tuple(ratio)} with fingers={fingers} gives {listed} two-finger units, for which "
                           f"the search found no order that centres every device (a plain spread puts the "
                           f"centroids at {shown} unit pitches); double the fingers to fingers={2 * fingers} "
                           f"so that every unit count is even")

    drains = ["d_ref"] + [f"d_out{i}" for i in range(1, len(ratio))]
    diff, gates, dummy_fingers, members = islands([("d_ref", drains[unit], 2) for unit in order], ends)

    name = name or f"mirror_{device}_w{tech.nm(w)}_l{tech.nm(l)}_r{'_'.join(map(str, ratio))}_f{fingers}"
    cell = Cell(name)
    row = Row(cell, device, w, l, diff, gates, "b", dummies=dummy_fingers).draw()
    active = [i for i, gate in enumerate(gates) if gate == "d_ref"]
    row.gate_line(active, "d_ref", tie=row.regions("d_ref"))
    if ends:
        row.dummy_pads()
    row.draw_rails(rail_order(len(ratio) - 1), height=rail_height, reach=reach)
    tap, strap = row.tap()
    row.well([db.DBox(0, 0, row.length, row.w), tap])
    for net in drains + ["s"]:
        cell.port(net, "met2", row.rail(net))
    cell.port("b", "met1", strap)
    fingers_of = {net: [] for net in drains}
    for unit, fingers_here in zip(order, members):
        fingers_of[drains[unit]] += [row.gate_box(finger) for finger in fingers_here]
    cell.match("mirror", device, row.w, row.l, fingers_of)
    cell.order = order
    cell.centroids = places
    return cell
