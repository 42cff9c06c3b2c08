# ============================================================================
# cuts.py    Positions of contact and via cuts in a span
# ============================================================================

import math

from . import tech


def fits(span, size, space):
    """Cuts of one size that fit in a span."""
    return max(0, math.floor((span + space) / (size + space) + 1e-9))


def column(y0, y1, size, space, margin):
    """Evenly pitched cut positions (lower edges) centred in [y0 + margin, y1 - margin]."""
    count = fits(y1 - y0 - 2 * margin, size, space)
    if count == 0:
        return []
    span = count * size + (count - 1) * space
    start = tech.snap(math.floor(((y0 + y1 - span) / 2) / tech.GRID + 1e-9) * tech.GRID)
    return [tech.snap(start + i * (size + space)) for i in range(count)]


def spread(x0, x1, size, space):
    """Cut positions from x0 to x1 - size, both ends flush, gaps at least space."""
    count = fits(x1 - x0, size, space)
    if count < 2:
        return [tech.snap(x0)] if count else []
    gap = (x1 - x0 - count * size) / (count - 1)
    gap = tech.snap(math.floor(gap / tech.GRID + 1e-9) * tech.GRID)
    xs = [tech.snap(x0 + i * (size + gap)) for i in range(count - 1)]
    return xs + [tech.snap(x1 - size)]
