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
from .mos import RAIL_GAP, RAIL_H, Row


def interleave(counts):
    """Order of units for devices with the given unit counts, symmetric where the counts allow."""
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
    return spread(list(counts))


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


def mirror(device, w, l, ratio=(1, 1), fingers=2, dummies=True, name=None, rail_height=RAIL_H, reach=0.0):
    """A current mirror: reference and outputs interdigitated on one gate line.

    The reference has fingers * ratio[0] fingers and output k has
    fingers * ratio[k]. Fingers come in pairs that share a drain, so every
    count must be even. dummies is True for one dummy finger at each end,
    or a count per end; dummy gates are tied to the bulk. Ports d_ref,
    d_out1..., s on met2 rails and b on the tap row.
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

    drains = ["d_ref"] + [f"d_out{i}" for i in range(1, len(ratio))]
    order = interleave([count // 2 for count in counts])
    diff = ["s"] * (ends + 1)
    gates = ["b"] * ends
    for unit in order:
        diff += [drains[unit], "s"]
        gates += ["d_ref", "d_ref"]
    diff += ["s"] * ends
    gates += ["b"] * ends

    name = name or f"mirror_{device}_w{tech.nm(w)}_l{tech.nm(l)}_r{'_'.join(map(str, ratio))}_f{fingers}"
    cell = Cell(name)
    row = Row(cell, device, w, l, diff, gates, "b", dummies=[i for i, g in enumerate(gates) if g == "b"]).draw()
    active = [i for i, g in enumerate(gates) if g == "d_ref"]
    row.gate_line(active, "d_ref", tie=row.regions("d_ref"))
    tap, tap_li, pads = row.tap()
    if ends:
        row.dummy_pads(tap_li)
    row.well([db.DBox(0, 0, row.length, row.w), tap])
    rails = row.draw_rails(drains + ["s"], top=tech.snap(tap.bottom - RAIL_GAP), height=rail_height, reach=reach)
    for net in drains + ["s"]:
        cell.port(net, "met2", rails[net])
    cell.port("b", "met1", pads[0])
    cell.order = order
    cell.centroids = centroids(order, len(ratio))
    return cell
